"""`odcw bench`: per cell-corner counts of the last `odcw char` and `odcw verify` runs.

Reads build/lib/<corner>/<cell>.stats.json and <cell>.verify.stats.json and prints entries, rounds,
transient runs (simulated and from cache), decks, model loads, CPU seconds of the ngspice processes
and the share of that CPU inside `tran` (from ngspice's `rusage trantime`). Fails (exit 1) when a
cell-corner's transient runs, cached ones included, exceed the `run_limit` of cellset.yaml, or when a
stats file is missing. A benchmark, not a timed test: no limit here is in seconds.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

from .config import Cell, Corner

COLUMNS = ("entries", "rounds", "transient_runs", "transient_runs_cached", "decks", "model_loads",
           "cpu_seconds", "tran_seconds", "retried_points")


def combine(char: dict, verify: dict) -> dict:
    """Sum of the char and verify counts; rounds and entries are the search's."""
    missing = [key for key in COLUMNS if key not in char or key not in verify]
    if missing:
        raise KeyError(f"stats lack {', '.join(missing)}")
    out = {key: char[key] + verify[key] for key in COLUMNS}
    out["rounds"] = char["rounds"]
    out["entries"] = char["entries"]
    out["runs_needed"] = out["transient_runs"] + out["transient_runs_cached"]
    out["tran_share"] = out["tran_seconds"] / out["cpu_seconds"] if out["cpu_seconds"] > 0 else None
    return out


def bench(cells: dict[str, Cell], corners: list[Corner], build: Path, as_json: bool = False) -> int:
    rows, status = [], 0
    for corner in corners:
        for name, cell in cells.items():
            folder = build / "lib" / corner.name
            paths = folder / f"{name}.stats.json", folder / f"{name}.verify.stats.json"
            missing = [str(p) for p in paths if not p.is_file()]
            if missing:
                print(f"odcw bench: error: {name} at {corner.name}: missing {', '.join(missing)}", file=sys.stderr)
                status = 1
                continue
            try:
                row = combine(*(json.loads(p.read_text()) for p in paths))
            except (KeyError, ValueError) as exc:
                print(f"odcw bench: error: {name} at {corner.name}: {exc}", file=sys.stderr)
                status = 1
                continue
            row |= {"cell": name, "corner": corner.name, "run_limit": cell.run_limit}
            row["over_limit"] = row["runs_needed"] > cell.run_limit
            status |= int(row["over_limit"])
            rows.append(row)
    if as_json:
        print(json.dumps(rows, indent=1))
    else:
        print("| cell | corner | entries | rounds | transient runs (simulated + cached) / limit | decks | model loads | CPU-s | share in tran |")
        print("|---|---|---|---|---|---|---|---|---|")
        for r in rows:
            share = "n/a (all cached)" if r["tran_share"] is None else f"{100 * r['tran_share']:.0f}%"
            flag = " **over**" if r["over_limit"] else ""
            print(f"| {r['cell']} | {r['corner']} | {r['entries']} | {r['rounds']} | {r['transient_runs']} + "
                  f"{r['transient_runs_cached']} / {r['run_limit']}{flag} | {r['decks']} | {r['model_loads']} | "
                  f"{r['cpu_seconds']:.1f} | {share} |")
    return status


def points_timing(cell: Cell, corner: Corner, workdir: Path, counts=(1, 20)) -> list[dict]:
    """B1 of the design review: one deck of 1 point against one deck of 20 points (no cache).

    Each deck loads the models once; the CPU seconds of the 20-point deck less the 1-point deck,
    over 19, is the cost of a point after the load. Points: CLK high pulses of 300 ps at 10 ps slew.
    """
    import resource

    from . import deck, kit, measure, spice

    arc = next(a for a in cell.arcs if a.cls == "clock_pulse")
    rows = []
    for n in counts:
        points = []
        while len(points) < n:
            points += measure.clock_pulse(cell, arc, 0.01e-9, 0.3e-9 + 1e-12 * len(points))
        points = points[:n]
        text = deck.render(cell, corner, "pulse", points, kit.model_header(corner.process))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(text, workdir / f"points-{n}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        rows.append({"points": n, "cpu_seconds": cpu})
    return rows
