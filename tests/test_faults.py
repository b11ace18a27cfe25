"""Planted faults: each patch applies to a copy and is caught there."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from odcw import char, config, refine, verify

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")


def copy_of_source(tmp_path: Path, patch: Path | None = None) -> Path:
    """A copy of src/, with `patch` applied; patch(1) must take every hunk."""
    shutil.copytree(ROOT / "src", tmp_path / "src")
    if patch is not None:
        done = subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=tmp_path,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path / "src"


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_patch_says_so_and_applies(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    # plat_chain_cut.patch plants its fault in a cell netlist
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    copy_of_source(tmp_path, patch)


def written_by(source: Path, result: dict, tmp_path: Path) -> Path:
    """The strobe cell's library as the Liberty writer of the copy `source` writes it."""
    (tmp_path / "result.json").write_text(json.dumps(result))
    lib = tmp_path / "odcw_strbcap_1.lib"
    script = ("import json, sys; from odcw.liberty.write import write_cell_lib; "
              "write_cell_lib(json.load(open(sys.argv[1])), sys.argv[2], 'fault test')")
    done = subprocess.run([sys.executable, "-c", script, str(tmp_path / "result.json"), str(lib)],
                          env={"PYTHONPATH": str(source), "PATH": "/usr/bin:/bin"}, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return lib


def latch_record(cell: config.Cell) -> tuple[dict, dict]:
    """A result and a record of the strobe cell with unequal widths, each low width edge-limited."""
    grids = {}
    for k, arc in enumerate(cell.arcs):
        if arc.two_axes:
            axes = char.axes(arc)
            values = {(x, y): refine.Value(0.1 + k + 0.01 * i + 0.001 * j) for i, x in enumerate(axes[0])
                      for j, y in enumerate(axes[1])}
            grids[arc.name] = refine.Grid(axes, values)
            grids[arc.name].status = "met"
            continue
        axis = char.axes(arc)[0]
        low = arc.sense == "low"
        values = {(x,): refine.Value(1.5 * x / 0.9 if low else 0.2 + k + 0.01 * i, edge_limited=low)
                  for i, x in enumerate(axis)}
        grids[arc.name] = refine.Grid([axis], values)
        grids[arc.name].status = "met"
    entries = [{"key": [name, *p], "index_ns": list(p), "value_ns": v.value, "edge_limited": v.edge_limited}
               for name, g in grids.items() for p, v in g.values.items()]
    record = {"entries": entries, "tables": {n: {"status": "met", "axes_ns": g.axes} for n, g in grids.items()}}
    return char.result_dict(cell, CORNER, grids), record


@pytest.mark.parametrize("planted", [False, True])
def test_strobe_swap_is_found_by_the_written_library_check(tmp_path, planted):
    cell = config.load_cells(ROOT / "cellset.yaml")["odcw_strbcap_1"]
    result, record = latch_record(cell)
    patch = ROOT / "tests" / "faults" / "strobe_high_low_swap.patch"
    source = copy_of_source(tmp_path, patch if planted else None)

    lib = written_by(source, result, tmp_path)

    # compare it with the record, as odcw verify does before it simulates
    found = verify.written_differences(lib, cell, record, verify.record_tables(record, cell))
    print("\n".join(found) or "no difference")
    if planted:
        assert len(found) == 4 and all("differs from the record" in f for f in found)
    else:
        assert found == []


@pytest.mark.parametrize("planted", [False, True])
def test_sdf_cond_swap_is_found_by_lint(tmp_path, planted):
    from odcw import lint

    cell = config.load_cells(ROOT / "cellset.yaml")["odcw_strbcap_1"]
    result, _ = latch_record(cell)
    patch = ROOT / "tests" / "faults" / "sdf_cond_swap.patch"
    source = copy_of_source(tmp_path, patch if planted else None)

    lib = written_by(source, result, tmp_path)

    # lint it against the cell's Verilog model
    findings, _ = lint.lint([lib], verilog=[ROOT / "cells"])
    print("\n".join(findings) or "no finding")
    if planted:
        # two width groups and two pin-level groups of STROBE, and D's setup and hold against STROBE
        # in each mode; this result has no delay groups
        assert len(findings) == 8 and all("differs from its when" in f for f in findings)
    else:
        assert findings == []
