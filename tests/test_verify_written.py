"""The written Liberty against the characterisation record."""
from pathlib import Path

import pytest

from odcw import char, config, refine, verify
from odcw.liberty.write import write_cell_lib

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")


def grids() -> dict[str, refine.Grid]:
    """Every table of the cell on its cellset grid, values unequal everywhere, the first pulse
    entry edge-limited."""
    out = {}
    for k, arc in enumerate(CELL.arcs):
        axes = char.axes(arc)
        values = {}
        for i, x in enumerate(axes[0]):
            if len(axes) == 1:
                values[(x,)] = refine.Value(0.2 + 0.01 * k + 0.1 * i, edge_limited=(i == 0))
            else:
                for j, y in enumerate(axes[1]):
                    values[(x, y)] = refine.Value(0.1 + 0.01 * k + 0.03 * i - 0.02 * j)
        grid = refine.Grid(axes, values)
        grid.status = "met"
        out[arc.name] = grid
    return out


def record(tables: dict[str, refine.Grid]) -> dict:
    entries = [{"key": [name, *p], "index_ns": list(p), "value_ns": v.value, "edge_limited": v.edge_limited}
               for name, g in tables.items() for p, v in g.values.items()]
    return {"entries": entries,
            "tables": {name: {"status": g.status, "axes_ns": g.axes} for name, g in tables.items()}}


def written(tmp_path: Path, change=None) -> tuple[Path, dict]:
    tables = grids()
    result = char.result_dict(CELL, CORNER, tables)
    if change:
        change(result)
    path = tmp_path / "odcw_dfsr_1.lib"
    write_cell_lib(result, path, "test library")
    return path, record(tables)


def differences(path: Path, rec: dict) -> list[str]:
    return verify.written_differences(path, CELL, rec, verify.record_tables(rec, CELL))


def test_faithful_library_has_no_difference(tmp_path):
    assert differences(*written(tmp_path)) == []


def swap_clock_widths(result):
    group = next(c for c in result["constraints"] if c["pin"] == "CLK" and c["timing_type"] == "min_pulse_width")
    for a, b in (("rise_constraint", "fall_constraint"), ("rise_edge_limited", "fall_edge_limited")):
        group[a], group[b] = group[b], group[a]


def test_swapped_high_and_low_widths_are_found(tmp_path):
    found = differences(*written(tmp_path, swap_clock_widths))
    assert len(found) == 2
    assert all("CLK min_pulse_width" in f and "differs from the record by up to" in f for f in found)


@pytest.mark.parametrize("shift_ns, count", [(0.8e-9, 0), (1.2e-9, 1)])
def test_a_value_just_past_the_tolerance_differs(tmp_path, shift_ns, count):
    def shift(result):
        group = next(c for c in result["constraints"] if c["timing_type"] == "setup_rising")
        group["rise_constraint"][1][2] += shift_ns

    assert len(differences(*written(tmp_path, shift))) == count


def test_missing_table_and_file(tmp_path):
    def drop(result):
        result["constraints"] = [c for c in result["constraints"] if c["timing_type"] != "removal_rising"]

    found = differences(*written(tmp_path, drop))
    assert len(found) == 2 and all("no rise_constraint" in f for f in found)
    assert differences(tmp_path / "none.lib", record(grids())) == [f"{tmp_path / 'none.lib'}: not found"]


def test_garbled_library_fails(tmp_path):
    path, rec = written(tmp_path)
    path.write_text(path.read_text()[:-40])
    found = differences(path, rec)
    assert len(found) == 1 and str(path) in found[0]


def test_pin_level_value_one_step_off_differs(tmp_path):
    path, rec = written(tmp_path)
    text = path.read_text()
    line = next(x for x in text.splitlines() if "constraint_high" in x)
    value = float(line.split(":")[1].strip(" ;"))
    path.write_text(text.replace(line, line.replace(line.split(":")[1], f" {value - 0.001:.10f};")))
    found = differences(path, rec)
    assert len(found) == 1 and "pin-level constraint_high" in found[0]
