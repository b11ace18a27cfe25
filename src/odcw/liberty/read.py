"""Liberty reader."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

import numpy as np
from liberty.parser import ExceptionWithLineNum, LibertyParser, LibertyParserError
from liberty.types import EscapedString, Group

from odcw.table import Table

__all__ = [
    "LibertyReadError",
    "LibTable",
    "TimingGroup",
    "MinPulseWidth",
    "load",
    "parse",
    "text",
    "cells",
    "cell",
    "pins",
    "pin",
    "templates",
    "timing_groups",
    "min_pulse_width_groups",
]

#: Groups in a timing () group that hold a table.
TABLE_GROUPS = (
    "rise_constraint", "fall_constraint",
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_propagation", "fall_propagation",
)


class LibertyReadError(ValueError):
    """A Liberty file or text that cannot be read; the message names the file."""


@dataclass(frozen=True)
class LibTable:
    """One table group of a timing () group, e.g. rise_constraint ("constraint_3_0_1")."""

    name: str
    template: str | None
    index_1: np.ndarray
    values: np.ndarray
    index_2: np.ndarray | None = None

    def lookup(self) -> Table:
        """The table as an odcw.table.Table (OpenSTA's interpolation and extrapolation)."""
        return Table(self.index_1, self.values, self.index_2)


@dataclass(frozen=True)
class TimingGroup:
    """One timing () group of a pin."""

    related_pin: str
    timing_type: str | None
    when: str | None
    sdf_cond: str | None
    tables: dict[str, LibTable] = field(default_factory=dict)
    group: Group | None = None


@dataclass(frozen=True)
class MinPulseWidth:
    """One pin-level min_pulse_width () group."""

    constraint_high: float | None
    constraint_low: float | None
    when: str | None
    sdf_cond: str | None


def text(value) -> str | None:
    """An attribute value as a plain string (quotes removed); None stays None."""
    if value is None:
        return None
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def parse(data: str, source: str = "<text>", only_cells: Iterable[str] | None = None) -> Group:
    """Parse Liberty text with one top `library` group. Errors name `source`.

    With `only_cells`, only these cell groups are kept. The others are still tokenized, so syntax
    errors in them are still found.
    """
    parser = LibertyParser()
    if only_cells is not None:
        wanted = set(only_cells)
        parser.set_cell_name_filter(lambda name: text(name) in wanted)
    try:
        lib = parser.parse_liberty(data)
    except ExceptionWithLineNum as e:
        raise LibertyReadError(
            f"{source}: Liberty syntax error at line {e.line_num + 1}, "
            f"column {e.char_num}: {e.e!r}") from e
    except LibertyParserError as e:
        raise LibertyReadError(f"{source}: {e}") from e
    if lib.group_name != "library":
        raise LibertyReadError(f"{source}: top group is {lib.group_name!r}, not 'library'")
    if len(lib.args) != 1:
        raise LibertyReadError(f"{source}: library group needs one name, got {lib.args!r}")
    return lib


def load(path: str | Path, only_cells: Iterable[str] | None = None) -> Group:
    """Read one Liberty file and return its library group.

    Raises LibertyReadError (a ValueError) naming the file on a syntax error, a truncated file or a
    file whose top group is not `library`, and FileNotFoundError if the file is missing. Note that
    liberty-parser reads character by character, so the kit's 12.8 MB
    sky130_fd_sc_hd__tt_025C_1v80.lib takes about 16 s with only_cells set to one cell.
    """
    path = Path(path)
    try:
        data = path.read_text()
    except UnicodeDecodeError as e:
        raise LibertyReadError(f"{path}: not a text file: {e}") from e
    return parse(data, str(path), only_cells)


def _named(groups: list[Group], kind: str) -> dict[str, Group]:
    out: dict[str, Group] = {}
    for g in groups:
        if not g.args:
            raise LibertyReadError(f"{kind} group without a name")
        for a in g.args:
            name = text(a)
            if name in out:
                raise LibertyReadError(f"{kind} {name!r} appears twice")
            out[name] = g
    return out


def cells(library: Group) -> dict[str, Group]:
    """Cell groups by name, in file order."""
    return _named(library.get_groups("cell"), "cell")


def cell(library: Group, name: str) -> Group:
    """One cell group; KeyError naming the cells present if absent."""
    cs = cells(library)
    if name not in cs:
        raise KeyError(f"no cell {name!r} in library {text(library.args[0])!r}; cells: {sorted(cs)}")
    return cs[name]


def pins(cell_group: Group) -> dict[str, Group]:
    """Pin groups of a cell by name, in file order (pg_pin groups are not included)."""
    return _named(cell_group.get_groups("pin"), "pin")


def pin(cell_group: Group, name: str) -> Group:
    """One pin group; KeyError naming the pins present if absent."""
    ps = pins(cell_group)
    if name not in ps:
        raise KeyError(f"no pin {name!r} in cell {text(cell_group.args[0])!r}; pins: {sorted(ps)}")
    return ps[name]


def templates(library: Group, kind: str = "lu_table_template") -> dict[str, Group]:
    """Template groups (lu_table_template by default) by name."""
    return _named(library.get_groups(kind), kind)


def _array(group: Group, key: str) -> np.ndarray | None:
    """A Liberty complex attribute of quoted number lists as a numpy array (1-D for one string)."""
    if key not in group:
        return None
    raw = group[key]
    rows = []
    for s in raw:
        s = text(s).replace("\\\n", " ")
        try:
            rows.append([float(x) for x in s.split(",")])
        except ValueError as e:
            raise LibertyReadError(
                f"{group.group_name} ({', '.join(map(text, group.args))}): {key} is not a number list: {s!r}"
            ) from e
    if len(rows) == 1:
        return np.array(rows[0], dtype=float)
    if len({len(r) for r in rows}) != 1:
        raise LibertyReadError(f"{group.group_name}: {key} rows have different lengths")
    return np.array(rows, dtype=float)


def _table(g: Group, library: Group | None) -> LibTable:
    template = text(g.args[0]) if g.args else None
    index_1 = _array(g, "index_1")
    index_2 = _array(g, "index_2")
    values = _array(g, "values")
    where = f"{g.group_name} ({template})"
    if values is None:
        raise LibertyReadError(f"{where}: no values")
    if template == "scalar":
        if values.size != 1:
            raise LibertyReadError(f"{where}: scalar table with {values.size} values")
        return LibTable(g.group_name, template, np.array([0.0]), values.reshape(1), None)
    if (index_1 is None or (index_2 is None and values.ndim == 2)) and library is not None and template:
        tmpl = templates(library).get(template)
        if tmpl is None:
            raise LibertyReadError(f"{where}: template {template!r} is not declared")
        index_1 = index_1 if index_1 is not None else _array(tmpl, "index_1")
        index_2 = index_2 if index_2 is not None else _array(tmpl, "index_2")
    if index_1 is None:
        raise LibertyReadError(f"{where}: no index_1 in the table or its template")
    if index_2 is None:
        shape = (index_1.size,)
    else:
        shape = (index_1.size, index_2.size)
        if values.ndim == 1 and index_1.size == 1:
            values = values.reshape(shape)
    if values.shape != shape:
        raise LibertyReadError(f"{where}: values shape {values.shape} does not match the index lengths {shape}")
    return LibTable(g.group_name, template, index_1, values, index_2)


def timing_groups(pin_group: Group, library: Group | None = None, *,
                  related_pin: str | None = None,
                  timing_type: str | None = None) -> list[TimingGroup]:
    """Timing () groups of a pin, optionally filtered by related_pin and timing_type.

    `library` is used only to take index_1 and index_2 from the lu_table_template when a table
    omits them.
    """
    out = []
    for g in pin_group.get_groups("timing"):
        rp = text(g.get("related_pin"))
        tt = text(g.get("timing_type"))
        if related_pin is not None and rp != related_pin:
            continue
        if timing_type is not None and tt != timing_type:
            continue
        tables = {t.group_name: _table(t, library) for t in g.groups if t.group_name in TABLE_GROUPS}
        out.append(TimingGroup(related_pin=rp, timing_type=tt, when=text(g.get("when")),
                               sdf_cond=text(g.get("sdf_cond")), tables=tables, group=g))
    return out


def _number(g: Group, key: str) -> float | None:
    v = g.get(key)
    if v is None:
        return None
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise LibertyReadError(f"min_pulse_width: {key} is not a number: {v!r}")
    return float(v)


def min_pulse_width_groups(pin_group: Group) -> list[MinPulseWidth]:
    """Pin-level min_pulse_width () groups (constraint_high, constraint_low, when, sdf_cond)."""
    return [
        MinPulseWidth(constraint_high=_number(g, "constraint_high"),
                      constraint_low=_number(g, "constraint_low"),
                      when=text(g.get("when")), sdf_cond=text(g.get("sdf_cond")))
        for g in pin_group.get_groups("min_pulse_width")
    ]
