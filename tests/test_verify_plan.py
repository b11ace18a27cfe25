"""Unseen-point plan."""

from pathlib import Path

import pytest

from odcw import config, measure
from odcw.verify import Row, away_from_log, plan

ROOT = Path(__file__).resolve().parents[1]
NS, PS = 1e-9, 1e-12
ARCS = {arc.name: arc for arc in config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"].arcs}


def entry(value_ns, probes_ns=(), edge_limited=False, res_ps=1.0, key=("clock_pulse_high/CLK", 1), index_ns=(0.1,)):
    return {"key": list(key), "index_ns": list(index_ns), "value_ns": value_ns, "edge_limited": edge_limited,
            "resolution_ps": res_ps, "probes_ns": [list(p) for p in probes_ns]}


def test_plus_minus_at_res_plus_5ps():
    # res 2 ps: V +- 7 ps
    (row,) = plan({"entries": [entry(0.2, [(0.0, False), (0.4, True)], res_ps=2.0)]}, ARCS)
    assert row.key == ("clock_pulse_high/CLK", 1)
    assert row.plus - row.value == pytest.approx(7 * PS, rel=1e-9)
    assert row.value - row.minus == pytest.approx(7 * PS, rel=1e-9)


def test_logged_plus_moves_up_by_0p1ps():
    # V = 200 ps, V+ = 206 ps stands in the log -> 206.1 ps
    (row,) = plan({"entries": [entry(0.2, [(0.2, True), (0.206, True)])]}, ARCS)
    assert row.plus == pytest.approx(206.1 * PS, rel=1e-9)
    assert row.minus == pytest.approx(194 * PS, rel=1e-9)


def test_logged_minus_moves_down_by_0p1ps():
    # V- = 194 ps and 193.9 ps both stand in the log -> 193.8 ps
    (row,) = plan({"entries": [entry(0.2, [(0.194, False), (0.1939, False), (0.2, True)])]}, ARCS)
    assert row.minus == pytest.approx(193.8 * PS, rel=1e-9)
    assert row.plus == pytest.approx(206 * PS, rel=1e-9)


def test_away_from_log_keeps_a_free_time():
    assert away_from_log(1e-10, [1.1e-10], 0.1 * PS) == 1e-10


def test_edge_limited_has_no_minus():
    (row,) = plan({"entries": [entry(0.1 / 0.6, [(0.1 / 0.6, True), (1.0, True)], edge_limited=True)]}, ARCS)
    assert row.minus is None and row.edge_limited
    assert row.plus - row.value == pytest.approx(6 * PS, rel=1e-9)


def test_minus_just_above_the_floor_is_a_full_swing_pulse():
    # slew 0.1 ns: floor 166.667 ps. V = floor + 2 ps is not edge-limited; V- = floor - 4 ps is
    # narrower than the full-swing floor: its CLK ramps overlap, Wave.check (called by deck.render)
    # raises ValueError, which verify_corner does not catch (it catches OdcwError, SpiceError).
    cell = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
    arc = next(a for a in cell.arcs if a.name == "clock_pulse_high/CLK")
    floor_ns = 0.1 / 0.6
    (row,) = plan({"entries": [entry(floor_ns + 0.002, [(floor_ns, False), (1.0, True)])]}, ARCS)
    if row.minus is not None:
        for p in measure.points_for(cell, arc, (0.1 * NS,), row.minus):
            for pin, wave in p.waves.items():
                wave.check(pin)


def test_minus_moved_off_the_log_below_the_floor_has_no_minus():
    # hot_low_supply, SET_B at 278.461 ps slew: floor 464.102 ps, V = floor + 6 ps. V- is the floor,
    # which the search probed first, and 0.1 ps below it no full-swing pulse exists
    floor_ns = 0.278461 / 0.6
    value = 0.4701016666666668          # as the record holds it; V - 6 ps is the logged floor to 1e-25 s
    (row,) = plan({"entries": [entry(value, [(0.4641016666666668, False), (value, True)],
                                     key=("async_pulse/SET_B", 0.278461), index_ns=(0.278461,))]}, ARCS)
    assert row.minus is None and not row.edge_limited

    # 0.1 ps above the floor stays a must-fail side
    (row,) = plan({"entries": [entry(floor_ns + 0.0061, [(floor_ns, False), (floor_ns + 0.0061, True)],
                                     key=("async_pulse/SET_B", 0.278461), index_ns=(0.278461,))]}, ARCS)
    assert row.minus == pytest.approx(floor_ns * NS + 0.1 * PS, rel=1e-9)


@pytest.mark.parametrize("plus_ok, minus_failed, ok", [
    (True, True, True), (True, False, False), (False, True, False), (False, False, False)])
def test_row_ok(plus_ok, minus_failed, ok):
    assert Row(("a",), [0.1], 1.0, 1.1, 0.9, plus_ok, minus_failed).ok is ok


@pytest.mark.parametrize("plus_ok", [True, False])
def test_row_ok_edge_limited(plus_ok):
    assert Row(("a",), [0.1], 1.0, 1.1, None, plus_ok, None, edge_limited=True).ok is plus_ok


def test_floor_from_class_not_key_name():
    # slew 0.5 ns: floor 833.3 ps. A pulse arc named "w/CLK" gets the floor (V- below it is not run);
    # a recovery arc named "pulse_rec/RESET_B" gets none (its V- runs although it is below 833.3 ps)
    width = config.Arc(cls="clock_pulse", pin="CLK", related="CLK", slews=(0.5,), sense="high")
    release = config.Arc(cls="recovery", pin="RESET_B", related="CLK", slews=(0.5,), constrained_slews=(0.5,))
    arcs = {"w/CLK": width, "pulse_rec/RESET_B": release}
    rows = plan({"entries": [
        entry(0.836, [(0.5 / 0.6, False), (1.0, True)], key=("w/CLK", 0), index_ns=(0.5,)),
        entry(0.2, [(0.0, False), (0.4, True)], key=("pulse_rec/RESET_B", 0, 0), index_ns=(0.5, 0.5)),
    ]}, arcs)
    assert rows[0].minus is None
    assert rows[1].minus == pytest.approx(194 * PS, rel=1e-9)


def test_entry_of_an_unknown_arc_fails():
    with pytest.raises(KeyError, match="x/CLK"):
        plan({"entries": [entry(0.2, key=("x/CLK", 0))]}, {})
