"""Liberty lint of conditions and widths."""
from __future__ import annotations

import json
import re
import tomllib
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from . import logic
from .liberty import read

EDGE_LIMITED = 1e-6       # ns; a width this close to its slew/0.6 is the edge-limited floor
SAME = 1e-6               # ns; a pin-level value this close to its table's value equals it
_WIRE = re.compile(r"^\s*wire\s+(\w+)\s*=\s*([^;]+);", re.MULTILINE)
_MODULE = re.compile(r"^\s*module\s+(\w+)\b(.*?)^\s*endmodule\b", re.MULTILINE | re.DOTALL)


class LintError(Exception):
    """An input that cannot be read: a file, a `when`, a record."""


@dataclass(frozen=True)
class Group:
    """One timing group or pin-level min_pulse_width group of a pin."""
    pin: str
    kind: str                   # "timing" or "min_pulse_width"
    related: str | None
    timing_type: str | None
    when: str | None
    sdf_cond: str | None
    timing: read.TimingGroup | None = None
    pin_level: read.MinPulseWidth | None = None

    def name(self) -> str:
        if self.kind == "min_pulse_width":
            return f"min_pulse_width (when {self.when})"
        return f"timing ({self.timing_type}, related_pin {self.related}, when {self.when})"


def groups(library, cell_group) -> list[Group]:
    out = []
    for pin, pin_group in read.pins(cell_group).items():
        for t in read.timing_groups(pin_group, library):
            out.append(Group(pin, "timing", t.related_pin, t.timing_type or "combinational", t.when, t.sdf_cond,
                             timing=t))
        for m in read.min_pulse_width_groups(pin_group):
            out.append(Group(pin, "min_pulse_width", None, None, m.when, m.sdf_cond, pin_level=m))
    return out


def _pins(text: str, where: str) -> list[str]:
    try:
        return logic.pins(text)
    except logic.ExpressionError as exc:
        raise LintError(f"{where}: `when` {text!r}: {exc}") from exc


def _first_row(first: str, second: str, names: list[str], pick) -> dict[str, int] | None:
    """The first row of the truth table over `names` where pick(first's value, second's) holds."""
    a, b = logic.truth_table(first, names), logic.truth_table(second, names)
    return next((dict(zip(names, row)) for row in a if pick(a[row], b[row])), None)


def overlap(first: str, second: str, where: str) -> dict[str, int] | None:
    """Pin levels at which both conditions hold, or None where they exclude each other."""
    names = list(dict.fromkeys(_pins(first, where) + _pins(second, where)))
    return _first_row(first, second, names, lambda x, y: x and y)


def exclusive(cell: str, found: list[Group]) -> list[str]:
    """(a) The `when` of the groups of one pin, kind, timing_type and related_pin exclude each other."""
    out = []
    keys: dict[tuple, list[Group]] = {}
    for g in found:
        keys.setdefault((g.pin, g.kind, g.timing_type, g.related), []).append(g)
    for members in keys.values():
        for a, b in combinations(members, 2):
            where = f"{cell} {a.pin} {a.name()}"
            if a.when is None or b.when is None:
                out.append(f"{where}: overlaps {b.name()}, as one of them has no `when`")
                continue
            at = overlap(a.when, b.when, where)
            if at is not None:
                levels = " ".join(f"{p}={v}" for p, v in at.items())
                out.append(f"{where}: overlaps {b.name()} at {levels}")
    return out


def verilog_wires(paths: list[Path]) -> dict[str, dict[str, str]]:
    """Module -> wire -> its expression, as Liberty writes it, from Verilog files or folders of *.v."""
    files = []
    for path in paths:
        if path.is_dir():
            files += sorted(path.glob("*.v"))
        elif path.is_file():
            files.append(path)
        else:
            raise LintError(f"{path}: no such Verilog file or folder")
    out: dict[str, dict[str, str]] = {}
    for path in files:
        text = re.sub(r"//[^\n]*", "", path.read_text())
        for module, body in _MODULE.findall(text):
            wires = {}
            for name, expression in _WIRE.findall(body):
                wires[name] = expression.replace("&&", "&").replace("||", "|").replace("~", "!").strip()
            out[module] = wires
    return out


def wires_match(cell: str, found: list[Group], wires: dict[str, dict[str, str]] | None) -> list[str]:
    """(b) Each sdf_cond is a wire of the cell's Verilog model, equal to its `when` by truth table."""
    out = []
    conditional = [g for g in found if g.sdf_cond is not None]
    if not conditional or wires is None:
        return out
    if cell not in wires:
        return [f"{cell}: no Verilog module of the cell, so no sdf_cond can name a wire"]
    for g in conditional:
        where = f"{cell} {g.pin} {g.name()}"
        if g.when is None:
            out.append(f"{where}: sdf_cond {g.sdf_cond} without a `when`")
            continue
        expression = wires[cell].get(g.sdf_cond)
        if expression is None:
            out.append(f"{where}: sdf_cond {g.sdf_cond} names no wire of module {cell}")
            continue
        try:
            names = list(dict.fromkeys(_pins(g.when, where) + logic.pins(expression)))
            differ = _first_row(g.when, expression, names, lambda x, y: x != y)
        except logic.ExpressionError as exc:
            out.append(f"{where}: wire {g.sdf_cond} = {expression} is not readable: {exc}")
            continue
        if differ is not None:
            levels = " ".join(f"{p}={v}" for p, v in differ.items())
            out.append(f"{where}: wire {g.sdf_cond} = {expression} differs from its when {g.when} at {levels}")
    return out


def deck_levels_hold(cell: str, found: list[Group], record: dict | None) -> list[str]:
    """(c) Each `when` holds at the side-pin levels that the decks held, from the cell's record."""
    if record is None:
        return []
    if "deck_levels" not in record:
        return [f"{cell}: the record holds no deck levels"]
    kept = record["deck_levels"]
    out = []
    for g in found:
        if g.when is None or g.kind != "timing":
            continue
        where = f"{cell} {g.pin} {g.name()}"
        rows = [r for r in kept["constraints"] if (r["pin"], r["related_pin"], r["timing_type"], r["when"])
                == (g.pin, g.related, g.timing_type, g.when)]
        # the inverted output's preset arc is written as a clear arc, and the other way round
        rows += [r for r in kept["delays"] if (r["related_pin"], r["when"]) == (g.related, g.when)
                 and (r["timing_type"] == g.timing_type or {r["timing_type"], g.timing_type} == {"preset", "clear"})]
        if not rows:
            out.append(f"{where}: no deck levels recorded for it")
            continue
        for row in rows:
            for levels in row["levels"]:
                named = {p: levels[p] for p in _pins(g.when, where) if p in levels}
                if len(named) < len(_pins(g.when, where)) or not logic.value(g.when, named):
                    held = " ".join(f"{p}={v}" for p, v in sorted(levels.items()))
                    out.append(f"{where}: the `when` is false at the levels the deck held ({held})")
    return out


def _floor(value: float, slew: float) -> bool:
    return abs(value - slew / 0.6) <= EDGE_LIMITED


def pin_levels(cell: str, found: list[Group]) -> list[str]:
    """(d) Each pin-level min_pulse_width value equals the largest value of its timing group's table
    that is not edge-limited, and is absent where every entry is."""
    out = []
    for g in found:
        if g.kind != "min_pulse_width":
            continue
        table = next((t for t in found if t.kind == "timing" and t.pin == g.pin
                      and t.timing_type == "min_pulse_width" and t.when == g.when), None)
        if table is None:
            continue
        for attribute, kind in (("constraint_high", "rise_constraint"), ("constraint_low", "fall_constraint")):
            written = getattr(g.pin_level, attribute)
            lut = table.timing.tables.get(kind)
            if lut is None:
                continue
            free = [float(v) for v, s in zip(lut.values.ravel(), lut.index_1) if not _floor(float(v), float(s))]
            want = max(free) if free else None
            where = f"{cell} {g.pin} {g.name()}"
            if want is None and written is not None:
                out.append(f"{where}: {attribute} {written} though every {kind} entry is edge-limited")
            elif want is not None and (written is None or abs(written - want) > SAME):
                out.append(f"{where}: {attribute} {written}, the largest {kind} entry that is not edge-limited "
                           f"is {want}")
    return out


def step_long_enough(cell: str, found: list[Group], step_ns: float | None) -> list[str]:
    """(e) A cell's step_ns exceeds its slowest high width plus its slowest delay."""
    if step_ns is None:
        return []
    widths = [float(t.timing.tables["rise_constraint"].values.max()) for t in found
              if t.kind == "timing" and t.timing_type == "min_pulse_width" and "rise_constraint" in t.timing.tables]
    delays = [float(t.timing.tables[k].values.max()) for t in found if t.kind == "timing"
              for k in ("cell_rise", "cell_fall") if k in t.timing.tables]
    slowest = max(widths, default=0.0) + max(delays, default=0.0)
    if step_ns <= slowest:
        return [f"{cell}: step_ns {step_ns:g} does not exceed its slowest write plus delay, {slowest:.3f} ns"]
    return []


def step_of(signoff: Path) -> dict[str, float]:
    """step_ns of each [[cell]] of a signoff configuration."""
    try:
        data = tomllib.loads(signoff.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise LintError(f"{signoff}: {exc}") from exc
    return {row["name"]: float(row["step_ns"]) for row in data.get("cell", []) if "step_ns" in row}


def lint(libs: list[Path], verilog: list[Path] | None = None, records: list[Path] | None = None,
         signoff: Path | None = None) -> tuple[list[str], list[str]]:
    """Findings, one line each, and notes on what was not checked. Raises LintError on an input that
    cannot be read."""
    wires = verilog_wires(verilog) if verilog else None
    steps = step_of(signoff) if signoff else {}
    findings, notes = [], []
    if wires is None:
        notes.append("sdf_cond against the Verilog wires not checked: no --verilog")
    if records is None:
        notes.append("`when` against the deck levels not checked: no --records")
    for path in libs:
        try:
            library = read.load(path)
        except read.LibertyReadError as exc:
            raise LintError(str(exc)) from exc
        for cell, cell_group in read.cells(library).items():
            found = groups(library, cell_group)
            record = None
            if records is not None:
                files = [folder / f"{cell}.json" for folder in records if (folder / f"{cell}.json").is_file()]
                if not files:
                    raise LintError(f"{cell}: no record {cell}.json in {', '.join(map(str, records))}")
                try:
                    record = json.loads(files[0].read_text())
                except ValueError as exc:
                    raise LintError(f"{files[0]}: {exc}") from exc
            findings += exclusive(cell, found)
            findings += wires_match(cell, found, wires)
            findings += deck_levels_hold(cell, found, record)
            findings += pin_levels(cell, found)
            findings += step_long_enough(cell, found, steps.get(cell))
    return findings, notes
