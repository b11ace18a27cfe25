"""Table lookup as OpenSTA does it."""

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from odcw.liberty.write import write_cell_lib
from odcw.table import Table

# index_1 (rows) 0.1, 0.5, 1.5; index_2 (columns) 0.1, 0.3, 0.7.
# Corner values 1, 4, 6, 15 all differ; the surface is not bilinear over the whole grid.
T2 = Table([0.1, 0.5, 1.5], [[1.0, 2.0, 4.0],
                             [3.0, 5.0, 8.0],
                             [6.0, 9.0, 15.0]], [0.1, 0.3, 0.7])
T1 = Table([0.1, 0.5, 1.5], [1.0, 3.0, 4.0])


def test_2d_off_grid_both_axes_first_interval():
    # d1 = (0.2-0.1)/0.4 = 0.25, d2 = (0.15-0.1)/0.2 = 0.25
    # 0.75*0.75*1 + 0.25*0.75*3 + 0.75*0.25*2 + 0.25*0.25*5 = 1.8125
    assert T2.at(0.2, 0.15) == pytest.approx(1.8125, rel=1e-12)


def test_2d_last_interval_both_axes():
    # d1 = (1.0-0.5)/1.0 = 0.5, d2 = (0.6-0.3)/0.4 = 0.75
    # 0.5*0.25*5 + 0.5*0.25*9 + 0.5*0.75*8 + 0.5*0.75*15 = 10.375
    assert T2.at(1.0, 0.6) == pytest.approx(10.375, rel=1e-12)


def test_2d_on_grid_points():
    assert T2.at(0.5, 0.3) == 5.0
    assert T2.at(1.5, 0.7) == 15.0
    assert T2.at(0.1, 0.7) == 4.0
    assert T2.at(1.5, 0.1) == 6.0


def test_2d_extrapolation_above_both_axes():
    # last intervals, d1 = (2.0-0.5)/1.0 = 1.5, d2 = (0.9-0.3)/0.4 = 1.5
    # 0.25*5 - 0.75*9 - 0.75*8 + 2.25*15 = 22.25
    assert T2.at(2.0, 0.9) == pytest.approx(22.25, rel=1e-12)


def test_2d_extrapolation_below_both_axes():
    # first intervals, d1 = (0.0-0.1)/0.4 = -0.25, d2 = (0.0-0.1)/0.2 = -0.5
    # 1.25*1.5*1 - 0.25*1.5*3 - 1.25*0.5*2 + 0.25*0.5*5 = 0.125
    assert T2.at(0.0, 0.0) == pytest.approx(0.125, rel=1e-12)


def test_2d_extrapolation_below_one_axis_above_the_other():
    # rows 0.1/0.5 with d1 = -0.25; columns 0.3/0.7 with d2 = (0.9-0.3)/0.4 = 1.5
    # 1.25*(-0.5)*2 + (-0.25)*(-0.5)*5 + 1.25*1.5*4 + (-0.25)*1.5*8 = 3.875
    assert T2.at(0.0, 0.9) == pytest.approx(3.875, rel=1e-12)


def test_1d_inside_on_grid_and_outside():
    assert T1.at(0.3) == pytest.approx(2.0, rel=1e-12)   # first interval, d = 0.5
    assert T1.at(1.0) == pytest.approx(3.5, rel=1e-12)   # last interval, d = 0.5
    assert T1.at(0.5) == 3.0
    assert T1.at(2.5) == pytest.approx(5.0, rel=1e-12)   # 3 + 2.0*(4-3)
    assert T1.at(0.0) == pytest.approx(0.5, rel=1e-12)   # 1 - 0.25*(3-1)


def test_one_index_point_is_constant_along_that_axis():
    assert Table([0.5], [7.0]).at(3.0) == 7.0
    row = Table([0.5], [[2.0, 4.0]], [0.1, 0.3])
    assert row.at(9.0, 0.2) == pytest.approx(3.0, rel=1e-12)
    assert row.at(0.0, 0.5) == pytest.approx(6.0, rel=1e-12)  # extrapolated along index_2
    col = Table([0.1, 0.5], [[1.0], [3.0]], [0.2])
    assert col.at(0.3, 99.0) == pytest.approx(2.0, rel=1e-12)
    assert Table([0.5], [[7.0]], [0.2]).at(-1.0, 5.0) == 7.0


@pytest.mark.parametrize("args, match", [
    (([0.1, 0.5], [1.0, 2.0, 3.0]), "shape"),
    (([0.1, 0.5], [[1.0, 2.0], [3.0, 4.0]], [0.1]), "shape"),
    (([0.5, 0.1], [1.0, 2.0]), "strictly increasing"),
    (([0.1, 0.1], [1.0, 2.0]), "strictly increasing"),
    (([0.1, 0.5], [1.0, math.nan]), "NaN"),
    (([0.1, math.nan], [1.0, 2.0]), "NaN"),
    (([], []), "at least one point"),
])
def test_bad_tables_raise(args, match):
    with pytest.raises(ValueError, match=match):
        Table(*args)


def test_wrong_number_of_coordinates_raises():
    with pytest.raises(ValueError, match="x2 must be None"):
        T1.at(0.2, 0.3)
    with pytest.raises(ValueError, match="x2 is needed"):
        T2.at(0.2)
    with pytest.raises(ValueError, match="not finite"):
        T2.at(math.nan, 0.2)


# OpenSTA cross-check: the recovery/removal time OpenSTA takes from a written library
# equals Table.at() inside the grid and outside it (ideal clock slew 0 ns is below index_1,
# RESET_B slew 2.0 ns is above index_2). OpenSTA prints 6 digits: compare to 0.5e-6 ns.

SAMPLE = Path(__file__).parent / "cases" / "dfsr_result_sample.json"
TOP_V = """module top(clk, d, rb, sb, q);
  input clk, d, rb, sb; output q; wire qn;
  odcw_dfsr_1 u1 (.CLK(clk), .D(d), .RESET_B(rb), .SET_B(sb), .Q(q), .Q_N(qn));
endmodule
"""


@pytest.mark.parametrize("clk_slew, rb_slew", [(0.2, 0.3), (None, 2.0)])
def test_matches_opensta_recovery_removal(tmp_path, clk_slew, rb_slew):
    sta = shutil.which("sta")
    assert sta, "OpenSTA `sta` is not on PATH"
    res = json.loads(SAMPLE.read_text())
    write_cell_lib(res, tmp_path / "c.lib", "cross-check")
    (tmp_path / "top.v").write_text(TOP_V)
    clock_tran = f"set_clock_transition {clk_slew} [get_clocks c]\n" if clk_slew is not None else ""
    (tmp_path / "run.tcl").write_text(
        f"read_liberty {tmp_path / 'c.lib'}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
        "create_clock -name c -period 10 [get_ports clk]\n" + clock_tran +
        f"set_input_transition {rb_slew} [get_ports rb]\n"
        "set_input_delay 1 -clock c [get_ports {d rb sb}]\n"
        "report_checks -to u1/RESET_B -digits 6\n"
        "report_checks -to u1/RESET_B -path_delay min -digits 6\n")
    p = subprocess.run([sta, "-no_init", "-exit", str(tmp_path / "run.tcl")],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    rec = re.search(r"^\s*(-?\d+\.\d+)\s+\S+\s+library recovery time", p.stdout, re.M)
    rem = re.search(r"^\s*(-?\d+\.\d+)\s+\S+\s+library removal time", p.stdout, re.M)
    assert rec and rem, p.stdout
    x1 = 0.0 if clk_slew is None else clk_slew  # related_pin_transition: ideal clock slew 0 ns
    by_type = {c["timing_type"]: c for c in res["constraints"]}
    t_rec = Table(by_type["recovery_rising"]["index_1"], by_type["recovery_rising"]["rise_constraint"],
                  by_type["recovery_rising"]["index_2"])
    t_rem = Table(by_type["removal_rising"]["index_1"], by_type["removal_rising"]["rise_constraint"],
                  by_type["removal_rising"]["index_2"])
    # OpenSTA prints the recovery time as a negative delay on the required-time side.
    assert -float(rec.group(1)) == pytest.approx(t_rec.at(x1, rb_slew), abs=0.5e-6)
    assert float(rem.group(1)) == pytest.approx(t_rem.at(x1, rb_slew), abs=0.5e-6)
