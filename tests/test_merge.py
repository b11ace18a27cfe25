"""Liberty merge."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from odcw.liberty import read
from odcw.liberty.write import write_cell_lib
from odcw.merge import main, merge

SAMPLE = Path(__file__).parent / "cases" / "dfsr_result_sample.json"


def cell_lib(tmp_path: Path, cell: str, mpw_only: bool = False, comment: str = "How measured: test.",
             **corner) -> Path:
    res = json.loads(SAMPLE.read_text())
    res["cell"] = cell
    res["corner"].update(corner)
    if mpw_only:
        res["constraints"] = [c for c in res["constraints"] if c["timing_type"] == "min_pulse_width"]
    path = tmp_path / f"{cell}.lib"
    write_cell_lib(res, path, comment)
    return path


def test_two_cells_one_library(tmp_path):
    a = cell_lib(tmp_path, "odcw_dfsr_1")
    b = cell_lib(tmp_path, "odcw_dfsr_2", mpw_only=True, comment="How measured: other.")
    out = tmp_path / "merged.lib"
    merge([a, b], out, "odcw_tt_025C_1v80")
    text = out.read_text()
    for once in ("library (", "delay_model", "operating_conditions (", "nom_voltage",
                 'lu_table_template ("constraint_3_0_1")', 'lu_table_template ("constraint_3_3")'):
        assert text.count(once) == 1, once
    assert "How measured: test." in text and "How measured: other." in text
    lib = read.load(out)
    assert read.text(lib.args[0]) == "odcw_tt_025C_1v80"
    assert list(read.cells(lib)) == ["odcw_dfsr_1", "odcw_dfsr_2"]
    assert sorted(read.templates(lib)) == ["constraint_3_0_1", "constraint_3_3"]
    # tables unchanged by the merge
    src = read.load(a)
    for name in ("CLK", "RESET_B"):
        p_src = read.pin(read.cell(src, "odcw_dfsr_1"), name)
        p_out = read.pin(read.cell(lib, "odcw_dfsr_1"), name)
        for t_src, t_out in zip(read.timing_groups(p_src), read.timing_groups(p_out), strict=True):
            for k in t_src.tables:
                assert np.array_equal(t_src.tables[k].values, t_out.tables[k].values)
        assert read.min_pulse_width_groups(p_src) == read.min_pulse_width_groups(p_out)
    assert len(read.timing_groups(read.pin(read.cell(lib, "odcw_dfsr_2"), "RESET_B"))) == 1

    sta = shutil.which("sta")
    assert sta, "OpenSTA `sta` is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {out}\nputs \"cells: [lmap c [get_lib_cells */*] {{get_name $c}}]\"\n")
    p = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert p.returncode == 0
    assert "cells: odcw_dfsr_1 odcw_dfsr_2" in p.stdout
    assert [line for line in (p.stdout + p.stderr).splitlines() if "Warning" in line or "Error" in line] == []


def test_duplicated_cell_raises(tmp_path):
    a = cell_lib(tmp_path, "odcw_dfsr_1")
    b = tmp_path / "copy.lib"
    b.write_text(a.read_text())
    with pytest.raises(ValueError, match=r"cell 'odcw_dfsr_1' is in both .*odcw_dfsr_1.lib and .*copy.lib"):
        merge([a, b], tmp_path / "out.lib", "x")
    assert not (tmp_path / "out.lib").exists()


def test_template_clash_raises(tmp_path):
    a = cell_lib(tmp_path, "odcw_dfsr_1")
    b = cell_lib(tmp_path, "odcw_dfsr_2")
    text = b.read_text()
    assert text.count('variable_2 : "constrained_pin_transition";') == 1
    b.write_text(text.replace('variable_2 : "constrained_pin_transition";',
                              'variable_2 : "total_output_net_capacitance";'))
    with pytest.raises(ValueError, match=r"lu_table_template 'constraint_3_3'"):
        merge([a, b], tmp_path / "out.lib", "x")
    b.write_text(text.replace('index_2("1, 2, 3");', 'index_2("1, 2, 4");'))
    with pytest.raises(ValueError, match=r"lu_table_template 'constraint_3_3'"):
        merge([a, b], tmp_path / "out.lib", "x")


def test_header_of_another_corner_raises(tmp_path):
    a = cell_lib(tmp_path, "odcw_dfsr_1")
    b = cell_lib(tmp_path, "odcw_dfsr_2", vdd=1.6)
    with pytest.raises(ValueError, match="library header differs"):
        merge([a, b], tmp_path / "out.lib", "x")


def test_missing_input_raises(tmp_path):
    a = cell_lib(tmp_path, "odcw_dfsr_1")
    with pytest.raises(FileNotFoundError, match="nokit_missing.lib"):
        merge([a, tmp_path / "nokit_missing.lib"], tmp_path / "out.lib", "x")


def test_garbled_input_raises_naming_it(tmp_path):
    a = cell_lib(tmp_path, "odcw_dfsr_1")
    b = tmp_path / "half.lib"
    b.write_text(a.read_text()[:2000])
    with pytest.raises(read.LibertyReadError, match="half.lib"):
        merge([a, b], tmp_path / "out.lib", "x")


def test_main_cli(tmp_path):
    a = cell_lib(tmp_path, "odcw_dfsr_1")
    b = cell_lib(tmp_path, "odcw_dfsr_2")
    out = tmp_path / "cli.lib"
    p = subprocess.run([sys.executable, "-m", "odcw.merge", str(out), str(a), str(b)],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    assert read.text(read.load(out).args[0]) == "odcw__tt_025C_1v80"
    assert main([str(tmp_path / "bad.lib"), str(a), str(a)]) == 1
    assert main([str(tmp_path / "bad.lib"), str(a), str(tmp_path / "nokit.lib")]) == 1
    assert not (tmp_path / "bad.lib").exists()


def test_output_that_is_an_input_raises(tmp_path):
    a = cell_lib(tmp_path, "odcw_dfsr_1")
    b = cell_lib(tmp_path, "odcw_dfsr_2")
    before = a.read_text()
    with pytest.raises(ValueError, match="also an input"):
        merge([a, b], a, "x")
    assert a.read_text() == before


def test_header_names_the_generator(tmp_path):
    a = cell_lib(tmp_path, "odcw_dfsr_1")
    merge([a], tmp_path / "made.lib", "x", generator="make lib")
    assert (tmp_path / "made.lib").read_text().startswith("/*\n Generated by `make lib` (odcw merge")
