"""Settling low width and the writes after it."""
from dataclasses import replace
from pathlib import Path

import pytest

from odcw import char, config, draw, measure, pushout
from odcw.errors import CharError, ConfigError
from odcw.measure import ramp, levels_at
from odcw.table import Table
from test_latch_stimuli import PROGRAM, READ, latch

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9
VDD = 1.8
LOW = "enable_pulse_low/STROBE/strobe_pgm"
HIGH = "enable_pulse_high/STROBE/strobe_pgm"
PGMEN_LOW = "enable_pulse_low/PGMEN/pgmen_open"
PGMEN_HIGH = "enable_pulse_high/PGMEN/pgmen_open"
SETUP, HOLD = "setup_rise/PGMEN/rden_low", "hold_fall/PGMEN/rden_low"
SETTLING = {"class": "enable_pulse", "pin": "STROBE", "sense": "low", "when": PROGRAM, "sdf_cond": "strobe_pgm",
            "slews": [0.01, 0.5], "settles": True}
PROGRAM_HIGH = {"class": "enable_pulse", "pin": "STROBE", "sense": "high", "when": PROGRAM,
                "sdf_cond": "strobe_pgm", "slews": [0.01, 0.5], "after_low": LOW}
PGMEN_SETTLING = {**SETTLING, "pin": "PGMEN", "when": "STROBE&!RDEN", "sdf_cond": "pgmen_open"}
PGMEN_PULSE = {**PROGRAM_HIGH, "pin": "PGMEN", "when": "STROBE&!RDEN", "sdf_cond": "pgmen_open",
               "after_low": PGMEN_LOW}
RDEN_SETTLING = {**SETTLING, "pin": "RDEN", "when": "STROBE&!PGMEN", "sdf_cond": "rden_open"}
PGMEN_SETUP = {"class": "setup", "pin": "PGMEN", "related": "STROBE", "edge": "fall", "sense": "rise",
               "when": "!RDEN", "sdf_cond": "rden_low", "slews": [0.01, 1.5], "constrained_slews": [0.01, 1.5],
               "after_low": LOW}
PGMEN_HOLD = {**PGMEN_SETUP, "class": "hold", "edge": "rise", "sense": "fall"}
BOTH_SETUP = {**PGMEN_SETUP, "after_low": [LOW, PGMEN_LOW]}
BOTH_HOLD = {**PGMEN_HOLD, "after_low": [LOW, PGMEN_LOW]}
AFTER = {"after close": {"STROBE": 2.6 * NS}}
BOTH = {"after close": {"STROBE": 2.6 * NS, "PGMEN": 2.8 * NS}}
BOTH_LABELS = ["write 0 after STROBE closes", "write 1 after STROBE closes",
               "write 0 after PGMEN closes", "write 1 after PGMEN closes"]


def program_cell(tmp_path, *extra):
    return latch(tmp_path, arcs=[SETTLING, PROGRAM_HIGH, *extra])


def two_low_cell(tmp_path, *extra):
    """The program cell with PGMEN's settling low width beside STROBE's."""
    return latch(tmp_path, arcs=[SETTLING, PROGRAM_HIGH, PGMEN_SETTLING, *extra])


def arcs_of(cell):
    return {arc.name: arc for arc in cell.arcs}


def edge_start(edge):
    return edge.t - edge.ramp / 2


def edge_end(edge):
    return edge.t + edge.ramp / 2


# configuration

@pytest.mark.parametrize("rows, message", [
    ([{**PROGRAM_HIGH, "after_low": None, "settles": True}], "settles"),
    ([{**SETTLING, "settles": "yes"}], "settles"),
    ([{**SETTLING, "settles": False}, PROGRAM_HIGH], "no `settles: true` table"),
    ([SETTLING, {**PROGRAM_HIGH, "after_low": "enable_pulse_low/STROBE/nothing"}], "no `settles: true` table"),
    ([SETTLING, {**PROGRAM_HIGH, "when": READ, "sdf_cond": "strobe_rd"}], "contradicts"),
    ([SETTLING, {"class": "setup", "pin": "D", "related": "STROBE", "edge": "fall", "sense": "rise",
                 "when": PROGRAM, "sdf_cond": "strobe_pgm", "slews": [0.01], "constrained_slews": [0.01],
                 "after_low": LOW}], "after_low"),
    ([SETTLING, {**PROGRAM_HIGH, "after_low": 3}], "names one table or a list"),
    ([SETTLING, {**PROGRAM_HIGH, "after_low": [LOW, 3]}], "names one table or a list"),
    ([SETTLING, {**PROGRAM_HIGH, "after_low": [LOW, LOW]}], "names one table or a list"),
    ([SETTLING, PGMEN_SETTLING, {**BOTH_SETUP, "after_low": [LOW, "enable_pulse_low/PGMEN/nothing"]}],
     "'enable_pulse_low/PGMEN/nothing' is no `settles: true` table of PGMEN or STROBE"),
    ([SETTLING, RDEN_SETTLING, {**PGMEN_SETUP, "after_low": [LOW, "enable_pulse_low/RDEN/rden_open"]}],
     "'enable_pulse_low/RDEN/rden_open' is no `settles: true` table of PGMEN or STROBE"),
    ([SETTLING, PGMEN_SETTLING, {**PROGRAM_HIGH, "after_low": PGMEN_LOW}], "no `settles: true` table of STROBE"),
    ([SETTLING, {**PROGRAM_HIGH, "after_low": []}], "names one table or a list"),
    ([SETTLING, {**PROGRAM_HIGH, "after_low": 0}], "names one table or a list"),
    ([SETTLING, {**SETTLING, "when": READ, "sdf_cond": "strobe_rd"},
      {**PGMEN_SETUP, "after_low": [LOW, "enable_pulse_low/STROBE/strobe_rd"]}], "names two tables of STROBE"),
])
def test_bad_settling_config_fails(tmp_path, rows, message):
    rows = [{k: v for k, v in row.items() if v is not None} for row in rows]
    with pytest.raises(ConfigError, match=message):
        latch(tmp_path, arcs=rows)


def test_settling_config_reads(tmp_path):
    arcs = arcs_of(program_cell(tmp_path, PGMEN_SETUP, PGMEN_HOLD))
    assert arcs[LOW].settles and not arcs[HIGH].settles
    assert arcs[LOW].after_low == ()
    assert {name for name, arc in arcs.items() if arc.after_low == (LOW,)} == {HIGH, SETUP, HOLD}


@pytest.mark.parametrize("order", [[LOW, PGMEN_LOW], [PGMEN_LOW, LOW]])
def test_after_low_list_reads_in_its_order(tmp_path, order):
    arcs = arcs_of(two_low_cell(tmp_path, {**BOTH_SETUP, "after_low": order}, PGMEN_PULSE))
    print({name: arc.after_low for name, arc in arcs.items()})
    assert arcs[SETUP].after_low == tuple(order)
    assert arcs[PGMEN_HIGH].after_low == (PGMEN_LOW,) and arcs[PGMEN_LOW].settles


def test_low_widths_are_measured_first(tmp_path):
    cell = program_cell(tmp_path, PGMEN_SETUP)
    phases = char.phases(cell)
    print([[arc.name for arc in phase] for phase in phases])
    assert [[arc.name for arc in phase] for phase in phases] == [[LOW], [HIGH, SETUP]]
    plain = latch(tmp_path)
    assert [[arc.name for arc in phase] for phase in char.phases(plain)] == [[arc.name for arc in plain.arcs]]

    # every table that a list names comes first
    both = two_low_cell(tmp_path, BOTH_SETUP)
    assert [[arc.name for arc in phase] for phase in char.phases(both)] == [[LOW, PGMEN_LOW], [HIGH, SETUP]]


def test_after_low_tables_start_on_the_low_width_index(tmp_path):
    cell = program_cell(tmp_path, PGMEN_SETUP)
    arcs = arcs_of(cell)
    lows = {LOW: [0.01, 0.1, 0.3, 0.4289, 0.5, 1.5]}
    print(char.start_axes(cell, arcs[HIGH], lows), char.start_axes(cell, arcs[SETUP], lows))
    assert char.start_axes(cell, arcs[HIGH], lows) == [[0.01, 0.1, 0.3, 0.4289, 0.5]]
    assert char.start_axes(cell, arcs[SETUP], lows) == [[0.01, 0.1, 0.3, 0.4289, 0.5, 1.5], [0.01, 1.5]]
    assert char.start_axes(cell, arcs[LOW], lows) == [[0.01, 0.5]]
    with pytest.raises(CharError, match="no index"):
        char.start_axes(cell, arcs[HIGH], {})


def test_each_low_width_index_joins_its_pin_axis(tmp_path):
    cell = two_low_cell(tmp_path, BOTH_SETUP, PGMEN_PULSE)
    arcs = arcs_of(cell)
    lows = {LOW: [0.01, 0.1, 0.3, 0.4289, 0.5, 1.5, 2.0], PGMEN_LOW: [0.005, 0.02, 0.7, 1.6]}
    got = char.start_axes(cell, arcs[SETUP], lows)
    print(got)

    # STROBE's points in the related axis, PGMEN's in the constrained one, each within its range
    assert got == [[0.01, 0.1, 0.3, 0.4289, 0.5, 1.5], [0.01, 0.02, 0.7, 1.5]]
    assert char.start_axes(cell, arcs[PGMEN_HIGH], lows) == [[0.01, 0.02, 0.5]]
    with pytest.raises(CharError, match=f"no index of {PGMEN_LOW}"):
        char.start_axes(cell, arcs[SETUP], {LOW: lows[LOW]})


# settling points

def settle_points(cell, width=0.4 * NS, slew=0.1 * NS, name=LOW):
    points = measure.enable_pulse(cell, arcs_of(cell)[name], slew, width)
    return [p for p in points if p.label.startswith("settle")], [p for p in points if p.label.startswith("hold")]


@pytest.mark.parametrize("name, pin, sides", [(LOW, "STROBE", {"RDEN": 0, "PGMEN": 1}),
                                              (PGMEN_LOW, "PGMEN", {"STROBE": 1, "RDEN": 0})])
def test_settling_point_closes_and_stays_closed(tmp_path, name, pin, sides):
    cell = two_low_cell(tmp_path)
    width, slew = 0.4 * NS, 0.1 * NS
    settle, hold = settle_points(cell, width, slew, name)
    assert [p.label for p in settle] == ["settle 0", "settle 1"] and len(hold) == 2
    for level, p in enumerate(settle):
        (close,) = p.waves[pin].edges
        assert close.level == 0 and close.ramp == pytest.approx(ramp(slew))
        assert close.t == pytest.approx(measure.OPEN_START + ramp(slew) / 2)
        assert measure.opens(cell, levels_at(p, 0.0)) and levels_at(p, 0.0)["D"] == level
        assert not measure.opens(cell, levels_at(p, close.t + 1e-13))
        assert all(not w.edges for other, w in p.waves.items() if other != pin)
        assert {side: p.waves[side].v0 for side in sides} == sides
        (check,) = p.checks
        assert (check.node, check.level, check.two_sided, check.band) == ("xdut.x", 1 - level, True, measure.END_BAND)
        assert check.since == pytest.approx(close.t + width)
        assert p.t_end == pytest.approx(close.t + width + ramp(slew) / 2 + cell.settle_ns * NS)


@pytest.mark.parametrize("level, inside, beyond, name", [
    (1, -0.179, -0.181, "y0"),    # x stores 0 and is kicked below ground
    (0, 1.979, 1.981, "y0"),      # x stores 1 and is kicked above the supply
    (1, 0.179, 0.181, "x0"),
    (0, 1.621, 1.619, "x0"),
    (1, -0.179, -0.181, "z0"),    # the value at the window's start, which max and min may miss
    (0, 1.979, 1.981, "z0"),
    (1, 0.179, 0.181, "z0"),
    (0, 1.621, 1.619, "z0"),
])
def test_settling_band_holds_on_either_side(tmp_path, level, inside, beyond, name):
    settle, _ = settle_points(program_cell(tmp_path))
    point = settle[level]
    rail = 0.0 if level == 1 else VDD
    values = {"e0": rail, "x0": rail, "y0": rail, "z0": rail}
    assert measure.expected_names(point) == ["e0", "x0", "y0", "z0"]
    assert measure.passes(point, values, VDD)
    assert measure.passes(point, {**values, name: inside}, VDD)
    assert measure.margin(point, {**values, name: inside}, VDD) > 0
    assert not measure.passes(point, {**values, name: beyond}, VDD)
    assert measure.margin(point, {**values, name: beyond}, VDD) < 0


def test_settling_point_without_its_second_extreme_fails(tmp_path):
    settle, _ = settle_points(program_cell(tmp_path))
    with pytest.raises(KeyError):
        measure.passes(settle[0], {"e0": 1.8, "x0": 1.8}, VDD)
    with pytest.raises(KeyError):
        measure.passes(settle[0], {"e0": 1.8, "x0": 1.8, "y0": 1.8}, VDD)


def test_settling_point_measures_both_extremes(tmp_path):
    settle, _ = settle_points(program_cell(tmp_path))
    lines = measure.measures(0, settle[1])
    since = settle[1].checks[0].since
    assert f"meas tran x0 max v(xdut.x) from={since:.6e} to={settle[1].t_end:.6e}" in lines
    assert f"meas tran y0 min v(xdut.x) from={since:.6e} to={settle[1].t_end:.6e}" in lines
    assert f"meas tran z0 find v(xdut.x) at={since:.6e}" in lines


def test_plain_low_width_has_no_settling_point(tmp_path):
    cell = program_cell(tmp_path)
    plain = replace(arcs_of(cell)[LOW], settles=False)
    assert [p.label for p in measure.enable_pulse(cell, plain, 0.1 * NS, 0.4 * NS)] == ["hold 0", "hold 1"]


# writes after a close

def check_after_close(cell, p, level, low, opener, closer, t, gate="STROBE"):
    """The write of `level` after a close by `gate` `low` earlier: D, the gate and the opener in order."""
    gate_edges, data = p.waves[gate].edges, p.waves["D"].edges
    assert measure.opens(cell, levels_at(p, 0.0)) and levels_at(p, 0.0)["D"] == 1 - level
    close = gate_edges[0]
    assert close.level == 0 and close.t == pytest.approx(measure.OPEN_START + close.ramp / 2)
    rise = next(e for e in gate_edges if e.level == 1)
    assert rise.t - close.t >= low - 1e-18
    (move,) = data
    first = min(edge_start(opener), edge_start(closer))
    assert move.level == level and edge_end(move) == pytest.approx(first - measure.EDGE_GAP)
    assert edge_start(move) >= edge_end(close) - 1e-18 or low < close.ramp + move.ramp
    assert closer.t - opener.t == pytest.approx(t)
    assert not measure.opens(cell, levels_at(p, edge_start(opener) - 1e-13))
    assert measure.opens(cell, levels_at(p, (opener.t + closer.t) / 2)) is (t > 0)
    assert {(c.node, c.level) for c in p.checks} == {("q", level), ("q_n", 1 - level), ("xdut.x", 1 - level)}
    for pin, wave in p.waves.items():
        wave.check(pin)


@pytest.mark.parametrize("slew", [0.01, 1.5])
def test_program_pulse_follows_the_low_width(tmp_path, slew):
    cell = program_cell(tmp_path)
    width, low = 3.0 * NS, AFTER["after close"]["STROBE"]
    points = measure.enable_pulse(cell, arcs_of(cell)[HIGH], slew * NS, width, AFTER)
    assert [p.label for p in points] == ["write 0", "write 1"]
    for level, p in enumerate(points):
        close, rise, fall = p.waves["STROBE"].edges
        print(f"{p.label}: close {close.t / NS:.3f} ns, rise {rise.t / NS:.3f} ns, fall {fall.t / NS:.3f} ns")
        assert rise.t - close.t == pytest.approx(low)
        check_after_close(cell, p, level, low, rise, fall, width)
        assert levels_at(p, rise.t)["RDEN"] == 0 and levels_at(p, rise.t)["PGMEN"] == 1
        assert p.t_end == pytest.approx(fall.t + fall.ramp / 2 + cell.settle_ns * NS)


@pytest.mark.parametrize("slew", [0.01, 1.5])
def test_pgmen_pulse_follows_its_own_low_width(tmp_path, slew):
    cell = two_low_cell(tmp_path, PGMEN_PULSE)
    width, low = 3.0 * NS, BOTH["after close"]["PGMEN"]
    points = measure.enable_pulse(cell, arcs_of(cell)[PGMEN_HIGH], slew * NS, width, {"after close": {"PGMEN": low}})
    assert [p.label for p in points] == ["write 0", "write 1"]
    for level, p in enumerate(points):
        close, rise, fall = p.waves["PGMEN"].edges
        print(f"{p.label}: PGMEN close {close.t / NS:.3f} ns, rise {rise.t / NS:.3f} ns, fall {fall.t / NS:.3f} ns")

        # PGMEN alone closes, reopens and closes, STROBE high and RDEN low throughout
        assert close.t == pytest.approx(measure.OPEN_START + ramp(slew * NS) / 2)
        assert rise.t - close.t == pytest.approx(low) and fall.t - rise.t == pytest.approx(width)
        assert (p.waves["STROBE"].v0, p.waves["STROBE"].edges) == (1, [])
        assert (p.waves["RDEN"].v0, p.waves["RDEN"].edges) == (0, [])
        check_after_close(cell, p, level, low, rise, fall, width, gate="PGMEN")
        assert p.t_end == pytest.approx(fall.t + fall.ramp / 2 + cell.settle_ns * NS)


def test_program_pulse_without_its_low_width_fails(tmp_path):
    cell = two_low_cell(tmp_path, BOTH_SETUP)
    high, setup = arcs_of(cell)[HIGH], arcs_of(cell)[SETUP]
    with pytest.raises(ValueError, match="floor"):
        measure.enable_pulse(cell, high, 1.5 * NS, 3.0 * NS, {"after close": {"STROBE": 2.4 * NS}})
    with pytest.raises(ValueError, match="below PGMEN's full-swing floor"):
        measure.mode_setup(cell, setup, 0.01 * NS, 1.5 * NS, 0.3 * NS,
                           {"after close": {"STROBE": 2.6 * NS, "PGMEN": 2.4 * NS}})
    with pytest.raises(ValueError, match="low width"):
        measure.enable_pulse(cell, high, 0.01 * NS, 3.0 * NS)
    with pytest.raises(ValueError, match="low width"):
        measure.enable_pulse(cell, high, 0.01 * NS, 3.0 * NS, {"write 0": {"half": 1e-10}})

    # a low width of the wrong pin, and one of two
    with pytest.raises(ValueError, match=f"low width of {LOW}"):
        measure.enable_pulse(cell, high, 0.01 * NS, 3.0 * NS, {"after close": {"PGMEN": 2.6 * NS}})
    with pytest.raises(ValueError, match=f"low width of {PGMEN_LOW}$"):
        measure.mode_setup(cell, setup, 0.01 * NS, 0.01 * NS, 0.3 * NS, AFTER)


def check_setup_after_strobe(cell, p, level, low, t):
    """A mode pin setup point after STROBE closed the write before."""
    close, rise, fall = p.waves["STROBE"].edges
    pin_fall, pin_rise = p.waves["PGMEN"].edges
    print(f"{p.label} at {t / NS:g} ns: STROBE low {(rise.t - close.t) / NS:.3f} ns, PGMEN "
          f"{pin_fall.t / NS:.3f} and {pin_rise.t / NS:.3f} ns")

    # PGMEN falls while STROBE is low and opens once STROBE is high again
    gap = measure.EDGE_GAP - 1e-18
    assert edge_start(pin_fall) - edge_end(close) >= gap and edge_start(rise) - edge_end(pin_fall) >= gap
    assert edge_start(pin_rise) - edge_end(rise) >= gap
    assert rise.t - close.t >= max(low, pin_fall.ramp + close.ramp) - 1e-18
    check_after_close(cell, p, level, low, pin_rise, fall, t)


def check_hold_after_strobe(cell, p, level, low, t):
    """A mode pin hold point after STROBE closed the write before."""
    close, rise = p.waves["STROBE"].edges
    (pin_fall,) = p.waves["PGMEN"].edges
    assert rise.t - close.t == pytest.approx(low + max(-t, 0.0))
    check_after_close(cell, p, level, low, rise, pin_fall, t)


@pytest.mark.parametrize("t", [3.0 * NS, -0.2 * NS])
@pytest.mark.parametrize("strobe_slew, pin_slew", [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01)])
def test_mode_pin_setup_after_a_close(tmp_path, t, strobe_slew, pin_slew):
    cell = program_cell(tmp_path, PGMEN_SETUP)
    points = measure.mode_setup(cell, arcs_of(cell)[SETUP], strobe_slew * NS, pin_slew * NS, t, AFTER)
    assert [p.label for p in points] == ["write 0", "write 1"]
    for level, p in enumerate(points):
        check_setup_after_strobe(cell, p, level, AFTER["after close"]["STROBE"], t)


@pytest.mark.parametrize("t", [3.0 * NS, -0.2 * NS])
def test_mode_pin_hold_after_a_close(tmp_path, t):
    cell = program_cell(tmp_path, PGMEN_HOLD)
    points = measure.mode_hold(cell, arcs_of(cell)[HOLD], 0.5 * NS, 0.01 * NS, t, AFTER)
    assert [p.label for p in points] == ["write 0", "write 1"]
    for level, p in enumerate(points):
        check_hold_after_strobe(cell, p, level, AFTER["after close"]["STROBE"], t)


def after_either_close(tmp_path, row, name, build, check, slews, t):
    """The points of a two-low table; the two after STROBE's close checked by `check`."""
    cell = two_low_cell(tmp_path, row)
    points = build(cell, arcs_of(cell)[name], slews[0] * NS, slews[1] * NS, t, BOTH)
    assert [p.label for p in points] == BOTH_LABELS
    for p in points[:2]:
        check(cell, p, int(p.label[6]), BOTH["after close"]["STROBE"], t)
    return cell, points


@pytest.mark.parametrize("t", [3.0 * NS, -0.2 * NS])
@pytest.mark.parametrize("strobe_slew, pin_slew", [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01)])
def test_mode_pin_setup_after_either_close(tmp_path, t, strobe_slew, pin_slew):
    cell, points = after_either_close(tmp_path, BOTH_SETUP, SETUP, measure.mode_setup, check_setup_after_strobe,
                                      (strobe_slew, pin_slew), t)

    # PGMEN closes and reopens, and STROBE stays high until its fall t later
    low = BOTH["after close"]["PGMEN"]
    for p in points[2:]:
        close, reopen = p.waves["PGMEN"].edges
        (fall,) = p.waves["STROBE"].edges
        print(f"{p.label} at {t / NS:g} ns: PGMEN low {(reopen.t - close.t) / NS:.3f} ns, "
              f"STROBE {fall.t / NS:.3f} ns")
        assert p.waves["STROBE"].v0 == 1 and fall.level == 0
        assert reopen.t - close.t == pytest.approx(low + max(-t, 0.0))
        assert fall.t - reopen.t == pytest.approx(t)
        check_after_close(cell, p, int(p.label[6]), low, reopen, fall, t, gate="PGMEN")


@pytest.mark.parametrize("t", [3.0 * NS, -0.2 * NS])
@pytest.mark.parametrize("strobe_slew, pin_slew", [(0.5, 0.01), (0.01, 1.5)])
def test_mode_pin_hold_after_either_close(tmp_path, t, strobe_slew, pin_slew):
    cell, points = after_either_close(tmp_path, BOTH_HOLD, HOLD, measure.mode_hold, check_hold_after_strobe,
                                      (strobe_slew, pin_slew), t)

    # PGMEN closes, STROBE falls, PGMEN rises while STROBE is low, then STROBE rises and PGMEN falls t later
    low, gap = BOTH["after close"]["PGMEN"], measure.EDGE_GAP - 1e-18
    for p in points[2:]:
        close, pin_rise, pin_fall = p.waves["PGMEN"].edges
        strobe_fall, strobe_rise = p.waves["STROBE"].edges
        print(f"{p.label} at {t / NS:g} ns: PGMEN {close.t / NS:.3f}, {pin_rise.t / NS:.3f} and "
              f"{pin_fall.t / NS:.3f} ns, STROBE {strobe_fall.t / NS:.3f} and {strobe_rise.t / NS:.3f} ns")
        assert edge_start(strobe_fall) - edge_end(close) >= gap
        assert edge_start(pin_rise) - edge_end(strobe_fall) >= gap
        assert edge_start(strobe_rise) - edge_end(pin_rise) >= gap
        assert pin_rise.t - close.t >= low - 1e-18
        assert pin_fall.t - strobe_rise.t == pytest.approx(t)
        check_after_close(cell, p, int(p.label[6]), low, strobe_rise, pin_fall, t, gate="PGMEN")


# low widths handed to the tables after them

class Runner:
    def __init__(self, cell, low_widths):
        self.cell, self.low_widths, self.refs, self.stats = cell, low_widths, {}, char.RunStats()
        self.corner = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")


def test_after_low_entries_take_the_interpolated_low_width(tmp_path):
    cell = program_cell(tmp_path, PGMEN_SETUP)
    arcs = arcs_of(cell)
    lows = Table([0.01, 0.1, 0.5], [0.40, 0.55, 0.90])
    runner = Runner(cell, {LOW: lows.at})
    keys = [(HIGH, 0.3), (SETUP, 0.4, 0.01), (SETUP, 0.05, 1.5)]
    char.references(runner, arcs, keys)

    # the last interval and the first, at the enable's transition
    for key, want in zip(keys, (0.55 + 0.35 * 0.5, 0.55 + 0.35 * 0.75, 0.40 + 0.15 * 0.4 / 0.9)):
        print(key, runner.refs[key])
        assert runner.refs[key] == {"after close": {"STROBE": pytest.approx(want * NS)}}


def test_each_low_width_is_taken_at_its_pin_transition(tmp_path):
    cell = two_low_cell(tmp_path, BOTH_SETUP)
    arcs = arcs_of(cell)
    widths = {LOW: Table([0.01, 0.1, 0.5], [0.40, 0.55, 0.90]).at,
              PGMEN_LOW: Table([0.02, 0.3, 0.8], [0.31, 0.47, 0.83]).at}
    runner = Runner(cell, widths)
    keys = [(SETUP, 0.4, 0.6), (SETUP, 0.05, 0.1)]
    char.references(runner, arcs, keys)

    # STROBE's low at the related transition, PGMEN's at the constrained one
    wants = [{"STROBE": 0.55 + 0.35 * 0.75, "PGMEN": 0.47 + 0.36 * 0.6},
             {"STROBE": 0.40 + 0.15 * 0.04 / 0.09, "PGMEN": 0.31 + 0.16 * 0.08 / 0.28}]
    for key, want in zip(keys, wants):
        print(key, runner.refs[key])
        assert runner.refs[key] == {"after close": pytest.approx({pin: x * NS for pin, x in want.items()})}
        assert char.after_close(cell, arcs[SETUP], key[1:], widths) == runner.refs[key]


def test_after_low_entry_before_its_low_width_fails(tmp_path):
    cell = program_cell(tmp_path)
    with pytest.raises(CharError, match="no low width"):
        char.references(Runner(cell, {}), arcs_of(cell), [(HIGH, 0.01)])

    # the second of two low widths missing
    both = two_low_cell(tmp_path, BOTH_SETUP)
    with pytest.raises(CharError, match=f"no low width of {PGMEN_LOW}"):
        char.after_close(both, arcs_of(both)[SETUP], (0.4, 0.6), {LOW: Table([0.01, 0.5], [0.4, 0.9]).at})


def test_pushout_reads_the_written_low_width():
    cell = config.load_cells(ROOT / "cellset.yaml")["odcw_strbcap_1"]
    arcs = arcs_of(cell)
    lib = ROOT / "lib" / "odcw__tt_025C_1v80.lib"
    lows = pushout.written_lows(lib, cell, [(arcs[HIGH], 0.2 * NS, 4.0 * NS),
                                            (arcs["enable_pulse_high/STROBE/strobe_rd"], 0.2 * NS, 0.3 * NS)])
    written = draw.written_tables(cell, lib)[LOW]
    assert lows == {HIGH: {"STROBE": pytest.approx(written.at(0.2) * NS)}}


def test_pushout_without_a_written_low_width_fails():
    cell = config.load_cells(ROOT / "cellset.yaml")["odcw_strbcap_1"]
    with pytest.raises(CharError, match=LOW):
        pushout.written_lows(ROOT / "tests" / "cases" / "sdf_tables.lib", cell,
                             [(arcs_of(cell)[HIGH], 0.2 * NS, 4.0 * NS)])


def test_pushout_names_the_low_width_the_library_lacks():
    # move PGMEN's low width to a `when` that the committed library does not write, STROBE's stays
    cell = config.load_cells(ROOT / "cellset.yaml")["odcw_strbcap_1"]
    cell = replace(cell, arcs=tuple(replace(a, when="STROBE&!RDEN&D") if a.name == PGMEN_LOW else a
                                    for a in cell.arcs))
    lib = ROOT / "lib" / "odcw__tt_025C_1v80.lib"
    with pytest.raises(CharError, match=PGMEN_LOW) as info:
        pushout.written_lows(lib, cell, [(arcs_of(cell)[SETUP], 0.2 * NS, 1.0 * NS)])
    print(info.value)
    assert LOW not in str(info.value)


def test_pushout_runs_follow_the_written_low_width(tmp_path):
    cell = program_cell(tmp_path)
    runs = pushout.runs_for(cell, arcs_of(cell)[HIGH], 0.5 * NS, 3.0 * NS, VDD, AFTER["after close"])
    assert [(r.label, r.long) for r in runs] == [("write 0", False), ("write 1", False),
                                                 ("write 0", True), ("write 1", True)]
    for r in runs:
        close, rise, _ = r.point.waves["STROBE"].edges
        assert rise.t - close.t == pytest.approx(AFTER["after close"]["STROBE"]) and r.launch == rise
