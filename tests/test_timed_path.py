"""Timed-path gate of path_top."""

import re
from pathlib import Path

import pytest

from conftest import built_corner, built_file, first_built_corner
from odcw import config, timedpath
from odcw.timedpath import Probe, Result, Row, TimedPathError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "lib" / "odcw__tt_025C_1v80.lib"
TT = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")


def recorded(name: str) -> str:
    return (CASES / f"timed_path_{name}.txt").read_bytes().decode()


def sta_report(name: str = "sta_tables") -> timedpath.StaReport:
    return timedpath.parse_sta(recorded(name), f"timed_path_{name}.txt")


def timeline() -> timedpath.Plan:
    return timedpath.plan(timedpath.read_netlist(timedpath.VERILOG), sta_report())


def spice_arrivals(name: str = "spice_tt") -> dict[Probe, float]:
    return timedpath.read_spice(recorded(name), f"timed_path_{name}.txt", timeline())


def required() -> list[tuple[str, str]]:
    return timedpath.read_netlist(timedpath.VERILOG).flop_pins()


def with_arrival(text: str, pin: str, edge: str, path: str, ns: float | None) -> str:
    """The OpenSTA output with one arrival line set to `ns`, or left out for None."""
    pattern = re.compile(rf"^(timed_path: arrival {re.escape(pin)} {edge} {path} \S+ )\S+$", re.M)
    assert len(pattern.findall(text)) == 1
    if ns is None:
        return pattern.sub("", text)
    return pattern.sub(lambda match: f"{match.group(1)}{ns:.6f}", text)


def sta_at_spice(scaled: tuple[str, str, str] | None = None, factor: float = 1.0) -> str:
    """The recorded OpenSTA output with every arrival set to ngspice's, one of them scaled by `factor`."""
    text = recorded("sta_tables")
    for key, value in timedpath.slowest(spice_arrivals()).items():
        text = with_arrival(text, *key, value * (factor if key == scaled else 1.0))
    return text


# OpenSTA output

def test_recorded_opensta_output_parses():
    report = sta_report()
    print(f"{len(report.arrivals)} arrivals read")
    clocks = {name: timedpath.Clock(name, 10.0, 0.0, 5.0, 0.1, 0.1, True) for name in ("clk", "clkp")}
    clocks["strobe"] = timedpath.Clock("strobe", 40.0, 0.0, 20.0, 0.1, 0.1, True)
    assert report.clocks == clocks
    assert report.inputs["d"] == timedpath.Input(0.2, 0.2, 0.5, 0.5)
    assert report.inputs["sb"].delay("fall") == 0.4 and report.inputs["rb"].delay("fall") == 0.3
    assert report.inputs["ds"] == timedpath.Input(0.2, 0.2, 20.6, 20.6)
    assert report.loads == {"q": 0.01, "qp": 0.01, "qs": 0.01, "qsp": 0.01}
    assert len(report.arrivals) == 36 and not report.none
    assert report.arrivals[("ff2/Q", "rise", "SET_B")] == timedpath.Arrival("ff2/Q", "rise", "SET_B", "sb", 0.884739)
    assert report.arrivals[("ff3/Q", "fall", "RESET_B")].start == "rb"
    assert report.arrivals[("ff3/D", "fall", "CLK")].start == "ff2/CLK"

    # pl1/D is the net q, and pl1/Q starts at the plat's own clock pin
    for edge, path in (("rise", "CLK"), ("fall", "CLK"), ("fall", "RESET_B")):
        assert report.values()[("pl1/D", edge, path)] == report.values()[("ff3/Q", edge, path)]
    assert report.arrivals[("pl1/Q", "rise", "CLK")].start == "pl1/CLK"
    assert report.arrivals[("pl1/Q", "fall", "CLK")].start == "pl1/CLK"


def test_strobe_paths_are_named_by_their_last_cell_input():
    report = sta_report()
    strobe = {key: arrival for key, arrival in report.arrivals.items() if key[0][:2] in ("sr", "tr", "sp", "tp")}
    for key, arrival in sorted(strobe.items()):
        print(f"{' '.join(key)} from {arrival.start}: {arrival.ns} ns")
    assert len(strobe) == 16
    assert {key[2] for key in strobe} == {"STROBE", "D", "input"}

    # the strobe cell's own clock pin names its launch, and tr/Q comes through tr/D
    assert report.arrivals[("sr/Q", "rise", "STROBE")] == timedpath.Arrival("sr/Q", "rise", "STROBE", "sr/STROBE",
                                                                            0.37938)
    assert report.arrivals[("tr/D", "fall", "STROBE")].start == "sr/STROBE"
    assert report.arrivals[("tr/Q", "fall", "D")] == timedpath.Arrival("tr/Q", "fall", "D", "sr/STROBE", 0.776857)
    assert report.arrivals[("tp/Q", "rise", "D")].start == "sp/STROBE"
    assert report.arrivals[("sr/D", "rise", "input")].start == "ds"
    assert report.values()[("sp/D", "fall", "input")] == 20.6


def test_library_without_delay_tables_leaves_pins_without_arrival():
    report = sta_report("sta_no_tables")
    inputs = [(pin, edge, "input") for pin in ("ff1/D", "sp/D", "sr/D") for edge in ("fall", "rise")]
    assert sorted(report.arrivals) == inputs
    assert len(report.none) == 26 and ("pl1/Q", "rise") in report.none and ("tr/Q", "fall") in report.none


def test_garbled_opensta_line_fails():
    with pytest.raises(TimedPathError, match=r"timed_path_sta_garbled.txt:28: garbled timed_path line"):
        sta_report("sta_garbled")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("timed_path: end\n", ""), "no 'timed_path: end' line"),
    (lambda text: text.replace("timed_path: load", "Warning: nokit pin\ntimed_path: load"), "OpenSTA reported: Warning"),
    (lambda text: text.replace(" ideal", " propagated"), "must be ideal and rise at 0 ns"),
    (lambda text: text.replace("clkp 10.000000 0.000000", "clkp 10.000000 1.000000"), "clock clkp must be ideal"),
    (lambda text: text.replace("clock clkp", "clock clk"), "clock clk given twice"),
    (lambda text: re.sub(r"^timed_path: clock .*\n", "", text, flags=re.M), "no 'timed_path: clock' line"),
    (lambda text: text.replace("ff1/D rise input d 0.500000", "ff1/D rise input d 0.5x"), "garbled timed_path line"),
    (lambda text: text.replace("tr/Q rise D sr/STROBE", "tr/Q rise RDEN sr/STROBE"), "garbled timed_path line"),
    (lambda text: text.replace("timed_path: end", "timed_path: none ff3/Q fall\ntimed_path: end"),
     "ff3/Q fall has a second line"),
])
def test_unusable_opensta_output_fails(change, message):
    with pytest.raises(TimedPathError, match=message):
        timedpath.parse_sta(change(recorded("sta_tables")), "changed.txt")


# ngspice output

def test_recorded_ngspice_output_parses():
    arrivals = spice_arrivals()
    print(f"{len(arrivals)} crossings read")
    assert len(arrivals) == 40
    slowest = timedpath.slowest(arrivals)
    assert len(slowest) == 36
    assert slowest[("ff1/D", "rise", "input")] == pytest.approx(0.5, abs=1e-9)
    assert slowest[("ff3/Q", "fall", "RESET_B")] == pytest.approx(0.3 + 0.8966, abs=1e-6)
    assert slowest[("pl1/D", "fall", "RESET_B")] == slowest[("ff3/Q", "fall", "RESET_B")]
    assert slowest[("pl1/Q", "rise", "CLK")] == pytest.approx(0.3915, abs=1e-6)
    assert slowest[("sr/D", "rise", "input")] == pytest.approx(20.6, abs=1e-9)
    assert slowest[("sp/Q", "fall", "STROBE")] == pytest.approx(4.2843, abs=1e-6)
    assert slowest[("tr/Q", "fall", "D")] == pytest.approx(0.7674, abs=1e-6)


def test_missing_crossing_fails_naming_pin_and_event():
    with pytest.raises(TimedPathError, match=r"timed_path_spice_missing.txt:\d+: ngspice found no 50% crossing of "
                                             r"ff3/Q fall after rb fall at 137 ns"):
        spice_arrivals("spice_missing")


def test_missing_value_fails_naming_pin_and_event():
    text = re.sub(r"^ODCW 0 delay_ff1_q_rise_clk_7 .*\n", "", recorded("spice_tt"), flags=re.M)
    with pytest.raises(TimedPathError, match=r"no value of delay_ff1_q_rise_clk_7, the 50% crossing of ff1/Q rise "
                                             r"after clk rise at 37 ns"):
        timedpath.read_spice(text, "cut.txt", timeline())


def test_crossing_outside_its_window_fails():
    text = recorded("spice_tt").replace("ODCW 0 at_ff1_q_rise_clk_7 3.73612E-08", "ODCW 0 at_ff1_q_rise_clk_7 4.2E-08")
    with pytest.raises(TimedPathError, match=r"ff1/Q rise crosses 50% at 42.0000 ns, outside the window of clk rise"):
        timedpath.read_spice(text, "moved.txt", timeline())


@pytest.mark.parametrize("low, high", [(0.70, 0.92), (0.92, 0.70)])
def test_slowest_takes_the_greater_arrival_in_either_order(low, high):
    first = Probe("ff3/Q", "fall", "RESET_B", 24, "q", "CLK low")
    second = Probe("ff3/Q", "fall", "RESET_B", 27, "q", "CLK high")
    assert timedpath.slowest({first: low, second: high}) == {("ff3/Q", "fall", "RESET_B"): 0.92}


# gate

def test_recorded_numbers_pass():
    rows = timedpath.compare(sta_report().values(), timedpath.slowest(spice_arrivals()), required())
    for row in rows:
        error = "-" if row.error is None else f"{row.error * 100:+.1f}%"
        print(f"{row.pin} {row.edge} {row.path}: {error} {row.verdict}")
    assert len(rows) == 36 and timedpath.gate_passes(rows)
    assert [row.pin for row in rows[15:20]] == ["pl1/D"] * 3 + ["pl1/Q"] * 2


# The F71 pair was recorded at tt_025C_1v80 before Q of odcw_strbcap_1 was buffered from x. OpenSTA
# then gave sr/Q the transition of the disabled program-mode arcs.
def test_program_transition_on_the_read_path_fails():
    sta = sta_report("sta_f71")
    rows = timedpath.compare(sta.values(), timedpath.slowest(spice_arrivals("spice_f71")), required())
    failed = [(row.pin, row.edge, row.path) for row in rows if not row.passed]
    print(f"failed: {failed}")
    assert failed == [("tr/Q", "rise", "D"), ("tr/Q", "fall", "D")]

    # check that both tr/Q rows are late and the program-mode path into tp is met
    late = {row.edge: row.error for row in rows if row.pin == "tr/Q"}
    assert late["rise"] == pytest.approx(0.148, abs=0.001) and late["fall"] == pytest.approx(0.597, abs=0.001)
    assert all(row.passed for row in rows if row.pin in ("sp/Q", "tp/D", "tp/Q"))


def test_arrivals_equal_to_ngspice_pass():
    rows = timedpath.compare(timedpath.parse_sta(sta_at_spice(), "spice.txt").values(),
                             timedpath.slowest(spice_arrivals()), required())
    assert len(rows) == 36 and timedpath.gate_passes(rows)


@pytest.mark.parametrize("key", [("ff3/Q", "fall", "CLK"), ("pl1/Q", "rise", "CLK"), ("tr/Q", "fall", "D")])
@pytest.mark.parametrize("factor, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_limit_is_ten_percent_of_ngspice_both_ways(key, factor, passes):
    spice = timedpath.slowest(spice_arrivals())
    rows = timedpath.compare(timedpath.parse_sta(sta_at_spice(key, factor), "scaled.txt").values(), spice, required())
    row = next(row for row in rows if (row.pin, row.edge, row.path) == key)
    print(f"{' '.join(key)}: OpenSTA at {factor} x ngspice: {row.verdict}")
    assert row.passed is passes and timedpath.gate_passes(rows) is passes
    assert all(other.passed for other in rows if other is not row)


@pytest.mark.parametrize("key", [("ff2/Q", "rise", "SET_B"), ("pl1/Q", "fall", "CLK")])
def test_pin_missing_from_opensta_fails(key):
    text = with_arrival(recorded("sta_tables"), *key, None)
    rows = timedpath.compare(timedpath.parse_sta(text, "cut.txt").values(), timedpath.slowest(spice_arrivals()),
                             required())
    row = next(row for row in rows if (row.pin, row.edge, row.path) == key)
    print(f"{' '.join(key)}: {row.verdict}")
    assert row.verdict == "fail (no OpenSTA arrival)" and not timedpath.gate_passes(rows)


@pytest.mark.parametrize("key", [("ff3/Q", "fall", "RESET_B"), ("pl1/Q", "rise", "CLK")])
def test_pin_missing_from_ngspice_fails(key):
    spice = timedpath.slowest(spice_arrivals())
    del spice[key]
    rows = timedpath.compare(sta_report().values(), spice, required())
    row = next(row for row in rows if (row.pin, row.edge, row.path) == key)
    print(f"{' '.join(key)}: {row.verdict}")
    assert row.verdict == "fail (no ngspice arrival)" and not timedpath.gate_passes(rows)


def test_pin_missing_from_both_sides_fails():
    sta = {key: value for key, value in sta_report().values().items() if key[:2] != ("ff2/Q", "fall")}
    spice = {key: value for key, value in timedpath.slowest(spice_arrivals()).items() if key[:2] != ("ff2/Q", "fall")}
    rows = timedpath.compare(sta, spice, required())
    assert [(row.pin, row.edge, row.path, row.passed) for row in rows if row.pin == "ff2/Q" and row.edge == "fall"] \
        == [("ff2/Q", "fall", "-", False)]
    assert not timedpath.gate_passes(rows)


def test_library_without_delay_tables_fails_the_gate():
    rows = timedpath.compare(sta_report("sta_no_tables").values(), timedpath.slowest(spice_arrivals()), required())
    assert sum(not row.passed for row in rows) == 30 and not timedpath.gate_passes(rows)


def test_no_rows_never_pass():
    assert not timedpath.gate_passes([])
    assert not Row("ff1/Q", "rise", "CLK", 0.0, 0.0).passed


# library

PLAT_WITHOUT_TABLES = """library (nokit) {
  cell ("odcw_plat_1") {
    pin ("CLK") { direction : input; capacitance : 0.0013; }
    pin ("D") { direction : input; }
    pin ("Q") { direction : output; }
  }
}
"""


def test_missing_cells_tables_and_capacitances_are_listed(tmp_path):
    path = tmp_path / "plat.lib"
    path.write_text(PLAT_WITHOUT_TABLES)
    missing = timedpath.missing_delay_data(path)
    print(f"missing: {', '.join(missing)}")
    assert missing == ["cell odcw_dfsr_1", "odcw_plat_1 CLK->Q cell_rise", "odcw_plat_1 CLK->Q cell_fall",
                       "odcw_plat_1 capacitance of D", "cell odcw_strbcap_1"]
    path.write_text("library (nokit) {\n  cell (")
    with pytest.raises(TimedPathError, match="plat.lib"):
        timedpath.missing_delay_data(path)


# netlist and deck

def test_netlist_is_read_with_constants_on_the_rails():
    netlist = timedpath.read_netlist(timedpath.VERILOG)
    assert netlist.inputs == ("clk", "clkp", "d", "sb", "rb", "strobe", "ds")
    assert netlist.outputs == ("q", "qp", "qs", "qsp")
    assert netlist.instances["ff2"] == {"CLK": "clk", "D": "q1", "RESET_B": "vpwr", "SET_B": "sb", "Q": "q2",
                                        "Q_N": "q2_n"}
    assert netlist.instances["pl1"] == {"CLK": "clkp", "D": "q", "Q": "qp"}
    assert netlist.instances["tr"] == {"STROBE": "vpwr", "D": "sq1", "RDEN": "vpwr", "PGMEN": "vgnd", "Q": "qs",
                                       "Q_N": "qs_n"}
    assert netlist.instances["sp"]["RDEN"] == "vgnd" and netlist.instances["sp"]["PGMEN"] == "vpwr"
    assert netlist.census() == "3 odcw_dfsr_1, 1 odcw_plat_1, 4 odcw_strbcap_1"
    assert netlist.driver("q2") == "ff2/Q" and netlist.driver("qp") == "pl1/Q" and netlist.driver("sq2") == "sp/Q"


@pytest.mark.parametrize("statement, message", [
    ("odcw_dfsr_1 ff4 (clk, d, rb, sb, q, q_n);", "garbled connection"),
    ("nokit_buf u1 (.A(d), .X(q));",
     "is not a declaration or an instance of odcw_dfsr_1 or odcw_plat_1 or odcw_strbcap_1"),
    ("odcw_plat_1 pl2 (.CLK(clkp), .D(q), .Q(q1), .Q_N(q_n));", "every pin of odcw_plat_1 expected"),
    ("odcw_plat_1 pl2 (.CLK(clkp), .D(q));", "every pin of odcw_plat_1 expected"),
    ("assign q1 = d;", "is not a declaration"),
])
def test_garbled_netlist_fails(tmp_path, statement, message):
    path = tmp_path / "path_top.v"
    path.write_text(timedpath.VERILOG.read_text().replace("endmodule", f"  {statement}\nendmodule"))
    with pytest.raises(TimedPathError, match=message):
        timedpath.read_netlist(path)


def test_stimulus_must_start_each_probe_at_its_port():
    netlist = timedpath.read_netlist(timedpath.VERILOG)
    wrong = (("clk", "rise", ()), ("rb", "fall", (("ff2/Q", "rise", "SET_B"),)))
    with pytest.raises(TimedPathError, match="ff2/Q rise through SET_B starts at ff2/SET_B on net sb, not at port rb"):
        timedpath.plan(netlist, sta_report(), wrong)
    with pytest.raises(TimedPathError, match="port clk has two rise edges in a row"):
        timedpath.plan(netlist, sta_report(), (("clk", "rise", ()), ("clk", "rise", ())))
    with pytest.raises(TimedPathError, match="pl1/Q rise through CLK starts at pl1/CLK on net clkp, not at port clk"):
        timedpath.plan(netlist, sta_report(), (("clk", "rise", (("pl1/Q", "rise", "CLK"),)),))


def test_probe_launched_through_another_instance_must_be_reached_from_its_port():
    netlist = timedpath.read_netlist(timedpath.VERILOG)

    # tr/Q starts its last stage at tr/D on sq1, which sr drives from its STROBE
    plan = timedpath.plan(netlist, sta_report(), (("strobe", "rise", (("tr/Q", "rise", "D"), ("tp/Q", "rise", "D"))),))
    print(", ".join(f"{probe.pin} at node {probe.node}" for probe in plan.probes))
    assert [(probe.pin, probe.node, probe.event) for probe in plan.probes] == [("tr/Q", "qs", 0), ("tp/Q", "qsp", 0)]

    # refuse a port with no delay arc into sq1, and a launch pin on a rail or on another port
    with pytest.raises(TimedPathError, match="tr/Q rise through D starts at tr/D on net sq1, driven by sr/Q, which "
                                             "port clk does not reach through any delay arc"):
        timedpath.plan(netlist, sta_report(), (("clk", "rise", (("tr/Q", "rise", "D"),)),))
    with pytest.raises(TimedPathError, match="tr/Q rise through STROBE starts at tr/STROBE on net vpwr, not at port "
                                             "strobe"):
        timedpath.plan(netlist, sta_report(), (("strobe", "rise", (("tr/Q", "rise", "STROBE"),)),))
    with pytest.raises(TimedPathError, match="tp/D rise through STROBE starts at sp/STROBE on net strobe, not at port "
                                             "clkp"):
        timedpath.plan(netlist, sta_report(), (("clkp", "rise", (("tp/D", "rise", "STROBE"),)),))


def test_event_holds_its_count_of_slots():
    plan = timeline()
    strobe = [(index, event.port, event.edge, round(event.t * 1e9, 6)) for index, event in enumerate(plan.events)
              if index >= 42]
    print(", ".join(f"{port} {edge} at {t:g} ns" for _, port, edge, t in strobe))
    assert strobe == [(42, "strobe", "rise", 212.0), (43, "strobe", "fall", 232.0), (44, "ds", "rise", 237.0),
                      (45, "strobe", "rise", 242.0), (46, "strobe", "fall", 262.0), (47, "ds", "fall", 267.0),
                      (48, "strobe", "rise", 272.0), (49, "strobe", "fall", 292.0)]
    assert plan.stop == pytest.approx(297e-9, abs=1e-15)

    # a probe's window runs to the next event, so a held strobe rise gives the program write 20 ns
    probe = next(probe for probe in plan.probes if probe.key == ("sp/Q", "fall", "STROBE"))
    low, high = plan.window(probe)
    assert (probe.event, high - low) == (48, pytest.approx(20e-9, abs=1e-15))

    # refuse a hold that is not a whole number of slots from 1 up
    netlist = timedpath.read_netlist(timedpath.VERILOG)
    for hold in ((0,), (2.5,), (2, 2)):
        with pytest.raises(TimedPathError, match="event 0 of the stimulus: clk rise holds"):
            timedpath.plan(netlist, sta_report(), (("clk", "rise", (), *hold),))


def test_reset_of_the_plat_driver_is_probed_at_each_level_of_its_clock():
    probes = [probe for probe in timeline().probes if probe.path == "RESET_B"]
    print(", ".join(f"{probe.pin} {probe.state}" for probe in probes))
    assert [(probe.pin, probe.event, probe.state) for probe in probes] == [
        ("ff3/Q", 24, "CLK low"), ("pl1/D", 24, "CLK low"), ("ff3/Q", 27, "CLK high"), ("pl1/D", 27, "CLK high")]


def test_deck_ramps_and_load():
    netlist = timedpath.read_netlist(timedpath.VERILOG)
    plan = timeline()
    text = timedpath.deck_text(netlist, sta_report(), plan, TT, "* models\n")
    assert "PULSE" not in text.upper()
    for line in (".option seed=1", ".temp 25", ".param vdd=1.8", "Cq q 0 0.01p", "Cqp qp 0 0.01p", "Cqs qs 0 0.01p",
                 "Cqsp qsp 0 0.01p", "Xff2 clk q1 vpwr sb vgnd vgnd vpwr vpwr q2 q2_n odcw_dfsr_1",
                 "Xpl1 clkp q vgnd vgnd vpwr vpwr qp odcw_plat_1",
                 "Xsp strobe ds vgnd vpwr vgnd vgnd vpwr vpwr sq2 sq2_n odcw_strbcap_1",
                 "Xtr vpwr sq1 vpwr vgnd vgnd vgnd vpwr vpwr qs qs_n odcw_strbcap_1",
                 f'.include "{ROOT / "cells" / "odcw_dfsr_1.spice"}"',
                 f'.include "{ROOT / "cells" / "odcw_plat_1.spice"}"',
                 f'.include "{ROOT / "cells" / "odcw_strbcap_1.spice"}"'):
        assert line in text.split("\n")

    # read the ramps back from the PWL sources
    slews = {"d": 0.2, "sb": 0.2, "rb": 0.2, "ds": 0.2, "clk": 0.1, "clkp": 0.1, "strobe": 0.1}
    for port, slew in slews.items():
        source = next(line for line in text.split("\n") if line.startswith(f"V{port} {port} 0 PWL("))
        words = source[source.index("(") + 1:-1].split()
        times = [float(word) for word in words[2::2]]
        events = [event for event in plan.events if event.port == port]
        assert len(times) == 2 * len(events)
        for event, start, end in zip(events, times[0::2], times[1::2]):
            assert end - start == pytest.approx(slew / 0.6 * 1e-9, abs=1e-15)
            assert (start + end) / 2 == pytest.approx(event.t, abs=1e-15)
    d_ramp = plan.events[6].ramp
    print(f"d ramp 0-100%: {d_ramp * 1e9:.4f} ns")
    assert d_ramp == pytest.approx(0.3333e-9, abs=1e-13)


def test_deck_fails_on_a_cell_netlist_with_other_ports(tmp_path):
    netlist = timedpath.read_netlist(timedpath.VERILOG)
    for cell in ("odcw_dfsr_1", "odcw_plat_1", "odcw_strbcap_1"):
        (tmp_path / f"{cell}.spice").write_text((ROOT / "cells" / f"{cell}.spice").read_text())
    plat = tmp_path / "odcw_plat_1.spice"
    plat.write_text(plat.read_text().replace(".subckt odcw_plat_1 CLK D VGND VNB VPB VPWR Q",
                                             ".subckt odcw_plat_1 CLK D VGND VNB VPB VPWR Q Q_N"))
    with pytest.raises(TimedPathError, match="odcw_plat_1 has ports CLK D VGND VNB VPB VPWR Q Q_N"):
        timedpath.deck_text(netlist, sta_report(), timeline(), TT, "* models\n", tmp_path)
    plat.unlink()
    with pytest.raises(TimedPathError, match="netlist of odcw_plat_1 not found"):
        timedpath.deck_text(netlist, sta_report(), timeline(), TT, "* models\n", tmp_path)


# runs

def test_opensta_runs_on_the_committed_library(tmp_path):
    # check first that the library holds every cell, which it does once `make samples` has copied it
    absent = [item for item in timedpath.missing_delay_data(COMMITTED) if item.startswith("cell ")]
    assert not absent, f"{COMMITTED} lacks {', '.join(absent)}: run `make all` and `make samples` first"
    report = timedpath.run_sta(COMMITTED, tmp_path)
    print(f"OpenSTA: {len(report.arrivals)} arrivals, {len(report.none)} pins without one")
    for pin, edge in required():
        paths = [key for key in report.arrivals if key[:2] == (pin, edge)]
        assert bool(paths) != ((pin, edge) in report.none), f"{pin} {edge}"
    assert report.values()[("ff1/D", "rise", "input")] == 0.5
    assert report.values()[("ff1/D", "fall", "input")] == 0.5
    assert report.values()[("sr/D", "rise", "input")] == 20.6


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    def result(sta, spice):
        arrivals = spice_arrivals(spice)
        rows = timedpath.compare(sta.values(), timedpath.slowest(arrivals), required())
        return Result(TT, sta, arrivals, rows)

    # report two passing gates and two failing ones
    runs = (("spice", timedpath.parse_sta(sta_at_spice(), "spice.txt"), "spice_tt", 0),
            ("sta_tables", sta_report(), "spice_tt", 0), ("sta_f71", sta_report("sta_f71"), "spice_f71", 1),
            ("sta_no_tables", sta_report("sta_no_tables"), "spice_tt", 1))
    for name, sta, spice, code in runs:
        monkeypatch.setattr(timedpath, "run_gate", lambda *args, sta=sta, spice=spice: result(sta, spice))
        report = tmp_path / f"{name}.md"
        assert timedpath.main(["--corner", "tt_025C_1v80", "--lib", str(COMMITTED), "--report", str(report)]) == code
        text = report.read_text()
        print(f"{name}: exit {code}, {next(line for line in text.splitlines() if line.startswith('The gate '))}")
        for row in ("| ff3/Q | fall | RESET_B |", "| pl1/Q | rise | CLK |", "| tr/Q | fall | D |"):
            assert row in text
    monkeypatch.undo()

    # stop on a missing OpenSTA and a missing library
    code = timedpath.main(["--corner", "tt_025C_1v80", "--lib", str(COMMITTED), "--report", str(tmp_path / "x.md"),
                           "--work", str(tmp_path / "work"), "--sta", str(tmp_path / "nokit-sta")])
    assert code == 2 and "is not on PATH" in capsys.readouterr().err
    report = tmp_path / "missing.md"
    code = timedpath.main(["--corner", "tt_025C_1v80", "--lib", str(tmp_path / "nokit.lib"), "--report", str(report),
                           "--work", str(tmp_path / "work")])
    assert code == 2 and "library not found" in capsys.readouterr().err and not report.exists()


# The deck of path_top is long, so the gate runs here at the first built corner only. make
# timed-path runs it at every corner of the build.
@pytest.mark.spice
@pytest.mark.parametrize("corner", first_built_corner())
def test_gate_runs_at_first_built_corner(corner, tmp_path):
    built_corner(corner)
    lib = built_file(f"odcw__{corner}.lib")

    # a library without the delay tables fails here, never an expected failure
    assert not timedpath.missing_delay_data(lib), f"{lib} lacks delay data: run `make all` first"
    result = timedpath.run_gate(corner, lib, tmp_path)
    found = {(row.pin, row.edge) for row in result.rows if row.sta is not None and row.spice is not None}
    assert found == set(required())
