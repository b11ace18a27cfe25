"""Timing checks of Liberty cells as SDF lines."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable

from liberty.types import Group

from odcw.errors import OdcwError
from odcw.liberty import read
from odcw.liberty.read import LibTable

__all__ = ["CheckError", "Expected", "Slew", "Library", "load_libraries", "cell_checks", "lib_files"]

#: timing_type -> SDF keyword and the related pin's edge
CHECK_TYPES = {
    "recovery_rising": ("RECOVERY", "posedge"),
    "recovery_falling": ("RECOVERY", "negedge"),
    "removal_rising": ("REMOVAL", "posedge"),
    "removal_falling": ("REMOVAL", "negedge"),
    "setup_rising": ("SETUP", "posedge"),
    "setup_falling": ("SETUP", "negedge"),
    "hold_rising": ("HOLD", "posedge"),
    "hold_falling": ("HOLD", "negedge"),
}

#: timing_types that carry a constraint SDF could hold, but that odcw sdf does not write
UNSERVED_TYPES = ("skew_rising", "skew_falling", "non_seq_setup_rising", "non_seq_setup_falling",
                  "non_seq_hold_rising", "non_seq_hold_falling", "nochange_high_high",
                  "nochange_high_low", "nochange_low_high", "nochange_low_low", "minimum_period")

#: the table that holds each edge of the constrained pin
EDGE_TABLES = {"posedge": "rise_constraint", "negedge": "fall_constraint"}

_TIME_UNITS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 1e-1, "1ns": 1.0, "10ns": 10.0, "100ns": 100.0, "1us": 1e3}


class CheckError(OdcwError):
    """A Liberty check that cannot be written or audited; the message names cell and pin."""


@dataclass(frozen=True)
class Slew:
    """Rise and fall slew of one pin, in ns."""

    rise: float
    fall: float

    def edge(self, edge: str) -> float:
        return self.rise if edge == "posedge" else self.fall


@dataclass(frozen=True)
class Expected:
    """One SDF timing-check line that a Liberty group asks for."""

    cell: str
    kind: str                     # WIDTH, RECOVERY, REMOVAL, SETUP, HOLD
    pin: str                      # the constrained pin
    edge: str                     # posedge or negedge of the pin
    cond: str | None              # sdf_cond, whitespace removed
    when: str | None
    related_pin: str | None       # None for WIDTH
    related_edge: str | None
    source: str                   # "timing group" or "pin-level min_pulse_width"
    table: LibTable | None        # None for a pin-level scalar
    scalar_ns: float | None
    axes: tuple[str, ...]         # per table index: "related" or "constrained"
    unit_ns: float                # the library's time_unit in ns

    @property
    def key(self) -> tuple:
        return (self.kind, self.pin, self.edge, self.cond, self.related_pin, self.related_edge)

    def describe(self) -> str:
        text = f"{self.kind} ({self.edge} {self.pin})"
        if self.related_pin:
            text += f" against ({self.related_edge} {self.related_pin})"
        return text + (f" COND {self.cond}" if self.cond else "")

    def slews_needed(self) -> list[tuple[str, str, str]]:
        """(axis, pin, edge) of each table index, in index order."""
        out = []
        for axis in self.axes:
            if axis == "related":
                out.append((axis, self.related_pin or self.pin, self.related_edge or self.edge))
            else:
                out.append((axis, self.pin, self.edge))
        return out

    def value_ns(self, slews: dict[str, Slew], instance: str = "") -> float:
        """The value at the pins' slews; a slew outside the table's index is a CheckError."""
        if self.table is None:
            return self.scalar_ns
        if self.table.template == "scalar":
            return float(self.table.values.reshape(-1)[0]) * self.unit_ns
        points = []
        indexes = [self.table.index_1, self.table.index_2]
        for (axis, pin, edge), index in zip(self.slews_needed(), indexes):
            if pin not in slews:
                raise CheckError(f"{instance or self.cell}: no slew recorded for pin {pin} ({self.describe()})")
            slew = slews[pin].edge(edge) * 1.0 / self.unit_ns
            low, high = float(index[0]), float(index[-1])
            if not low <= slew <= high:
                raise CheckError(
                    f"{instance or self.cell}/{pin}: {edge} slew {slew * self.unit_ns:g} ns lies outside the index "
                    f"{low * self.unit_ns:g} to {high * self.unit_ns:g} ns of {self.describe()}; "
                    f"odcw sdf never extrapolates")
            points.append(slew)
        return self.table.lookup().at(*points) * self.unit_ns

    def range_ns(self) -> tuple[float, float]:
        """Least and largest value of the table (the scalar twice)."""
        if self.table is None:
            return self.scalar_ns, self.scalar_ns
        values = self.table.values * self.unit_ns
        return float(values.min()), float(values.max())


@dataclass
class Library:
    """Cells of one or more Liberty files, by name."""

    cells: dict[str, Group]
    library_of: dict[str, Group]
    files: dict[str, Path]


def normal(condition: str | None) -> str | None:
    """A condition with all whitespace removed."""
    return None if condition is None else re.sub(r"\s+", "", condition)


def lib_files(paths: Iterable[str | Path]) -> list[Path]:
    """Liberty files named, a folder standing for its *.lib files."""
    out = []
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.glob("*.lib"))
            if not found:
                raise CheckError(f"{path}: no *.lib file in the folder")
            out.extend(found)
        elif path.is_file():
            out.append(path)
        else:
            raise CheckError(f"{path}: no such Liberty file or folder")
    return out


def load_libraries(paths: Iterable[str | Path]) -> Library:
    """Read the Liberty files; a cell defined in two files is an error."""
    cells: dict[str, Group] = {}
    library_of: dict[str, Group] = {}
    files: dict[str, Path] = {}
    for path in lib_files(paths):
        try:
            library = read.load(path)
        except read.LibertyReadError as exc:
            raise CheckError(str(exc)) from exc
        for name, group in read.cells(library).items():
            if name in cells:
                raise CheckError(f"cell {name} is defined in both {files[name]} and {path}")
            cells[name] = group
            library_of[name] = library
            files[name] = path
    return Library(cells, library_of, files)


def _unit_ns(library: Group) -> float:
    unit = read.text(library.get("time_unit"))
    if unit is None:
        raise CheckError(f"library {read.text(library.args[0])}: no time_unit")
    if unit not in _TIME_UNITS:
        raise CheckError(f"library {read.text(library.args[0])}: unknown time_unit {unit!r}")
    return _TIME_UNITS[unit]


def _axes(table: LibTable, library: Group, where: str) -> tuple[str, ...]:
    if table.template == "scalar":
        return ()
    template = read.templates(library).get(table.template)
    if template is None:
        raise CheckError(f"{where}: template {table.template!r} is not declared")
    axes = []
    for key in ("variable_1", "variable_2"):
        variable = read.text(template.get(key))
        if variable is None:
            continue
        if variable not in ("related_pin_transition", "constrained_pin_transition"):
            raise CheckError(f"{where}: template {table.template} has {key} {variable!r}, not a pin transition")
        axes.append("related" if variable == "related_pin_transition" else "constrained")
    dims = 1 if table.index_2 is None else 2
    if len(axes) != dims:
        raise CheckError(f"{where}: template {table.template} has {len(axes)} variables for a {dims}-D table")
    return tuple(axes)


def cell_checks(library: Library, cell_name: str) -> list[Expected]:
    """Every SDF timing-check line that the cell's Liberty asks for.

    A pin's min_pulse_width timing groups give its WIDTH lines. Only a pin with no such group
    takes them from its pin-level min_pulse_width groups, so each width is counted once.
    """
    if cell_name not in library.cells:
        raise CheckError(f"cell {cell_name} is in none of the Liberty files read")
    lib = library.library_of[cell_name]
    unit = _unit_ns(lib)
    out: list[Expected] = []
    for pin_name, pin in read.pins(library.cells[cell_name]).items():
        where = f"{cell_name}/{pin_name}"
        width_groups = 0
        for group in read.timing_groups(pin, lib):
            kind_type = group.timing_type
            if group.group is not None and ("sdf_cond_start" in group.group or "sdf_cond_end" in group.group):
                raise CheckError(f"{where}: {kind_type} has sdf_cond_start or sdf_cond_end, which odcw sdf does not write")
            if kind_type in UNSERVED_TYPES:
                raise CheckError(f"{where}: timing_type {kind_type} is not written by odcw sdf")
            if kind_type == "min_pulse_width":
                if group.related_pin not in (None, pin_name):
                    raise CheckError(f"{where}: min_pulse_width with related_pin {group.related_pin}")
                kind, related_pin, related_edge = "WIDTH", None, None
                width_groups += 1
            elif kind_type in CHECK_TYPES:
                kind, related_edge = CHECK_TYPES[kind_type]
                related_pin = group.related_pin
                if not related_pin:
                    raise CheckError(f"{where}: {kind_type} has no related_pin")
            else:
                continue
            found = False
            for edge, table_name in EDGE_TABLES.items():
                table = group.tables.get(table_name)
                if table is None:
                    continue
                found = True
                out.append(Expected(
                    cell=cell_name, kind=kind, pin=pin_name, edge=edge, cond=normal(group.sdf_cond),
                    when=group.when, related_pin=related_pin, related_edge=related_edge,
                    source="timing group", table=table, scalar_ns=None,
                    axes=_axes(table, lib, f"{where} {kind_type} {table_name}"), unit_ns=unit))
            if not found:
                raise CheckError(f"{where}: {kind_type} holds neither rise_constraint nor fall_constraint")

        # pin-level widths where no timing group holds them
        if width_groups:
            continue
        for group in read.min_pulse_width_groups(pin):
            for edge, value in (("posedge", group.constraint_high), ("negedge", group.constraint_low)):
                if value is None:
                    continue
                out.append(Expected(
                    cell=cell_name, kind="WIDTH", pin=pin_name, edge=edge, cond=normal(group.sdf_cond),
                    when=group.when, related_pin=None, related_edge=None,
                    source="pin-level min_pulse_width", table=None, scalar_ns=value * unit,
                    axes=(), unit_ns=unit))

    # one line a key
    seen: dict[tuple, Expected] = {}
    for check in out:
        if check.key in seen:
            raise CheckError(f"{cell_name}: two Liberty groups give the same SDF line {check.describe()}")
        seen[check.key] = check
    return out
