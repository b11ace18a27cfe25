"""odcw sdf: OpenSTA's DELAY and the Liberty's timing checks."""

import shutil
import subprocess
from pathlib import Path

import pytest

from odcw.sdf import audit, read
from odcw.sdf.checks import CheckError, load_libraries
from odcw.sdf.netlist import instances
from odcw.sdf.write import SdfWriteError, load_slews, parse_slews, write_sdf

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
INCIDENT_LIBS = [CASES / "strobe_incident.lib", ROOT / "lib" / "odcw__tt_025C_1v80.lib"]
TABLE_LIBS = [CASES / "sdf_tables.lib"]


def checks_of(path: Path, instance: str) -> dict:
    cell = next(c for c in read.load(path).cells if c.instance == instance)
    return {(k.kind, k.ports[0].edge, k.ports[0].name, k.ports[0].cond): k.values[0].text for k in cell.checks}


@pytest.fixture(scope="module")
def incident(tmp_path_factory):
    out = tmp_path_factory.mktemp("sdf") / "strobe_top.sdf"
    return write_sdf(INCIDENT_LIBS, CASES / "strobe_top.v", out, sdc=CASES / "strobe_top.sdc")


def test_incident_widths_apart(incident):
    for instance in ("u_pin", "u_arc", "u_setup"):
        widths = {k: v for k, v in checks_of(incident["sdf"], instance).items() if k[0] == "WIDTH"}
        assert widths == {
            ("WIDTH", "posedge", "STROBE", "check_read_start"): "(142.4570::142.4570)",
            ("WIDTH", "posedge", "STROBE", "check_pgm_start"): "(11000.0000::11000.0000)"}, instance


def test_incident_audits_clean(incident):
    library = load_libraries(INCIDENT_LIBS)
    slews = {name: entry.pins for name, entry in load_slews(incident["slews"]).items()}
    result = audit.audit(read.load(incident["sdf"]), library, instances(CASES / "strobe_top.v"), slews)
    assert result.clean, audit.render(result)
    # 20 lines of the incident variants and odcw_dfsr_1, 4 STROBE widths of odcw_strbcap_1, 4 widths of
    # its mode pins, and its 16 SETUP and HOLD lines of D and 4 of the mode pins
    assert result.exact == result.lines == 48


def test_strobe_cell_widths_keep_their_modes(incident):
    """odcw sdf writes one COND WIDTH a mode, pin and edge of the own strobe latch, at its Liberty
    values and each pin's slew; OpenSTA writes one WIDTH a pin and edge, without COND."""
    from odcw.liberty import read as lib_read

    library = lib_read.load(INCIDENT_LIBS[1])
    cell = lib_read.cell(library, "odcw_strbcap_1")
    pins = {"strobe_rd": "STROBE", "strobe_pgm": "STROBE", "rden_open": "RDEN", "pgmen_open": "PGMEN"}
    slews = {pin: slew.rise for pin, slew in load_slews(incident["slews"])["u_cap"].pins.items()}
    high = {g.sdf_cond: g.tables["rise_constraint"].lookup().at(slews[name])
            for name in ("STROBE", "RDEN", "PGMEN")
            for g in lib_read.timing_groups(lib_read.pin(cell, name), library, timing_type="min_pulse_width")}
    ours = {k: v for k, v in checks_of(incident["sdf"], "u_cap").items() if k[0] == "WIDTH"}
    assert set(high) == set(pins)
    assert set(ours) == {("WIDTH", edge, pin, cond) for edge in ("posedge", "negedge") for cond, pin in pins.items()}
    for cond, value in high.items():
        line = ours[("WIDTH", "posedge", pins[cond], cond)]
        print(f"u_cap {pins[cond]} high width {cond}: Liberty {value:.4f} ns at {slews[pins[cond]]:g} ns, SDF {line}")
        assert line == f"({value:.4f}::{value:.4f})"
    assert high["strobe_pgm"] > 10 * high["strobe_rd"] and high["pgmen_open"] > 10 * high["rden_open"]
    theirs = [k for k in checks_of(incident["opensta"], "u_cap") if k[0] == "WIDTH"]
    assert sorted(theirs) == sorted(("WIDTH", edge, pin, None) for edge in ("posedge", "negedge")
                                    for pin in ("STROBE", "RDEN", "PGMEN"))


def test_delay_kept(incident):
    opensta = read.load(incident["opensta"])
    ours = read.load(incident["sdf"])
    for theirs in opensta.cells:
        mine = next(c for c in ours.cells if c.instance == theirs.instance)
        assert [ours.text[a:b] for a, b in mine.delay_spans] == [opensta.text[a:b] for a, b in theirs.delay_spans]


def run_sta(tmp_path: Path, libs, verilog: Path, top: str, sdf: Path) -> str:
    script = tmp_path / "read_sdf.tcl"
    script.write_text("".join(f"read_liberty {lib}\n" for lib in libs)
                      + f"read_verilog {verilog}\nlink_design {top}\nread_sdf {sdf}\n"
                      + "report_annotated_check -report_annotated -max_lines 100\n")
    done = subprocess.run([shutil.which("sta"), "-no_init", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


@pytest.mark.parametrize("which", ["sdf", "opensta"])
def test_opensta_reads_back(incident, tmp_path, which):
    output = run_sta(tmp_path, INCIDENT_LIBS, CASES / "strobe_top.v", "strobe_top", incident[which])
    bad = [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]
    assert not bad, output


def test_hand_interpolation_off_grid(tmp_path):
    paths = write_sdf(TABLE_LIBS, CASES / "sdf_tables_top.v", tmp_path / "t.sdf", sdc=CASES / "sdf_tables_top.sdc")
    checks = checks_of(paths["sdf"], "u1")

    # high width at CLK rise 0.4 ns: 0.26 + 0.3 / 0.4 * 0.24; low width at CLK fall 0.05 ns
    assert checks[("WIDTH", "posedge", "CLK", "enabled")] == "(0.4400::0.4400)"
    assert checks[("WIDTH", "negedge", "CLK", "enabled")] == "(0.1333::0.1333)"

    # recovery at CLK rise 0.4 (half of 0.2..0.6) and RESET_B rise 0.1 ns
    across = (0.1 - 0.02) / 0.28
    hand = 0.5 * (-0.14 + across * 0.06) + 0.5 * (-0.30 + across * 0.10)
    assert checks[("RECOVERY", "posedge", "RESET_B", None)] == f"({hand:.4f}::{hand:.4f})" == "(-0.1971::-0.1971)"


@pytest.mark.parametrize("transition, written", [("0.01", "(0.2000::0.2000)"), ("0.5", "(0.5000::0.5000)"),
                                                 ("0.0099", None), ("0.5001", None)])
def test_slew_at_and_past_the_index(tmp_path, transition, written):
    sdc = tmp_path / "t.sdc"
    sdc.write_text((CASES / "sdf_tables_top.sdc").read_text().replace("-rise 0.4", f"-rise {transition}")
                   .replace("-rise 0.1 ", "-rise 0.02 "))
    out = tmp_path / "t.sdf"
    if written:
        write_sdf(TABLE_LIBS, CASES / "sdf_tables_top.v", out, sdc=sdc)
        assert checks_of(out, "u1")[("WIDTH", "posedge", "CLK", "enabled")] == written
    else:
        with pytest.raises(CheckError, match=f"u1/CLK: posedge slew {float(transition):g} ns lies outside"):
            write_sdf(TABLE_LIBS, CASES / "sdf_tables_top.v", out, sdc=sdc)
        assert not out.exists()


def test_no_sdc_is_below_the_index(tmp_path):
    with pytest.raises(CheckError, match="slew 0 ns lies outside"):
        write_sdf(TABLE_LIBS, CASES / "sdf_tables_top.v", tmp_path / "t.sdf")


def test_missing_inputs(tmp_path):
    with pytest.raises(SdfWriteError, match="no such Verilog file"):
        write_sdf(TABLE_LIBS, tmp_path / "none.v", tmp_path / "t.sdf")
    with pytest.raises(CheckError, match="no such Liberty file"):
        write_sdf([tmp_path / "none.lib"], CASES / "sdf_tables_top.v", tmp_path / "t.sdf")


SLEW = "odcw-slew\tu1\tsdf_tables_cell\tCLK\t{}\t{}\t{}\t{}\t{}"


def test_slew_lines():
    slews = parse_slews("banner\n" + SLEW.format(0.4, 0.4, 0.05, 0.05, "clock clk") + "\nodcw-done\n", "x")
    assert (slews["u1"].pins["CLK"].rise, slews["u1"].pins["CLK"].fall) == (0.4, 0.05)


@pytest.mark.parametrize("text, message", [
    (SLEW.format(0.4, 0.3, 0.05, 0.05, "graph") + "\nodcw-done", "min and max slews differ"),
    (SLEW.format(0.4, 0.4, 0.05, 0.05, "clock a") + "\n" + SLEW.format(0.3, 0.3, 0.05, 0.05, "clock b")
     + "\nodcw-done", "clocks of different slews"),
    (SLEW.format(0.3, 0.3, 0.05, 0.05, "clock b") + "\n" + SLEW.format(0.4, 0.4, 0.05, 0.05, "clock a")
     + "\nodcw-done", "clocks of different slews"),
    (SLEW.format(0.4, 0.4, 0.05, 0.05, "graph"), "stopped before the end"),
    ("odcw-slew\tu1\tcell\tCLK\t0.4\nodcw-done", "unparsed line"),
    (SLEW.format("0.4x", 0.4, 0.05, 0.05, "graph") + "\nodcw-done", "not a number"),
    ("Warning: tests/cases/x.lib line 3, unknown attribute\nodcw-done", "OpenSTA said"),
])
def test_slew_lines_garbled(text, message):
    with pytest.raises(SdfWriteError, match=message):
        parse_slews(text, "x")



def test_folder_of_libraries(tmp_path):
    """A folder stands for its *.lib files, in OpenSTA's run as in the checks; an empty one fails."""
    folder = tmp_path / "libs"
    folder.mkdir()
    for lib in INCIDENT_LIBS:
        (folder / lib.name).write_text(lib.read_text())
    paths = write_sdf([folder], CASES / "strobe_top.v", tmp_path / "t.sdf", sdc=CASES / "strobe_top.sdc")
    assert paths["sdf"].is_file()
    (tmp_path / "empty").mkdir()
    with pytest.raises(CheckError, match=r"no \*\.lib file in the folder"):
        write_sdf([tmp_path / "empty"], CASES / "strobe_top.v", tmp_path / "u.sdf", sdc=CASES / "strobe_top.sdc")
    assert not (tmp_path / "u.sdf").exists()
