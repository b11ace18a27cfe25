"""Latch setup and hold stimuli."""
import itertools
import json
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from odcw import char, config, logic, measure, refine
from odcw.liberty import write as lib_write
from odcw.errors import ConfigError
from odcw.measure import GLITCH_BAND, REFERENCE_WIDTHS, STAND_BAND, levels_at, ramp

ROOT = Path(__file__).resolve().parents[1]
CELLS = config.load_cells(ROOT / "cellset.yaml")
LATCH = CELLS["odcw_strbcap_1"]
FLOP = CELLS["odcw_dfsr_1"]
ARCS = {a.name: a for a in LATCH.arcs}
FLOP_ARCS = {a.name: a for a in FLOP.arcs}
VDD = 1.8
NS = 1e-9
CLOSING = {"strobe_rd": "STROBE", "strobe_pgm": "STROBE", "rden_open": "RDEN", "pgmen_open": "PGMEN"}
MODES = {"RDEN": "pgmen_low", "PGMEN": "rden_low"}
OFFSETS = (0.3 * NS, -0.2 * NS)
REFS = {"write 0": {"half": 0.25 * NS, "rail": 0.4 * NS}, "write 1": {"half": 0.2 * NS, "rail": 0.3 * NS}}
AFTER = {"after close": {"STROBE": 0.6 * NS, "PGMEN": 0.9 * NS}}


def after(arc) -> dict | None:
    """The low widths of an `after_low` arc's points."""
    return AFTER if arc.after_low else None


# PGMEN's tables follow the close by STROBE and the close by PGMEN, so each gives four points
LABELS = {"RDEN": ["write 0", "write 1"],
          "PGMEN": [f"write {level} after {pin} closes" for pin in ("STROBE", "PGMEN") for level in (0, 1)]}


D_SETUP = {"class": "setup", "pin": "D", "related": "STROBE", "edge": "fall", "sense": "rise",
           "when": "RDEN&!PGMEN", "sdf_cond": "strobe_rd", "slews": [0.01, 0.5], "constrained_slews": [0.01, 0.5]}
PULSE = {"class": "enable_pulse", "pin": "STROBE", "sense": "high", "when": "RDEN&!PGMEN", "sdf_cond": "strobe_rd",
         "slews": [0.01, 0.5]}


def arc_row(base: dict = D_SETUP, drop: tuple[str, ...] = (), **change) -> dict:
    row = {**base, **change}
    return {key: value for key, value in row.items() if key not in drop}


def latch_with(tmp_path: Path, *rows: dict) -> config.Cell:
    """The strobe latch of cellset.yaml with `rows` in place of its arcs."""
    data = yaml.safe_load((ROOT / "cellset.yaml").read_text())
    row = {**data["cells"]["odcw_strbcap_1"], "arcs": list(rows)}
    row.pop("left_out", None)
    path = tmp_path / "cellset.yaml"
    path.write_text(yaml.safe_dump({"defaults": data["defaults"], "cells": {"odcw_strbcap_1": row}}))
    return config.load_cells(path, ROOT)["odcw_strbcap_1"]


def q_check(point: measure.Point) -> measure.Check:
    return next(c for c in point.checks if c.node == "q")


def ramp_start(edge: measure.Edge) -> float:
    return edge.t - edge.ramp / 2


def check_waves(point: measure.Point) -> None:
    for pin, wave in point.waves.items():
        wave.check(pin)
        assert all(ramp_start(e) >= 0 for e in wave.edges), pin


def check_sides(point: measure.Point, arc, moving: tuple[str, ...]) -> None:
    """Every pin but `moving` stands still, the pins of the `when` at its levels."""
    when = logic.literals(arc.when)
    for pin, wave in point.waves.items():
        if pin in moving:
            continue
        assert wave.edges == [], pin
        assert wave.v0 == when.get(pin, wave.v0), pin
    assert set(when) <= set(point.waves)


# configuration

@pytest.mark.parametrize("cls", ["setup", "hold"])
def test_falling_edge_gives_the_falling_timing_type(tmp_path, cls):
    (arc,) = latch_with(tmp_path, arc_row(**{"class": cls})).arcs
    print(f"{arc.name}: {arc.timing_type}")
    assert (arc.related_edge, arc.timing_type, arc.latch) == ("fall", f"{cls}_falling", True)


def test_cell_set_arcs_take_their_edge():
    for name, arc in ARCS.items():
        if arc.cls in ("setup", "hold"):
            expected = "rising" if measure.is_mode_pin(LATCH, arc) and arc.cls == "hold" else "falling"
            assert arc.timing_type == f"{arc.cls}_{expected}", name
    assert {FLOP_ARCS[f"{cls}_rise/D"].timing_type for cls in ("setup", "hold")} == {"setup_rising", "hold_rising"}


@pytest.mark.parametrize("row", [
    arc_row(PULSE, edge="fall"),
    arc_row(edge="falling"),
    arc_row(edge="Fall"),
    arc_row(edge=None),
    arc_row(edge=1),
])
def test_bad_edge_fails(tmp_path, row):
    with pytest.raises(ConfigError, match="`edge`"):
        latch_with(tmp_path, row)


def test_rising_edge_on_a_pulse_fails(tmp_path):
    with pytest.raises(ConfigError, match="`edge`"):
        latch_with(tmp_path, arc_row(PULSE, edge="rise"))


@pytest.mark.parametrize("cls", ["setup", "hold"])
def test_latch_setup_and_hold_need_a_when(tmp_path, cls):
    with pytest.raises(ConfigError, match="needs a `when`"):
        latch_with(tmp_path, arc_row(drop=("when", "sdf_cond"), **{"class": cls}))


def test_latch_arcs_are_named_by_their_condition():
    for name in ("setup_rise/D/strobe_rd", "hold_fall/D/strobe_pgm", "setup_fall/D/rden_open",
                 "hold_rise/D/pgmen_open", "hold_fall/RDEN/pgmen_low", "setup_rise/PGMEN/rden_low"):
        assert ARCS[name].latch and name.endswith(f"/{ARCS[name].sdf_cond}"), name
    assert {"setup_rise/D", "setup_fall/D", "hold_rise/D", "hold_fall/D"} <= set(FLOP_ARCS)
    assert not any(arc.latch for arc in FLOP.arcs)


@pytest.mark.parametrize("row", [
    arc_row(drop=("edge",)),
    arc_row(**{"class": "hold"}, drop=("edge",)),
    arc_row(pin="RDEN", sense="fall", edge="fall", when="!PGMEN", sdf_cond="pgmen_low", **{"class": "hold"}),
])
def test_related_edge_that_the_stimulus_does_not_use_fails(tmp_path, row):
    with pytest.raises((ConfigError, ValueError)):
        cell = latch_with(tmp_path, row)
        measure.points_for(cell, cell.arcs[0], (0.01 * NS, 0.01 * NS), 0.1 * NS, REFS)


# D setup and hold against each closing edge

def events(p: measure.Point, arc, closing: str, t: float) -> tuple[measure.Edge, measure.Edge]:
    """The one edge of the closing pin and the one edge of D in a point."""
    (close,) = p.waves[closing].edges
    (data,) = p.waves["D"].edges
    print(f"{arc.name} at {t / NS:g} ns: {closing} {close.t / NS:.3f} ns, D {data.t / NS:.3f} ns")
    return close, data


@pytest.mark.parametrize("t", OFFSETS)
@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("condition", CLOSING)
def test_setup_moves_d_before_the_close(condition, sense, t):
    arc, closing = ARCS[f"setup_{sense}/D/{condition}"], CLOSING[condition]
    level = 1 if sense == "rise" else 0
    (p,) = measure.latch_setup(LATCH, arc, 0.1 * NS, 0.5 * NS, t, REFS)
    close, data = events(p, arc, closing, t)

    # check the two events
    assert p.label == f"write {level}"
    assert (p.waves[closing].v0, close.level) == (1, 0)
    assert (p.waves["D"].v0, data.level) == (1 - level, level)
    assert close.t - data.t == pytest.approx(t)
    assert p.t_watch == data.t

    # check the mode
    check_sides(p, arc, ("D", closing))
    assert measure.opens(LATCH, levels_at(p, 0.0))
    assert not measure.opens(LATCH, levels_at(p, close.t))
    assert logic.value(LATCH.legal, levels_at(p, 0.0))

    # check the deadline and the end
    q = q_check(p)
    assert (q.level, q.deadline) == (level, pytest.approx(data.t + 1.1 * REFS[p.label]["half"]))
    assert [c.node for c in p.checks if c.deadline is not None] == ["q"]
    last = max(close.t + close.ramp / 2, data.t + data.ramp / 2)
    assert p.t_end == pytest.approx(max(last, q.deadline) + LATCH.settle_ns * NS)
    assert p.t_end > q.deadline
    check_waves(p)


def test_setup_runs_past_a_late_deadline():
    arc = ARCS["setup_rise/D/strobe_pgm"]
    slow = {"write 1": {"half": 12 * NS, "rail": 15 * NS}}
    (p,) = measure.latch_setup(LATCH, arc, 0.01 * NS, 0.01 * NS, 0.5 * NS, slow)
    assert q_check(p).deadline == pytest.approx(p.t_watch + 13.2 * NS)
    assert p.t_end == pytest.approx(q_check(p).deadline + LATCH.settle_ns * NS)


@pytest.mark.parametrize("t", OFFSETS)
@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("condition", CLOSING)
def test_hold_moves_d_after_the_close(condition, sense, t):
    arc, closing = ARCS[f"hold_{sense}/D/{condition}"], CLOSING[condition]
    level = 0 if sense == "rise" else 1
    (p,) = measure.latch_hold(LATCH, arc, 0.1 * NS, 0.5 * NS, t)
    close, data = events(p, arc, closing, t)

    # check the two events
    assert p.label == f"hold {level}"
    assert (p.waves[closing].v0, close.level) == (1, 0)
    assert (p.waves["D"].v0, data.level) == (level, 1 - level)
    assert data.t - close.t == pytest.approx(t)
    check_sides(p, arc, ("D", closing))
    assert measure.opens(LATCH, levels_at(p, 0.0))
    assert not measure.opens(LATCH, levels_at(p, close.t))

    # check the glitch band and the window
    got = {(c.node, c.level, c.standing, c.band, c.deadline) for c in p.checks}
    assert got == {("q", level, True, GLITCH_BAND, None), ("q_n", 1 - level, True, GLITCH_BAND, None),
                   ("xdut.x", 1 - level, False, STAND_BAND, None)}
    assert p.t_watch == pytest.approx(min(ramp_start(close), ramp_start(data)))
    assert p.t_end == pytest.approx(max(close.t + close.ramp / 2, data.t + data.ramp / 2) + LATCH.settle_ns * NS)
    check_waves(p)


@pytest.mark.parametrize("close_slew, data_slew, t, first", [
    (0.01, 1.5, 0.3 * NS, "D"),
    (1.5, 0.01, -0.3 * NS, "STROBE"),
    (0.01, 0.01, 0.3 * NS, "STROBE"),
    (0.01, 0.01, -0.3 * NS, "D"),
])
def test_hold_watches_from_the_earlier_ramp(close_slew, data_slew, t, first):
    (p,) = measure.latch_hold(LATCH, ARCS["hold_rise/D/strobe_rd"], close_slew * NS, data_slew * NS, t)
    assert p.t_watch == pytest.approx(ramp_start(p.waves[first].edges[0]))
    assert all(ramp_start(w.edges[0]) >= p.t_watch - 1e-18 for w in p.waves.values() if w.edges)


# mode pins against STROBE

def check_mode_point(p: measure.Point, arc, level: int, t: float) -> None:
    """A mode point: closed until its first event, the `when` held, and open between the events
    only where t is positive."""
    mode, strobe = p.waves[arc.pin].edges[-1], p.waves["STROBE"].edges[-1]
    start = min(ramp_start(mode), ramp_start(strobe))

    # check the stored level and the state before the events
    assert measure.opens(LATCH, levels_at(p, 0.0)) and levels_at(p, 0.0)["D"] == 1 - level
    before = levels_at(p, start - 1e-12)
    assert not measure.opens(LATCH, before), before
    assert before["D"] == level

    # check the mode and the short enable
    check_sides(p, arc, ("D", "STROBE", arc.pin))
    for time in sorted({e.t for wave in p.waves.values() for e in wave.edges}):
        assert logic.value(LATCH.legal, levels_at(p, time)), time
    assert measure.opens(LATCH, levels_at(p, (mode.t + strobe.t) / 2)) is (t > 0)
    assert p.t_watch == pytest.approx(min(mode.t, strobe.t))
    last = max(mode.t + mode.ramp / 2, strobe.t + strobe.ramp / 2)
    assert p.t_end == pytest.approx(last + LATCH.settle_ns * NS)
    assert {(c.node, c.level) for c in p.checks} == {("q", level), ("q_n", 1 - level), ("xdut.x", 1 - level)}
    check_waves(p)


# hold: STROBE rises, then the mode pin falls; setup: the mode pin rises, then STROBE falls
@pytest.mark.parametrize("kind, builder, opens_first", [("hold_fall", measure.mode_hold, "STROBE"),
                                                        ("setup_rise", measure.mode_setup, "mode")])
@pytest.mark.parametrize("t", OFFSETS)
@pytest.mark.parametrize("pin", MODES)
def test_mode_pin_edge_is_t_from_strobe(pin, t, kind, builder, opens_first):
    arc = ARCS[f"{kind}/{pin}/{MODES[pin]}"]
    points = builder(LATCH, arc, 0.1 * NS, 0.5 * NS, t, after(arc))
    assert [p.label for p in points] == LABELS[pin]
    for p in points:
        level = int(p.label[6])
        mode, strobe = p.waves[pin].edges[-1], p.waves["STROBE"].edges[-1]
        first, second = (strobe, mode) if opens_first == "STROBE" else (mode, strobe)
        print(f"{arc.name} {p.label} at {t / NS:g} ns: STROBE {strobe.t / NS:.3f} ns, {pin} {mode.t / NS:.3f} ns")
        assert (first.level, second.level) == (1, 0)
        assert second.t - first.t == pytest.approx(t)
        check_mode_point(p, arc, level, t)


@pytest.mark.parametrize("builder, name, when", [
    (measure.mode_setup, "setup_rise/RDEN/pgmen_low", "PGMEN"),
    (measure.mode_hold, "hold_fall/PGMEN/rden_low", "RDEN"),
])
def test_mode_when_that_keeps_the_latch_open_fails(builder, name, when):
    with pytest.raises(ValueError):
        builder(LATCH, replace(ARCS[name], when=when), 0.01 * NS, 0.01 * NS, 0.3 * NS)


# dispatch and references

@pytest.mark.parametrize("name, builder", [
    ("setup_fall/D/rden_open", lambda arc, index, t: measure.latch_setup(LATCH, arc, *index, t, REFS)),
    ("hold_rise/D/pgmen_open", lambda arc, index, t: measure.latch_hold(LATCH, arc, *index, t)),
    ("setup_rise/PGMEN/rden_low", lambda arc, index, t: measure.mode_setup(LATCH, arc, *index, t, AFTER)),
    ("hold_fall/RDEN/pgmen_low", lambda arc, index, t: measure.mode_hold(LATCH, arc, *index, t)),
])
def test_points_for_picks_the_latch_builder(name, builder):
    arc, index = ARCS[name], (0.01 * NS, 0.5 * NS)
    assert measure.points_for(LATCH, arc, index, 0.2 * NS, {**REFS, **AFTER}) == builder(arc, index, 0.2 * NS)


@pytest.mark.parametrize("sense", ["rise", "fall"])
@pytest.mark.parametrize("condition", CLOSING)
def test_setup_reference_closes_two_bracket_widths_after_d(condition, sense):
    arc = ARCS[f"setup_{sense}/D/{condition}"]
    low, high = arc.bracket_ns or LATCH.bracket_ns["setup"]
    level = 1 if sense == "rise" else 0
    (p,) = measure.reference_points(LATCH, arc, (0.01 * NS, 0.5 * NS), VDD)
    (close,) = p.waves[CLOSING[condition]].edges
    (data,) = p.waves["D"].edges
    print(f"{arc.name}: close {(close.t - data.t) / NS:g} ns after D")

    # check the events
    assert p.label == f"write {level}"
    assert close.t - data.t == pytest.approx(REFERENCE_WIDTHS * (high - low) * NS)
    assert p.t_watch == data.t and data.ramp == pytest.approx(ramp(0.5 * NS))
    assert close.ramp == pytest.approx(ramp(0.01 * NS))

    # check the crossings and the plain end state
    edge, rail = ("rise", 0.9 * VDD) if level else ("fall", 0.1 * VDD)
    assert p.extra == [measure.crossing("half", "q", 0.5 * VDD, edge, ramp_start(data)),
                       measure.crossing("rail", "q", rail, edge, ramp_start(data))]
    assert all(c.deadline is None and not c.standing for c in p.checks)
    assert q_check(p).level == level
    check_waves(p)


def test_hold_and_mode_pins_take_no_reference():
    names = [name for name, arc in ARCS.items()
             if arc.cls == "hold" or (arc.cls == "setup" and measure.is_mode_pin(LATCH, arc))]
    assert len(names) == 12
    for name in names:
        assert measure.reference_points(LATCH, ARCS[name], (0.01 * NS, 0.01 * NS), VDD) == [], name


def test_reference_keys():
    # a latch's reference runs at the entry's own pair, the close and D transitions
    arc = ARCS["setup_rise/D/strobe_pgm"]
    ref = char.reference_key((arc.name, 0.5, 1.5), arc)
    assert ref == (arc.name, 0.5, 1.5)
    assert char.reference_key((arc.name, 0.01, 1.5), arc) != ref
    index = char.reference_index(ref, arc)
    assert index == pytest.approx((0.5 * NS, 1.5 * NS))
    (p,) = measure.reference_points(LATCH, arc, index, VDD)
    assert p.waves["D"].edges[0].ramp == pytest.approx(ramp(1.5 * NS))
    assert p.waves[CLOSING["strobe_pgm"]].edges[0].ramp == pytest.approx(ramp(0.5 * NS))

    # check the flip-flop, in both orders of unequal transitions, and a one-axis key
    flop = FLOP_ARCS["setup_rise/D"]
    for related, constrained in ((0.5, 1.5), (1.5, 0.5)):
        ref = char.reference_key((flop.name, related, constrained), flop)
        assert ref == (flop.name, related, constrained)
        assert char.reference_index(ref, flop) == pytest.approx((related * NS, constrained * NS))
    pulse = ARCS["enable_pulse_high/STROBE/strobe_rd"]
    assert char.reference_key((pulse.name, 0.1), pulse) == (pulse.name, 0.1)


def test_flop_reference_takes_the_entry_constrained_transition():
    flop = FLOP_ARCS["recovery/RESET_B"]
    key = (flop.name, 0.242, 1.375)
    (p,) = measure.reference_points(FLOP, flop, char.reference_index(char.reference_key(key, flop), flop), VDD)
    (release,) = p.waves["RESET_B"].edges
    (clk,) = p.waves["CLK"].edges
    assert release.ramp == pytest.approx(ramp(1.375 * NS))
    assert clk.ramp == pytest.approx(ramp(0.242 * NS))


# garbled or missing input

@pytest.mark.parametrize("name, when", [
    ("setup_rise/D/rden_open", "STROBE&PGMEN"),
    ("hold_fall/D/pgmen_open", "STROBE&RDEN"),
    ("setup_fall/D/strobe_rd", "!RDEN&!PGMEN"),
    ("hold_rise/D/pgmen_open", "!STROBE&!RDEN"),
])
def test_when_at_which_the_fall_does_not_close_fails(name, when):
    arc = replace(ARCS[name], when=when)
    with pytest.raises(ValueError, match="does not close the latch"):
        measure.latch_open_levels(LATCH, arc)
    with pytest.raises(ValueError, match="does not close the latch"):
        measure.points_for(LATCH, arc, (0.01 * NS, 0.01 * NS), 0.1 * NS, REFS)


@pytest.mark.parametrize("when", ["RDEN|!PGMEN", "RDEN&&!PGMEN", "RDEN&!RDEN", None])
def test_garbled_when_fails(when):
    with pytest.raises(ValueError):
        measure.latch_open_levels(LATCH, replace(ARCS["setup_rise/D/strobe_rd"], when=when))


def test_setup_without_its_reference_fails():
    arc = ARCS["setup_fall/D/strobe_rd"]
    with pytest.raises(KeyError, match="write 0"):
        measure.latch_setup(LATCH, arc, 0.01 * NS, 0.01 * NS, 0.1 * NS, {"write 1": REFS["write 1"]})
    with pytest.raises(TypeError):
        measure.points_for(LATCH, arc, (0.01 * NS, 0.01 * NS), 0.1 * NS, None)


# CI's sample: classes left out

def test_leave_out_keeps_the_other_classes():
    kept = config.leave_out(LATCH, ["setup", "hold"])
    assert {a.cls for a in kept.arcs} == {"enable_pulse"}
    assert config.leave_out(LATCH, []).arcs == LATCH.arcs


@pytest.mark.parametrize("classes", [["setpu"], ["enable_pulse", "setup", "hold"]])
def test_leave_out_refuses_an_unknown_class_or_no_arc_left(classes):
    with pytest.raises(ConfigError):
        config.leave_out(LATCH, classes)


def record_of(cell: config.Cell, tmp_path: Path) -> Path:
    """A char record of `cell` at tt with one value a table, and its path."""
    grids = {}
    for k, arc in enumerate(cell.arcs):
        axes = char.axes(arc)
        values = {p: refine.Value(0.1 + 0.01 * k) for p in itertools.product(*axes)}
        grids[arc.name] = refine.Grid(axes, values)
        grids[arc.name].status = "met"
    corner = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
    tmp_path.mkdir(exist_ok=True)
    path = tmp_path / "odcw_strbcap_1.json"
    path.write_text(json.dumps({"result": char.result_dict(cell, corner, grids)}))
    return path


def test_subset_equals_the_library_of_the_reduced_cell(tmp_path):
    corner = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
    sample = config.leave_out(LATCH, ["setup", "hold"])
    char.write_subset(sample, corner, record_of(LATCH, tmp_path), tmp_path / "subset.lib")

    # the reduced cell's own char output, written straight
    result = json.loads(record_of(sample, tmp_path / "reduced").read_text())["result"]
    lib_write.write_cell_lib(result, tmp_path / "reduced.lib", char.header_comment(sample, corner))
    assert (tmp_path / "subset.lib").read_text() == (tmp_path / "reduced.lib").read_text()
    assert "setup_falling" not in (tmp_path / "subset.lib").read_text()


def test_subset_fails_on_a_missing_record_or_table(tmp_path):
    corner = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
    with pytest.raises(char.CharError, match="no characterisation record"):
        char.write_subset(LATCH, corner, tmp_path / "none.json", tmp_path / "out.lib")
    sample = config.leave_out(LATCH, ["setup", "hold"])
    with pytest.raises(char.CharError, match="no group"):
        char.write_subset(LATCH, corner, record_of(sample, tmp_path), tmp_path / "out.lib")
