"""verify.plan / away_from_log: V+ and V- at res + 5 ps from V, off the probe log; Row.ok."""

from pathlib import Path

import pytest

from odcw import config, measure
from odcw.verify import Row, away_from_log, plan

ROOT = Path(__file__).resolve().parents[1]
NS, PS = 1e-9, 1e-12


def entry(value_ns, probes_ns=(), edge_limited=False, res_ps=1.0, key=("clock_pulse_high/CLK", 1), index_ns=(0.1,)):
    return {"key": list(key), "index_ns": list(index_ns), "value_ns": value_ns, "edge_limited": edge_limited,
            "resolution_ps": res_ps, "probes_ns": [list(p) for p in probes_ns]}


def test_plus_minus_at_res_plus_5ps():
    # res 2 ps: V +- 7 ps
    (row,) = plan({"entries": [entry(0.2, [(0.0, False), (0.4, True)], res_ps=2.0)]})
    assert row.key == ("clock_pulse_high/CLK", 1)
    assert row.plus - row.value == pytest.approx(7 * PS, rel=1e-9)
    assert row.value - row.minus == pytest.approx(7 * PS, rel=1e-9)


def test_logged_plus_moves_up_by_0p1ps():
    # V = 200 ps, V+ = 206 ps stands in the log -> 206.1 ps
    (row,) = plan({"entries": [entry(0.2, [(0.2, True), (0.206, True)])]})
    assert row.plus == pytest.approx(206.1 * PS, rel=1e-9)
    assert row.minus == pytest.approx(194 * PS, rel=1e-9)


def test_logged_minus_moves_down_by_0p1ps():
    # V- = 194 ps and 193.9 ps both stand in the log -> 193.8 ps
    (row,) = plan({"entries": [entry(0.2, [(0.194, False), (0.1939, False), (0.2, True)])]})
    assert row.minus == pytest.approx(193.8 * PS, rel=1e-9)
    assert row.plus == pytest.approx(206 * PS, rel=1e-9)


def test_away_from_log_keeps_a_free_time():
    assert away_from_log(1e-10, [1.1e-10], 0.1 * PS) == 1e-10


def test_edge_limited_has_no_minus():
    (row,) = plan({"entries": [entry(0.1 / 0.6, [(0.1 / 0.6, True), (1.0, True)], edge_limited=True)]})
    assert row.minus is None and row.edge_limited
    assert row.plus - row.value == pytest.approx(6 * PS, rel=1e-9)


def test_minus_just_above_the_floor_is_a_full_swing_pulse():
    # slew 0.1 ns: floor 166.667 ps. V = floor + 2 ps is not edge-limited; V- = floor - 4 ps is
    # narrower than the full-swing floor: its CLK ramps overlap, Wave.check (called by deck.render)
    # raises ValueError, which verify_corner does not catch (it catches OdcwError, SpiceError).
    cell = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
    arc = next(a for a in cell.arcs if a.name == "clock_pulse_high/CLK")
    floor_ns = 0.1 / 0.6
    (row,) = plan({"entries": [entry(floor_ns + 0.002, [(floor_ns, False), (1.0, True)])]})
    if row.minus is not None:
        for p in measure.points_for(cell, arc, (0.1 * NS,), row.minus):
            for pin, wave in p.waves.items():
                wave.check(pin)


@pytest.mark.parametrize("plus_ok, minus_failed, ok", [
    (True, True, True), (True, False, False), (False, True, False), (False, False, False)])
def test_row_ok(plus_ok, minus_failed, ok):
    assert Row(("a",), [0.1], 1.0, 1.1, 0.9, plus_ok, minus_failed).ok is ok


@pytest.mark.parametrize("plus_ok", [True, False])
def test_row_ok_edge_limited(plus_ok):
    assert Row(("a",), [0.1], 1.0, 1.1, None, plus_ok, None, edge_limited=True).ok is plus_ok
