"""Run counts of char and verify."""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from .config import Cell, Corner

COLUMNS = ("entries", "rounds", "transient_runs", "transient_runs_cached", "decks", "model_loads",
           "cpu_seconds", "tran_seconds", "retried_points", "simulated_ns", "simulated_ns_cached")


def combine(char: dict, verify: dict) -> dict:
    """Sum of the char and verify counts; rounds and entries are the search's."""
    missing = [key for key in COLUMNS if key not in char or key not in verify]
    missing += [key for key in ("references", "check_runs") if key not in char]
    if missing:
        raise KeyError(f"stats lack {', '.join(missing)}")
    out = {key: char[key] + verify[key] for key in COLUMNS}
    out["rounds"] = char["rounds"]
    out["entries"] = char["entries"]
    out["references"], out["check_runs"] = char["references"], char["check_runs"]
    out["gate_runs"] = verify["transient_runs"] + verify["transient_runs_cached"]
    out["runs_needed"] = out["transient_runs"] + out["transient_runs_cached"]
    out["ns_needed"] = out["simulated_ns"] + out["simulated_ns_cached"]
    out["runs_per_entry"] = out["runs_needed"] / out["entries"] if out["entries"] > 0 else None
    out["cpu_per_entry"] = out["cpu_seconds"] / out["entries"] if out["entries"] > 0 else None
    out["tran_share"] = out["tran_seconds"] / out["cpu_seconds"] if out["cpu_seconds"] > 0 else None
    return out


def delay_row(char: dict, cell: Cell) -> dict | None:
    """Counts of the delay and capacitance decks, or None for a cell without delay tables."""
    if cell.delays is None:
        if "delays" in char:
            raise KeyError("delay counts of a cell that states no delay tables")
        return None
    delays = char["delays"]
    missing = [key for key in ("entries", "transient_runs", "transient_runs_cached", "decks", "cpu_seconds",
                               "simulated_ns", "simulated_ns_cached") if key not in delays]
    if missing:
        raise KeyError(f"delay stats lack {', '.join(missing)}")
    runs = delays["transient_runs"] + delays["transient_runs_cached"]
    ns = delays["simulated_ns"] + delays["simulated_ns_cached"]
    limits = cell.delays.run_limit, cell.delays.simulated_ns_limit
    return {"entries": delays["entries"], "runs_needed": runs, "run_limit": limits[0], "ns_needed": ns,
            "ns_limit": limits[1], "over_limit": runs > limits[0] or ns > limits[1], "decks": delays["decks"],
            "cpu_seconds": delays["cpu_seconds"]}


def span(stats: dict, name: str) -> tuple[float, float]:
    """Wall-clock start and end of one run, in epoch seconds."""
    missing = [key for key in ("wall_start", "wall_end") if key not in stats]
    if missing:
        raise KeyError(f"{name} lacks {', '.join(missing)}")
    start, end = stats["wall_start"], stats["wall_end"]
    for key, value in (("wall_start", start), ("wall_end", end)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {key} is {value!r}, not a time")
    if end < start:
        raise ValueError(f"{name}: wall_end {end} is before wall_start {start}")
    return float(start), float(end)


def busy(cpu_seconds: float, wall_seconds: float) -> float | None:
    """CPU-s over wall seconds, the average number of busy workers, or None over no wall time."""
    return cpu_seconds / wall_seconds if wall_seconds > 0 else None


def ratio_text(ratio: float | None) -> str:
    return "n/a (no wall time)" if ratio is None else f"{ratio:.2f}"


def bench(cells: dict[str, Cell], corners: list[Corner], build: Path, as_json: bool = False) -> int:
    """Print the counts of every cell-corner and return the exit code.

    The code is 1 when a stats file is missing or unreadable, or lacks its wall_start and wall_end
    or ends before it starts, or when a cell-corner needs more transient runs than its `run_limit`
    or more simulated ns than its `simulated_ns_limit`, cached runs included, and 0 otherwise.
    """
    # read and sum the stats files
    rows, status, unread = [], 0, 0
    for corner in corners:
        for name, cell in cells.items():
            folder = build / "lib" / corner.name
            paths = folder / f"{name}.stats.json", folder / f"{name}.verify.stats.json"
            missing = [str(p) for p in paths if not p.is_file()]
            if missing:
                print(f"odcw bench: error: {name} at {corner.name}: missing {', '.join(missing)}", file=sys.stderr)
                status, unread = 1, unread + 1
                continue
            try:
                char, verify = (json.loads(p.read_text()) for p in paths)
                row = combine(char, verify)
                delays = delay_row(char, cell)
                spans = span(char, paths[0].name), span(verify, paths[1].name)
            except (KeyError, ValueError) as exc:
                print(f"odcw bench: error: {name} at {corner.name}: {exc}", file=sys.stderr)
                status, unread = 1, unread + 1
                continue
            row |= {"cell": name, "corner": corner.name, "run_limit": cell.run_limit,
                    "ns_limit": cell.simulated_ns_limit, "delays": delays}

            # add the CPU-s of constraints, delays and verify, and the wall seconds of char and verify
            cpu = row["cpu_seconds"] + (delays["cpu_seconds"] if delays else 0.0)
            wall = sum(end - start for start, end in spans)
            row |= {"total_cpu_seconds": cpu, "wall_seconds": wall, "busy_workers": busy(cpu, wall),
                    "wall_start": min(start for start, _ in spans), "wall_end": max(end for _, end in spans)}
            row["over_limit"] = row["runs_needed"] > cell.run_limit or row["ns_needed"] > cell.simulated_ns_limit
            status |= int(row["over_limit"]) | int(bool(delays and delays["over_limit"]))
            rows.append(row)

    # sum the whole run, from the earliest start to the latest end, once every cell-corner is read
    run = None
    if rows and not unread:
        cpu = sum(r["total_cpu_seconds"] for r in rows)
        start, end = min(r["wall_start"] for r in rows), max(r["wall_end"] for r in rows)
        run = {"cell_corner_count": len(rows), "total_cpu_seconds": cpu, "wall_start": start, "wall_end": end,
               "wall_seconds": end - start, "busy_workers": busy(cpu, end - start)}

    # print the tables
    if as_json:
        print(json.dumps({"cell_corners": rows, "run": run}, indent=1))
    else:
        print("| cell | corner | entries | rounds | transient runs (simulated + cached) / limit | runs an entry | "
              "simulated ns / limit | references | check runs | gate runs | decks | model loads | CPU-s | "
              "CPU-s an entry | share in tran |")
        print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
        for r in rows:
            share = "n/a (all cached)" if r["tran_share"] is None else f"{100 * r['tran_share']:.0f}%"
            flag = " **over**" if r["over_limit"] else ""
            per = "n/a" if r["runs_per_entry"] is None else f"{r['runs_per_entry']:.1f}"
            cpu = "n/a" if r["cpu_per_entry"] is None else f"{r['cpu_per_entry']:.2f}"
            print(f"| {r['cell']} | {r['corner']} | {r['entries']} | {r['rounds']} | {r['transient_runs']} + "
                  f"{r['transient_runs_cached']} / {r['run_limit']}{flag} | {per} | "
                  f"{r['ns_needed']:.0f} / {r['ns_limit']} | {r['references']} | "
                  f"{r['check_runs']} | {r['gate_runs']} | {r['decks']} | {r['model_loads']} | "
                  f"{r['cpu_seconds']:.1f} | {cpu} | {share} |")
        delay_rows = [r for r in rows if r["delays"]]
        if delay_rows:
            print("\n| cell | corner | delay and transition entries | transient runs (simulated + cached) / limit | "
                  "simulated ns / limit | decks | CPU-s | CPU-s of the cell-corner, constraints and verify included |")
            print("|---|---|---|---|---|---|---|---|")
            for r in delay_rows:
                d = r["delays"]
                flag = " **over**" if d["over_limit"] else ""
                print(f"| {r['cell']} | {r['corner']} | {d['entries']} | {d['runs_needed']} / {d['run_limit']}{flag} | "
                      f"{d['ns_needed']:.0f} / {d['ns_limit']} | {d['decks']} | {d['cpu_seconds']:.1f} | "
                      f"{r['cpu_seconds'] + d['cpu_seconds']:.1f} |")
        if rows:
            print("\n| cell | corner | CPU-s (constraints, delays and verify) | wall s (char + verify) | "
                  "CPU-s / wall s (busy workers) |")
            print("|---|---|---|---|---|")
            for r in rows:
                print(f"| {r['cell']} | {r['corner']} | {r['total_cpu_seconds']:.1f} | {r['wall_seconds']:.1f} | "
                      f"{ratio_text(r['busy_workers'])} |")
        if run:
            average = ("no average over zero wall seconds" if run["busy_workers"] is None
                       else f"{run['busy_workers']:.2f} busy workers on average")
            print(f"\nWhole run ({run['cell_corner_count']} cell-corners): {run['total_cpu_seconds']:.1f} CPU-s over "
                  f"{run['wall_seconds']:.1f} wall s from the earliest start to the latest end, {average}.")
        elif rows:
            print(f"\nWhole run: not summed, as {unread} cell-corner{'s' if unread > 1 else ''} could not be read.")
    return status


def points_timing(cell: Cell, corner: Corner, workdir: Path, counts=(1, 20)) -> list[dict]:
    """CPU seconds of one deck of each point count in `counts`, run without the cache.

    Each deck loads the models once, so the difference between two decks over the difference of
    their point counts is the cost of a point after the load. The points are CLK high pulses of
    about 300 ps at 10 ps slew.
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
