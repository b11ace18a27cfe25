"""SDF reader."""

from pathlib import Path

import pytest

from odcw.sdf import read

CASES = Path(__file__).parent / "cases"
OPENSTA = CASES / "sdf_opensta_dfsr.sdf"
FORMS = CASES / "sdf_forms.sdf"


@pytest.fixture(scope="module")
def opensta():
    return read.load(OPENSTA)


@pytest.fixture(scope="module")
def forms():
    return read.load(FORMS)


def checks_of(sdf, instance):
    return next(cell for cell in sdf.cells if cell.instance == instance).checks


def test_opensta_cells_header_and_checks(opensta):
    assert [(cell.celltype, cell.instance, cell.line) for cell in opensta.cells] == [
        ("top", "", 13), ("odcw_dfsr_1", "u1", 30), ("odcw_dfsr_1", "u2", 44)]
    assert opensta.header["SDFVERSION"] == "3.0"
    assert opensta.header["DIVIDER"] == "/"
    assert opensta.header["VOLTAGE"] == "1.800::1.800"
    assert opensta.header["PROCESS"] == "1.000::1.000"
    assert opensta.header["TIMESCALE"] == "1ns"
    assert opensta.timescale_ns == 1.0

    checks = checks_of(opensta, "u1")
    assert [check.kind for check in checks] == ["REMOVAL", "RECOVERY"] * 2 + ["WIDTH"] * 4
    recovery = checks[1]
    assert recovery.line == 35
    assert recovery.ports == (read.Port("SET_B", "posedge", "set_d0", None),
                              read.Port("CLK", "posedge", "set_d0", None))
    assert recovery.values[0].numbers == (-0.0479, None, -0.0479)
    widths = [(check.ports[0].name, check.ports[0].edge, check.values[0].numbers[2]) for check in checks[4:]]
    assert widths == [("CLK", "posedge", 0.2165), ("CLK", "negedge", 0.6667),
                      ("RESET_B", "negedge", 0.5391), ("SET_B", "negedge", 0.5)]
    assert checks[4].values[0].text == "(0.2165::0.2165)"
    assert checks[4].values[0].steps == (0.0001, None, 0.0001)


def test_spans_and_cutting_checks_out(opensta):
    text = opensta.text
    for cell in opensta.cells:
        assert text[cell.span[0]:cell.span[0] + 5] == "(CELL" and text[cell.span[1] - 1] == ")"
        for start, end in cell.delay_spans:
            assert text[start:].startswith("(DELAY") and text[end - 1] == ")"
        for start, end in cell.timingcheck_spans:
            assert text[start:].startswith("(TIMINGCHECK") and text[end - 1] == ")"

    # cut from the back so earlier offsets stay valid
    spans = sorted(span for cell in opensta.cells for span in cell.timingcheck_spans)
    assert len(spans) == 2
    for start, end in reversed(spans):
        text = text[:start] + text[end:]
    cut = read.parse(text, "cut")
    assert [cell.instance for cell in cut.cells] == ["", "u1", "u2"]
    assert all(not cell.checks and not cell.timingcheck_spans for cell in cut.cells)


@pytest.mark.parametrize("timescale, scale, number, step", [
    ("1ps", 0.001, 1.5, 0.001),
    ("100ps", 0.1, 150.0, 0.1),
    ("10ps", 0.01, 15.0, 0.01),
    ("1us", 1000.0, 1500000.0, 1000.0),
    ("1.0 ns", 1.0, 1500.0, 1.0),
])
def test_timescale_scales_numbers_and_steps(timescale, scale, number, step):
    text = (CASES / "sdf_timescale.sdf").read_text().replace("(TIMESCALE 1ps)", f"(TIMESCALE {timescale})")
    sdf = read.parse(text)
    assert sdf.header["TIMESCALE"] == timescale
    assert sdf.timescale_ns == scale
    value = sdf.cells[0].checks[0].values[0]
    assert value.numbers[0] == number
    assert value.steps[0] == step
    assert value.text == "(1500:216.5:11000)"


def test_timescale_absent_is_1ns():
    text = (CASES / "sdf_timescale.sdf").read_text().replace(" (TIMESCALE 1ps)\n", "")
    sdf = read.parse(text)
    assert "TIMESCALE" not in sdf.header
    assert sdf.timescale_ns == 1.0
    assert sdf.cells[0].checks[0].values[0].numbers == (1500.0, 216.5, 11000.0)


def test_triples_and_steps(forms):
    values = [check.values for check in checks_of(forms, "top/mem[3]/u_fuse")]
    assert values[0][0] == read.Value((142.457, None, 11000.0), (0.0001, None, 0.0001), "(142.4570::11000.0000)")
    assert values[2] == (read.Value((0.5, 0.5, 0.5), (0.1, 0.1, 0.1), "(0.5)"),
                         read.Value((-0.25, -0.25, -0.25), (0.01, 0.01, 0.01), "(-0.25)"))
    assert values[3][0].numbers == (1.0, 1.5, 2.0)
    assert values[4][0] == read.Value((None, None, None), (None, None, None), "()")
    assert values[5][0].steps == (1.0, 1.0, 1.0)
    assert values[6][0].numbers == (-120.0, -120.0, -120.0)
    assert values[6][0].steps == (10.0, 10.0, 10.0)

    # a comment inside a value
    assert values[11][0].numbers == (0.2, None, 0.3)
    assert values[11][0].text == "(0.2 /* min */ ::0.3)"


def test_steps_from_written_digits():
    text = (CASES / "sdf_timescale.sdf").read_text().replace("(TIMESCALE 1ps)", "(TIMESCALE 1ns)")
    for written, step in [("0.2165", 0.0001), ("142.457", 0.001), ("11000", 1.0), ("1.5e-3", 0.0001)]:
        sdf = read.parse(text.replace("(1500:216.5:11000)", f"({written})"))
        assert sdf.cells[0].checks[0].values[0].steps == (step, step, step), written


def test_conditions_labels_and_edges(forms):
    checks = checks_of(forms, "top/mem[3]/u_fuse")
    assert checks[0].ports[0] == read.Port("STROBE", "posedge", "RDEN&&!PGMEN", "check_read_start")
    assert checks[1].ports[0] == read.Port("STROBE", "posedge", "!RDEN&&PGMEN", "check_pgm_start")
    assert (checks[2].scond, checks[2].ccond) == ("RDEN==1'b1", "'b1!=PGMEN")
    assert checks[3].ports[1].cond == "(RDEN|PGMEN)^~D"
    assert checks[10].ports[1].cond == "RDEN===1"
    assert [(port.name, port.edge) for check in checks[4:7] for port in check.ports] == [
        ("D[1]", "01"), ("STROBE", "10"), ("RDEN", "posedge"), ("STROBE", "z1"),
        ("PGMEN", "negedge"), ("STROBE", "0z")]

    # keywords in lower case
    assert (checks[11].kind, checks[11].ports[0].edge) == ("WIDTH", "negedge")


def test_check_kinds_and_ports(forms):
    checks = checks_of(forms, "top/mem[3]/u_fuse")
    assert [check.kind for check in checks] == [
        "WIDTH", "WIDTH", "SETUPHOLD", "SETUP", "HOLD", "RECOVERY", "REMOVAL", "RECREM", "SKEW",
        "PERIOD", "NOCHANGE", "WIDTH"]
    assert [len(check.ports) for check in checks] == [1, 1, 2, 2, 2, 2, 2, 2, 2, 1, 2, 1]
    assert [len(check.values) for check in checks] == [1, 1, 2, 1, 1, 1, 1, 2, 1, 1, 2, 1]
    assert checks[1].line == 29


def test_names(forms):
    assert [(cell.celltype, cell.instance) for cell in forms.cells] == [
        ("strobe_incident_arc", "top/mem[3]/u_fuse"), ("odcw_dfsr_1", "\\weird.name"),
        ("odcw_dfsr_1", "*"), ("forms", "")]
    assert checks_of(forms, "top/mem[3]/u_fuse")[2].ports[0].name == "D[3]"
    assert checks_of(forms, "top/mem[3]/u_fuse")[3].ports[0].name == "D[2]"
    assert forms.header["VOLTAGE"] == "1.95:1.80:1.60"
    assert forms.header["TEMPERATURE"] == "-40:25:100"


@pytest.mark.parametrize("divider", ["/", "."])
def test_escape_round_trip(divider):
    path = "top/mem[3]/u.fuse\\x"
    assert read.escape("mem[3]") == "mem\\[3\\]"
    assert read.escape("u_fuse1") == "u_fuse1"
    written = read.escape_path(path, divider)
    assert written == divider.join(["top", "mem\\[3\\]", "u\\.fuse\\\\x"])
    text = (CASES / "sdf_timescale.sdf").read_text()
    text = text.replace("(DIVIDER /)", f"(DIVIDER {divider})").replace("(INSTANCE u1)", f"(INSTANCE {written})")
    assert read.parse(text).cells[0].instance == path


def edit(old, new):
    def apply(text):
        assert old in text
        return text.replace(old, new, 1)
    return apply


ERRORS = [
    ("one ')' too many", lambda text: text + ")\n", 59, "')' after the end of DELAYFILE"),
    ("one ')' too few", lambda text: text.rstrip()[:-1], 57, "ends inside an open '('"),
    ("a ')' too many inside", edit("(0.2165::0.2165))", "(0.2165::0.2165)))"), 39, "on line 38"),
    ("truncated", lambda text: text[:text.index("(REMOVAL (COND rst_d1") + 20], 36, "truncated"),
    ("unknown keyword", edit("(WIDTH (negedge CLK)", "(WIDHT (negedge CLK)"), 39, "unknown keyword 'WIDHT'"),
    ("bad number", edit("(0.6667::", "(0.66.67::"), 39, "bad number '0.66.67'"),
    ("bad exponent", edit("(0.6667::", "(1e::"), 39, "bad number '1e'"),
    ("two ports on WIDTH", edit("(negedge CLK) (0.6667", "(negedge CLK) D (0.6667"), 39, "not 2 and 1"),
    ("two values on WIDTH", edit("(0.6667::0.6667)", "(0.6667::0.6667) (1)"), 39, "not 1 and 2"),
    ("one port on RECOVERY", edit("(RECOVERY (COND set_d0 (posedge SET_B)) ", "(RECOVERY "), 35, "not 1 and 1"),
    ("second DELAYFILE", lambda text: text + text, 59, "a second DELAYFILE"),
    ("TIMESCALE unit", edit("(TIMESCALE 1ns)", "(TIMESCALE 1fs)"), 12, "unknown TIMESCALE unit 'fs'"),
    ("TIMESCALE number", edit("(TIMESCALE 1ns)", "(TIMESCALE 5ns)"), 12, "not 1, 10 or 100"),
    ("four fields", edit("(0.6667::0.6667)", "(0.6667::0.6667:1)"), 39, "more than three fields"),
    ("two fields", edit("(0.6667::0.6667)", "(0.6667:0.6667)"), 39, "two fields"),
    ("seven delay values", edit("u1/CLK (0.0000::0.0000)", "u1/CLK (1) (2) (3) (4) (5) (6) (7)"), 18,
     "INTERCONNECT with 7 delay values"),
    ("NETDELAY", edit("(INTERCONNECT clk u1/CLK", "(NETDELAY clk"), 18, "(NETDELAY ...) is SDF 3.0 that odcw does not read"),
    ("TIMINGENV", edit("  (TIMINGCHECK\n", "  (TIMINGENV (PATHCONSTRAINT a b (1) (2)))\n  (TIMINGCHECK\n"), 33,
     "(TIMINGENV ...) is SDF 3.0 that odcw does not read"),
    ("RETAIN", edit("u1/CLK (0.0000", "u1/CLK (RETAIN (1)) (0.0000"), 18, "(RETAIN ...) is SDF 3.0"),
    ("condition operator", edit("(COND set_d0 (posedge SET_B))", "(COND set_d0 + A (posedge SET_B))"), 34,
     "unexpected '+' in a condition"),
    ("SDFVERSION", edit('"3.0"', '"2.1"'), 2, "is not 3.0"),
    ("DIVIDER", edit("(INSTANCE u1)", "(INSTANCE top.u1)"), 32, "is not the DIVIDER '/'"),
    ("header order", edit(" (DIVIDER /)\n (VOLTAGE 1.800::1.800)", " (VOLTAGE 1.800::1.800)\n (DIVIDER /)"), 9,
     "DIVIDER after VOLTAGE"),
    ("SCOND on WIDTH", edit("(0.6667::0.6667)", "(0.6667::0.6667) (SCOND RESET_B)"), 39, "cannot carry SCOND"),
    ("edge", edit("(negedge RESET_B)", "(11 RESET_B)"), 40, "11 is not an edge"),
    ("comment", edit('(DESIGN "top")', '(DESIGN "top") /* open'), 3, "without its closing '*/'"),
    ("string", edit('(DESIGN "top")', '(DESIGN "top)'), 3, "without its closing"),
    ("escaped '/' in an instance", edit("(INSTANCE u1)", "(INSTANCE top\\/u1)"), 32, "escaped '/'"),
    ("instance named '*'", edit("(INSTANCE u1)", "(INSTANCE \\*)"), 32, "cannot be told from the wildcard"),
    ("bus range", edit("(negedge RESET_B)", "(negedge D[3:0])"), 40, "bus range D[3:0]"),
    ("empty", lambda text: "\n\n", 1, "empty file"),
]


@pytest.mark.parametrize("mutate, line, message", [case[1:] for case in ERRORS], ids=[case[0] for case in ERRORS])
def test_errors_name_file_and_line(tmp_path, mutate, line, message):
    path = tmp_path / "broken.sdf"
    path.write_text(mutate(OPENSTA.read_text()))
    with pytest.raises(read.SdfReadError) as error:
        read.load(path)
    assert str(error.value).startswith(f"{path}:{line}:")
    assert message in str(error.value)


def test_load_missing_and_undecodable(tmp_path):
    with pytest.raises(FileNotFoundError, match="nothing.sdf"):
        read.load(tmp_path / "nothing.sdf")
    path = tmp_path / "bytes.sdf"
    path.write_bytes(OPENSTA.read_bytes().replace(b'"top"', b'"t\xffp"', 1))
    with pytest.raises(read.SdfReadError, match=f"^{path}:3:12: byte 0xff"):
        read.load(path)
