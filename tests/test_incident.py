"""STROBE incident case in OpenSTA."""

import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import built_corner, built_corners, built_file
from odcw import incident
from odcw.incident import Check, IncidentError, Width

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "lib" / "odcw__tt_025C_1v80.lib"
INSTANCES = ["u_arc", "u_pin", "u_setup"]
INCIDENT_TEXT = (CASES / "strobe_incident.lib").read_text()


def recorded(name: str) -> str:
    return (CASES / f"incident_sta_{name}.txt").read_text()


def merged_library(corner: str) -> Path:
    built_corner(corner)
    return built_file(f"odcw__{corner}.lib")


# Run the study once for each built corner and keep it for the module. The study is run inside
# the test, so that an unbuilt library fails the test rather than erring in a fixture.
@pytest.fixture(scope="module")
def studies(tmp_path_factory):
    done = {}

    def study(corner):
        if corner not in done:
            lib = merged_library(corner)
            print(f"running the study on {lib}")
            done[corner] = incident.study(lib, tmp_path_factory.mktemp(f"incident-{corner}"))
        return done[corner]
    return study


# live study

@pytest.mark.parametrize("corner", built_corners())
def test_each_variant_ran_in_each_run(studies, corner):
    runs = studies(corner)
    assert [run.number for run in runs] == [1, 2, 3, 4, 5]
    assert [run.case_analysis for run in runs] == [False, True, False, False, False]
    assert [run.sdf_in is not None for run in runs] == [False, False, True, True, False]
    for run in runs:
        print(f"run {run.number}: {run.title}")
        assert sorted(run.checks) == sorted(incident.PINS)
        assert sorted(run.arcs) == sorted(incident.PINS)
        assert sorted(run.width_lines) == INSTANCES
        assert sorted(run.groups) == INSTANCES


@pytest.mark.parametrize("corner", built_corners())
def test_sdf_runs_read_each_variant(studies, corner):
    runs = studies(corner)
    written, swapped = runs[2], runs[3]
    assert written.sdf_in.name == "strobe_top.sdf" and written.sdf_in.parent.name == "odcw_sdf"
    assert swapped.sdf_in.parent.name == "sdf_swapped"
    for instance in INSTANCES:
        assert [width.cond for width in written.read_lines[instance]] == ["check_read_start", "check_pgm_start"]
        assert swapped.read_lines[instance] == written.read_lines[instance][::-1]


@pytest.mark.parametrize("corner", built_corners())
def test_library_run_ran_each_variant(studies, corner):
    runs = studies(corner)
    for instance in INSTANCES:
        assert [width.cond for width in runs[0].groups[instance]] == ["check_read_start", "check_pgm_start"]
        assert runs[4].groups[instance] == runs[0].groups[instance][::-1]


@pytest.mark.parametrize("corner", built_corners())
def test_setup_variant_has_a_width_check(studies, corner):
    runs = studies(corner)
    for run in runs:
        if run.sdf_in is None:
            check = run.checks["u_setup/STROBE"]
            assert check is not None and check.required > 0


@pytest.mark.parametrize("corner", built_corners())
def test_report_names_every_variant(studies, corner):
    runs = studies(corner)
    text = incident.render(runs, "python3 -m odcw.incident --report x.md", "3.1.0", "2026-01-01")
    for cell, _ in incident.VARIANTS:
        assert text.count(f"| {cell} |") == 6
    assert text.count("recomputed, is 114 - 11000 = -10886 ns") == 5
    assert text.count("\n## Run ") == 5 and "\n## Observations\n" in text


def test_main_fails_without_sta(tmp_path, capsys):
    code = incident.main(["--lib", str(COMMITTED), "--report", str(tmp_path / "r.md"), "--sta", str(tmp_path / "nokit-sta")])
    assert code == 1 and "is not on PATH" in capsys.readouterr().err
    assert not (tmp_path / "r.md").exists()


@pytest.mark.parametrize("corner", built_corners())
def test_warning_of_opensta_fails(corner, tmp_path):
    """Negative control: OpenSTA warns on an unknown timing_type in the odcw library."""
    lib = tmp_path / "warned.lib"
    lib.write_text(merged_library(corner).read_text().replace('"removal_rising"', '"nokit_rising"', 1))
    with pytest.raises(IncidentError, match=r"sta.out:\d+: OpenSTA reported: Warning"):
        incident.study(lib, tmp_path / "work")


def test_failed_opensta_run_fails(tmp_path):
    with pytest.raises(IncidentError, match="exited 1"):
        incident.study(CASES / "liberty_header_truncated.lib", tmp_path / "work")


def test_missing_library_fails(tmp_path):
    with pytest.raises(IncidentError, match="library not found"):
        incident.study(tmp_path / "odcw__tt_025C_1v80.lib", tmp_path / "work")


def test_failed_odcw_sdf_is_reported(tmp_path):
    with pytest.raises(IncidentError, match="odcw sdf failed on strobe_top: .*nokit.lib"):
        incident.write_odcw_sdf(tmp_path / "nokit.lib", tmp_path / "sdf" / "strobe_top.sdf")


# parser of recorded output

def test_recorded_output_parses():
    run = incident.parse_output(recorded("ok"), "incident_sta_ok.txt")
    assert run.case_analysis is False and run.sdf_in is None
    assert run.checks["u_pin/STROBE"] is None
    assert run.checks["u_arc/STROBE"] == Check(0.0, 114.0, 114.0, "MET")
    assert run.checks["u_setup/STROBE"] == Check(11000.0, 114.0, -10886.001, "VIOLATED")
    assert run.arcs == {"u_pin/STROBE": {}, "u_arc/STROBE": {"check_pgm_start": False, "check_read_start": False},
                        "u_setup/STROBE": {"check_pgm_start": False, "check_read_start": False}}
    assert incident.parse_output(recorded("case_on"), "incident_sta_case_on.txt").case_analysis is True


def test_recorded_annotation_parses():
    run = incident.parse_output(recorded("sdf_written"), "incident_sta_sdf_written.txt")
    assert run.sdf_in == Path("/tmp/odcw-incident/sdf_written/odcw_sdf/strobe_top.sdf")
    assert run.arcs["u_arc/STROBE"] == {"check_pgm_start": True, "check_read_start": False}
    assert run.arcs["u_pin/STROBE"] == {}


def test_missing_section_fails():
    with pytest.raises(IncidentError, match=r"incident_sta_no_pins.txt: no 'strobe_case: pins' section"):
        incident.parse_output(recorded("no_pins"), "incident_sta_no_pins.txt")


def test_missing_read_sdf_line_fails():
    text = recorded("ok").replace("strobe_case: read_sdf none\n", "")
    with pytest.raises(IncidentError, match="no 'strobe_case: read_sdf' section"):
        incident.parse_output(text, "edited")


def test_garbled_row_fails():
    with pytest.raises(IncidentError, match=r"incident_sta_garbled.txt:13: garbled min pulse width row"):
        incident.parse_output(recorded("garbled"), "incident_sta_garbled.txt")


def test_pin_line_against_table_fails():
    text = recorded("ok").replace("strobe_case: checked u_arc/STROBE", "strobe_case: no check u_arc/STROBE")
    with pytest.raises(IncidentError, match="u_arc/STROBE is 'no check' but the report has its row"):
        incident.parse_output(text, "edited")


def test_warning_line_fails():
    text = recorded("ok").replace("strobe_case: end", "Warning: nokit\nstrobe_case: end")
    with pytest.raises(IncidentError, match=r"edited:\d+: OpenSTA reported: Warning: nokit"):
        incident.parse_output(text, "edited")


UNCLOCKED = "Warning: There are 2 unclocked register/latch pins.\n  u_cap/PGMEN\n  u_cap/RDEN\n"


def test_unclocked_latch_pins_outside_the_study_pass():
    text = recorded("ok").replace("strobe_case: min_pulse_width", UNCLOCKED + "strobe_case: min_pulse_width")
    incident.parse_output(text, "edited")


@pytest.mark.parametrize("listed", ["  u_cap/PGMEN\n  u_pin/RDEN\n", "  u_pin/RDEN\n  u_cap/PGMEN\n"])
def test_unclocked_pin_of_a_studied_instance_fails(listed):
    warning = "Warning: There are 2 unclocked register/latch pins.\n" + listed
    text = recorded("ok").replace("strobe_case: min_pulse_width", warning + "strobe_case: min_pulse_width")
    with pytest.raises(IncidentError, match=r"edited:\d+: OpenSTA reported: Warning: There are 2 unclocked"):
        incident.parse_output(text, "edited")


def test_cut_arc_list_fails():
    text = recorded("sdf_written").replace(" width              u_ff/SET_B -> u_ff/SET_B \n", "")
    with pytest.raises(IncidentError, match="4 annotated and 2 unannotated arcs listed, 5 and 2 counted"):
        incident.parse_output(text, "edited")


def test_unknown_cond_on_strobe_arc_fails():
    text = recorded("sdf_written").replace("u_arc/STROBE check_pgm_start", "u_arc/STROBE nokit_start")
    with pytest.raises(IncidentError, match=r"edited:\d+: u_arc/STROBE has a width arc with sdf_cond 'nokit_start'"):
        incident.parse_output(text, "edited")


def test_recorded_sdf_lines():
    lines = incident.strobe_width_lines(recorded("sdf"), "incident_sta_sdf.txt")
    assert lines == {"u_pin": [], "u_arc": ["(WIDTH (posedge STROBE) (0.0000::0.0000))"],
                     "u_setup": ["(WIDTH (posedge STROBE) (11000.0004::11000.0004))"]}


def test_truncated_sdf_fails():
    text = recorded("sdf")
    with pytest.raises(IncidentError, match=r"cut:\d+:\d+: .*unbalanced"):
        incident.strobe_width_lines(text[: text.index("(INSTANCE u_setup)")], "cut")


def test_sdf_without_ns_timescale_fails():
    with pytest.raises(IncidentError, match="edited: TIMESCALE 1ps, 1ns expected"):
        incident.strobe_width_lines(recorded("sdf").replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)"), "edited")


# reorder transforms

READ_LINE = "    (WIDTH (COND check_read_start (posedge STROBE)) (142.4570::142.4570))\n"
PGM_LINE = "    (WIDTH (COND check_pgm_start (posedge STROBE)) (11000.0000::11000.0000))\n"


def test_sdf_lines_swap():
    text = recorded("odcw_sdf")
    swapped = incident.swap_sdf_lines(text, "odcw")
    assert swapped.count(PGM_LINE + READ_LINE) == 3 and READ_LINE + PGM_LINE not in swapped
    assert incident.swap_sdf_lines(swapped, "swapped") == text
    assert incident.sdf_cond_widths(swapped, "swapped")["u_arc"] == [Width("check_pgm_start", 11000.0),
                                                                    Width("check_read_start", 142.457)]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(READ_LINE, "", 1), r"has STROBE WIDTH lines of sdf_cond \['check_pgm_start'\]"),
    (lambda text: text.replace(PGM_LINE, PGM_LINE + PGM_LINE, 1), "has STROBE WIDTH lines of sdf_cond"),
    (lambda text: text.replace(READ_LINE, READ_LINE + "    (WIDTH (negedge D) (1.0::1.0))\n", 1), "not on adjacent lines"),
    (lambda text: text.replace("check_pgm_start (posedge", "check_nokit_start (posedge"), "check_nokit_start"),
    (lambda text: text.replace("(142.4570::142.4570)", "(142.4570::150.0000)", 1), "does not hold exactly one value"),
    (lambda text: text.replace(READ_LINE + PGM_LINE, ""), r"edited:45:\d+: unexpected '\)'.*an empty block"),
    (lambda text: text.replace("(COND check_read_start (posedge STROBE))", "(posedge STROBE)", 1),
     r"sdf_cond \['', 'check_pgm_start'\]"),
])
def test_sdf_swap_fails_without_the_expected_lines(edit, message):
    text = edit(recorded("odcw_sdf"))
    assert text != recorded("odcw_sdf")
    with pytest.raises(IncidentError, match=message):
        incident.swap_sdf_lines(text, "edited")


def test_sdf_swap_fails_on_opensta_sdf():
    with pytest.raises(IncidentError, match="incident_sta_sdf.txt: u_pin has STROBE WIDTH lines of sdf_cond none"):
        incident.swap_sdf_lines(recorded("sdf"), "incident_sta_sdf.txt")


def test_library_groups_swap():
    swapped = incident.swap_library_groups(INCIDENT_TEXT, "lib")
    assert incident.swap_library_groups(swapped, "swapped") == INCIDENT_TEXT
    assert sorted(swapped.splitlines()) == sorted(INCIDENT_TEXT.splitlines())
    for instance in INSTANCES:
        assert incident.library_groups(INCIDENT_TEXT, "lib")[instance] == [Width("check_read_start", 142.457),
                                                                           Width("check_pgm_start", 11000.0)]
        assert incident.library_groups(swapped, "swapped")[instance] == [Width("check_pgm_start", 11000.0),
                                                                         Width("check_read_start", 142.457)]


PIN_PGM_GROUP = "            min_pulse_width () {\n                constraint_high : 11000;"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('when : "RDEN&!PGMEN";', 'when : "!RDEN&!PGMEN";', 1),
     "when '!RDEN&!PGMEN' with sdf_cond check_read_start"),
    (lambda text: text.replace('when : "!RDEN&PGMEN";\n                sdf_cond : "check_pgm_start";',
                               'when : "RDEN&!PGMEN";\n                sdf_cond : "check_read_start";', 1),
     r"strobe_incident_pin STROBE has width groups \['check_read_start', 'check_read_start'\]"),
    (lambda text: text.replace('cell ("strobe_incident_arc")', 'cell ("nokit_arc")'),
     "0 cells named strobe_incident_arc found"),
    (lambda text: text.replace('values ("11000");', 'values ("11000");\n                    values ("12000");', 1),
     "cell strobe_incident_arc: Expected to find exactly one attribute with name 'values'. Found 2."),
    (lambda text: text.replace("constraint_high : 142.457;", "constraint_high : 142.4.57;", 1),
     "cell strobe_incident_pin: min_pulse_width: constraint_high is not a number: '142.4.57'"),
    (lambda text: text.replace(PIN_PGM_GROUP, '            timing () {\n                related_pin : "STROBE";\n'
                                              "            }\n" + PIN_PGM_GROUP, 1),
     "are not adjacent"),
    (lambda text: text[: text.index('cell ("strobe_incident_setup")')], "edited: Liberty syntax error at line 116"),
])
def test_library_swap_fails_without_the_expected_groups(edit, message):
    text = edit(INCIDENT_TEXT)
    assert text != INCIDENT_TEXT
    with pytest.raises(IncidentError, match=message):
        incident.swap_library_groups(text, "edited")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(READ_LINE + PGM_LINE, READ_LINE[:-1] + PGM_LINE.lstrip(), 1),
     "edited:45: garbled STROBE WIDTH line"),
    (lambda text: text.replace("(posedge STROBE)) (142", "(negedge STROBE)) (142", 1),
     "edited:45: STROBE WIDTH line without posedge"),
    (lambda text: text.replace("(INSTANCE u_pin)", "(INSTANCE u_nokit)"),
     "edited:77: STROBE WIDTH line outside the case's instances"),
    (lambda text: text.replace(" (TIMESCALE 1ns)\n", ""), "edited: TIMESCALE missing, 1ns expected"),
    (lambda text: text.replace("(TIMESCALE 1ns)", "(TIMESCALE 10ns)"), "edited: TIMESCALE 10ns, 1ns expected"),
    (lambda text: text.replace('(DESIGN "strobe_top")', '(DESIGN "nokit_top")'), "edited: not an SDF of strobe_top"),
])
def test_sdf_reading_fails_on_unexpected_lines(edit, message):
    text = edit(recorded("odcw_sdf"))
    assert text != recorded("odcw_sdf")
    with pytest.raises(IncidentError, match=message):
        incident.sdf_cond_widths(text, "edited")


def test_sdf_swap_fails_unless_the_copy_reads_back_swapped(monkeypatch):
    text = recorded("odcw_sdf")
    read = incident._read_sdf
    monkeypatch.setattr(incident, "_read_sdf",
                        lambda body, source: read(text if "swapped copy" in source else body, source))
    with pytest.raises(IncidentError, match=r"odcw \(swapped copy\):77: the COND WIDTH lines of u_pin read back"):
        incident.swap_sdf_lines(text, "odcw")


PIN_PGM_WHOLE = PIN_PGM_GROUP + '\n                when : "!RDEN&PGMEN";\n                sdf_cond : "check_pgm_start";\n            }\n'
ARC_PGM_WHOLE = ('            timing () {\n                related_pin : "STROBE";\n                timing_type : "min_pulse_width";\n'
                 '                when : "!RDEN&PGMEN";\n                sdf_cond : "check_pgm_start";\n'
                 '                rise_constraint (scalar) {\n                    values ("11000");\n                }\n'
                 '            }\n')


def test_library_groups_of_both_kinds_keep_file_order():
    mixed = INCIDENT_TEXT.replace(PIN_PGM_WHOLE, ARC_PGM_WHOLE, 1)
    assert mixed != INCIDENT_TEXT
    limits = [Width("check_read_start", 142.457), Width("check_pgm_start", 11000.0)]
    assert incident.library_groups(mixed, "mixed")["u_pin"] == limits
    swapped = incident.swap_library_groups(mixed, "mixed")
    assert incident.library_groups(swapped, "swapped")["u_pin"] == limits[::-1]


def test_library_swap_fails_on_a_group_the_reader_does_not_see():
    text = INCIDENT_TEXT.replace('clock : "true";', 'clock : "true";\n            /* timing () { } */', 1)
    with pytest.raises(IncidentError, match=r"cell strobe_incident_pin: the STROBE groups found in the text "
                                            r"\['timing', 'min_pulse_width', 'min_pulse_width'\] are not the groups read"):
        incident.swap_library_groups(text, "edited")


@pytest.mark.parametrize("copy, message", [
    (lambda swapped: INCIDENT_TEXT, r"lib \(swapped copy\): cell strobe_incident_pin: STROBE width groups .* read back"),
    (lambda swapped: swapped.replace("capacitance : 0.002;", "capacitance : 0.003;", 1),
     r"lib \(swapped copy\): the copy differs from lib in more than the order"),
])
def test_library_swap_fails_unless_the_copy_reads_back_swapped(monkeypatch, copy, message):
    read = incident._read_library
    monkeypatch.setattr(incident, "_read_library",
                        lambda text, source: read(copy(text) if "swapped copy" in source else text, source))
    with pytest.raises(IncidentError, match=message):
        incident.swap_library_groups(INCIDENT_TEXT, "lib")


# limits and order

def test_program_limit_just_inside_and_past():
    assert incident.dominated(Check(10999.991, 114.0, -10885.991, "VIOLATED"))
    assert not incident.dominated(Check(10999.989, 114.0, -10885.989, "VIOLATED"))
    assert not incident.dominated(None)


@pytest.mark.parametrize("order", [("u_arc/STROBE", "u_setup/STROBE"), ("u_setup/STROBE", "u_arc/STROBE")])
def test_worst_is_least_slack_in_both_orders(order):
    values = {"u_arc/STROBE": Check(142.457, 114.0, -28.457, "VIOLATED"),
              "u_setup/STROBE": Check(11000.0, 114.0, -10886.0, "VIOLATED")}
    checks = {"u_pin/STROBE": None} | {pin: values[pin] for pin in order}
    assert incident.worst(checks)[0] == "u_setup/STROBE"
    assert incident.worst({"u_pin/STROBE": None}) is None


def test_line_match_just_inside_and_past():
    widths = [Width("check_read_start", 142.457), Width("check_pgm_start", 11000.0)]
    assert incident._position(widths, 142.4665) == "first"
    assert incident._position(widths, 142.4675) == "neither"
    assert incident._position(widths, 10999.991) == "last"
    assert incident._position(widths[::-1], 10999.991) == "first"
    assert incident._source(widths[::-1], 142.457) == "check_read_start"
    assert incident._source(widths, 0.0) == ""


# observations from recorded runs

def recorded_runs(edit=lambda name, text: text):
    """Runs 1, 3, 4 and 5 of the study, read from recorded OpenSTA output."""
    odcw_sdf = recorded("odcw_sdf")
    runs = {}
    for number, name in ((1, "ok"), (3, "sdf_written"), (4, "sdf_swapped"), (5, "lib_swapped")):
        runs[number] = incident.parse_output(edit(name, recorded(name)), f"incident_sta_{name}.txt")
        runs[number].number = number
    runs[1].groups = incident.library_groups(INCIDENT_TEXT, "lib")
    runs[1].width_lines = incident.strobe_width_lines(recorded("sdf"), "incident_sta_sdf.txt")
    runs[3].read_lines = incident.sdf_cond_widths(odcw_sdf, "odcw")
    runs[4].read_lines = incident.sdf_cond_widths(incident.swap_sdf_lines(odcw_sdf, "odcw"), "swapped")
    runs[5].groups = incident.library_groups(incident.swap_library_groups(INCIDENT_TEXT, "lib"), "swapped")
    runs[5].width_lines = incident.strobe_width_lines(recorded("lib_swapped_sdf"), "incident_sta_lib_swapped_sdf.txt")
    return runs


def test_observations_from_recorded_runs():
    runs = recorded_runs()
    print("recorded u_arc/STROBE checks:", {number: run.checks["u_arc/STROBE"] for number, run in runs.items()})
    sdf = incident.sdf_facts(runs[3], runs[4])
    assert sdf[0] == ("With the SDF as written (run 3), u_arc/STROBE and u_setup/STROBE require 11000.0000 ns "
                      "(slack -10886.0010 ns), the value of the last COND WIDTH line. With the two lines swapped "
                      "(run 4), the requirement is 142.4570 ns (slack -28.4570 ns), again the value of the last line.")
    assert sdf[1].startswith("In both orders the last COND WIDTH line of a STROBE pin sets its required width")
    assert sdf[2] == ("report_annotated_check lists check_pgm_start as annotated and check_read_start as "
                      "unannotated on u_arc/STROBE and u_setup/STROBE in both runs.")
    assert sdf[3].startswith("In run 4 the arc listed as annotated (check_pgm_start) is not the arc of the line")
    assert sdf[4].startswith("report_annotated_check lists no width arc on u_pin/STROBE")
    assert incident.annotation_facts(runs[1], runs[3]) == [
        "Without SDF, u_arc/STROBE requires 0.0000 ns (run 1). Once the SDF is read, it requires 11000.0000 ns (run 3)."]
    library = incident.library_facts(runs[1], runs[5])
    assert library[0] == ("With the program-mode group last in the Liberty (run 1), u_setup/STROBE requires "
                          "11000.0000 ns and OpenSTA's SDF WIDTH line holds 11000.0004. With the read-mode group "
                          "last (run 5), the requirement is 142.4570 ns and the line holds 142.4570.")
    assert library[1] == "In both orders the required width is the limit of the last group in the file, not the larger one."


def test_observations_follow_edited_numbers():
    def edit(name, text):
        if name in ("sdf_swapped", "lib_swapped"):
            return text.replace(" 142.4570  114.0000  -28.4570 (VIOLATED)", "11000.0000  114.0000 -10886.0010 (VIOLATED)")
        return text

    runs = recorded_runs(edit)
    assert runs[4].checks["u_arc/STROBE"].required == 11000.0
    sdf = incident.sdf_facts(runs[3], runs[4])
    assert "the requirement is 11000.0000 ns (slack -10886.0010 ns), the value of the first COND WIDTH line" in sdf[0]
    assert sdf[1] == "The required width does not follow the last COND WIDTH line on every STROBE pin."
    assert not any(fact.startswith("In run 4 the arc listed as annotated") for fact in sdf)
    library = incident.library_facts(runs[1], runs[5])
    assert library[1] == "The required width does not follow the last group in the file on every STROBE pin."


def test_observations_need_five_runs():
    with pytest.raises(IncidentError, match="4 runs given"):
        incident.observations(list(recorded_runs().values()))


# tools read the case

def test_opensta_reads_library_with_no_warning(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA `sta` is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {CASES / 'strobe_incident.lib'}\n"
                      "puts \"cells: [lmap c [get_lib_cells */*] {get_name $c}]\"\n")
    proc = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert "cells: strobe_incident_arc strobe_incident_pin strobe_incident_setup" in out
    assert [line for line in out.splitlines() if "Warning" in line or "Error" in line] == []


def test_yosys_reads_library_with_no_warning():
    yosys = shutil.which("yosys")
    assert yosys, "`yosys` is not on PATH"
    proc = subprocess.run([yosys, "-p", f"read_liberty -lib {CASES / 'strobe_incident.lib'}"],
                          capture_output=True, text=True, timeout=120)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0, out
    assert [line for line in out.splitlines() if "warning" in line.lower() or "error" in line.lower()] == []


def test_iverilog_compiles_models(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog, "`iverilog` is not on PATH"
    for sources in ([CASES / "strobe_incident.v"],
                    [CASES / "strobe_top.v", CASES / "strobe_incident.v", ROOT / "cells" / "odcw_dfsr_1.v",
                     ROOT / "cells" / "odcw_strbcap_1.v"]):
        # -Ttyp picks the typical delay of the strobe cell's min:typ:max paths without a warning
        proc = subprocess.run([iverilog, "-g2012", "-Ttyp", "-o", str(tmp_path / "a.out"), *map(str, sources)],
                              capture_output=True, text=True, timeout=120)
        assert proc.returncode == 0 and proc.stdout + proc.stderr == "", proc.stdout + proc.stderr
