"""Deck rendering."""

import re
from pathlib import Path

import pytest

from odcw import config, deck, measure

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
ARCS = {a.name: a for a in CELL.arcs}
NS, PS = 1e-9, 1e-12


def render(points, kind="pulse"):
    return deck.render(CELL, CORNER, kind, points, "* models left out")


def per_point(text):
    """[{param: value}] of each point, read back from the rendered alterparam lines."""
    blocks = re.split(r"^\* point \d+: .*$", text, flags=re.M)[1:]
    return [{m[1]: float(m[2]) for m in re.finditer(r"^alterparam (\w+) = (\S+)$", b, flags=re.M)} for b in blocks]


def breakpoints(text, values, pin):
    """PWL times of `pin`'s source, each expression `p_tk-p_rk/2` / `p_tk+p_rk/2` evaluated."""
    line = next(ln for ln in text.splitlines() if ln.startswith(f"V{pin} "))
    times = [0.0]
    for t, sign, r in re.findall(r"'(\w+_t\d+)([-+])(\w+_r\d+)/2'", line):
        times.append(values[t] + (1 if sign == "+" else -1) * values[r] / 2)
    return times


def monotonic(times):
    """Never back in time; equal times (touching ramps) are allowed here."""
    return all(b >= a for a, b in zip(times, times[1:]))


def mixed_points(width_of):
    pts = []
    for slew in (0.01 * NS, 0.5 * NS, 1.5 * NS):
        pts += measure.clock_pulse(CELL, ARCS["clock_pulse_high/CLK"], slew, width_of(slew))
        pts += measure.async_pulse(CELL, ARCS["async_pulse/SET_B"], slew, width_of(slew) + 7 * PS)
    return pts


def test_pwl_monotonic_mixed_edge_counts():
    # CLK has 2 edges in clock_pulse points, 0 in async_pulse points; SET_B 2 or 1; D 0.
    pts = mixed_points(lambda slew: measure.ramp(slew) + 123.4 * PS)
    text = render(pts)
    got = per_point(text)
    assert len(got) == len(pts)
    first = {m[1]: float(m[2]) for m in re.finditer(r"^\.param (\w+)=(\S+)$", text, flags=re.M)}
    assert {k: v for k, v in first.items() if k != "vdd"} == got[0]
    for values in got:
        for pin in CELL.inputs:
            assert monotonic(breakpoints(text, values, pin)), (pin, values)


def test_pwl_monotonic_at_the_floor():
    # Round 1 probes every pulse entry at its floor (width = ramp): the second ramp starts where the
    # first ends. Both times are rounded to 7 digits (%.6e) before ngspice adds them up.
    pts = mixed_points(measure.ramp)
    text = render(pts)
    for values in per_point(text):
        for pin in CELL.inputs:
            assert monotonic(breakpoints(text, values, pin)), (pin, values)


def test_missing_stimulus_raises():
    (p,) = measure.recovery(CELL, ARCS["recovery/RESET_B"], 0.01 * NS, 0.01 * NS, 50 * PS, {"take D": {"half": 300 * PS, "rail": 400 * PS}})
    del p.waves["D"]
    with pytest.raises(ValueError, match="no stimulus for D"):
        render([p], "recrem")


def test_one_reset_and_tran_per_point():
    pts = mixed_points(lambda slew: measure.ramp(slew) + 50 * PS)
    body = render(pts).split(".control", 1)[1]
    assert len(re.findall(r"^reset$", body, flags=re.M)) == len(pts)
    stops = re.findall(r"^tran 10p (\S+)$", body, flags=re.M)
    assert [float(s) for s in stops] == [float(f"{p.stop():.6e}") for p in pts]


def test_echo_names_every_expected_measure():
    pts = (measure.removal(CELL, ARCS["removal/SET_B"], 0.5 * NS, 0.01 * NS, 30 * PS)
           + measure.recovery(CELL, ARCS["recovery/SET_B"], 0.5 * NS, 0.01 * NS, -30 * PS, {"take D": {"half": 300 * PS, "rail": 400 * PS}}))
    text = render(pts, "recrem")
    echoed = re.findall(r'^echo "ODCW (\d+) (\w+) \$&(\w+)"$', text, flags=re.M)
    assert all(name == ref for _, name, ref in echoed)
    for i, p in enumerate(pts):
        assert [n for k, n, _ in echoed if int(k) == i] == measure.expected_names(p)
    # removal: 3 end reads + 2 standing extremes; recovery: 3 end reads + Q at its deadline
    assert measure.expected_names(pts[0]) == ["e0", "x0", "e1", "x1", "e2"]
    assert measure.expected_names(pts[1]) == ["e0", "d0", "e1", "e2"]


def test_capped_step_follows_every_stop():
    pts = mixed_points(lambda slew: measure.ramp(slew) + 50 * PS)
    body = deck.render(CELL, CORNER, "pulse", pts, "* models left out", max_step="3p").split(".control", 1)[1]
    stops = re.findall(r"^tran 10p (\S+) 0 3p$", body, flags=re.M)
    assert [float(s) for s in stops] == [float(f"{p.stop():.6e}") for p in pts]


@pytest.mark.parametrize("step", ["3", "3x", "p", "3 p", "-3p"])
def test_garbled_step_cap_fails(step):
    pts = mixed_points(lambda slew: measure.ramp(slew) + 50 * PS)
    with pytest.raises(ValueError, match="largest time step"):
        deck.render(CELL, CORNER, "pulse", pts, "* models left out", max_step=step)
