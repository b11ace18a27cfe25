"""Instances of a structural Verilog netlist."""

from pathlib import Path

import pytest

from odcw.sdf.netlist import NetlistError, instances

CASES = Path(__file__).parent / "cases"


def write(tmp_path, text, name="top.v"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_strobe_top():
    found = instances(CASES / "strobe_top.v")
    assert found == {"u_pin": "strobe_incident_pin", "u_arc": "strobe_incident_arc",
                     "u_setup": "strobe_incident_setup", "u_cap": "odcw_strbcap_1", "u_ff": "odcw_dfsr_1"}


def test_hierarchy_escapes_and_comments(tmp_path):
    path = write(tmp_path, """
// a comment naming odcw_dfsr_1 fake (.A(b));
module sub (a, y);
  input a; output y;
  /* inv_cell hidden (.A(a)); */
  inv_cell \\u[0] (.A(a), .Y(y));
endmodule
module top (a, y);
  input a; output y;
  wire n;
  sub s1 (.a(a), .y(n));
  sub #(.W(2)) s2 (.a(n), .y(y));
endmodule
""")
    assert instances(path) == {"s1/u[0]": "inv_cell", "s2/u[0]": "inv_cell"}


def test_two_tops_need_a_name(tmp_path):
    path = write(tmp_path, "module a (x); input x; endmodule\nmodule b (x); input x; endmodule\n")
    with pytest.raises(NetlistError, match="2 top modules"):
        instances(path)
    assert instances(path, "a") == {}


def test_garbled(tmp_path):
    with pytest.raises(NetlistError, match="no module"):
        instances(write(tmp_path, "this is not Verilog\n"))
    with pytest.raises(NetlistError, match="instance u1 appears twice"):
        instances(write(tmp_path, "module t (a); input a; c u1 (.A(a)); c u1 (.A(a)); endmodule\n"))
    with pytest.raises(FileNotFoundError):
        instances(tmp_path / "none.v")
