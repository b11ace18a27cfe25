"""SDF timing checks against the Liberty."""

from __future__ import annotations

from dataclasses import asdict, dataclass, field, replace

from odcw.sdf import read
from odcw.sdf.checks import CheckError, Expected, Library, Slew, cell_checks, normal

__all__ = ["Finding", "Audit", "audit", "render"]

#: combined checks and the two lines each stands for
_SPLIT = {"SETUPHOLD": ("SETUP", "HOLD"), "RECREM": ("RECOVERY", "REMOVAL")}


@dataclass(frozen=True)
class Finding:
    """One disagreement between an SDF file and the Liberty."""

    kind: str                 # missing, conditions dropped, merge fingerprint, value mismatch,
                              # unknown condition, no group, duplicate line
    instance: str
    pin: str
    line: int | None
    message: str


@dataclass
class Audit:
    """Findings of one SDF file, and the count of lines checked."""

    source: str
    findings: list[Finding] = field(default_factory=list)
    lines: int = 0
    exact: int = 0
    range_checks: int = 0

    @property
    def clean(self) -> bool:
        return not self.findings

    def as_dict(self) -> dict:
        return {"file": self.source, "clean": self.clean, "lines": self.lines, "exact": self.exact,
                "range_checks": self.range_checks, "findings": [asdict(f) for f in self.findings]}


@dataclass(frozen=True)
class _Line:
    """One SDF check line, a combined check split in two."""

    kind: str
    pin: str
    edge: str | None
    cond: str | None
    related_pin: str | None
    related_edge: str | None
    value: read.Value
    line: int

    @property
    def key(self) -> tuple:
        return (self.kind, self.pin, self.edge, self.cond, self.related_pin, self.related_edge)

    @property
    def place(self) -> tuple:
        return (self.kind, self.pin, self.edge, self.related_pin, self.related_edge)

    def describe(self) -> str:
        text = f"{self.kind} ({self.edge} {self.pin})" if self.edge else f"{self.kind} ({self.pin})"
        if self.related_pin:
            text += f" against ({self.related_edge} {self.related_pin})" if self.related_edge else f" against {self.related_pin}"
        return text + (f" COND {self.cond}" if self.cond else "")


def _lines(cell: read.Cell, source: str) -> list[_Line]:
    out = []
    for check in cell.checks:
        if check.scond or check.ccond:
            raise CheckError(f"{source}:{check.line}: {check.kind} with SCOND or CCOND is not audited by odcw")
        kinds = _SPLIT.get(check.kind, (check.kind,))
        first = check.ports[0]
        second = check.ports[1] if len(check.ports) > 1 else None
        if second is not None and second.cond is not None and second.cond != first.cond:
            raise CheckError(f"{source}:{check.line}: {check.kind} has different conditions on its two ports "
                             f"({first.cond}, {second.cond}), which odcw does not audit")
        # a port with no edge stands for both edges
        edges = (first.edge,) if first.edge else ("posedge", "negedge")
        for kind, value in zip(kinds, check.values):
            for edge in edges:
                out.append(_Line(kind, first.name, edge, normal(first.cond),
                                 second.name if second else None, second.edge if second else None, value, check.line))
    return out


def _same(value: read.Value, expected_ns: float) -> bool:
    """Every number of the triple equals the expected value to half a unit of its last digit."""
    present = [(n, s) for n, s in zip(value.numbers, value.steps) if n is not None]
    return bool(present) and all(abs(n - expected_ns) <= s / 2 * (1 + 1e-9) for n, s in present)


def _within(value: read.Value, low: float, high: float) -> bool:
    present = [(n, s) for n, s in zip(value.numbers, value.steps) if n is not None]
    return bool(present) and all(low - s / 2 <= n <= high + s / 2 for n, s in present)


def _format(ns: float) -> str:
    return f"{ns:.6g} ns"


def audit(sdf: read.SdfFile, library: Library, instances: dict[str, str] | None = None,
          slews: dict[str, dict[str, Slew]] | None = None) -> Audit:
    """Audit every timing-check line of `sdf` per (instance, pin, check, edge, condition).

    `instances` maps each instance to its cell (from the Verilog or the slews file); without it the
    SDF's own cells are taken. With `slews` each table is read at the instance's pin slews, else a
    value need only lie within the table's range (a range check).
    """
    result = Audit(sdf.source)
    source = sdf.source

    # each SDF cell's instances and their lines
    lines_of: dict[str, list[_Line]] = {}
    cell_of: dict[str, str] = dict(instances) if instances is not None else {}
    for cell in sdf.cells:
        if cell.instance == "*":
            if instances is None:
                raise CheckError(f"{source}:{cell.line}: INSTANCE * needs the netlist (--verilog or --slews)")
            targets = [name for name, kind in instances.items() if kind == cell.celltype]
        else:
            targets = [cell.instance]
            if instances is not None and cell.instance not in instances and cell.checks:
                raise CheckError(f"{source}:{cell.line}: instance {cell.instance or '(top)'} is not in the netlist")
            if instances is not None and cell.instance in instances and instances[cell.instance] != cell.celltype:
                raise CheckError(f"{source}:{cell.line}: instance {cell.instance} is a {instances[cell.instance]} "
                                 f"in the netlist, not a {cell.celltype}")
        if cell.checks and cell.celltype not in library.cells:
            raise CheckError(f"{source}:{cell.line}: cell {cell.celltype} has timing checks but is in no Liberty read")
        for name in targets:
            lines_of.setdefault(name, []).extend(_lines(cell, source))
            if instances is None:
                cell_of[name] = cell.celltype

    # match lines and groups instance by instance
    for instance in sorted(cell_of):
        cell = cell_of[instance]
        if cell not in library.cells:
            continue
        expected = {check.key: check for check in cell_checks(library, cell)}
        by_place: dict[tuple, list[Expected]] = {}
        for check in expected.values():
            place = (check.kind, check.pin, check.edge, check.related_pin, check.related_edge)
            by_place.setdefault(place, []).append(check)
        pin_slews = slews.get(instance) if slews is not None else None
        if slews is not None and pin_slews is None and expected:
            raise CheckError(f"{source}: the slews file has no instance {instance}")
        seen: dict[tuple, _Line] = {}

        def add(kind: str, line: _Line | None, pin: str, message: str) -> None:
            result.findings.append(Finding(kind, instance, pin, line.line if line else None, message))

        result.lines += len({line.line for line in lines_of.get(instance, [])})
        for line in lines_of.get(instance, []):
            if line.related_pin and line.related_edge is None:
                edges = {c.related_edge for c in expected.values() if c.key[:5] == line.key[:5]}
                if len(edges) == 1:
                    line = replace(line, related_edge=edges.pop())
            where = f"{instance}/{line.pin}: {line.describe()} at {source}:{line.line}"
            if line.key in seen:
                add("duplicate line", line, line.pin, f"{where} repeats line {seen[line.key].line}")
                continue
            seen[line.key] = line
            check = expected.get(line.key)
            if check is None:
                groups = by_place.get(line.place, [])
                conds = [g.cond for g in groups]
                if not groups:
                    add("no group", line, line.pin, f"{where}: the Liberty of {cell} has no such check")
                elif line.cond is None and all(c is not None for c in conds):
                    add("conditions dropped", line, line.pin,
                        f"{where} has no COND, while every Liberty group of it is conditional "
                        f"({', '.join(conds)})")
                else:
                    add("unknown condition", line, line.pin,
                        f"{where}: COND {line.cond} names no Liberty group (groups: "
                        f"{', '.join(c or 'no COND' for c in conds)})")
                continue

            # compare the value
            if pin_slews is not None:
                want = check.value_ns(pin_slews, instance)
                if _same(line.value, want):
                    result.exact += 1
                else:
                    add("value mismatch", line, line.pin,
                        f"{where}: SDF {line.value.text}, Liberty {_format(want)} ({check.source} at the pin slews)")
            else:
                low, high = check.range_ns()
                if low == high and _same(line.value, low):
                    result.exact += 1
                elif low != high and _within(line.value, low, high):
                    result.range_checks += 1
                else:
                    span = _format(low) if low == high else f"{_format(low)} to {_format(high)} (range check)"
                    add("value mismatch", line, line.pin, f"{where}: SDF {line.value.text}, Liberty {span} ({check.source})")

        # each group needs its own line
        for key, check in expected.items():
            if key not in seen:
                add("missing", None, check.pin, f"{instance}/{check.pin}: no line for {check.describe()} "
                                                f"({check.source}, when {check.when or 'none'})")

        # one pair shared by lines whose Liberty values differ
        for place in sorted({line.place for line in seen.values()}, key=str):
            group = [line for line in seen.values() if line.place == place and line.key in expected]
            for i, first in enumerate(group):
                for second in group[i + 1:]:
                    if first.value.numbers != second.value.numbers:
                        continue
                    if _liberty(expected[first.key], pin_slews, instance) == _liberty(expected[second.key], pin_slews, instance):
                        continue
                    add("merge fingerprint", second, first.pin,
                        f"{instance}/{first.pin}: {first.kind} lines {first.line} (COND {first.cond}) and "
                        f"{second.line} (COND {second.cond}) share one pair {first.value.text}, while their "
                        f"Liberty groups differ")
    return result


def _liberty(check: Expected, pin_slews: dict[str, Slew] | None, instance: str):
    """The group's value at the pin slews, or without slews its whole table."""
    if pin_slews is not None:
        return check.value_ns(pin_slews, instance)
    if check.table is None:
        return check.scalar_ns
    return (check.table.values * check.unit_ns).round(9).tolist()


def render(result: Audit) -> str:
    """One line a finding, then the count."""
    lines = [f"odcw audit-sdf: {f.kind}: {f.message}" for f in result.findings]
    if result.clean:
        lines.append(f"odcw audit-sdf: {result.source}: no finding in {result.lines} lines "
                     f"({result.exact} equal to the Liberty, {result.range_checks} range checks only)")
    else:
        lines.append(f"odcw audit-sdf: {result.source}: {len(result.findings)} finding(s) in {result.lines} lines")
    return "\n".join(lines) + "\n"
