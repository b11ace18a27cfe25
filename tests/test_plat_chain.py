"""Back-to-back odcw_plat_1 in OpenSTA."""

import re
from pathlib import Path

import pytest

from conftest import committed_library
from odcw import platchain
from odcw.liberty import read
from odcw.platchain import Chain, Check, Clock, Failure, PlatChainError, Result

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TT = platchain.library_corner(Path("odcw__tt_025C_1v80.lib"))
# figures of plat_chain_good.txt by edge of plat2/D: slack, requirement, CLK->Q and arrival (ns)
HOLDS = {"rise": (-0.278844, 0.803639, 0.524795, 0.524795), "fall": (-0.169204, 0.680987, 0.511784, 0.511784)}
SETUPS = {"rise": (9.873511, -0.398307, 0.524795, 0.524795), "fall": (9.833300, -0.345084, 0.511784, 0.511784)}
# the edge of Q, its delay and slew tables and the load pin's capacitance for it
Q_TABLES = {"rise": ("cell_rise", "rise_transition", "rise_capacitance"),
            "fall": ("cell_fall", "fall_transition", "fall_capacitance")}


def recorded(name: str) -> str:
    return (CASES / f"plat_chain_{name}.txt").read_text()


def parsed(name: str = "good") -> Chain:
    return platchain.parse_sta(recorded(name), f"plat_chain_{name}.txt")


def replace_once(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"{old!r} is not in the recording exactly once"
    return text.replace(old, new)


def with_value(text: str, key: str, value: str) -> str:
    pattern = re.compile(rf"^plat_chain: {key} \S+$", re.M)
    assert len(pattern.findall(text)) == 1
    return pattern.sub(f"plat_chain: {key} {value}", text)


def chain(hold: Check) -> Chain:
    """A chain whose other hold edge has 1 ns more slack, with a setup of 8.989 ns slack on both edges."""
    clock = Clock("clk", 10.0, 0.1, 0.1, True)
    other = "fall" if hold.edge == "rise" else "rise"
    holds = {hold.edge: hold, other: Check(other, hold.slack + 1.0, hold.requirement - 1.0, hold.clk_to_q, hold.arrival)}
    setups = {edge: Check(edge, 8.989, 0.287, 0.724, 0.724) for edge in platchain.EDGES}
    return Chain("odcw__tt_025C_1v80.lib", "plat_chain.v", "plat_chain.sdc", clock, holds, setups)


# recorded OpenSTA output

def test_recorded_output_parses():
    result = parsed()
    print(f"hold {result.hold}, setup {result.setup}, ratio {result.ratio:.3f}")
    assert result.clock == Clock("clk", 10.0, 0.1, 0.1, True)
    assert result.library.endswith("odcw__hot_low_supply.lib")
    assert result.holds == {edge: Check(edge, *values) for edge, values in HOLDS.items()}
    assert result.setups == {edge: Check(edge, *values) for edge, values in SETUPS.items()}
    assert all(check.wire == 0.0 for check in (*result.holds.values(), *result.setups.values()))
    edge = min(HOLDS, key=lambda name: HOLDS[name][0])
    assert result.hold.edge == edge
    assert result.ratio == pytest.approx(HOLDS[edge][1] / HOLDS[edge][2])


def test_garbled_line_fails():
    with pytest.raises(PlatChainError, match=r"plat_chain_garbled\.txt:\d+: garbled plat_chain line: "
                                             r"'plat_chain: hold_rise_slack \S+ ns'"):
        parsed("garbled")


def test_missing_line_fails():
    with pytest.raises(PlatChainError, match=r"plat_chain_missing\.txt: no 'plat_chain: hold_rise_requirement' line"):
        parsed("missing")


def test_line_twice_fails():
    with pytest.raises(PlatChainError, match=r"plat_chain_twice\.txt:\d+: second 'plat_chain: hold_rise_slack' line"):
        parsed("twice")


@pytest.mark.parametrize("change, message", [
    (lambda text: replace_once(text, "plat_chain: end\n", ""), r"no 'plat_chain: end' line \(OpenSTA stopped early\?\)"),
    (lambda text: text + "plat_chain: hold_rise_slack 0.1\n", "line after 'end'"),
    (lambda text: replace_once(text, "plat_chain: hold_fall_slack", "Warning: nokit pin\nplat_chain: hold_fall_slack"),
     "OpenSTA reported: Warning: nokit pin"),
    (lambda text: replace_once(text, " ideal\n", " propagated\n"), "clock clk must be ideal"),
    (lambda text: replace_once(text, "plat_chain: hold_fall_slack", "plat_chain: hold_both_slack"),
     "garbled plat_chain line"),
    (lambda text: with_value(text, "setup_fall_arrival", "1e999"), "1e999 is not a finite number"),
    (lambda text: with_value(text, "hold_rise_clk_to_q", "nan"), "garbled plat_chain line"),
    (lambda text: "", "no 'plat_chain: library' line"),
])
def test_bad_output_fails(change, message):
    with pytest.raises(PlatChainError, match=message):
        platchain.parse_sta(change(recorded("good")), "edited")


def without_edge(check: str, edge: str) -> str:
    """The good recording with one check and edge reported as having no path."""
    text = recorded("good")
    for field in platchain.FIELDS:
        text = re.sub(rf"^plat_chain: {check}_{edge}_{field} \S+\n", "", text, flags=re.M)
    return replace_once(text, "plat_chain: end\n", f"plat_chain: {check}_{edge}_none\nplat_chain: end\n")


@pytest.mark.parametrize("edge", platchain.EDGES)
def test_edge_without_a_path_is_untimed(edge):
    result = platchain.parse_sta(without_edge("hold", edge), "edited")
    other = "fall" if edge == "rise" else "rise"
    print(f"untimed {result.untimed}, hold {result.hold}")
    assert result.untimed == [("hold", edge)]
    assert set(result.holds) == {other} and result.hold.edge == other
    assert set(result.setups) == set(platchain.EDGES)


def test_edge_with_figures_and_no_path_fails():
    text = replace_once(recorded("good"), "plat_chain: end\n", "plat_chain: hold_rise_none\nplat_chain: end\n")
    with pytest.raises(PlatChainError, match="hold_rise_none' and 'plat_chain: hold_rise_slack'"):
        platchain.parse_sta(text, "edited")


def both_edges_without(check: str) -> str:
    text = without_edge(check, "fall")
    for field in platchain.FIELDS:
        text = re.sub(rf"^plat_chain: {check}_rise_{field} \S+\n", "", text, flags=re.M)
    return replace_once(text, "plat_chain: end\n", f"plat_chain: {check}_rise_none\nplat_chain: end\n")


def test_setup_with_no_edge_timed_fails():
    with pytest.raises(PlatChainError, match="timed no edge of plat2/D for setup"):
        platchain.parse_sta(both_edges_without("setup"), "edited")


def test_hold_with_no_edge_timed_is_reported_as_not_timed():
    result = platchain.parse_sta(both_edges_without("hold"), "edited")
    assert result.hold is None and result.ratio is None and result.untimed == [("hold", "rise"), ("hold", "fall")]
    row = Result(TT, "lib/odcw__tt_025C_1v80.lib", result)
    text = platchain.render([row], [], "python3 -m odcw.platchain", "2026-01-01", "3.1.0")
    print(text[text.index("| corner |"):])
    assert "| tt_025C_1v80 | lib/odcw__tt_025C_1v80.lib | none | not timed | 9.833 | no table | - | - |" in text
    assert "- tt_025C_1v80: no hold of D rise, hold of D fall" in text and "The hold check fails" not in text


def lib_with_d_tables(tmp_path: Path, tables: dict[str, list[str]]) -> Path:
    """A small library of odcw_plat_1 whose D holds the given constraint tables by timing_type."""
    groups = "".join(
        f"      timing () {{\n        related_pin : \"CLK\";\n        timing_type : {kind};\n"
        + "".join(f"        {table} (scalar) {{ values (\"0.1\"); }}\n" for table in names)
        + "      }\n" for kind, names in tables.items())
    lib = tmp_path / "odcw__tt_025C_1v80.lib"
    lib.write_text('library (odcw__tt_025C_1v80) {\n  cell (odcw_plat_1) {\n    pin (D) {\n      direction : input;\n'
                   f'{groups}    }}\n  }}\n}}\n')
    return lib


def test_untimed_edge_must_lack_its_table(tmp_path):
    chain_ = platchain.parse_sta(without_edge("hold", "rise"), "edited")
    lacking = lib_with_d_tables(tmp_path, {"hold_rising": ["fall_constraint"],
                                           "setup_rising": ["rise_constraint", "fall_constraint"]})
    assert platchain.missing_tables(lacking) == {("hold", "rise")}
    platchain.check_untimed(chain_, lacking)

    # the table is there, so OpenSTA finding no path is an error
    holding = lib_with_d_tables(tmp_path, {"hold_rising": ["rise_constraint", "fall_constraint"],
                                           "setup_rising": ["rise_constraint", "fall_constraint"]})
    assert platchain.missing_tables(holding) == set()
    with pytest.raises(PlatChainError, match="no hold of D rise path, but the library holds its table"):
        platchain.check_untimed(chain_, holding)


def test_report_names_each_untimed_edge():
    hot = platchain.library_corner(Path("odcw__hot_low_supply.lib"))
    full = Result(hot, "lib/odcw__hot_low_supply.lib", chain(Check("rise", -0.2, 0.8, 0.6, 0.6)))
    partial_chain = platchain.parse_sta(without_edge("hold", "rise"), "edited")
    partial = Result(TT, "lib/odcw__tt_025C_1v80.lib", partial_chain)
    text = platchain.render([partial, full], [], "python3 -m odcw.platchain", "2026-01-01", "3.1.0")
    print(text[text.index("Some libraries"):])
    assert "- tt_025C_1v80: no hold of D rise" in text and "hot_low_supply: no" not in text
    assert "| tt_025C_1v80 | lib/odcw__tt_025C_1v80.lib | fall |" in text


@pytest.mark.parametrize("edge", platchain.EDGES)
@pytest.mark.parametrize("ps, passes", [(0.9, True), (1.1, False), (-0.9, True), (-1.1, False)])
def test_slack_must_add_up_within_one_ps(edge, ps, passes):
    """A hold slack moved off the CLK->Q arrival less the requirement, just inside and just past 1 ps."""
    text = with_value(recorded("good"), f"hold_{edge}_slack", f"{HOLDS[edge][0] + ps / 1000:.6f}")
    if passes:
        platchain.parse_sta(text, "edited")
    else:
        with pytest.raises(PlatChainError, match=f"OpenSTA's hold slack .* of D {edge} differs from .* "
                                                 "by more than 1 ps"):
            platchain.parse_sta(text, "edited")


@pytest.mark.parametrize("edge", platchain.EDGES)
def test_setup_slack_must_add_up(edge):
    text = with_value(recorded("good"), f"setup_{edge}_requirement", f"{SETUPS[edge][1] + 0.002:.6f}")
    with pytest.raises(PlatChainError, match=f"OpenSTA's setup slack .* of D {edge}"):
        platchain.parse_sta(text, "edited")


# arithmetic

@pytest.mark.parametrize("ps, passes", [(0.9, True), (1.1, False), (-1.1, False)])
def test_clk_to_q_must_meet_the_arrival(ps, passes):
    """The design has no wire delay, so a CLK->Q off by more than 1 ps from the arrival at D fails,
    slack and all moved with it, in both directions."""
    good = recorded("good")
    clk_to_q = float(re.search(r"^plat_chain: hold_fall_clk_to_q (\S+)$", good, re.M).group(1))
    text = with_value(good, "hold_fall_clk_to_q", f"{clk_to_q + ps / 1000:.6f}")
    slack = float(re.search(r"^plat_chain: hold_fall_slack (\S+)$", good, re.M).group(1))
    text = with_value(text, "hold_fall_slack", f"{slack:.6f}")
    print(f"CLK->Q moved by {ps} ps")
    if passes:
        platchain.parse_sta(text, "edited")
    else:
        with pytest.raises(PlatChainError, match="where the design has no wire delay"):
            platchain.parse_sta(text, "edited")


def test_hand_worked_hold_and_setup():
    """CLK->Q 0.600 ns, wire 0.020 ns, hold 0.450 ns: slack 0.170 ns, ratio 0.750. Setup 0.287 ns
    after an arrival of 0.724 ns in a 10 ns period leaves 8.989 ns."""
    assert platchain.hold_slack(0.600, 0.020, 0.450) == pytest.approx(0.170, abs=1e-12)
    assert platchain.hold_ratio(0.450, 0.600) == pytest.approx(0.750, abs=1e-12)
    assert platchain.setup_slack(10.0, 0.724, 0.287) == pytest.approx(8.989, abs=1e-12)
    hold = Check("rise", 0.170, 0.450, 0.600, 0.620)
    assert hold.wire == pytest.approx(0.020, abs=1e-12)
    platchain.check_slacks(chain(hold), "hand")
    assert chain(hold).ratio == pytest.approx(0.750, abs=1e-12)


def test_hold_longer_than_clk_to_q_gives_negative_slack():
    """CLK->Q 0.400 ns, hold 0.550 ns: slack -0.150 ns, ratio 1.375, reported as it is."""
    hold = Check("fall", -0.150, 0.550, 0.400, 0.400)
    platchain.check_slacks(chain(hold), "hand")
    assert chain(hold).ratio == pytest.approx(1.375, abs=1e-12)


@pytest.mark.parametrize("rise, fall, edge", [(0.2, 0.3, "rise"), (0.3, 0.2, "fall"), (-0.1, 0.2, "rise"),
                                              (0.2, -0.1, "fall"), (0.2, 0.2, "rise")])
def test_worst_edge_has_the_least_slack(rise, fall, edge):
    checks = {"rise": Check("rise", rise, 0.4, 0.6, 0.6), "fall": Check("fall", fall, 0.3, 0.5, 0.5)}
    assert platchain.worst(checks).edge == edge


def test_clk_to_q_not_above_zero_fails():
    with pytest.raises(PlatChainError, match="CLK->Q arrival 0 ns is not above 0"):
        platchain.hold_ratio(0.450, 0.0)


# report

def test_report_names_each_failing_corner():
    """One corner meets hold and one fails it, in both orders."""
    met = Result(TT, "lib/odcw__tt_025C_1v80.lib", chain(Check("rise", 0.170, 0.450, 0.600, 0.620)))
    hot = platchain.library_corner(Path("odcw__hot_low_supply.lib"))
    failed = Result(hot, "lib/odcw__hot_low_supply.lib", chain(Check("fall", -0.150, 0.550, 0.400, 0.400)))
    for results in ([met, failed], [failed, met]):
        text = platchain.render(results, [], "python3 -m odcw.platchain", "2026-01-01", "3.1.0")
        print(text.splitlines()[-2])
        assert "The hold check fails at hot_low_supply (-0.150 ns)." in text
        assert "| tt_025C_1v80 | lib/odcw__tt_025C_1v80.lib | rise | 0.170 | 8.989 | 0.450 | 0.600 | 0.750 |" in text
        assert "| hot_low_supply | lib/odcw__hot_low_supply.lib | fall | -0.150 | 8.989 | 0.550 | 0.400 | 1.375 |" in text
        assert "0.020 ns at tt_025C_1v80" in text and "0.000 ns at hot_low_supply" in text
    text = platchain.render([met], [], "python3 -m odcw.platchain", "2026-01-01", "3.1.0")
    assert "The hold check is met at every corner in the table" in text
    assert "The wire delay is 0.020 ns at tt_025C_1v80." in text and "Corners not timed" not in text


def test_report_names_each_corner_not_timed():
    met = Result(TT, "lib/odcw__tt_025C_1v80.lib", chain(Check("rise", 0.170, 0.450, 0.600, 0.600)))
    cold = platchain.library_corner(Path("odcw__cold_high_supply.lib"))
    failure = Failure(cold, "lib/odcw__cold_high_supply.lib", "0 hold paths from plat1/CLK to plat2/D rise")
    text = platchain.render([met], [failure], "python3 -m odcw.platchain", "2026-01-01", "3.1.0")
    print(text[text.index("## Corners not timed"):])
    assert "The wire delay is 0 at every corner here." in text
    assert "## Corners not timed" in text and "the command exits 2" in text
    assert "- cold_high_supply (lib/odcw__cold_high_supply.lib): 0 hold paths from plat1/CLK to plat2/D rise" in text


def test_library_without_the_cell_is_not_timed(tmp_path):
    """OpenSTA would make plat1 and plat2 black boxes, so the script stops first. With no corner
    timed, no report is written."""
    lib = tmp_path / "odcw__cold_high_supply.lib"
    lib.write_text('library (odcw__cold_high_supply) {\n  delay_model : table_lookup;\n  time_unit : "1ns";\n'
                   '  capacitive_load_unit (1, pf);\n}\n')
    results, failures = platchain.study([lib], tmp_path / "work")
    assert results == [] and [failure.corner.name for failure in failures] == ["cold_high_supply"]
    assert failures[0].message.endswith(f"{lib} holds no odcw_plat_1")
    report = tmp_path / "plat-chain.md"
    code = platchain.main(["--lib", str(lib), "--report", str(report), "--work", str(tmp_path / "work")])
    print(f"exit {code}, report written: {report.exists()}")
    assert code == 2 and not report.exists()


@pytest.mark.parametrize("name, message", [
    ("plat_chain.lib", "the file name must be odcw__<corner>.lib"),
    ("odcw__nokit.lib", "nokit"),
])
def test_library_without_a_corner_fails(name, message):
    with pytest.raises(PlatChainError, match=message):
        platchain.library_corner(Path(name))


def test_missing_tool_or_file_fails(tmp_path):
    with pytest.raises(PlatChainError, match="OpenSTA `nokit-sta` is not on PATH"):
        platchain.run_sta(tmp_path / "odcw__tt_025C_1v80.lib", tmp_path, sta="nokit-sta")
    with pytest.raises(PlatChainError, match="odcw__tt_025C_1v80.lib: file not found"):
        platchain.run_sta(tmp_path / "odcw__tt_025C_1v80.lib", tmp_path)


def test_second_library_of_a_corner_fails(tmp_path):
    """The corners are checked before OpenSTA runs, so the files need not exist."""
    lib = tmp_path / "odcw__hot_low_supply.lib"
    with pytest.raises(PlatChainError, match="a second library of corner hot_low_supply"):
        platchain.study([lib, lib], tmp_path)


# OpenSTA against the library's own tables

def sdc_number(command: str) -> float:
    text = platchain.SDC.read_text()
    found = re.findall(rf"^{command} (\S+) ", text, re.M)
    assert len(found) == 1, f"{platchain.SDC}: {command} appears {len(found)} times"
    return float(found[0])


def hand_hold(lib: Path, clock_slew: float) -> dict[str, tuple[float, float, float]]:
    """(slack, hold requirement, CLK->Q) of each edge of plat2/D, from the library's tables: plat1/Q
    drives the D pin of plat2 alone, and the hold table is read at the clock slew and Q's slew."""
    library = read.load(lib)
    cell = read.cell(library, platchain.CELL)
    d, q = read.pin(cell, "D"), read.pin(cell, "Q")
    [arc] = read.timing_groups(q, library, related_pin="CLK", timing_type="rising_edge")
    [hold] = read.timing_groups(d, library, related_pin="CLK", timing_type="hold_rising")
    templates = read.templates(library)
    found = {}
    for edge, (delay, transition, capacitance) in Q_TABLES.items():
        constraint = hold.tables[f"{edge}_constraint"]
        for table, variables in ((arc.tables[delay], ("input_net_transition", "total_output_net_capacitance")),
                                 (arc.tables[transition], ("input_net_transition", "total_output_net_capacitance")),
                                 (constraint, ("related_pin_transition", "constrained_pin_transition"))):
            template = templates[table.template]
            assert (read.text(template["variable_1"]), read.text(template["variable_2"])) == variables
        load = float(d[capacitance])
        clk_to_q = arc.tables[delay].lookup().at(clock_slew, load)
        slew = arc.tables[transition].lookup().at(clock_slew, load)
        requirement = constraint.lookup().at(clock_slew, slew)
        found[edge] = (platchain.hold_slack(clk_to_q, 0.0, requirement), requirement, clk_to_q)
        print(f"hand: D {edge}: load {load:.6f} pF, CLK->Q {clk_to_q:.6f} ns, Q slew {slew:.6f} ns, "
              f"hold {requirement:.6f} ns, slack {found[edge][0]:.6f} ns")
    return found


def test_opensta_hold_slack_matches_the_tables(tmp_path):
    """lib/odcw__hot_low_supply.lib must hold odcw_plat_1 with both hold tables of D."""
    lib = committed_library("hot_low_supply")
    result = platchain.run_sta(lib, tmp_path)
    clock_slew = sdc_number("set_clock_transition")
    assert result.clock.slew_rise == clock_slew and result.clock.slew_fall == clock_slew

    # compare each edge by hand with OpenSTA
    hand = hand_hold(lib, clock_slew)
    for edge, (slack, requirement, clk_to_q) in hand.items():
        found = result.holds[edge]
        print(f"D {edge}: OpenSTA slack {found.slack:.6f} ns, hold {found.requirement:.6f} ns, "
              f"CLK->Q {found.clk_to_q:.6f} ns, wire {found.wire:.6f} ns")
        assert found.wire == 0.0
        assert abs(found.slack - slack) <= 0.001
        assert abs(found.requirement - requirement) <= 0.001
        assert abs(found.clk_to_q - clk_to_q) <= 0.001
    worst = min(hand, key=lambda edge: hand[edge][0])
    assert abs(result.hold.slack - hand[worst][0]) <= 0.001
    print(f"worst hold slack {result.hold.slack:.6f} ns (OpenSTA, D {result.hold.edge}), "
          f"{hand[worst][0]:.6f} ns (hand, D {worst})")
