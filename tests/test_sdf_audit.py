"""odcw audit-sdf: timing checks of any SDF against the Liberty."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from odcw.sdf import audit, read
from odcw.sdf.checks import CheckError, load_libraries
from odcw.sdf.netlist import instances
from odcw.sdf.write import load_slews, write_sdf

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
INCIDENT_LIBS = [CASES / "strobe_incident.lib", ROOT / "lib" / "odcw__tt_025C_1v80.lib"]
TABLES = CASES / "sdf_tables.lib"
TABLE_SLEWS = CASES / "sdf_tables.slews.json"


def run(path: Path, libs=INCIDENT_LIBS, netlist=None, slews=None) -> audit.Audit:
    recorded = load_slews(slews) if slews else None
    return audit.audit(read.load(path), load_libraries(libs),
                       instances(netlist) if netlist else None,
                       {n: e.pins for n, e in recorded.items()} if recorded else None)


def kinds(result: audit.Audit) -> list[tuple[str, str, str]]:
    return sorted((f.kind, f.instance, f.pin) for f in result.findings)


def tables_sdf(tmp_path: Path, *lines: str) -> Path:
    path = tmp_path / "t.sdf"
    path.write_text('(DELAYFILE\n (SDFVERSION "3.0")\n (DESIGN "sdf_tables_top")\n (DIVIDER /)\n (TIMESCALE 1ns)\n'
                    ' (CELL\n  (CELLTYPE "sdf_tables_cell")\n  (INSTANCE u1)\n  (TIMINGCHECK\n'
                    + "".join(f"    {line}\n" for line in lines) + "  )\n )\n)\n")
    return path


GOOD = ["(WIDTH (COND enabled (posedge CLK)) (0.4400::0.4400))",
        "(WIDTH (COND enabled (negedge CLK)) (0.1333::0.1333))",
        "(RECOVERY (posedge RESET_B) (posedge CLK) (-0.1971::-0.1971))"]


# the incident's merge

@pytest.mark.parametrize("name", ["sdf_incident_merged.sdf", "sdf_incident_merged_other_order.sdf",
                                  "sdf_incident_merged_reversed_pair.sdf"])
def test_merged_pair_is_the_fingerprint(name):
    result = run(CASES / name)
    fingerprints = [f for f in result.findings if f.kind == "merge fingerprint"]
    assert [(f.instance, f.pin) for f in fingerprints] == [("u_arc", "STROBE")]
    assert "share one pair" in fingerprints[0].message


def test_last_digit_apart_is_no_fingerprint():
    result = run(CASES / "sdf_incident_last_digit.sdf")
    assert "merge fingerprint" not in {f.kind for f in result.findings}

    # each line still carries the wrong bound
    assert kinds(result) == [("value mismatch", "u_arc", "STROBE")] * 2


def test_kept_apart_is_clean():
    result = run(CASES / "sdf_incident_kept.sdf")
    assert result.clean, audit.render(result)
    assert (result.lines, result.exact) == (2, 2)


def test_unknown_condition():
    result = run(CASES / "sdf_incident_unknown_cond.sdf")
    assert kinds(result) == [("missing", "u_arc", "STROBE"), ("unknown condition", "u_arc", "STROBE")]


# OpenSTA's own SDF of the incident

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("sdf") / "strobe_top.sdf"
    return write_sdf(INCIDENT_LIBS, CASES / "strobe_top.v", out, sdc=CASES / "strobe_top.sdc")


def test_opensta_drops_the_conditions(written):
    result = run(written["opensta"], netlist=CASES / "strobe_top.v", slews=written["slews"])
    dropped = sorted((f.instance, f.pin) for f in result.findings if f.kind == "conditions dropped")
    assert ("u_arc", "STROBE") in dropped and ("u_setup", "STROBE") in dropped and ("u_cap", "STROBE") in dropped

    # the unconditioned checks of u_ff agree with OpenSTA's own lookup at its slews
    assert not [f for f in result.findings if f.instance == "u_ff" and f.kind == "value mismatch"]

    # a setup line with no edge on D stands for both Liberty tables
    assert not [f for f in result.findings if f.pin == "D"]


# values at the slews

def test_tables_at_the_slews(tmp_path):
    result = run(tables_sdf(tmp_path, *GOOD), [TABLES], slews=TABLE_SLEWS)
    assert result.clean and result.exact == 3, audit.render(result)


def test_swapped_edge_is_a_mismatch(tmp_path):
    swapped = ["(WIDTH (COND enabled (posedge CLK)) (0.1333::0.1333))",
               "(WIDTH (COND enabled (negedge CLK)) (0.4400::0.4400))", GOOD[2]]
    result = run(tables_sdf(tmp_path, *swapped), [TABLES], slews=TABLE_SLEWS)
    assert kinds(result) == [("value mismatch", "u1", "CLK")] * 2


@pytest.mark.parametrize("written, ok", [("0.1333", True), ("0.13333", True), ("0.1334", False), ("0.1332", False),
                                         ("0.13334", False), ("0.2667", False)])
def test_half_a_last_digit(tmp_path, written, ok):
    # the low width is 0.12 + 0.04 / 0.09 * 0.03 = 0.133333 ns
    line = f"(WIDTH (COND enabled (negedge CLK)) ({written}::{written}))"
    result = run(tables_sdf(tmp_path, GOOD[0], line, GOOD[2]), [TABLES], slews=TABLE_SLEWS)
    assert result.clean == ok, audit.render(result)


def test_range_check_without_slews(tmp_path):
    inside = run(tables_sdf(tmp_path, *GOOD), [TABLES])
    assert inside.clean and inside.range_checks == 3
    outside = run(tables_sdf(tmp_path, "(WIDTH (COND enabled (posedge CLK)) (0.5100::0.5100))", *GOOD[1:]), [TABLES])
    assert kinds(outside) == [("value mismatch", "u1", "CLK")]
    assert "range check" in outside.findings[0].message


def test_missing_and_duplicate(tmp_path):
    result = run(tables_sdf(tmp_path, GOOD[0], GOOD[0], GOOD[2]), [TABLES], slews=TABLE_SLEWS)
    assert kinds(result) == [("duplicate line", "u1", "CLK"), ("missing", "u1", "CLK")]


def test_no_group(tmp_path):
    result = run(tables_sdf(tmp_path, *GOOD, "(WIDTH (posedge EN) (0.1::0.1))"), [TABLES], slews=TABLE_SLEWS)
    assert kinds(result) == [("no group", "u1", "EN")]


def test_dropped_condition_on_tables(tmp_path):
    result = run(tables_sdf(tmp_path, "(WIDTH (posedge CLK) (0.4400::0.4400))", *GOOD[1:]), [TABLES], slews=TABLE_SLEWS)
    assert kinds(result) == [("conditions dropped", "u1", "CLK"), ("missing", "u1", "CLK")]


# errors

def cli(*args) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "odcw.cli", *map(str, args)], capture_output=True, text=True,
                          cwd=ROOT, timeout=120)


@pytest.mark.parametrize("damage, line", [
    (lambda text: text.replace("(0.4400::0.4400))", "(0.4400::0.4400)))"), 11),
    (lambda text: text.replace("(0.4400::0.4400))", "(0.4400::0.4400)"), None),
    (lambda text: text.replace("(WIDTH (COND enabled (posedge", "(WIDHT (COND enabled (posedge"), 10),
])
def test_garbled_fails_with_file_and_line(tmp_path, damage, line):
    path = tmp_path / "garbled.sdf"
    path.write_text(damage(tables_sdf(tmp_path, *GOOD).read_text()))
    done = cli("audit-sdf", path, "--lib", TABLES, "--slews", TABLE_SLEWS)
    assert done.returncode == 2, done.stdout + done.stderr
    assert f"{path}:" in done.stderr and (line is None or f"{path}:{line}:" in done.stderr), done.stderr
    assert done.stdout == ""


def test_truncated_fails(tmp_path):
    text = tables_sdf(tmp_path, *GOOD).read_text()
    path = tmp_path / "truncated.sdf"
    path.write_text(text[: len(text) // 2])
    done = cli("audit-sdf", path, "--lib", TABLES)
    assert done.returncode == 2 and f"{path}:" in done.stderr and done.stdout == ""


def test_instance_not_in_the_netlist(tmp_path):
    path = tables_sdf(tmp_path, *GOOD)
    path.write_text(path.read_text().replace("(INSTANCE u1)", "(INSTANCE u9)"))
    done = cli("audit-sdf", path, "--lib", TABLES, "--verilog", CASES / "sdf_tables_top.v")
    assert done.returncode == 2 and f"{path}:6: instance u9 is not in the netlist" in done.stderr, done.stderr
    with pytest.raises(CheckError, match="not in the netlist"):
        run(path, [TABLES], netlist=CASES / "sdf_tables_top.v")


def test_missing_files(tmp_path):
    done = cli("audit-sdf", tmp_path / "none.sdf", "--lib", TABLES)
    assert done.returncode == 2 and "none.sdf: no such file" in done.stderr
    done = cli("audit-sdf", tables_sdf(tmp_path, *GOOD), "--lib", tmp_path / "none.lib")
    assert done.returncode == 2 and "none.lib" in done.stderr


def test_cli_exit_and_json(tmp_path):
    done = cli("audit-sdf", CASES / "sdf_incident_merged.sdf", "--lib", *INCIDENT_LIBS, "--json")
    assert done.returncode == 1
    report = json.loads(done.stdout)
    assert not report["clean"] and "merge fingerprint" in {f["kind"] for f in report["findings"]}
    done = cli("audit-sdf", CASES / "sdf_incident_kept.sdf", "--lib", *INCIDENT_LIBS)
    assert done.returncode == 0 and "no finding in 2 lines" in done.stdout
