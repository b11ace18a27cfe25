"""Mode-pin edges that need no limit."""
from pathlib import Path

import pytest

from conftest import built_corner, first_built_corner
from odcw import char, config, measure
from odcw.measure import Edge, Point, Wave

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_strbcap_1"]
NS, PS = 1e-9, 1e-12
SLEW = 0.01 * NS

# mode pin and a STROBE high time that writes in its mode
MODES = [("RDEN", 3 * NS), ("PGMEN", 25 * NS)]
OFFSETS = [-100 * PS, -10 * PS, 10 * PS, 100 * PS]


def read_mode_off(level: int) -> dict[str, Wave]:
    """Waves that store `level` through the read gate and close with STROBE at 0.2 ns, move D to the
    other level at 0.4 ns, and take RDEN low at 0.7 ns, so that no mode is on."""
    waves = measure.latch_waves(CELL, level, {"RDEN": 1, "PGMEN": 0}, 1 - level)
    waves["RDEN"].edges.append(Edge(measure.INIT_RELEASE + 0.5 * NS, measure.ramp(SLEW), 0))
    return waves


def late_rise(pin: str, high: float, offset: float, level: int) -> Point:
    """The mode pin rises `offset` after STROBE rises; STROBE stays high for `high`."""
    waves = read_mode_off(1 - level)
    t_strobe = measure._start(CELL) + 0.2 * NS
    waves["STROBE"].edges += [Edge(t_strobe, measure.ramp(SLEW), 1), Edge(t_strobe + high, measure.ramp(SLEW), 0)]
    waves[pin].edges.append(Edge(t_strobe + offset, measure.ramp(SLEW), 1))
    t_end = t_strobe + high + CELL.settle_ns * NS
    return Point(f"{pin} rises {offset / PS:+g} ps from STROBE's rise, write {level}", waves, t_end, t_strobe,
                 measure._outputs(CELL, level))


def early_fall(pin: str, high: float, offset: float, level: int) -> Point:
    """The mode pin, high from 1.2 ns, falls `offset` before STROBE falls after a STROBE high of
    `high`."""
    waves = read_mode_off(1 - level)
    waves[pin].edges.append(Edge(measure.INIT_RELEASE + 1.0 * NS, measure.ramp(SLEW), 1))
    t_strobe = measure._start(CELL) + 0.2 * NS
    t_fall = t_strobe + high
    waves["STROBE"].edges += [Edge(t_strobe, measure.ramp(SLEW), 1), Edge(t_fall, measure.ramp(SLEW), 0)]
    waves[pin].edges.append(Edge(t_fall - offset, measure.ramp(SLEW), 0))
    t_end = max(t_fall, t_fall - offset) + CELL.settle_ns * NS
    return Point(f"{pin} falls {-offset / PS:+g} ps from STROBE's fall, write {level}", waves, t_end, t_strobe,
                 measure._outputs(CELL, level))


@pytest.mark.parametrize("corner_name", first_built_corner())
def test_either_order_stores_the_same_level(corner_name, tmp_path):
    corner = built_corner(corner_name)
    points = [build(pin, high, offset, level) for pin, high in MODES for offset in OFFSETS
              for level in (0, 1) for build in (late_rise, early_fall)]
    runner = char.Runner(CELL, corner, tmp_path, 2, None)
    values = runner.run("setuphold", points)
    failed = []
    for point, got in zip(points, values):
        ok = measure.passes(point, got, corner.vdd)
        print(f"{point.label}: {'writes D' if ok else 'does not write D'}")
        if not ok:
            failed.append(point.label)
    assert not failed, f"a mode-pin edge in this direction changed the stored level: {failed}"
