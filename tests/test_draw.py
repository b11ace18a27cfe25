"""Random draw against the written tables."""
from itertools import product
from pathlib import Path

import numpy as np
import pytest
import yaml

from odcw import char, config, draw, refine
from odcw.config import ConfigError
from odcw.errors import CharError
from odcw.liberty import write as lib_write

ROOT = Path(__file__).resolve().parents[1]
CELLS = config.load_cells(ROOT / "cellset.yaml")
CELL = CELLS["odcw_dfsr_1"]
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")


def library(tmp_path, missed=()):
    """A written library of the cell whose every table differs, with `missed` tables left out."""
    grids = {}
    for n, arc in enumerate(CELL.arcs):
        axes = char.axes(arc)
        values = {tuple(p): refine.Value(0.5 + 0.01 * n + 0.1 * sum(p) + 0.01 * p[0] ** 2)
                  for p in product(*axes)}
        grids[arc.name] = refine.Grid(axes, values, char.floor_ns(arc), status="missed" if arc.name in missed else "met")
    path = tmp_path / "odcw_dfsr_1.lib"
    lib_write.write_cell_lib(char.result_dict(CELL, CORNER, grids), path, "test library")
    return path, grids


def test_each_arc_reads_its_own_table(tmp_path):
    path, grids = library(tmp_path)
    tables = draw.written_tables(CELL, path)
    for arc in CELL.arcs:
        point = (0.2, 0.7)[:len(grids[arc.name].axes)]
        assert tables[arc.name].at(*point) == pytest.approx(grids[arc.name].at(point)), arc.name


def test_left_out_arc_reads_none(tmp_path):
    path, _ = library(tmp_path, missed=("removal/SET_B", "clock_pulse_low/CLK"))
    tables = draw.written_tables(CELL, path)
    assert tables["removal/SET_B"] is None and tables["clock_pulse_low/CLK"] is None
    assert tables["clock_pulse_high/CLK"] is not None and tables["recovery/SET_B"] is not None


def test_missing_library_fails(tmp_path):
    with pytest.raises(CharError, match="no library"):
        draw.written_tables(CELL, tmp_path / "none.lib")


def test_garbled_library_fails(tmp_path):
    path, _ = library(tmp_path)
    path.write_text(path.read_text().replace("timing_type", "timing_type :: ", 1))
    with pytest.raises(CharError, match=str(path)):
        draw.written_tables(CELL, path)


def test_drawn_points_lie_off_the_grid_inside_the_range():
    table = refine.Grid([[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]],
                        {p: refine.Value(0.1) for p in product([0.01, 0.5, 1.5], repeat=2)}).table()
    fractions = np.random.default_rng(3).uniform(size=(200, 2))
    fractions[0] = (0.0, 1.0)          # both ends of the range land on index values and move inwards
    points = draw.draw_points(table, fractions)
    assert points[0] == (0.0101, 1.4999)
    for x, y in points:
        assert 0.01 < x < 1.5 and 0.01 < y < 1.5
        assert x not in (0.01, 0.5, 1.5) and y not in (0.01, 0.5, 1.5)


def test_one_seed_one_draw():
    table = refine.Grid([[0.01, 1.5]], {(0.01,): refine.Value(0.2), (1.5,): refine.Value(2.5)}).table()
    a = draw.draw_points(table, np.random.default_rng(11).uniform(size=(4, 2)))
    b = draw.draw_points(table, np.random.default_rng(11).uniform(size=(4, 2)))
    c = draw.draw_points(table, np.random.default_rng(12).uniform(size=(4, 2)))
    assert a == b != c


@pytest.mark.parametrize("arc_name, table", [("clock_pulse_high/CLK", "rise_constraint"),
                                             ("clock_pulse_low/CLK", "fall_constraint"),
                                             ("async_pulse/RESET_B", "fall_constraint"),
                                             ("removal/SET_B", "rise_constraint")])
def test_table_of_each_class(arc_name, table):
    assert draw.edge(char.arc_map(CELL)[arc_name]) == table


def test_listed_points(tmp_path):
    path = tmp_path / "points.yaml"
    path.write_text("points:\n  - {cell: odcw_dfsr_1, arc: removal/RESET_B, slews: [0.8035, 0.1063]}\n"
                    "  - {cell: odcw_dfsr_1, arc: async_pulse/SET_B, slews: [0.2]}\n")
    assert draw.listed_points(path, CELLS) == {("odcw_dfsr_1", "removal/RESET_B"): [(0.8035, 0.1063)],
                                               ("odcw_dfsr_1", "async_pulse/SET_B"): [(0.2,)]}


def test_review_points_read():
    listed = draw.listed_points(ROOT / "tests" / "cases" / "review_draw_unsafe.yaml", CELLS)
    assert sum(len(v) for v in listed.values()) == 5


@pytest.mark.parametrize("text, message", [
    ("points: []\n", "expected `points:`"),
    ("points:\n  - {cell: nocell, arc: removal/RESET_B, slews: [0.1, 0.2]}\n", "unknown cell"),
    ("points:\n  - {cell: odcw_dfsr_1, arc: removal/D, slews: [0.1, 0.2]}\n", "no arc"),
    ("points:\n  - {cell: odcw_dfsr_1, arc: removal/RESET_B, slews: [0.1]}\n", "2 positive numbers"),
    ("points:\n  - {cell: odcw_dfsr_1, arc: async_pulse/SET_B, slews: [-0.1]}\n", "1 positive numbers"),
    ("points:\n  - {cell: odcw_dfsr_1, slews: [0.1]}\n", "needs cell, arc and slews"),
])
def test_garbled_points_fail(tmp_path, text, message):
    path = tmp_path / "points.yaml"
    path.write_text(text)
    with pytest.raises(ConfigError, match=message):
        draw.listed_points(path, CELLS)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(ConfigError, match="not found"):
        draw.listed_points(tmp_path / "none.yaml", CELLS)


def test_command_prints_each_survivor_and_a_count(tmp_path, monkeypatch, capsys):
    # every probe passes except V + (res + 5 ps) of SET_B removal, so its points survive as unsafe;
    # 12 arcs of 2 points each are drawn
    from odcw import cli, verify
    path, _ = library(tmp_path)
    folder = tmp_path / "build" / "lib" / CORNER.name
    folder.mkdir(parents=True)
    path.rename(folder / "odcw_dfsr_1.lib")

    def evaluate(runner, arcs, batch):
        plus = {}
        for key, value in batch:
            plus.setdefault(key, value)        # the batch lists every V + (res + 5 ps) first
        return [not (key[0] == "removal/SET_B" and value == plus[key]) and value == plus[key] for key, value in batch]

    monkeypatch.setattr(verify, "evaluate_probes", evaluate)
    report = tmp_path / "draw.md"

    # the flop alone, as only its library is built here
    data = yaml.safe_load((ROOT / "cellset.yaml").read_text())
    data["cells"] = {"odcw_dfsr_1": dict(data["cells"]["odcw_dfsr_1"], netlist=str(ROOT / "cells" / "odcw_dfsr_1.spice"))}
    cells = tmp_path / "cellset.yaml"
    cells.write_text(yaml.safe_dump(data))
    status = cli.main(["--build", str(tmp_path / "build"), "draw", "--cells", str(cells),
                       "--corners", str(ROOT / "corners.yaml"), "--corner", CORNER.name, "--seed", "5",
                       "--per-arc", "2", "--report", str(report)])
    out = capsys.readouterr().out
    assert status == 0
    assert out.count("SURVIVOR odcw_dfsr_1 removal/SET_B") == 2 and "unsafe: V+ fails" in out
    assert "seed 5, tt_025C_1v80: 2 of 24 points off by more than res + 5 ps, 2 on the unsafe side" in out
    assert "2 of 24 points off" in report.read_text()


def test_command_without_a_library_fails(tmp_path, capsys):
    from odcw import cli
    status = cli.main(["--build", str(tmp_path), "draw", "--cells", str(ROOT / "cellset.yaml"),
                       "--corners", str(ROOT / "corners.yaml"), "--corner", CORNER.name, "--seed", "5"])
    assert status == 2 and "no library" in capsys.readouterr().err
