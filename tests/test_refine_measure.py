"""Windows and searches of refinement points."""
from pathlib import Path

import pytest

from odcw import char, config, refine
from odcw.errors import CharError
from odcw.refine import Request
from odcw.search import Stats, Verdict, bisect

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
ARCS = char.arc_map(CELL)
NS, PS = 1e-9, 1e-12
REC = "recovery/RESET_B"
PULSE = "clock_pulse_high/CLK"


class Runner:
    corner = CORNER


@pytest.fixture
def limits(monkeypatch):
    """Limits in ns by key; a probe passes at or above its key's limit. Logs every batch."""
    table, batches = {}, []

    def evaluate(runner, arcs, batch, scores=False):
        batches.append(list(batch))
        verdicts = [value >= table[key] * NS - 1e-18 for key, value in batch]
        return [Verdict(ok) for ok in verdicts] if scores else verdicts

    monkeypatch.setattr(char, "evaluate_probes", evaluate)
    return table, batches


def measure(requests, searched=None):
    searched = {} if searched is None else searched
    stats = Stats()

    def search(entries):
        bisect(entries, lambda probes: char.evaluate_probes(Runner(), ARCS, probes), CELL.max_rounds,
               CELL.widenings, stats)
        searched.update((e.key, e) for e in entries)

    return char.measure_requests(Runner(), CELL, ARCS, requests, searched, stats, search), searched


def test_limit_inside_the_window_takes_one_round(limits):
    table, batches = limits
    table[(REC, 0.255, 0.01)] = -0.100
    (value,), searched = measure([Request(REC, (0.255, 0.01), -0.101, (-0.106, -0.095))])
    print("window:", value)
    assert value.value is None and (value.lo, value.hi) == pytest.approx((-0.106, -0.095))
    assert len(batches) == 1 and len(batches[0]) == 2
    assert searched[(REC, 0.255, 0.01)].proven


@pytest.mark.parametrize("limit", [-0.0949, -0.1060, -0.300, 0.200])
def test_limit_outside_the_window_is_searched(limits, limit):
    # just past each end, and far beyond each (a growing bracket reaches it)
    table, _ = limits
    table[(REC, 0.255, 0.01)] = limit
    (value,), _ = measure([Request(REC, (0.255, 0.01), -0.101, (-0.106, -0.095))])
    assert value.value is not None
    assert limit - 1e-12 <= value.value <= limit + CELL.resolution_ps["recovery"] * PS / NS + 1e-12


def test_window_that_passes_low_and_fails_high_is_a_note(monkeypatch):
    # the limit is not one crossing here: the value carries why, and refine misses the table
    monkeypatch.setattr(char, "evaluate_probes",
                        lambda runner, arcs, batch, scores=False: [Verdict(value < -0.1e-9) for _, value in batch])
    (value,), _ = measure([Request(REC, (0.255, 0.01), -0.101, (-0.106, -0.095))])
    assert value.value is None and value.note == "-106.0 ps passes and -95.0 ps fails"


def test_window_below_the_floor_probes_its_high_end_only(limits):
    # slew 0.3 ns: floor 500 ps; the window (495, 506] reaches below it
    table, batches = limits
    table[(PULSE, 0.3)] = 0.3 / 0.6
    (value,), _ = measure([Request(PULSE, (0.3,), 0.500, (0.495, 0.506))])
    assert batches[0] == [((PULSE, 0.3), pytest.approx(0.506e-9))]
    assert value.value is None and value.lo == pytest.approx(0.5)


def test_known_window_goes_on_without_a_new_bracket(limits):
    table, batches = limits
    key = (REC, 0.255, 0.01)
    table[key] = -0.1003
    (_,), searched = measure([Request(REC, (0.255, 0.01), -0.101, (-0.106, -0.095))])
    before = len(batches)
    (value,), _ = measure([Request(REC, (0.255, 0.01), -0.1005, known=(-0.106, -0.095))], searched)
    assert -0.1003 <= value.value <= -0.1003 + 0.001 + 1e-12
    # 11 ps to 1 ps: four midpoints, no end probed again
    assert len(batches) - before == 4
    assert all(len(b) == 1 for b in batches[before:])


def test_known_window_at_the_floor_tries_the_floor(limits):
    table, _ = limits
    table[(PULSE, 0.3)] = 0.3 / 0.6
    (_,), searched = measure([Request(PULSE, (0.3,), 0.500, (0.495, 0.506))])
    (value,), _ = measure([Request(PULSE, (0.3,), 0.5, known=(0.5, 0.506))], searched)
    assert value.edge_limited and value.value == pytest.approx(0.5)


def test_kink_point_from_its_floor(limits):
    # a kink guessed on the floor that turns out 40 ps above it
    table, _ = limits
    table[(PULSE, 0.24)] = 0.44
    (value,), _ = measure([Request(PULSE, (0.24,), 0.4)])
    assert 0.44 <= value.value <= 0.441 + 1e-12 and not value.edge_limited


def test_values_come_back_in_request_order(limits):
    table, _ = limits
    keys = [(REC, 0.255, 0.01), (REC, 0.01, 0.255), (PULSE, 0.3)]
    for key, limit in zip(keys, (-0.1, -0.05, 0.51)):
        table[key] = limit
    requests = [Request(REC, (0.255, 0.01), -0.2), Request(REC, (0.01, 0.255), -0.05, (-0.055, -0.044)),
                Request(PULSE, (0.3,), 0.51)]
    values, _ = measure(requests)
    assert values[0].value == pytest.approx(-0.1, abs=0.0011)
    assert values[1].value is None
    assert values[2].value == pytest.approx(0.51, abs=0.0011)


def test_refined_grid_writes_each_table_its_own_index():
    # CLK high refined, CLK low not: one timing group, two indexes
    grids = {}
    for arc in CELL.arcs:
        axes = char.axes(arc)
        if arc.name == PULSE:
            axes = [[0.01, 0.1, 0.3, 0.5, 1.5]]
        values = {}
        for point in __import__("itertools").product(*axes):
            values[tuple(point)] = refine.Value(0.3 + 0.1 * sum(point), False)
        grids[arc.name] = refine.Grid(axes, values, char.floor_ns(arc), status="met")
    result = char.result_dict(CELL, CORNER, grids)
    clk = next(c for c in result["constraints"] if c["pin"] == "CLK")
    assert clk["rise_index_1"] == [0.01, 0.1, 0.3, 0.5, 1.5]
    assert clk["fall_index_1"] == [0.01, 0.1, 0.5, 1.5]
    assert len(clk["rise_constraint"]) == 5 and len(clk["fall_constraint"]) == 4


def test_missed_table_is_not_written():
    grids = {}
    for arc in CELL.arcs:
        axes = char.axes(arc)
        values = {tuple(p): refine.Value(0.3, False) for p in __import__("itertools").product(*axes)}
        grids[arc.name] = refine.Grid(axes, values, char.floor_ns(arc), status="met")
    grids["removal/SET_B"].status = "missed"
    result = char.result_dict(CELL, CORNER, grids)
    kinds = {(c["pin"], c["timing_type"]) for c in result["constraints"]}
    assert ("SET_B", "removal_rising") not in kinds
    assert ("SET_B", "recovery_rising") in kinds and ("RESET_B", "removal_rising") in kinds
