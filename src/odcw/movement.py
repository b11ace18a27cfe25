"""First entries of two libraries."""
from __future__ import annotations

import argparse
import datetime
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from .liberty import read

PS_PER_NS = 1000.0
FF_PER_PF = 1000.0


@dataclass(frozen=True)
class Entry:
    """The first entry of one table: its place, the index it stands at and its value (ns or pF)."""
    cell: str
    pin: str
    group: str          # related pin, timing type and `when`, or "capacitance"
    table: str
    index: tuple[float, ...]
    value: float


def first_entries(path: Path) -> dict[tuple, Entry]:
    """Every table's entry at its first index point, and every input's capacitance, by place."""
    library = read.load(path)
    time_unit, load_unit = read.text(library.get("time_unit")), library.get("capacitive_load_unit")
    load_unit = [read.text(x) for x in load_unit] if isinstance(load_unit, list) and len(load_unit) == 2 else None
    if time_unit != "1ns" or load_unit is None or float(load_unit[0]) != 1.0 or load_unit[1].lower() != "pf":
        raise read.LibertyReadError(f"{path}: time unit {time_unit}, load unit {load_unit}; this comparison reads "
                                    "1ns and 1 pf")
    out: dict[tuple, Entry] = {}
    for cell_name, cell in read.cells(library).items():
        for pin_name, pin in read.pins(cell).items():
            capacitance = pin.get("capacitance")
            if isinstance(capacitance, (int, float)) and not isinstance(capacitance, bool):
                entry = Entry(cell_name, pin_name, "capacitance", "capacitance", (), float(capacitance))
                out[(cell_name, pin_name, entry.group, entry.table)] = entry
            for timing in read.timing_groups(pin, library):
                group = f"{timing.related_pin} {timing.timing_type}" + (f" when {timing.when}" if timing.when else "")
                for name, table in timing.tables.items():
                    index = (float(table.index_1[0]),) + (() if table.index_2 is None else (float(table.index_2[0]),))
                    value = float(table.values.flat[0])
                    place = (cell_name, pin_name, group, name)
                    if place in out:
                        raise read.LibertyReadError(f"{path}: {cell_name} {pin_name} {group} holds two {name} tables")
                    out[place] = Entry(cell_name, pin_name, group, name, index, value)
    if not out:
        raise read.LibertyReadError(f"{path}: no table and no capacitance")
    return out


def compare(before: dict[tuple, Entry], after: dict[tuple, Entry]) -> list[dict]:
    """One row a place in either library: both values, the change, and whether the indexes agree."""
    rows = []
    for place in sorted(set(before) | set(after)):
        old, new = before.get(place), after.get(place)
        row = {"place": place, "before": old.value if old else None, "after": new.value if new else None,
               "index": (new or old).index, "same_index": bool(old and new and old.index == new.index)}
        if old and new:
            row["change"] = new.value - old.value
            row["relative"] = row["change"] / abs(old.value) if old.value != 0 else None
        rows.append(row)
    return rows


def _value(table: str, value: float | None) -> str:
    if value is None:
        return "absent"
    if table == "capacitance":
        return f"{value * FF_PER_PF:.3f} fF"
    return f"{value * PS_PER_NS:.1f} ps"


def render(rows: list[dict], before: Path, after: Path) -> str:
    lines = [f"Before: {before}. After: {after}. Each table at its first index point.", "",
             "| cell | pin | group | table | index | before | after | change | change (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        cell, pin, group, table = row["place"]
        index = ", ".join(f"{x:g}" for x in row["index"]) + ("" if row["same_index"] or not row["index"] else " (moved)")
        change = relative = "n/a"
        if "change" in row:
            change = ("+" if row["change"] >= 0 else "") + _value(table, row["change"])
            relative = "n/a" if row["relative"] is None else f"{100 * row['relative']:+.1f}"
        lines.append(f"| {cell} | {pin} | {group} | {table} | {index} | {_value(table, row['before'])} | "
                     f"{_value(table, row['after'])} | {change} | {relative} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m odcw.movement",
                                     description="Compare the first entry of every table of two libraries.")
    parser.add_argument("before", type=Path)
    parser.add_argument("after", type=Path)
    parser.add_argument("--report", type=Path, help="also write the table here, with the command and the date")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv

    # read both libraries
    try:
        before, after = first_entries(args.before), first_entries(args.after)
    except (read.LibertyReadError, OSError) as exc:
        print(f"odcw movement: error: {exc}", file=sys.stderr)
        return 2
    table = render(compare(before, after), args.before, args.after)
    print(table, end="")

    # write the report
    if args.report:
        command = "python3 -m odcw.movement " + " ".join(shlex.quote(word) for word in words)
        title = f"# First entries: {args.before.name} against {args.after.name}"
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(f"{title}\n\nMade by `{command}` on {datetime.date.today().isoformat()}.\n\n{table}")
        print(f"odcw movement: wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
