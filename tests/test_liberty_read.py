"""Liberty reader."""

import numpy as np
import pytest

from odcw.liberty import read

LIB = r"""/* small library for the reader test */
library ("odcw__test") {
    time_unit : "1ns";
    lu_table_template ("constraint_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.1, 0.5");
        index_2("0.2, 0.4");
    }
    cell ("c1") {
        area : 2.5;
        pin ("CLK") {
            direction : "input";
            clock : "true";
            min_pulse_width () {
                constraint_high : 0.25;
                constraint_low : 0.3;
                when : "EN";
                sdf_cond : "en1";
            }
        }
        pin ("R") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                when : "EN";
                sdf_cond : "en1";
                rise_constraint ("constraint_2_2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 1.5");
                    values("0.1, 0.2", \
                           "0.3, 0.5");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                fall_constraint ("constraint_2_2") {
                    values("1.0, 2.0", "3.0, 4.0");
                }
            }
        }
    }
}
"""


@pytest.fixture
def lib(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(LIB)
    return read.load(path)


def test_cells_pins_attributes(lib):
    assert list(read.cells(lib)) == ["c1"]
    cell = read.cell(lib, "c1")
    assert cell["area"] == 2.5
    assert list(read.pins(cell)) == ["CLK", "R"]
    assert read.text(read.pin(cell, "CLK")["clock"]) == "true"
    with pytest.raises(KeyError, match="no cell 'c2'"):
        read.cell(lib, "c2")
    with pytest.raises(KeyError, match="no pin 'Q'"):
        read.pin(cell, "Q")


def test_timing_groups_and_tables(lib):
    r = read.pin(read.cell(lib, "c1"), "R")
    tgs = read.timing_groups(r, lib)
    assert [(t.related_pin, t.timing_type, t.when, t.sdf_cond) for t in tgs] == [
        ("CLK", "recovery_rising", "EN", "en1"), ("CLK", "removal_rising", None, None)]
    rec = tgs[0].tables["rise_constraint"]
    assert rec.template == "constraint_2_2"
    assert np.array_equal(rec.index_1, [0.01, 0.5]) and np.array_equal(rec.index_2, [0.01, 1.5])
    assert np.array_equal(rec.values, [[0.1, 0.2], [0.3, 0.5]])
    # 0.25 of the way along each axis: 0.5625*0.1 + 0.1875*0.3 + 0.1875*0.2 + 0.0625*0.5 = 0.18125
    assert rec.lookup().at(0.1325, 0.3825) == pytest.approx(0.18125, rel=1e-12)
    # index_1/index_2 missing in the table: taken from the lu_table_template
    rem = tgs[1].tables["fall_constraint"]
    assert np.array_equal(rem.index_1, [0.1, 0.5]) and np.array_equal(rem.index_2, [0.2, 0.4])
    assert read.timing_groups(r, lib, timing_type="removal_rising")[0].timing_type == "removal_rising"
    assert read.timing_groups(r, lib, related_pin="R") == []
    with pytest.raises(read.LibertyReadError, match="no index_1"):
        read.timing_groups(r)  # no library: the template cannot be looked up


def test_min_pulse_width_groups(lib):
    clk = read.pin(read.cell(lib, "c1"), "CLK")
    assert read.min_pulse_width_groups(clk) == [read.MinPulseWidth(0.25, 0.3, "EN", "en1")]


@pytest.mark.parametrize("cut", [
    lambda s: s[: len(s) // 2],                        # truncated inside a cell
    lambda s: s[: s.index('"0.3, 0.5"') + 5],          # truncated inside a quoted table row
    lambda s: s.rstrip()[:-1],                          # last closing brace missing
    lambda s: s.replace("area : 2.5;", "area 2.5;"),    # garbled attribute
    lambda s: s.replace('cell ("c1") {', 'cell ("c1") {{'),
    lambda s: s + "}\n",                                # one closing brace too many
    lambda s: "",                                       # empty
])
def test_truncated_or_garbled_file_raises_naming_the_file(tmp_path, cut):
    path = tmp_path / "broken_lib_name.lib"
    path.write_text(cut(LIB))
    with pytest.raises(read.LibertyReadError, match="broken_lib_name.lib"):
        read.load(path)


def test_not_a_library_raises(tmp_path):
    path = tmp_path / "cell_only.lib"
    path.write_text('cell ("c1") { area : 1; }\n')
    with pytest.raises(read.LibertyReadError, match=r"cell_only.lib: top group is 'cell'"):
        read.load(path)


def test_bad_number_list_raises(tmp_path):
    path = tmp_path / "bad_values.lib"
    path.write_text(LIB.replace('"0.3, 0.5"', '"0.3, x"'))
    lib = read.load(path)
    with pytest.raises(read.LibertyReadError, match="values is not a number list"):
        read.timing_groups(read.pin(read.cell(lib, "c1"), "R"), lib)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit.lib"):
        read.load(tmp_path / "nokit.lib")


def test_only_cells_filter(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text(LIB.replace('    cell ("c1") {', '    cell ("c0") { area : 1.0; }\n    cell ("c1") {'))
    assert list(read.cells(read.load(path))) == ["c0", "c1"]
    assert list(read.cells(read.load(path, only_cells=["c1"]))) == ["c1"]
