"""Bounded-delay criteria on recorded waveforms."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from odcw import config, measure
from odcw.measure import Check, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
ARCS = {a.name: a for a in CELL.arcs}
VDD, T_CLK, D_REF = 1.8, 1.0e-9, 200e-12
NS = 1e-9


def waveform(name):
    data = np.loadtxt(CASES / name)
    return data[:, 0], data[:, 1]


def values_of(point, name):
    """The measures of `point` read from a recorded waveform of v(q), as ngspice reads them."""
    time, volts = waveform(name)

    def at(t):
        return float(np.interp(t, time, volts))

    def extreme(check):
        since = point.t_watch if check.since is None else check.since
        inside = volts[(time > since) & (time < point.t_end)]
        both = [at(since), at(point.t_end), *inside]
        return max(both) if check.level == 0 else min(both)

    out = {}
    for j, check in enumerate(point.checks):
        out[f"e{j}"] = at(point.t_end)
        if check.standing:
            out[f"x{j}"] = extreme(check)
        if check.deadline is not None:
            out[f"d{j}"] = at(check.deadline)
    return out


def crossing(name, level):
    time, volts = waveform(name)
    k = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0][0]
    return time[k] + (level - volts[k]) / (volts[k + 1] - volts[k]) * (time[k + 1] - time[k])


def test_waveforms_are_the_generators():
    spec = importlib.util.spec_from_file_location("make_waveforms", CASES / "make_waveforms.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, (note, rows) in module.waveforms().items():
        assert (CASES / name).read_text() == module.text(note, rows), name


# recovery and setup: past 50% by the edge + 1.1 d_ref

@pytest.mark.parametrize("name, ok", [("waveform_pushout_99.txt", True), ("waveform_pushout_101.txt", False)])
def test_push_out(name, ok):
    point = Point("take D", {}, 2.5e-9, T_CLK, [Check("q", 1, deadline=measure.deadline(T_CLK, D_REF))])
    assert measure.passes(point, values_of(point, name), VDD) is ok


def test_recovery_and_setup_put_the_deadline_on_q():
    refs = {"take D": {"half": D_REF, "rail": 1.3 * D_REF}}
    (p,) = measure.recovery(CELL, ARCS["recovery/RESET_B"], 0.01 * NS, 0.01 * NS, 50e-12, refs)
    q = next(c for c in p.checks if c.node == "q")
    assert q.deadline == pytest.approx(p.t_watch + 1.1 * D_REF) and q.level == 1
    assert all(c.deadline is None for c in p.checks if c.node != "q")
    refs = {"write 0": {"half": 0.25 * NS, "rail": 0.3 * NS}, "write 1": {"half": 0.2 * NS, "rail": 0.25 * NS}}
    for sense, level, d_ref in (("rise", 1, 0.2 * NS), ("fall", 0, 0.25 * NS)):
        (p,) = measure.setup(CELL, ARCS[f"setup_{sense}/D"], 0.01 * NS, 0.01 * NS, 80e-12, refs)
        q = next(c for c in p.checks if c.node == "q")
        assert (q.level, q.deadline) == (level, pytest.approx(p.t_watch + 1.1 * d_ref))
        assert p.waves["D"].edges[0].t == pytest.approx(p.t_watch - 80e-12)
        assert p.waves["D"].edges[0].level == level


# removal: never more than 10% of the swing from the rail

@pytest.mark.parametrize("name, ok", [("waveform_glitch_99.txt", True), ("waveform_glitch_101.txt", False)])
def test_glitch(name, ok):
    point = Point("stay", {}, 2.5e-9, T_CLK, [Check("q", 1, standing=True, band=measure.GLITCH_BAND)])
    assert measure.passes(point, values_of(point, name), VDD) is ok


def test_removal_bands_q_and_q_n():
    (p,) = measure.removal(CELL, ARCS["removal/RESET_B"], 0.01 * NS, 0.01 * NS, 50e-12)
    assert {c.node: c.band for c in p.checks if c.standing} == {"q": 0.1, "q_n": 0.1}


# hold: a write reaches its rail and stays; a glitch back fails

@pytest.mark.parametrize("name, ok", [("waveform_hold_write.txt", True), ("waveform_hold_back.txt", False)])
def test_hold(name, ok):
    late = {"deadline": measure.deadline(T_CLK, D_REF), "since": measure.deadline(T_CLK, 1.3 * D_REF)}
    point = Point("write 1", {}, 2.5e-9, T_CLK, [Check("q", 1, standing=True, band=measure.GLITCH_BAND, **late)])
    assert measure.passes(point, values_of(point, name), VDD) is ok


def test_hold_watches_from_the_rail_time():
    refs = {"write 0": {"half": 0.25 * NS, "rail": 0.3 * NS}, "write 1": {"half": 0.2 * NS, "rail": 0.26 * NS}}
    # a rising D after the edge must leave Q at the 0 that D held, a falling one at 1
    for sense, level, (half, rail) in (("rise", 0, (0.25 * NS, 0.3 * NS)), ("fall", 1, (0.2 * NS, 0.26 * NS))):
        (p,) = measure.hold(CELL, ARCS[f"hold_{sense}/D"], 0.01 * NS, 0.01 * NS, 30e-12, refs)
        q = next(c for c in p.checks if c.node == "q")
        assert q.level == level
        assert (q.deadline, q.since) == (pytest.approx(p.t_watch + 1.1 * half), pytest.approx(p.t_watch + 1.1 * rail))
        assert p.waves["D"].v0 == level and p.waves["D"].edges[0].t == pytest.approx(p.t_watch + 30e-12)


# the reference delay

def test_reference_from_the_data_event_of_a_latch():
    # a closing-edge reference: the point's event is D's change, so d_ref runs from it, not from an edge
    t_data = 1.5e-9
    point = Point("follow", {}, 2.5e-9, t_data, [Check("q", 1)])
    values = values_of(point, "waveform_latch_follow.txt") | {
        "half": crossing("waveform_latch_follow.txt", 0.5 * VDD), "rail": crossing("waveform_latch_follow.txt", 0.9 * VDD)}
    refs = measure.reference_delays([point], [values], VDD, "latch")
    assert refs["follow"]["half"] == pytest.approx(150e-12, abs=1e-15)


def test_reference_that_does_not_write_is_an_error():
    point = Point("write 1", {}, 2.5e-9, T_CLK, [Check("q", 1)])
    values = values_of(point, "waveform_pushout_99.txt") | {"e0": 0.0, "half": 1.2e-9, "rail": 1.25e-9}
    with pytest.raises(ValueError, match="does not end in the state it writes"):
        measure.reference_delays([point], [values], VDD, "entry")


def test_reference_points_move_the_event_two_bracket_widths():
    for name in ("recovery/RESET_B", "setup_rise/D", "hold_fall/D"):
        points = measure.reference_points(CELL, ARCS[name], (0.01 * NS, 0.01 * NS), VDD)
        low, high = CELL.bracket_ns[ARCS[name].cls]
        for p in points:
            event = next(e.t for pin, w in p.waves.items() if pin == ARCS[name].pin for e in w.edges)
            assert abs(event - p.t_watch) == pytest.approx(2 * (high - low) * NS), name
            assert [n for n, _ in p.extra] == ["half", "rail"]
    assert measure.reference_points(CELL, ARCS["removal/RESET_B"], (0.01 * NS, 0.01 * NS), VDD) == []


# margins that guide the search

@pytest.mark.parametrize("name, positive", [("waveform_pushout_99.txt", True), ("waveform_pushout_101.txt", False)])
def test_push_out_margin_has_the_verdict_sign(name, positive):
    point = Point("take D", {}, 2.5e-9, T_CLK, [Check("q", 1, deadline=measure.deadline(T_CLK, D_REF))])
    values = values_of(point, name)
    assert bool(measure.margin(point, values, VDD) >= 0) is positive
    assert measure.margin(point, values, VDD) == pytest.approx(values["d0"] - 0.9)


@pytest.mark.parametrize("name, positive", [("waveform_glitch_99.txt", True), ("waveform_glitch_101.txt", False)])
def test_glitch_margin_has_the_verdict_sign(name, positive):
    point = Point("stay", {}, 2.5e-9, T_CLK, [Check("q", 1, standing=True, band=measure.GLITCH_BAND)])
    values = values_of(point, name)
    assert bool(measure.margin(point, values, VDD) >= 0) is positive
    assert measure.margin(point, values, VDD) == pytest.approx(values["x0"] - 0.9 * VDD)


def test_margin_of_a_low_level_is_mirrored():
    # Q holds 0: a glitch to 0.15 V leaves 0.03 V of the 0.18 V band, Q at 0.7 V by its deadline 0.2 V
    point = Point("write 0", {}, 2.5e-9, T_CLK,
                  [Check("q", 0, standing=True, band=measure.GLITCH_BAND, deadline=1.2e-9)])
    assert measure.margin(point, {"e0": 0.0, "x0": 0.15, "d0": 0.7}, VDD) == pytest.approx(0.03)
    assert measure.margin(point, {"e0": 0.0, "x0": 0.21, "d0": 0.7}, VDD) == pytest.approx(-0.03)


def test_margin_is_the_least_of_two_checks_in_both_orders():
    checks = [Check("q", 1, deadline=1.2e-9), Check("q_n", 0, deadline=1.2e-9)]
    for first, second in ((1.0, 0.95), (0.95, 1.0)):
        # q is 0.1 V past half, q_n 0.05 V short of its half from above
        values = {"e0": 1.8, "d0": first, "e1": 0.0, "d1": 1.8 - second}
        point = Point("p", {}, 2.5e-9, T_CLK, checks)
        assert measure.margin(point, values, VDD) == pytest.approx(min(first, second) - 0.9)


def test_margin_is_none_without_a_slope():
    # an end state off its band, or a point with end checks only, gives the search no slope
    point = Point("take D", {}, 2.5e-9, T_CLK, [Check("q", 1, deadline=1.2e-9)])
    assert measure.margin(point, {"e0": 1.5, "d0": 1.0}, VDD) is None
    assert measure.margin(Point("write 1", {}, 2.5e-9, T_CLK, [Check("q", 1)]), {"e0": 1.8}, VDD) is None
