"""Unseen-point gate of own cells."""
from __future__ import annotations

import datetime
import json
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from . import measure
from .cache import Cache
from .char import NS, PS, Runner, build_entries, evaluate_probes
from .config import Arc, Cell, Corner
from .errors import CharError, OdcwError
from .spice import SpiceError

MARGIN_PS = 5.0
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

    A pulse entry whose V - (res + 5 ps) is narrower than the full-swing floor gets no must-fail side;
    the floor comes from the entry's arc class. An entry of an arc not in `arcs` raises KeyError.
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
        below = floor is not None and value - d < floor
        minus = None if e["edge_limited"] or below else away_from_log(value - d, logged, -NUDGE)
        rows.append(Row(tuple(e["key"]), e["index_ns"], value, plus, minus, edge_limited=e["edge_limited"]))
    return rows


def verify_cell(cell: Cell, corner: Corner, build: Path, jobs: int, cache: Cache | None) -> tuple[list[Row], dict]:
    path = build / "lib" / corner.name / f"{cell.name}.json"
    if not path.is_file():
        raise CharError(f"{path}: no characterisation result for {cell.name} at {corner.name}")
    record = json.loads(path.read_text())
    _, arcs, index = build_entries(cell)
    try:
        rows = plan(record, arcs)
    except KeyError as exc:
        raise CharError(f"{path}: {exc.args[0]}") from exc
    missing = [row.key for row in rows if row.key not in index]
    if missing or len(rows) != len(index):
        raise CharError(f"{path}: entries do not match cellset.yaml (missing: {missing})")
    runner = Runner(cell, corner, build / "run" / corner.name / f"{cell.name}.verify", jobs, cache)
    batch = [(row.key, row.plus) for row in rows] + [(row.key, row.minus) for row in rows if row.minus is not None]
    results = evaluate_probes(runner, arcs, index, batch)
    plus = results[:len(rows)]
    minus = iter(results[len(rows):])
    for row, ok in zip(rows, plus):
        row.plus_ok = ok
        if row.minus is not None:
            row.minus_failed = not next(minus)
    return rows, runner.stats.as_dict()


def report(corner: Corner, per_cell: dict, command: str) -> str:
    today = datetime.date.today().isoformat()
    lines = [f"# verify: {corner.name}", "",
             f"Made by `{command}` on {today} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C).",
             "Gate: at every entry V, fresh runs at V + (res + 5 ps) pass and at V - (res + 5 ps) fail,",
             "every point of the probe (both stored levels; both CLK levels for SET_B and RESET_B widths),",
             "at times absent from the search's probe log.", ""]
    for name, (rows, stats) in per_cell.items():
        misses = [r for r in rows if not r.ok]
        edge = [r for r in rows if r.edge_limited]
        lines += [f"## {name}", "",
                  f"{len(rows)} entries, {len(rows) - len(misses)} met, {len(misses)} missed; "
                  f"{len(edge)} edge-limited, {sum(1 for r in rows if r.minus is None) - len(edge)} within res + 5 ps of the floor "
                  "(slew/0.6: must-pass side only, as no narrower full-swing pulse exists).",
                  f"Runs: {stats['transient_runs']} transient runs, {stats['transient_runs_cached']} from cache, "
                  f"{stats['decks']} decks, {stats['cpu_seconds']:.1f} CPU-s.", "",
                  "| arc | entry (ns) | V (ps) | V+ (ps) | passes | V- (ps) | fails |", "|---|---|---|---|---|---|---|"]
        for r in rows:
            minus = f"{r.minus / PS:.1f}" if r.minus is not None else ("edge-limited" if r.edge_limited else "below slew/0.6")
            failed = "n/a" if r.minus is None else ("yes" if r.minus_failed else "**no**")
            lines.append(f"| {r.key[0]} | {', '.join(f'{x:g}' for x in r.index_ns)} | {r.value / PS:.1f} | "
                         f"{r.plus / PS:.1f} | {'yes' if r.plus_ok else '**no**'} | {minus} | {failed} |")
        lines.append("")
    return "\n".join(lines)


def verify_corner(cells: dict[str, Cell], corner: Corner, build: Path, jobs: int, cache: Cache | None,
                  report_path: Path | None) -> bool:
    per_cell, ok = {}, True
    for name, cell in cells.items():
        try:
            rows, stats = verify_cell(cell, corner, build, jobs, cache)
        except (OdcwError, SpiceError, ValueError) as exc:
            print(f"odcw verify: error: {name} at {corner.name}: {exc}", file=sys.stderr)
            ok = False
            continue
        (build / "lib" / corner.name / f"{name}.verify.stats.json").write_text(json.dumps(stats, indent=1) + "\n")
        per_cell[name] = (rows, stats)
        misses = [r for r in rows if not r.ok]
        print(f"odcw verify: {name} at {corner.name}: {len(rows) - len(misses)}/{len(rows)} entries met")
        for r in misses:
            print(f"odcw verify: MISS {name} {r.key} V={r.value / PS:.1f} ps: "
                  f"V+ {'passes' if r.plus_ok else 'fails'}, V- {'n/a' if r.minus is None else ('fails' if r.minus_failed else 'passes')}")
        ok &= not misses
    if report_path is not None and per_cell:
        command = "odcw verify " + " ".join(shlex.quote(a) for a in sys.argv[2:]) if sys.argv[1:2] == ["verify"] else \
            f"odcw verify --corner {corner.name}"
        report_path.parent.mkdir(parents=True, exist_ok=True)
        report_path.write_text(report(corner, per_cell, command) + "\n")
    return ok
