"""Gate between grid entries."""
import json
from itertools import product
from pathlib import Path

import pytest

from odcw import char, config, pending, refine, verify
from odcw.errors import CharError
from odcw.liberty.write import write_cell_lib
from odcw.table import Table

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
ARCS = char.arc_map(CELL)
NS, PS = 1e-9, 1e-12
REC = "recovery/RESET_B"


def plane(x, y):
    """Recovery limit in ns; the corners of every cell differ."""
    return -0.08 - 0.1 * x - 0.05 * y - 0.02 * x * y


def record(curve=plane, status="met"):
    """A characterisation record whose tables hold `curve` on the cellset grids."""
    entries, tables = [], {}
    for arc in CELL.arcs:
        axes = char.axes(arc)
        for point in product(*axes):
            value = curve(*point) if len(point) == 2 else 0.3 + 0.01 * point[0]
            entries.append({"key": [arc.name, *point], "index_ns": list(point), "value_ns": value,
                            "edge_limited": False, "resolution_ps": 1.0, "probes_ns": []})
        tables[arc.name] = {"status": status if arc.name == REC else "met", "passes": 0, "axes_ns": axes,
                            "bound_ps": 6.0, "resolution_ps": 1.0,
                            "added": [], "worst_error_ps": None, "worst_at_ns": None, "checks": []}
    return {"entries": entries, "midpoints": [], "tables": tables}


def build(tmp_path, rec):
    """The record and the Liberty that odcw char would write from it."""
    folder = tmp_path / "lib" / CORNER.name
    folder.mkdir(parents=True)
    (folder / "odcw_dfsr_1.json").write_text(json.dumps(rec))
    try:
        write_lib(folder, rec)
    except (KeyError, ValueError):
        # a garbled record fails before its library is read, so any library stands beside it
        write_lib(folder, record())
    return tmp_path


def write_lib(folder, rec):
    grids = {}
    for arc in CELL.arcs:
        values = {tuple(e["key"][1:]): refine.Value(e["value_ns"], e["edge_limited"])
                  for e in rec["entries"] if e["key"][0] == arc.name}
        grids[arc.name] = refine.Grid(rec["tables"][arc.name]["axes_ns"], values)
        grids[arc.name].status = rec["tables"][arc.name]["status"]
    write_cell_lib(char.result_dict(CELL, CORNER, grids), folder / "odcw_dfsr_1.lib", "test library")


def gate(monkeypatch, tmp_path, limit_at, rec=None):
    """Rows of verify_cell where a probe passes at or above limit_at(key) (s)."""
    monkeypatch.setattr(verify, "evaluate_probes",
                        lambda runner, arcs, batch: [value >= limit_at(key) - 1e-18 for key, value in batch])
    rows, _, _ = verify.verify_cell(CELL, CORNER, build(tmp_path, rec or record()), 1, None)
    return rows


def centre_row(rows):
    # cell [0.01, 0.5] x [0.01, 0.5], a quarter along CLK slew and three quarters along RESET_B slew
    return next(r for r in rows if r.key == (REC, 0.1325, 0.3775))


@pytest.mark.parametrize("offset_ps, ok", [(5.9, True), (6.1, False), (-4.9, True), (-6.1, False)])
def test_gate_at_a_midpoint(monkeypatch, tmp_path, offset_ps, ok):
    # the limit stands offset_ps from the table's interpolation at one off-grid point, elsewhere on it
    table = Table([0.01, 0.5, 1.5], [[plane(x, y) for y in (0.01, 0.5, 1.5)] for x in (0.01, 0.5, 1.5)],
                  [0.01, 0.5, 1.5])
    at = table.at(0.1325, 0.3775) * NS

    def limit_at(key):
        if key == (REC, 0.1325, 0.3775):
            return at + offset_ps * PS
        if len(key) == 3 and key[0] == REC:
            return Table(table.index_1, table.values, table.index_2).at(key[1], key[2]) * NS
        return -1.0

    row = centre_row(gate(monkeypatch, tmp_path, limit_at))
    assert row.value == pytest.approx(at)
    assert not row.on_grid
    assert row.ok is ok


def test_gate_points_never_simulated():
    assert verify.gate_points([[0.01, 0.5, 1.5]]) == [(0.1325,), (0.3775,), (0.75,), (1.25,)]
    assert verify.gate_points([[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]]) == [
        (0.1325, 0.3775), (0.1325, 1.25), (0.75, 0.3775), (0.75, 1.25)]


def test_simulated_gate_point_is_an_error(monkeypatch, tmp_path):
    rec = record()
    rec["midpoints"].append({"key": [REC, 0.1325, 0.3775], "index_ns": [0.1325, 0.3775], "value_ns": None,
                             "window_ns": [-0.2, -0.1], "edge_limited": False, "resolution_ps": 1.0, "probes_ns": []})
    with pytest.raises(CharError, match="simulated by the refinement"):
        gate(monkeypatch, tmp_path, lambda key: -1.0, rec)


def test_pulse_gate_below_the_floor_is_must_pass_only():
    arc = ARCS["clock_pulse_high/CLK"]
    table = Table([0.1, 0.5], [0.1 / 0.6, 0.5 / 0.6])     # on the floor: V - 6 ps is narrower than it
    (row,) = verify.off_grid_rows(arc, table, [(0.3,)], 1.0)
    assert row.minus is None and row.plus == pytest.approx(0.5e-9 + 6 * PS)


def test_missed_table_is_not_gated(monkeypatch, tmp_path):
    rows = gate(monkeypatch, tmp_path, lambda key: -1.0, record(status="missed"))
    assert not [r for r in rows if r.key[0] == REC]
    assert [r for r in rows if r.key[0] == "removal/RESET_B"]


def test_record_without_a_start_point_fails(monkeypatch, tmp_path):
    rec = record()
    rec["tables"][REC]["axes_ns"] = [[0.01, 1.5], [0.01, 0.5, 1.5]]
    with pytest.raises(CharError, match="lacks a point"):
        gate(monkeypatch, tmp_path, lambda key: -1.0, rec)


def test_record_without_an_entry_fails(monkeypatch, tmp_path):
    rec = record()
    rec["entries"] = [e for e in rec["entries"] if e["key"] != [REC, 0.5, 0.5]]
    with pytest.raises(CharError, match="no entry"):
        gate(monkeypatch, tmp_path, lambda key: -1.0, rec)


def test_record_without_tables_fails(monkeypatch, tmp_path):
    rec = record()
    del rec["tables"]
    with pytest.raises(CharError, match="do not match"):
        gate(monkeypatch, tmp_path, lambda key: -1.0, rec)


def listed(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read(path)


def test_missed_table_needs_its_pending_row(tmp_path):
    tables = record(status="missed")["tables"]
    tables[REC]["worst_error_ps"], tables[REC]["worst_at_ns"] = 8.4, [0.255, 0.01]
    problems = verify.pending_problems("odcw_dfsr_1", CORNER.name, tables, listed(tmp_path, "plan:x not built yet: y\n"))
    assert len(problems) == 1 and "+8.4 ps" in problems[0] and f"grid:odcw_dfsr_1:{CORNER.name}/{REC}" in problems[0]
    key = f"grid:odcw_dfsr_1:{CORNER.name}/{REC}"
    assert verify.pending_problems("odcw_dfsr_1", CORNER.name, tables, listed(tmp_path, f"{key} missed: 8.4 ps\n")) == []


def test_table_missed_on_a_window_names_why(tmp_path):
    tables = record(status="missed")["tables"]
    tables[REC]["worst_error_ps"], tables[REC]["worst_at_ns"] = None, None
    tables[REC]["note"] = "-23.2 ps passes and -12.2 ps fails at [1.5, 1.0] ns"
    (problem,) = verify.pending_problems("odcw_dfsr_1", CORNER.name, tables, listed(tmp_path, "plan:x not built yet: y\n"))
    assert "(-23.2 ps passes and -12.2 ps fails at [1.5, 1.0] ns)" in problem


def test_row_of_a_table_that_meets_the_bound_is_stale(tmp_path):
    key = f"grid:odcw_dfsr_1:{CORNER.name}/{REC}"
    problems = verify.pending_problems("odcw_dfsr_1", CORNER.name, record()["tables"],
                                       listed(tmp_path, f"{key} missed: 8.4 ps\n"))
    assert len(problems) == 1 and "meets the bound" in problems[0]


def test_report_counts_checks_of_the_first_and_last_pass():
    tables = record()["tables"]
    tables[REC]["checks"] = [[[[0.255, 0.01], "midpoint", -0.1, -0.1084], [[0.255, 0.5], "midpoint", None, -0.2]],
                             [[[0.1325, 0.01], "midpoint", None, -0.09], [[0.3775, 0.01], "midpoint", -0.12, -0.1221]]]
    tables[REC]["passes"], tables[REC]["added"] = 1, [[0, 0.255, "midpoint"]]
    text = verify.report(CORNER, {"odcw_dfsr_1": ([], {"transient_runs": 0, "transient_runs_cached": 0, "decks": 0,
                                                       "cpu_seconds": 0.0}, tables)}, "odcw verify")
    row = next(line for line in text.splitlines() if line.startswith(f"| {REC} |"))
    print(row)
    # first pass: +8.4 ps off, the window check inside; last pass: -2.1 ps and a window check, both within
    assert "| 1/2, +8.4 | 2/2 |" in row and "met after 1 pass, 1 point added" in row


def test_record_with_an_axis_short_fails(monkeypatch, tmp_path):
    rec = record()
    rec["tables"][REC]["axes_ns"] = [[0.01, 0.5, 1.5]]
    with pytest.raises(CharError, match="1 index axes"):
        gate(monkeypatch, tmp_path, lambda key: -1.0, rec)


def test_grid_row_keeps_the_pending_rules(tmp_path):
    key = f"grid:odcw_dfsr_1:{CORNER.name}/{REC}"
    assert pending.problems(listed(tmp_path, f"{key} missed: +8.4 ps at 0.255, 0.01 ns after 4 passes\n")) == []


def test_left_out_table_needs_its_pending_row(tmp_path):
    key = f"grid:odcw_dfsr_1:{CORNER.name}/{REC}"
    tables = record(status="left out")["tables"]
    (problem,) = verify.pending_problems("odcw_dfsr_1", CORNER.name, tables, listed(tmp_path, "plan:x not built yet: y\n"))
    assert "left out after a gate miss" in problem and key in problem
    assert verify.pending_problems("odcw_dfsr_1", CORNER.name, tables, listed(tmp_path, f"{key} missed: gate\n")) == []


@pytest.mark.parametrize("outcomes, stale", [((True, True), True), ((True, False), False), ((False, True), False)])
def test_left_out_table_that_passes_every_gate_point_goes_back(outcomes, stale):
    tables = record(status="left out")["tables"]
    rows = [verify.Row((REC, 0.01, 0.01), [0.01, 0.01], 0.0, 6e-12, -6e-12, plus_ok=ok, minus_failed=True)
            for ok in outcomes]
    problems = verify.left_out_problems("odcw_dfsr_1", CORNER.name, tables, rows)
    assert bool(problems) == stale
    assert verify.left_out_problems("odcw_dfsr_1", CORNER.name, record()["tables"], rows) == []


def test_left_out_table_is_not_written(tmp_path):
    grids = {}
    for arc in CELL.arcs:
        axes = char.axes(arc)
        grids[arc.name] = refine.Grid(axes, {p: refine.Value(0.1) for p in product(*axes)})
        grids[arc.name].status = "left out" if arc.name == REC else "met"
    result = char.result_dict(CELL, CORNER, grids)
    assert not any(g["timing_type"] == "recovery_rising" and g["pin"] == "RESET_B" for g in result["constraints"])


@pytest.mark.parametrize("rows, message", [
    ({"tt_025C_1v80": ["recovery/NOPE"]}, "no table of the cell"),
    ({"tt_025C_1v80": "recovery/RESET_B"}, "list of table names"),
    (["recovery/RESET_B"], "map a corner"),
])
def test_garbled_left_out_fails(tmp_path, rows, message):
    import yaml
    data = yaml.safe_load((ROOT / "cellset.yaml").read_text())
    data["cells"]["odcw_dfsr_1"]["left_out"] = rows
    data["cells"]["odcw_dfsr_1"]["netlist"] = str(ROOT / "cells" / "odcw_dfsr_1.spice")
    path = tmp_path / "cellset.yaml"
    path.write_text(yaml.safe_dump({"defaults": data["defaults"], "cells": {"odcw_dfsr_1": data["cells"]["odcw_dfsr_1"]}}))
    with pytest.raises(config.ConfigError, match=message):
        config.load_cells(path)
