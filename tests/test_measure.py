"""Stimuli and pass/fail criteria."""

from pathlib import Path

import pytest

from odcw import config, measure
from odcw.measure import Check, Edge, Point, Wave

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
ARCS = {a.name: a for a in CELL.arcs}
NS, PS = 1e-9, 1e-12


def point(*checks):
    return Point("p", {}, 1e-9, 0.5e-9, list(checks))


# vdd = 1.6 V: level 1 ends at >= 1.44 V, level 0 at <= 0.16 V; a standing output stays on its side of 0.8 V.
@pytest.mark.parametrize("end, ok", [(1.44, True), (1.4401, True), (1.4399, False)])
def test_level1_end_band(end, ok):
    assert measure.passes(point(Check("q", 1)), {"e0": end}, 1.6) is ok


@pytest.mark.parametrize("end, ok", [(0.16, True), (0.1599, True), (0.1601, False)])
def test_level0_end_band(end, ok):
    assert measure.passes(point(Check("q", 0)), {"e0": end}, 1.6) is ok


@pytest.mark.parametrize("level, end, extreme, ok", [
    (1, 1.6, 0.8001, True), (1, 1.6, 0.7999, False),
    (0, 0.0, 0.7999, True), (0, 0.0, 0.8001, False)])
def test_standing_half_swing(level, end, extreme, ok):
    assert measure.passes(point(Check("q", level, standing=True)), {"e0": end, "x0": extreme}, 1.6) is ok


def test_missing_measure_raises_keyerror():
    with pytest.raises(KeyError):
        measure.passes(point(Check("q", 1), Check("q_n", 0)), {"e0": 1.6}, 1.6)
    with pytest.raises(KeyError):
        measure.passes(point(Check("q", 1, standing=True)), {"e0": 1.6}, 1.6)


def expect(points_, q):
    """Every point checks Q = q, Q_N = !q and the slave node (holds IQ_N) = !q."""
    for p in points_:
        got = {c.node: c.level for c in p.checks}
        assert got == {"q": q, "q_n": 1 - q, "xdut.sa": 1 - q}


@pytest.mark.parametrize("arc, v0", [("clock_pulse_high/CLK", 0), ("clock_pulse_low/CLK", 1)])
def test_clock_pulse(arc, v0):
    slew, width = 0.5 * NS, 0.9 * NS
    pts = measure.clock_pulse(CELL, ARCS[arc], slew, width)
    assert [p.label for p in pts] == ["write 0", "write 1"]
    for level, p in zip((0, 1), pts):
        clk = p.waves["CLK"]
        assert clk.v0 == v0 and [e.level for e in clk.edges] == [1 - v0, v0]
        assert clk.edges[1].t - clk.edges[0].t == pytest.approx(width, rel=1e-12)
        assert all(e.ramp == pytest.approx(slew / 0.6, rel=1e-12) for e in clk.edges)
        assert p.waves["D"].v0 == level and not p.waves["D"].edges
        expect([p], level)
        # the stored level before the pulse is !level: RESET_B holds 0 for write 1, SET_B for write 0
        hold = "RESET_B" if level == 1 else "SET_B"
        assert p.waves[hold].v0 == 0 and p.waves[hold].edges[0].level == 1


@pytest.mark.parametrize("arc, value", [("async_pulse/SET_B", 1), ("async_pulse/RESET_B", 0)])
def test_async_pulse(arc, value):
    slew, width = 0.1 * NS, 0.3 * NS
    pts = measure.async_pulse(CELL, ARCS[arc], slew, width)
    assert [p.label for p in pts] == ["CLK=0", "CLK=1"]
    for clk, p in zip((0, 1), pts):
        assert p.waves["CLK"].v0 == clk and not p.waves["CLK"].edges
        pin = p.waves[ARCS[arc].pin]
        assert pin.v0 == 1 and [e.level for e in pin.edges] == [0, 1]
        assert pin.edges[1].t - pin.edges[0].t == pytest.approx(width, rel=1e-12)
        assert all(e.ramp == pytest.approx(slew / 0.6, rel=1e-12) for e in pin.edges)
        assert p.waves["D"].v0 == 1 - value
        expect([p], value)


@pytest.mark.parametrize("pin, value", [("RESET_B", 0), ("SET_B", 1)])
@pytest.mark.parametrize("t", [40 * PS, -40 * PS])
def test_recovery_release_before_clk(pin, value, t):
    (p,) = measure.recovery(CELL, ARCS[f"recovery/{pin}"], 0.5 * NS, 0.01 * NS, t, {"take D": {"half": 0.3 * NS, "rail": 0.4 * NS}})
    clk, rel = p.waves["CLK"].edges[0], p.waves[pin].edges[0]
    assert clk.t - rel.t == pytest.approx(t, rel=1e-9)
    assert clk.ramp == pytest.approx(0.5 * NS / 0.6, rel=1e-12)
    assert rel.ramp == pytest.approx(0.01 * NS / 0.6, rel=1e-12)
    assert p.waves[pin].v0 == 0 and p.waves["D"].v0 == 1 - value
    expect([p], 1 - value)          # Q takes D
    assert not any(c.standing for c in p.checks)


@pytest.mark.parametrize("pin, value", [("RESET_B", 0), ("SET_B", 1)])
@pytest.mark.parametrize("t", [40 * PS, -40 * PS])
def test_removal_release_after_clk(pin, value, t):
    (p,) = measure.removal(CELL, ARCS[f"removal/{pin}"], 0.01 * NS, 0.5 * NS, t)
    clk, rel = p.waves["CLK"].edges[0], p.waves[pin].edges[0]
    assert rel.t - clk.t == pytest.approx(t, rel=1e-9)
    assert p.t_watch == pytest.approx(clk.t - clk.ramp / 2, rel=1e-12)
    expect([p], value)              # Q stays set (reset)
    assert {c.node for c in p.checks if c.standing} == {"q", "q_n"}


def test_floor():
    slew = 0.5 * NS
    for name in ("clock_pulse_high/CLK", "async_pulse/SET_B"):
        assert measure.floor(ARCS[name], (slew,)) == pytest.approx(slew / 0.6, rel=1e-12)
    for name in ("recovery/RESET_B", "removal/SET_B"):
        assert measure.floor(ARCS[name], (slew, slew)) is None


def test_wave_overlapping_edges_raise():
    with pytest.raises(ValueError, match="overlaps"):
        Wave(0, [Edge(1.0e-9, 0.2e-9, 1), Edge(1.1e-9, 0.2e-9, 0)]).check("CLK")


def test_wave_edge_keeping_level_raises():
    with pytest.raises(ValueError, match="does not change the level"):
        Wave(0, [Edge(1.0e-9, 0.1e-9, 1), Edge(2.0e-9, 0.1e-9, 1)]).check("CLK")


def test_wave_touching_edges_pass():
    # width == ramp: the second ramp starts where the first ends (the edge-limited pulse)
    Wave(0, [Edge(1.0e-9, 0.2e-9, 1), Edge(1.2e-9, 0.2e-9, 0)]).check("CLK")
