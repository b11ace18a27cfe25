"""Random off-grid draw against the written tables."""
from __future__ import annotations

import datetime
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from .cache import Cache
from .char import PS, Runner, arc_map
from .config import Arc, Cell, ConfigError, Corner
from .errors import CharError
from .liberty import read
from .table import Table
from .verify import Row, off_grid_rows, run_rows

DIGITS = 4          # drawn slews in ns, to 0.1 ps


@dataclass
class Drawn:
    cell: str
    row: Row
    written: bool = True

    @property
    def unsafe(self) -> bool:
        """The written value is too small: V + (res + 5 ps) still fails."""
        return self.row.plus_ok is False


def edge(arc: Arc) -> str:
    """The table of an arc in its timing group: rise_constraint or fall_constraint."""
    return f"{arc.edge}_constraint"


def written_tables(cell: Cell, lib: Path) -> dict[str, Table | None]:
    """Each arc's table as the library writes it, or None where the library leaves the arc out."""
    if not lib.is_file():
        raise CharError(f"{lib}: no library of {cell.name} (run odcw char)")
    try:
        library = read.load(lib)
        group = read.cell(library, cell.name)
        pins = {arc.pin: read.pin(group, arc.pin) for arc in cell.arcs}
        timing = {arc.name: read.timing_groups(pins[arc.pin], library, related_pin=arc.related,
                                               timing_type=arc.timing_type) for arc in cell.arcs}
    except (ValueError, KeyError) as exc:
        raise CharError(f"{lib}: {exc}") from exc
    out = {}
    for arc in cell.arcs:
        found = [t for t in timing[arc.name] if t.when == arc.when and edge(arc) in t.tables]
        if len(found) > 1:
            raise CharError(f"{lib}: {arc.name}: {len(found)} timing groups hold its {edge(arc)}")
        out[arc.name] = found[0].tables[edge(arc)].lookup() if found else None
    return out


def draw_points(table: Table, fractions: np.ndarray) -> list[tuple[float, ...]]:
    """Points at `fractions` (one row a point, one column an axis) of the table's index range, to
    0.1 ps; a point that lands on an index value moves 0.1 ps inwards."""
    axes = [table.index_1] + ([] if table.index_2 is None else [table.index_2])
    points = []
    for row in fractions:
        point = []
        for f, axis in zip(row, axes):
            x = round(float(axis[0] + f * (axis[-1] - axis[0])), DIGITS)
            if np.isclose(x, axis).any():
                x = round(x + (10 ** -DIGITS if x < axis[-1] else -10 ** -DIGITS), DIGITS)
            point.append(x)
        points.append(tuple(point))
    return points


def listed_points(path: Path, cells: dict[str, Cell]) -> dict[tuple[str, str], list[tuple[float, ...]]]:
    """Points of a YAML list of {cell, arc, slews} (slews in ns), by (cell, arc)."""
    if not path.is_file():
        raise ConfigError(f"{path}: file not found")
    rows = yaml.safe_load(path.read_text())
    if not isinstance(rows, dict) or not isinstance(rows.get("points"), list) or not rows["points"]:
        raise ConfigError(f"{path}: expected `points:` with a list of {{cell, arc, slews}}")
    out: dict[tuple[str, str], list] = {}
    for i, row in enumerate(rows["points"]):
        where = f"{path}: points[{i}]"
        if not isinstance(row, dict) or {"cell", "arc", "slews"} - row.keys():
            raise ConfigError(f"{where}: needs cell, arc and slews")
        cell = cells.get(row["cell"])
        if cell is None:
            raise ConfigError(f"{where}: unknown cell {row['cell']!r}")
        arc = arc_map(cell).get(row["arc"])
        if arc is None:
            raise ConfigError(f"{where}: {row['cell']} has no arc {row['arc']!r}")
        slews = row["slews"]
        axes = 2 if arc.two_axes else 1
        if (not isinstance(slews, list) or len(slews) != axes
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0 for v in slews)):
            raise ConfigError(f"{where}: slews must be {axes} positive numbers in ns, got {slews!r}")
        out.setdefault((cell.name, arc.name), []).append(tuple(float(v) for v in slews))
    return out


def run(cells: dict[str, Cell], corner: Corner, build: Path, jobs: int, cache: Cache | None, seed: int,
        per_arc: int, listed: dict | None = None) -> tuple[list[Drawn], list[str]]:
    """Drawn (or listed) points with their outcomes, and the arcs the library leaves out."""
    rng = np.random.default_rng(seed)
    drawn, left_out = [], []
    for name, cell in cells.items():
        arcs = arc_map(cell)
        tables = written_tables(cell, build / "lib" / corner.name / f"{name}.lib")

        # points of every arc; each arc takes its own fractions, so a left-out arc keeps the others' draw
        rows = []
        for arc in cell.arcs:
            fractions = rng.uniform(size=(per_arc, 2))
            table = tables[arc.name]
            if table is None:
                left_out.append(f"{name} {arc.name}")
                continue
            points = draw_points(table, fractions) if listed is None else listed.get((name, arc.name), [])
            res = cell.resolution_ps["pulse" if arc.cls.endswith("pulse") else arc.cls]
            rows += off_grid_rows(arc, table, points, res)
        if not rows:
            continue

        # run V + (res + 5 ps) and V - (res + 5 ps) of each
        runner = Runner(cell, corner, build / "run" / corner.name / f"{name}.draw-{seed}", jobs, cache,
                        max_step=cell.max_step)
        runner.low_widths = {arc.name: tables[arc.name].at for arc in cell.arcs
                             if arc.settles and tables[arc.name] is not None}
        run_rows(runner, arcs, rows)
        drawn += [Drawn(name, row) for row in rows]
    return drawn, left_out


def render(corner: Corner, drawn: list[Drawn], left_out: list[str], command: str) -> str:
    survivors = [d for d in drawn if not d.row.ok]
    lines = [f"# draw: {corner.name}", "",
             f"Made by `{command}` on {datetime.date.today().isoformat()} "
             f"({corner.process}, {corner.vdd:g} V, {corner.temp:g} C).",
             "Each point runs V + (res + 5 ps), which must pass, and V - (res + 5 ps), which must fail,",
             "V being the written table's interpolation there. A survivor breaks either side. This is a",
             "score, not a gate.", "",
             f"{len(survivors)} of {len(drawn)} points off by more than res + 5 ps, "
             f"{sum(d.unsafe for d in survivors)} on the unsafe side (V + (res + 5 ps) fails).", ""]
    if left_out:
        lines += [f"Left out of the library, not drawn: {', '.join(left_out)}.", ""]
    lines += ["| cell | arc | slews (ns) | V (ps) | V+ passes | V- fails |", "|---|---|---|---|---|---|"]
    for d in drawn:
        r = d.row
        minus = "n/a (below slew/0.6)" if r.minus is None else ("yes" if r.minus_failed else "**no**")
        lines.append(f"| {d.cell} | {r.key[0]} | {', '.join(f'{x:g}' for x in r.index_ns)} | {r.value / PS:.1f} | "
                     f"{'yes' if r.plus_ok else '**no**'} | {minus} |")
    return "\n".join(lines) + "\n"
