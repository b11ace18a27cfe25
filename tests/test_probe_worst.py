"""Worst point of a probe."""
from pathlib import Path

import pytest

from odcw import char, config, measure

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")


class FakeRunner:
    """Answers each point with end values that pass or fail as `verdicts` says, in point order."""

    def __init__(self, verdicts):
        self.cell, self.corner, self.verdicts = CELL, CORNER, list(verdicts)
        self.stats = char.RunStats()
        self.refs = {("recovery/RESET_B", 0.01, 0.01): {"take D": {"half": 0.3e-9, "rail": 0.4e-9}}}

    def run(self, kind, points):
        out = []
        for point in points:
            ok = self.verdicts.pop(0)
            values = {}
            for j, check in enumerate(point.checks):
                right = CORNER.vdd * check.level
                values[f"e{j}"] = right if ok else CORNER.vdd - right
                if check.standing:
                    values[f"x{j}"] = right
                if check.deadline is not None:
                    values[f"d{j}"] = right
            out.append(values)
        return out


@pytest.mark.parametrize("verdicts, expected", [((True, True), True), ((True, False), False),
                                                ((False, True), False), ((False, False), False)])
@pytest.mark.parametrize("arc_name", ["clock_pulse_high/CLK", "async_pulse/RESET_B"])
def test_probe_is_the_worst_of_its_points(arc_name, verdicts, expected):
    arcs = char.arc_map(CELL)
    key = (arc_name, 0.01)
    assert len(measure.points_for(CELL, arcs[arc_name], char.slews(key), 0.3e-9)) == 2
    assert char.evaluate_probes(FakeRunner(verdicts), arcs, [(key, 0.3e-9)]) == [expected]


def test_batch_keeps_each_probe_apart():
    arcs = char.arc_map(CELL)
    batch = [(("clock_pulse_high/CLK", 0.01), 0.3e-9), (("recovery/RESET_B", 0.01, 0.01), 0.1e-9),
             (("async_pulse/SET_B", 0.01), 0.2e-9)]
    # pulse points are run before recrem points: CLK (2 points), SET_B (2 points), then recovery (1 point)
    verdicts = [True, True, True, False, False]
    assert char.evaluate_probes(FakeRunner(verdicts), arcs, batch) == [True, False, False]
