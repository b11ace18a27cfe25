"""Latch stimuli, configuration and Liberty form."""
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from odcw import config, delay, logic, measure
from odcw.config import Arc, DelayArc
from odcw.errors import ConfigError

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["STROBE", "D", "RDEN", "PGMEN", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]
READ, PROGRAM = "RDEN&!PGMEN", "!RDEN&PGMEN"


def cellset(tmp_path: Path, **change) -> Path:
    """A cell set of one latch, with a stub netlist, and `change` merged into its row."""
    (tmp_path / "latch.spice").write_text(f".subckt odcw_strbcap_1 {' '.join(PORTS)}\n.ends\n")
    defaults = yaml.safe_load((ROOT / "cellset.yaml").read_text())["defaults"]
    row = {"netlist": "latch.spice", "verilog": "latch.v", "ports": PORTS, "inputs": PORTS[:4],
           "outputs": {"Q": "IQ", "Q_N": "IQ_N"}, "roles": {"enable": "STROBE", "data": "D"},
           "open": {"RDEN": 1, "PGMEN": 0}, "state_node": "x", "area": 0.0, "run_limit": 100, "simulated_ns_limit": 1000,
           "latch": {"enable": "STROBE&(RDEN|PGMEN)", "data_in": "D"}, "legal": "!(RDEN&PGMEN)",
           "arcs": [{"class": "enable_pulse", "pin": "STROBE", "sense": "high", "when": READ,
                     "sdf_cond": "strobe_rd", "slews": [0.01, 0.5]}]}
    for key, value in change.items():
        if value is None:
            row.pop(key)
        else:
            row[key] = value
    path = tmp_path / "cellset.yaml"
    path.write_text(yaml.safe_dump({"defaults": defaults, "cells": {"odcw_strbcap_1": row}}))
    return path


def latch(tmp_path: Path, **change):
    return config.load_cells(cellset(tmp_path, **change))["odcw_strbcap_1"]


levels_at = measure.levels_at


def test_levels_at_counts_an_edge_from_its_half_time():
    wave = measure.Wave(0, [measure.Edge(1e-9, 1e-10, 1), measure.Edge(2e-9, 1e-10, 0)])
    point = measure.Point("p", {"A": wave, "B": measure.Wave(1)}, 3e-9, 0.0, [])
    assert [levels_at(point, t)["A"] for t in (0.99e-9, 1e-9, 1.99e-9, 2e-9)] == [0, 1, 1, 0]
    assert levels_at(point, 0.0, ("A",)) == {"B": 1}


def edge_times(point: measure.Point) -> list[float]:
    return sorted({e.t for w in point.waves.values() for e in w.edges})


def test_latch_cell_reads(tmp_path):
    cell = latch(tmp_path)
    assert (cell.storage, cell.clock, cell.data, cell.set_pin, cell.ff) == ("latch", "STROBE", "D", None, None)
    assert cell.open_levels == {"RDEN": 1, "PGMEN": 0}


@pytest.mark.parametrize("change, message", [
    ({"ff": {"clocked_on": "STROBE", "next_state": "D"}}, "exactly one of `ff` and `latch`"),
    ({"open": {"RDEN": 0, "PGMEN": 0}}, "does not follow STROBE"),
    ({"open": {"RDEN": 1, "PGMEN": 1}}, "not `legal`"),
    ({"open": {"RDEN": 1}}, "level to each pin of the enable"),
    ({"latch": {"enable": "STROBE&(RDEN|", "data_in": "D"}}, "`enable`"),
    ({"latch": {"enable": "STROBE&(RDEN|PGMEN)", "data_in": "RDEN"}}, "is not the data pin"),
    ({"legal": "!(RDEN&&PGMEN)"}, "`legal`"),
    ({"arcs": [{"class": "enable_pulse", "pin": "STROBE", "sense": "high", "when": "RDEN&&!PGMEN",
                "sdf_cond": "strobe_rd", "slews": [0.01]}]}, "`when`"),
    ({"arcs": [{"class": "enable_pulse", "pin": "STROBE", "sense": "high", "slews": [0.01]}]}, "needs"),
    ({"arcs": [{"class": "enable_pulse", "pin": "STROBE", "sense": "high", "when": "RDEN&!NOPIN",
                "sdf_cond": "strobe_rd", "slews": [0.01]}]}, "NOPIN, not inputs"),
    ({"arcs": [{"class": "enable_pulse", "pin": "STROBE", "sense": "high", "when": READ,
                "sdf_cond": "strobe_rd", "slews": [0.01], "bracket_ns": [2.0, 1.0]}]}, "lo < hi"),
    ({"arcs": [{"class": "enable_pulse", "pin": "D", "sense": "high", "when": "STROBE&RDEN&!PGMEN",
                "sdf_cond": "d_rd", "slews": [0.01]}]}, "D does not open and close the latch enable"),
    ({"arcs": [{"class": "enable_pulse", "pin": "PGMEN", "sense": "low", "when": "STROBE&RDEN",
                "sdf_cond": "c", "slews": [0.01]}]}, "PGMEN does not open and close the latch enable"),
    ({"arcs": [{"class": "enable_pulse", "pin": "PGMEN", "sense": "high", "when": "!STROBE&!RDEN",
                "sdf_cond": "c", "slews": [0.01]}]}, "PGMEN does not open and close the latch enable"),
    ({"arcs": [{"class": "enable_pulse", "pin": "D", "sense": "high", "when": "RDEN&!PGMEN",
                "sdf_cond": "c", "slews": [0.01]}]}, "`when` RDEN&!PGMEN"),
])
def test_bad_latch_config_fails(tmp_path, change, message):
    with pytest.raises(ConfigError, match=message):
        latch(tmp_path, **change)


def arc(sense: str, when: str) -> Arc:
    return Arc("enable_pulse", "STROBE", "STROBE", (0.01,), when=when, sdf_cond="c", sense=sense)


@pytest.mark.parametrize("when", [READ, PROGRAM])
def test_high_pulse_writes_the_other_level_in_its_mode(tmp_path, when):
    cell = latch(tmp_path)
    width = 3e-9
    points = measure.enable_pulse(cell, arc("high", when), 0.1e-9, width)
    assert [p.label for p in points] == ["write 0", "write 1"]
    for level, p in enumerate(points):
        strobe = p.waves["STROBE"]
        assert strobe.v0 == 1 and [e.level for e in strobe.edges] == [0, 1, 0]
        assert strobe.edges[2].t - strobe.edges[1].t == pytest.approx(width)
        assert p.waves["D"].v0 == 1 - level and levels_at(p, strobe.edges[1].t)["D"] == level

        # open at t = 0, closed before the pulse, open in the arc's mode during it
        assert measure.opens(cell, levels_at(p, 0.0))
        assert not measure.opens(cell, levels_at(p, strobe.edges[1].t - 1e-12))
        during = levels_at(p, strobe.edges[1].t + width / 2)
        assert {k: during[k] for k in ("RDEN", "PGMEN")} == logic.literals(when)
        assert logic.value(cell.legal, levels_at(p, 0.0))
        assert {(c.node, c.level) for c in p.checks} == {("q", level), ("q_n", 1 - level), ("xdut.x", 1 - level)}


def test_program_mode_stores_through_its_own_path(tmp_path):
    """The program mode opens the latch with STROBE high, so no side pin moves."""
    cell = latch(tmp_path)
    (p, _) = measure.enable_pulse(cell, arc("high", PROGRAM), 0.01e-9, 3e-9)
    assert p.waves["RDEN"].edges == [] and p.waves["PGMEN"].edges == []
    assert (p.waves["RDEN"].v0, p.waves["PGMEN"].v0) == (0, 1)


def test_low_pulse_holds_with_data_at_the_stored_level(tmp_path):
    cell = latch(tmp_path)
    width = 1e-9
    points = measure.enable_pulse(cell, arc("low", READ), 0.5e-9, width)
    assert [p.label for p in points] == ["hold 0", "hold 1"]
    for level, p in enumerate(points):
        strobe = p.waves["STROBE"]
        assert [e.level for e in strobe.edges] == [0, 1, 0, 1]
        assert strobe.edges[3].t - strobe.edges[2].t == pytest.approx(width)
        assert p.waves["D"].v0 == level and p.waves["D"].edges == []
        assert {(c.node, c.level, c.standing) for c in p.checks} == {("q", level, True), ("q_n", 1 - level, True)}
        strobe.check("STROBE")


@pytest.mark.parametrize("pin, when, sides", [("RDEN", "STROBE&!PGMEN", {"STROBE": 1, "PGMEN": 0}),
                                              ("PGMEN", "STROBE&!RDEN", {"STROBE": 1, "RDEN": 0})])
def test_mode_pin_pulses_with_strobe_high(tmp_path, pin, when, sides):
    cell = latch(tmp_path)
    width = 1e-9
    pulse = Arc("enable_pulse", pin, pin, (0.01,), when=when, sdf_cond="c", sense="high")
    points = [p for sense in ("high", "low")
              for p in measure.enable_pulse(cell, replace(pulse, sense=sense), 0.1e-9, width)]
    assert [p.label for p in points] == ["write 0", "write 1", "hold 0", "hold 1"]
    for p in points:
        edges = p.waves[pin].edges
        print(f"{pin} {p.label}: {[(e.level, round(e.t * 1e9, 3)) for e in edges]}")

        # the first write goes through the pulsed pin, which then closes the latch
        assert {**sides, pin: 1}.items() <= levels_at(p, 0.0).items() and measure.opens(cell, levels_at(p, 0.0))
        assert edges[0] == measure.Edge(measure.INIT_RELEASE, measure.ramp(measure.INIT_SLEW), 0)
        assert [e.level for e in edges] == ([0, 1, 0] if p.label.startswith("write") else [0, 1, 0, 1])
        assert edges[-1].t - edges[-2].t == pytest.approx(width)

        # the side pins never move, and D is still before the event
        assert all(p.waves[side].v0 == level and p.waves[side].edges == [] for side, level in sides.items())
        assert all(e.t + e.ramp / 2 < edges[1].t - edges[1].ramp / 2 for e in p.waves["D"].edges)
        assert not measure.opens(cell, levels_at(p, edges[1].t - 1e-12))
        assert measure.opens(cell, levels_at(p, edges[1].t + 1e-12))
        for name, wave in p.waves.items():
            wave.check(name)


def test_floor_of_enable_pulse():
    assert measure.floor(arc("high", READ), (0.6e-9,)) == pytest.approx(1e-9)


@pytest.mark.parametrize("related, when, closes", [
    ("STROBE", READ, "STROBE"), ("STROBE", PROGRAM, "STROBE"),
    ("RDEN", "STROBE&!PGMEN", "RDEN"), ("PGMEN", "STROBE&!RDEN", "PGMEN"),
])
def test_enable_arc_closes_and_opens_with_its_pin(tmp_path, related, when, closes):
    cell = replace(latch(tmp_path), delays=config.Delays((0.1,), (0.002,), (), 4.0, 0.1, 10))
    runs = delay.delay_runs(cell, config.corner(ROOT / "corners.yaml", "tt_025C_1v80"),
                            DelayArc(related, "rising_edge", when, "c"), 0.1, 0.002)
    assert [r.state for r in runs] == ["D=1", "D=0"]
    for run in runs:
        p = run.point
        assert [e.level for e in p.waves[closes].edges] == [0, 1]
        assert p.waves[closes].edges[1].t == run.t_in
        assert not measure.opens(cell, levels_at(p, run.t_in - 1e-12))
        assert measure.opens(cell, levels_at(p, run.t_in + 1e-12))
        assert all(not w.edges for pin, w in p.waves.items() if pin not in (closes, "D"))
        assert set(run.outputs.values()) == {"rise", "fall"}


def test_transparent_arc_moves_data_only(tmp_path):
    cell = replace(latch(tmp_path), delays=config.Delays((0.1,), (0.002,), (), 4.0, 0.1, 10))
    runs = delay.delay_runs(cell, config.corner(ROOT / "corners.yaml", "tt_025C_1v80"),
                            DelayArc("D", "combinational", "STROBE&RDEN&!PGMEN", "d_rd"), 0.1, 0.002)
    assert [r.state for r in runs] == ["D rise", "D fall"]
    assert [r.outputs for r in runs] == [{"Q": "rise", "Q_N": "fall"}, {"Q": "fall", "Q_N": "rise"}]
    for run in runs:
        assert all(not w.edges for pin, w in run.point.waves.items() if pin != "D")
        assert measure.opens(cell, levels_at(run.point, 0.0))


def test_capacitance_points_never_open_the_latch(tmp_path):
    cell = replace(latch(tmp_path), delays=config.Delays((0.1,), (0.002,), (), 4.0, 0.1, 10))
    points = delay.capacitance_points(cell)
    assert [(pin, edge) for pin, edge, _ in points] == [(pin, edge) for pin in PORTS[:4] for edge in ("rise", "fall")]
    for pin, edge, p in points:
        for t in edge_times(p):
            if t > measure.INIT_RELEASE:
                assert not measure.opens(cell, levels_at(p, t + 1e-13)), (pin, edge, t)
        assert {(c.node, c.level) for c in p.checks} == {("q", 0), ("q_n", 1)}
        assert p.waves[pin].edges[-1].level == (1 if edge == "rise" else 0)
        for name, w in p.waves.items():
            w.check(name)


def test_write_unfinished_at_the_read_fails(tmp_path):
    """A program write that is still moving x when the end state is read fails the point."""
    cell = latch(tmp_path)
    point = measure.enable_pulse(cell, arc("high", PROGRAM), 0.01e-9, 3e-9)[0]
    names = measure.expected_names(point)
    done = {name: value for name, value in zip(names, (0.0, 1.8, 1.8))}
    moving = dict(done, e2=0.9)
    assert measure.passes(point, done, 1.8)
    assert not measure.passes(point, moving, 1.8)


def test_program_entry_that_never_writes_is_an_error_naming_it(tmp_path):
    """A program width beyond every widened bracket is an error that names its entry, never a value."""
    from odcw import char, search
    cell = latch(tmp_path, arcs=[{"class": "enable_pulse", "pin": "STROBE", "sense": "high", "when": PROGRAM,
                                  "sdf_cond": "strobe_pgm", "slews": [0.01], "bracket_ns": [1.0, 9.0]}])
    (program,) = cell.arcs
    entry = char.new_entry(cell, program, (program.name, 0.01))
    with pytest.raises(search.SearchError, match=r"enable_pulse_high/STROBE/strobe_pgm.*does not bracket"):
        search.bisect([entry], lambda probes: [False for _ in probes], cell.max_rounds, cell.widenings)
    assert entry.value is None
