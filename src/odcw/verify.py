"""Unseen-point gate of own cells."""
from __future__ import annotations

import datetime
import json
import shlex
import sys
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import measure, pending, pushout, refine
from .cache import Cache
from .char import MARGIN_PS, NS, PS, Runner, arc_map, axes, evaluate_probes
from .deck import finer_cap
from .config import Arc, Cell, Corner
from .errors import CharError, OdcwError
from .refine import key as index_key
from .spice import SpiceError
from .table import Table

NUDGE = 0.1 * PS


@dataclass
class Row:
    key: tuple
    index_ns: list
    value: float
    plus: float
    minus: float | None
    plus_ok: bool | None = None
    minus_failed: bool | None = None
    edge_limited: bool = False
    on_grid: bool = True

    @property
    def ok(self) -> bool:
        return bool(self.plus_ok) and (self.minus is None or bool(self.minus_failed))


def away_from_log(t: float, logged: list[float], step: float) -> float:
    """t, moved by `step` (away from V) until it stands in no probe of the log."""
    for _ in range(1000):
        if all(abs(t - v) > 1e-16 for v in logged):
            return t
        t += step
    raise CharError(f"no time near {t} absent from the probe log")


def plan(record: dict, arcs: dict[str, Arc]) -> list[Row]:
    """V + (res + 5 ps) and V - (res + 5 ps) of every entry, each moved off the probe log.

    A pulse entry whose V - (res + 5 ps), moved off the log, is narrower than the full-swing floor gets
    no must-fail side; the floor comes from the entry's arc class. An entry of an arc not in `arcs`
    raises KeyError.
    """
    rows = []
    for e in record["entries"]:
        value = e["value_ns"] * NS
        d = (e["resolution_ps"] + MARGIN_PS) * PS
        logged = [v * NS for v, _ in e["probes_ns"]]
        plus = away_from_log(value + d, logged, NUDGE)
        name = e["key"][0]
        if name not in arcs:
            raise KeyError(f"entry {e['key']}: no arc {name!r} in the cell set")
        floor = measure.floor(arcs[name], tuple(x * NS for x in e["index_ns"]))
        minus = None if e["edge_limited"] else away_from_log(value - d, logged, -NUDGE)
        if floor is not None and minus is not None and minus < floor:
            minus = None
        rows.append(Row(tuple(e["key"]), e["index_ns"], value, plus, minus, edge_limited=e["edge_limited"]))
    return rows


def gate_points(axes_ns: list[list[float]]) -> list[tuple[float, ...]]:
    """Off-grid points of the gate (ns): the two quarter points of every interval of a 1-D index,
    and in 2-D one point of every cell, a quarter along the first axis and three quarters along the
    second.

    The refinement simulates interval midpoints and cell centres only, so none of these points was
    simulated before.
    """
    def at(a, b, fraction):
        return index_key(a + (b - a) * fraction)

    if len(axes_ns) == 1:
        values = axes_ns[0]
        return [(at(a, b, f),) for a, b in zip(values, values[1:]) for f in (0.25, 0.75)]
    first, second = ([at(a, b, f) for a, b in zip(v, v[1:])] for v, f in zip(axes_ns, (0.25, 0.75)))
    return [tuple(p) for p in product(first, second)]


def off_grid_rows(arc: Arc, table: Table, points: list[tuple[float, ...]], resolution_ps: float) -> list[Row]:
    """V +- (res + 5 ps) at each point (ns), V being the table's interpolation there (ns).

    A pulse point whose V - (res + 5 ps) is narrower than the full-swing floor gets no must-fail side.
    """
    rows = []
    d = (resolution_ps + MARGIN_PS) * PS
    for point in points:
        value = table.at(*point) * NS
        floor = measure.floor(arc, tuple(x * NS for x in point))
        minus = None if floor is not None and value - d < floor else value - d
        rows.append(Row((arc.name, *map(float, point)), list(map(float, point)), value, value + d, minus, on_grid=False))
    return rows


def record_tables(record: dict, cell: Cell) -> dict[str, tuple[str, Table]]:
    """(status, table in ns) of every arc of the cell from a characterisation record.

    Raises CharError where a table is missing, lacks its starting index or an entry.
    """
    tables = record.get("tables")
    arcs = arc_map(cell)
    if not isinstance(tables, dict) or set(tables) != set(arcs):
        raise CharError(f"tables of the record ({sorted(tables or [])}) do not match cellset.yaml ({sorted(arcs)})")
    values = {tuple(e["key"]): e["value_ns"] for e in record["entries"]}
    out = {}
    for name, arc in arcs.items():
        grid = tables[name]["axes_ns"]
        if len(grid) != len(axes(arc)):
            raise CharError(f"{name}: {len(grid)} index axes, the arc's table has {len(axes(arc))}")
        for start, now in zip(axes(arc), grid):
            if not set(start) <= set(now):
                raise CharError(f"{name}: index {now} lacks a point of the cellset.yaml index {start}")
        missing = [p for p in product(*grid) if (name, *p) not in values]
        if missing:
            raise CharError(f"{name}: no entry at {missing}")
        if len(grid) == 1:
            table = Table(grid[0], [values[(name, x)] for x in grid[0]])
        else:
            table = Table(grid[0], [[values[(name, x, y)] for y in grid[1]] for x in grid[0]], grid[1])
        out[name] = (tables[name]["status"], table)
    return out


WRITTEN_TOLERANCE = 1e-9   # ns; the writer prints ten decimals at least


def written_differences(lib_path: Path, cell: Cell, record: dict, tables: dict[str, tuple[str, Table]]) -> list[str]:
    """Where the written Liberty of a cell differs from its record: every met table, found by pin,
    related_pin, timing_type and `when`, must hold the record's index and values, and a pulse table's
    pin-level min_pulse_width the largest of them that is not edge-limited (none where all are)."""
    from .liberty import read

    if not lib_path.is_file():
        return [f"{lib_path}: not found"]
    try:
        library = read.load(lib_path)
        cell_group = read.cell(library, cell.name)
    except (read.LibertyReadError, KeyError, ValueError) as exc:
        return [f"{lib_path}: {exc}"]
    limited = {tuple(e["key"]): e["edge_limited"] for e in record["entries"]}
    out = []
    for name, arc in arc_map(cell).items():
        status, table = tables[name]
        if status != "met":
            continue
        where = f"{name} ({arc.pin} {arc.timing_type} from {arc.related}, when {arc.when})"
        groups = [g for g in read.timing_groups(read.pin(cell_group, arc.pin), library, related_pin=arc.related,
                                                timing_type=arc.timing_type) if g.when == arc.when]
        found = groups[0].tables.get(f"{arc.edge}_constraint") if len(groups) == 1 else None
        if found is None:
            out.append(f"{where}: no {arc.edge}_constraint in the written Liberty")
            continue
        axes_pairs = [(found.index_1, table.index_1)] + ([] if table.index_2 is None else [(found.index_2, table.index_2)])
        if any(a is None or len(a) != len(b) or max(abs(x - y) for x, y in zip(a, b)) > WRITTEN_TOLERANCE
               for a, b in axes_pairs):
            out.append(f"{where}: {arc.edge}_constraint index differs from the record")
            continue
        written, kept = found.values.ravel().tolist(), [float(v) for v in table.values.ravel()]
        worst = max(abs(x - y) for x, y in zip(written, kept))
        if worst > WRITTEN_TOLERANCE:
            out.append(f"{where}: {arc.edge}_constraint differs from the record by up to {worst * 1000:.3f} ps")
            continue
        if arc.two_axes:
            continue

        # pin-level value of a pulse table
        free = [v for x, v in zip(table.index_1, kept) if not limited[(name, float(x))]]
        key = "constraint_high" if arc.edge == "rise" else "constraint_low"
        pin_level = [getattr(m, key) for m in read.min_pulse_width_groups(read.pin(cell_group, arc.pin))
                     if m.when == arc.when]
        want = max(free) if free else None
        got = pin_level[0] if pin_level else None
        if (got is None) != (want is None) or (got is not None and abs(got - want) > WRITTEN_TOLERANCE):
            out.append(f"{where}: pin-level {key} is {got}, the record's largest width that is not edge-limited {want}")
    return out


def verify_cell(cell: Cell, corner: Corner, build: Path, jobs: int, cache: Cache | None,
                max_step: str | None = None) -> tuple[list[Row], dict, dict]:
    """Rows of the gate with their outcomes, the run counts and the record's tables; `max_step` caps
    ngspice's time step."""
    path = build / "lib" / corner.name / f"{cell.name}.json"
    if not path.is_file():
        raise CharError(f"{path}: no characterisation result for {cell.name} at {corner.name}")
    record = json.loads(path.read_text())
    arcs = arc_map(cell)
    try:
        tables = record_tables(record, cell)
        written = {name for name, (status, _) in tables.items() if status == "met"}
        gated = {name for name, (status, _) in tables.items() if status in ("met", "left out")}
        rows = plan({"entries": [e for e in record["entries"] if e["key"][0] in gated]}, arcs)
    except KeyError as exc:
        raise CharError(f"{path}: {exc.args[0]}") from exc
    except CharError as exc:
        raise CharError(f"{path}: {exc}") from exc

    # the written library must say what the record says
    lib_path = path.with_suffix(".lib")
    differences = written_differences(lib_path, cell, record, tables)
    if differences:
        raise CharError(f"{lib_path}: the written Liberty differs from the record: " + "; ".join(differences))

    # add the off-grid points of every written table and every one left out after a gate miss, which
    # is run again to see whether it passes now
    simulated = {tuple(e["key"]) for e in (*record["entries"], *record.get("midpoints", []))}
    for name in sorted(gated):
        table = tables[name][1]
        grid = [list(table.index_1)] + ([] if table.index_2 is None else [list(table.index_2)])
        res = cell.resolution_ps["pulse" if arcs[name].cls.endswith("pulse") else arcs[name].cls]
        points = gate_points(grid)
        seen = [p for p in points if (name, *p) in simulated]
        if seen:
            raise CharError(f"{path}: {name}: gate points {seen} were simulated by the refinement")
        rows += off_grid_rows(arcs[name], table, points, res)

    folder = build / "run" / corner.name / (f"{cell.name}.verify" + (f"-step-{max_step}" if max_step else ""))
    runner = Runner(cell, corner, folder, jobs, cache, max_step=finer_cap(max_step, cell.max_step))
    runner.low_widths = {name: table.at for name, (_, table) in tables.items() if arcs[name].settles}
    run_rows(runner, arcs, rows)
    return rows, runner.stats.as_dict(), record["tables"]


def run_rows(runner: Runner, arcs: dict[str, Arc], rows: list[Row]) -> None:
    """Run both sides of every row in one batch and set plus_ok and minus_failed."""
    batch = [(row.key, row.plus) for row in rows] + [(row.key, row.minus) for row in rows if row.minus is not None]
    results = evaluate_probes(runner, arcs, batch)
    minus = iter(results[len(rows):])
    for row, ok in zip(rows, results[:len(rows)]):
        row.plus_ok = ok
        if row.minus is not None:
            row.minus_failed = not next(minus)


def pending_problems(cell: str, corner: str, tables: dict, rows: list[pending.Row]) -> list[str]:
    """A missed or left-out table without its pending row, or a row of a table that now meets the bound
    and is written."""
    out = []
    listed = {row.key: row for row in rows}
    for name, table in tables.items():
        key = f"grid:{cell}:{corner}/{name}"
        if table["status"] == "missed" and key not in listed:
            why = table.get("note") or f"{table['worst_error_ps']:+.1f} ps at {table['worst_at_ns']} ns"
            out.append(f"{cell} {name} at {corner} missed the bound between grid points ({why}) and has no row {key}")
        if table["status"] == "left out" and key not in listed:
            out.append(f"{cell} {name} at {corner} is left out after a gate miss (cellset.yaml) and has no row {key}")
        if table["status"] == "met" and key in listed:
            out.append(f"{key} stands in the pending list, but the table meets the bound")
    return out


def left_out_problems(cell: str, corner: str, tables: dict, rows: list[Row]) -> list[str]:
    """A table left out after a gate miss whose every gate point now passes, so it goes back in."""
    out = []
    for name, table in tables.items():
        mine = [r for r in rows if r.key[0] == name]
        if table["status"] == "left out" and mine and all(r.ok for r in mine):
            out.append(f"{cell} {name} at {corner} is left out after a gate miss, but every gate point passes now: "
                       f"take it out of left_out in cellset.yaml and its row out of the pending list")
    return out


def _sides(rows: list[Row]) -> str:
    misses = [r for r in rows if not r.ok]
    return f"{len(rows) - len(misses)}/{len(rows)}"


def _checks(table: dict, when: int) -> str:
    """The checks of one pass of a table's refinement, as 'off/all, worst' or 'within/all'."""
    checks = table["checks"][when] if table["checks"] else []
    bound, res = table["bound_ps"] / 1000, table["resolution_ps"] / 1000
    off = [m - i for _, _, m, i in checks if m is not None and not refine.within(m - i, bound, res)]
    if when == 0:
        worst = f", {max(off, key=abs) * 1000:+.1f}" if off else ""
        return f"{len(off)}/{len(checks)}{worst}"
    return f"{len(checks) - len(off)}/{len(checks)}"


def report(corner: Corner, per_cell: dict, command: str, max_step: str | None = None,
           widths: dict[str, str] | None = None) -> str:
    today = datetime.date.today().isoformat()
    lines = [f"# verify: {corner.name}", "",
             f"Made by `{command}` on {today} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C).", ""]
    if max_step:
        lines += [f"ngspice's time step was capped at {max_step}, or at a cell's own cap where that is finer; the",
                  "characterisation lets it reach 10 ps or the cell's cap.", ""]
    lines += [
             "Gate at grid entries: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps)",
             "fail, every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),",
             "at times absent from the search's probe log.",
             "Gate between entries: the same two runs at the table's own interpolation V, at slews never",
             "simulated before (the quarter points of every interval of a pulse table, the centre of every",
             "cell of a recovery or removal table).",
             "A pulse point whose V - (res + 5 ps) is narrower than its full-swing floor (slew/0.6) runs the",
             "must-pass side only, as no narrower full-swing pulse exists.", ""]
    for name, (rows, stats, tables) in per_cell.items():
        misses = [r for r in rows if not r.ok]
        lines += [f"## {name}", "",
                  f"{len(rows)} points, {len(rows) - len(misses)} met, {len(misses)} missed. "
                  f"Runs: {stats['transient_runs']} transient runs, {stats['transient_runs_cached']} from cache, "
                  f"{stats['decks']} decks, {stats['cpu_seconds']:.1f} CPU-s.", "",
                  "| arc | index (related x constrained) | refinement | cellset grid: checks off by more than res + 5 ps, "
                  "worst (ps) | last pass: checks within | grid entries met | between entries met |",
                  "|---|---|---|---|---|---|---|"]
        for arc, t in tables.items():
            shape = " x ".join(str(len(a)) for a in t["axes_ns"])
            added = len(t["added"])
            state = {"met": f"met after {t['passes']} pass{'es' if t['passes'] != 1 else ''}, "
                            f"{added} point{'s' if added != 1 else ''} added",
                     "missed": f"**missed** after {t['passes']} passes: left out of the library"
                               + (f" ({t['note']})" if t.get("note") else ""),
                     "left out": f"met after {t['passes']} passes, **left out** of the library after a gate "
                                 f"miss (cellset.yaml)"}[t["status"]]
            first, last = _checks(t, 0), _checks(t, -1)
            grid = [r for r in rows if r.key[0] == arc and r.on_grid]
            between = [r for r in rows if r.key[0] == arc and not r.on_grid]
            lines.append(f"| {arc} | {shape} | {state} | {first} | {last} | {_sides(grid) if grid else 'n/a'} | "
                         f"{_sides(between) if between else 'n/a'} |")
        lines.append("")
        if misses:
            lines += ["Misses (a table left out of the library is marked so):", "",
                      "| arc | point (ns) | V (ps) | V+ (ps) | passes | V- (ps) | fails |",
                      "|---|---|---|---|---|---|---|"]
            for r in misses:
                minus = "n/a" if r.minus is None else f"{r.minus / PS:.1f}"
                failed = "n/a" if r.minus is None else ("yes" if r.minus_failed else "**no**")
                left = " (left out)" if tables[r.key[0]]["status"] == "left out" else ""
                lines.append(f"| {r.key[0]}{left} | {', '.join(f'{x:g}' for x in r.index_ns)} | {r.value / PS:.1f} | "
                             f"{r.plus / PS:.1f} | {'yes' if r.plus_ok else '**no**'} | {minus} | {failed} |")
            lines.append("")
        if widths and name in widths:
            lines += [widths[name], ""]
    return "\n".join(lines)


def verify_corner(cells: dict[str, Cell], corner: Corner, build: Path, jobs: int, cache: Cache | None,
                  report_path: Path | None, pending_path: Path = Path("signoff/pending"),
                  max_step: str | None = None) -> bool:
    """Run the gate of every cell and return whether all of it met. With `max_step` the run checks the
    time step, so it writes no counts for bench."""
    per_cell, widths, ok = {}, {}, True
    try:
        listed = pending.read(pending_path)
    except pending.PendingError as exc:
        print(f"odcw verify: error: {exc}", file=sys.stderr)
        return False
    for name, cell in cells.items():
        wall_start = time.time()
        try:
            rows, stats, tables = verify_cell(cell, corner, build, jobs, cache, max_step)
            wall_end = time.time()

            # time CLK->Q at each written width, beside the gate and out of its counts
            written = [arc for arc, table in tables.items() if table["status"] == "met"]
            pushed = pushout.cell_rows(cell, corner, build / "lib" / corner.name / f"{name}.lib", written,
                                       build / "run" / corner.name / f"{name}.verify" / "pushout", jobs, cache,
                                       max_step)
        except (OdcwError, SpiceError, ValueError) as exc:
            print(f"odcw verify: error: {name} at {corner.name}: {exc}", file=sys.stderr)
            ok = False
            continue
        stats |= {"wall_start": wall_start, "wall_end": wall_end}
        if max_step is None:
            (build / "lib" / corner.name / f"{name}.verify.stats.json").write_text(json.dumps(stats, indent=1) + "\n")
        per_cell[name] = (rows, stats, tables)
        widths[name] = pushout.section(pushed)
        for row in pushed:
            print(f"odcw verify: {name} {row.table} at {row.written / PS:.1f} ps: Q at {row.delay / PS:.1f} ps, "
                  f"{row.settled / PS:.1f} ps after the long pulse ({row.ratio:.3f}, {row.launched_by})")
        left = {arc for arc, table in tables.items() if table["status"] == "left out"}
        for r in rows:
            if r.key[0] in left and not r.ok:
                print(f"odcw verify: listed miss {name} {r.key} V={r.value / PS:.1f} ps (left out of the library)")
        rows = [r for r in rows if r.key[0] not in left]
        misses = [r for r in rows if not r.ok]
        grid = sum(1 for r in rows if r.on_grid)
        print(f"odcw verify: {name} at {corner.name}: {len(rows) - len(misses)}/{len(rows)} points met "
              f"({grid} grid entries, {len(rows) - grid} between them)")
        for r in misses:
            print(f"odcw verify: MISS {name} {r.key} V={r.value / PS:.1f} ps: "
                  f"V+ {'passes' if r.plus_ok else 'fails'}, V- {'n/a' if r.minus is None else ('fails' if r.minus_failed else 'passes')}")
        ok &= not misses

        # each missed or left-out table stands in the pending list, and none passes the gate unseen
        for problem in pending_problems(name, corner.name, tables, listed) + \
                left_out_problems(name, corner.name, tables, per_cell[name][0]):
            print(f"odcw verify: error: {pending_path}: {problem}", file=sys.stderr)
            ok = False
    if report_path is not None and per_cell:
        command = "odcw verify " + " ".join(shlex.quote(a) for a in sys.argv[2:]) if sys.argv[1:2] == ["verify"] else \
            f"odcw verify --corner {corner.name}"
        report_path.parent.mkdir(parents=True, exist_ok=True)
        report_path.write_text(report(corner, per_cell, command, max_step, widths) + "\n")
    return ok
