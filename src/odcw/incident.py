"""STROBE incident case in OpenSTA."""
from __future__ import annotations

import argparse
import datetime
import re
import shlex
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from liberty.types import Group

from . import sta as sta_tools
from .errors import OdcwError
from .liberty import read as liberty_read
from .liberty.read import LibertyReadError
from .sdf import read as sdf_read
from .sdf.read import Check as SdfCheck, SdfFile, SdfReadError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "strobe_case.tcl"
CASES = ROOT / "tests" / "cases"
INCIDENT_LIB = CASES / "strobe_incident.lib"
TOP_VERILOG = CASES / "strobe_top.v"
TOP_SDC = CASES / "strobe_top.sdc"

VARIANTS = (("strobe_incident_pin", "u_pin"), ("strobe_incident_arc", "u_arc"), ("strobe_incident_setup", "u_setup"))
PINS = tuple(f"{instance}/STROBE" for _, instance in VARIANTS)
# instances of strobe_top outside the study: the own strobe latch, whose mode pins open it and
# carry no clock, is timed by `make sdf` and its tests
OTHER_INSTANCES = ("u_cap",)
UNCLOCKED = re.compile(r"^Warning: There are (\d+) unclocked register/latch pins\.$")
READ_LIMIT_NS = 142.457
PROGRAM_LIMIT_NS = 11000.0
PULSE_NS = 114.0
SPEC_WORST_SLACK_NS = PULSE_NS - PROGRAM_LIMIT_NS
# Dominance allows a tolerance because OpenSTA keeps times as single-precision seconds (11000 ns
# reads back as 11000.0004 ns).
LIMIT_TOLERANCE_NS = 0.01

# mode, when and sdf_cond of the two STROBE groups
MODES = {"check_read_start": ("read", "RDEN&!PGMEN", READ_LIMIT_NS),
         "check_pgm_start": ("program", "!RDEN&PGMEN", PROGRAM_LIMIT_NS)}

MARKERS = ("read_sdf", "case analysis", "min_pulse_width", "pins", "annotated", "sdf", "end")
BARE_MARKERS = ("min_pulse_width", "pins", "annotated", "end")
CASE_LINES = {False: "none", True: "rden 1 pgmen 0"}
HEADER_LINES = (re.compile(r"^\s*Required\s+Actual\s*$"), re.compile(r"^Pin\s+Width\s+Width\s+Slack\s*$"),
                re.compile(r"^-+$"))
NUMBER = r"(-?\d+(?:\.\d+)?)"
ROW = re.compile(rf"^(\S+) \((high|low)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")
PIN_LINE = re.compile(r"^(checked|no check) (\S+)$")

ANNOTATED_HEADER = (re.compile(r"^\s+Not\s*$"), re.compile(r"^Check type\s+Total\s+Annotated\s+Annotated\s*$"),
                    re.compile(r"^-+$"))
ANNOTATED_ROW = re.compile(r"^cell width arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
ANNOTATED_TOTAL = re.compile(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$")
ARC = re.compile(r"^ width\s+(\S+) -> (\S+)(?: (\S*))?\s*$")

GROUP_HEAD = re.compile(r'(\w+)\s*\(\s*("[^"]*"|[^)"]*)\s*\)\s*\{')


class IncidentError(OdcwError):
    """A failed OpenSTA run, or OpenSTA output, SDF or Liberty that cannot be read."""


@dataclass(frozen=True)
class Check:
    required: float
    actual: float
    slack: float
    status: str


@dataclass(frozen=True)
class Width:
    """One STROBE width limit: a Liberty group or an SDF WIDTH line."""
    cond: str
    value: float


@dataclass
class Run:
    case_analysis: bool
    sdf_in: Path | None
    checks: dict[str, Check | None]
    arcs: dict[str, dict[str, bool]]
    sdf: Path
    number: int = 0
    title: str = ""
    width_lines: dict[str, list[WidthLine]] = field(default_factory=dict)
    read_lines: dict[str, list[Width]] = field(default_factory=dict)
    groups: dict[str, list[Width]] = field(default_factory=dict)


def dominated(check: Check | None) -> bool:
    """True when the required width is the program-mode limit."""
    return check is not None and abs(check.required - PROGRAM_LIMIT_NS) <= LIMIT_TOLERANCE_NS


def worst(checks: dict[str, Check | None]) -> tuple[str, Check] | None:
    """The pin and check of least slack, or None when no pin has a check."""
    found = [(pin, check) for pin, check in checks.items() if check is not None]
    return min(found, key=lambda item: item[1].slack) if found else None


def refuse_messages(text: str, source: str) -> None:
    """Raise on the first line of OpenSTA output that starts with Error or Warning.

    The one warning passed over is check_setup's list of unclocked latch pins, when every pin it
    lists belongs to an instance outside the study.
    """
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if not line.startswith(("Error", "Warning")):
            continue
        match = UNCLOCKED.match(line)
        if match:
            listed = [pin.strip() for pin in lines[number:number + int(match.group(1))]]
            if all(pin.split("/")[0] in OTHER_INSTANCES for pin in listed):
                continue
        raise IncidentError(f"{source}:{number}: OpenSTA reported: {line}")


def parse_annotated(lines: list[str], start: int, stop: int, source: str) -> dict[str, dict[str, bool]]:
    """Width arcs of the STROBE pins from report_annotated_check, each sdf_cond with its annotation."""
    arcs: dict[str, dict[str, bool]] = {pin: {} for pin in PINS}
    counts = None
    total = None
    listed = {True: 0, False: 0}
    header = 0
    state = "header"
    for number in range(start, stop):
        line = lines[number - 1]
        if not line.strip():
            continue

        # read the summary table
        if state == "header":
            if not ANNOTATED_HEADER[header].match(line):
                raise IncidentError(f"{source}:{number}: garbled annotation header: {line!r}")
            header += 1
            if header == len(ANNOTATED_HEADER):
                state = "rows"
            continue
        if state == "rows":
            match = ANNOTATED_ROW.match(line)
            if match and counts is None:
                counts = tuple(int(value) for value in match.groups())
            elif re.match(r"^-+$", line) and counts is not None:
                state = "total"
            else:
                raise IncidentError(f"{source}:{number}: garbled annotation row: {line!r}")
            continue
        if state == "total":
            match = ANNOTATED_TOTAL.match(line)
            if not match:
                raise IncidentError(f"{source}:{number}: garbled annotation total: {line!r}")
            total = tuple(int(value) for value in match.groups())
            state = "before lists"
            continue

        # read the two lists of arcs
        if line == "Annotated Arcs" and state == "before lists":
            state = "annotated"
            continue
        if line == "Unannotated Arcs" and state == "annotated":
            state = "unannotated"
            continue
        match = ARC.match(line)
        if not match or state not in ("annotated", "unannotated"):
            raise IncidentError(f"{source}:{number}: garbled annotated arc line: {line!r}")
        annotated = state == "annotated"
        listed[annotated] += 1
        pin, to, cond = match.group(1), match.group(2), match.group(3) or ""
        if pin not in PINS and to not in PINS:
            continue
        if pin != to:
            raise IncidentError(f"{source}:{number}: width arc from {pin} to {to}")
        if cond not in MODES:
            raise IncidentError(f"{source}:{number}: {pin} has a width arc with sdf_cond '{cond}', "
                                f"{' or '.join(MODES)} expected")
        if cond in arcs[pin]:
            raise IncidentError(f"{source}:{number}: {pin} {cond} listed twice")
        arcs[pin][cond] = annotated

    # check the lists against the counts
    if state != "unannotated":
        raise IncidentError(f"{source}:{stop}: annotation report ends early")
    if counts != total or counts[0] != counts[1] + counts[2]:
        raise IncidentError(f"{source}:{start}: annotation counts {counts} and total {total} disagree")
    if (listed[True], listed[False]) != counts[1:]:
        raise IncidentError(f"{source}:{start}: {listed[True]} annotated and {listed[False]} unannotated arcs "
                            f"listed, {counts[1]} and {counts[2]} counted")
    return arcs


def parse_output(text: str, source: str) -> Run:
    """Read what sta/strobe_case.tcl printed into one Run; any unread line is an error."""
    refuse_messages(text, source)

    # find the sections in order
    found: dict[str, tuple[int, str]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("strobe_case: "):
            continue
        body = line[len("strobe_case: "):]
        name = next((m for m in MARKERS if body == m or body.startswith(m + " ")), None)
        if name is None:
            if PIN_LINE.match(body):
                continue
            raise IncidentError(f"{source}:{number}: unknown strobe_case line: {line}")
        if name in found:
            raise IncidentError(f"{source}:{number}: section '{name}' given twice")
        value = body[len(name):].strip()
        if (value == "") != (name in BARE_MARKERS):
            raise IncidentError(f"{source}:{number}: garbled section line: {line!r}")
        found[name] = (number, value)
    for name in MARKERS:
        if name not in found:
            raise IncidentError(f"{source}: no 'strobe_case: {name}' section (OpenSTA stopped early?)")
    numbers = [found[name][0] for name in MARKERS]
    if numbers != sorted(numbers):
        raise IncidentError(f"{source}: sections out of order: {', '.join(MARKERS)} expected")
    lines = text.splitlines()

    # read the SDF and case analysis lines
    sdf_in = None if found["read_sdf"][1] == "none" else Path(found["read_sdf"][1])
    number, value = found["case analysis"]
    modes = [mode for mode, written in CASE_LINES.items() if written == value]
    if not modes:
        raise IncidentError(f"{source}:{number}: unknown case analysis '{value}'")

    # read the report table
    rows: dict[str, Check] = {}
    header = 0
    start, stop = found["min_pulse_width"][0], found["pins"][0]
    for number in range(start + 1, stop):
        line = lines[number - 1]
        if not line.strip():
            continue
        if header < len(HEADER_LINES):
            if not HEADER_LINES[header].match(line):
                raise IncidentError(f"{source}:{number}: garbled report header: {line!r}")
            header += 1
            continue
        match = ROW.match(line)
        if not match:
            raise IncidentError(f"{source}:{number}: garbled min pulse width row: {line!r}")
        pin, edge = match.group(1), match.group(2)
        if pin.split("/")[0] in OTHER_INSTANCES:
            continue
        if pin not in PINS:
            raise IncidentError(f"{source}:{number}: {pin} is not a STROBE pin of the case")
        if edge != "high":
            raise IncidentError(f"{source}:{number}: {pin} has a {edge} pulse check; only high pulses are written")
        if pin in rows:
            raise IncidentError(f"{source}:{number}: {pin} reported twice")
        rows[pin] = Check(float(match.group(3)), float(match.group(4)), float(match.group(5)), match.group(6))

    # match the pin lines with the table
    said: dict[str, str] = {}
    for number in range(stop + 1, found["annotated"][0]):
        line = lines[number - 1]
        match = PIN_LINE.match(line[len("strobe_case: "):]) if line.startswith("strobe_case: ") else None
        if not match or match.group(2) not in PINS or match.group(2) in said:
            raise IncidentError(f"{source}:{number}: garbled pin line: {line!r}")
        said[match.group(2)] = match.group(1)
    for pin in PINS:
        if pin not in said:
            raise IncidentError(f"{source}:{stop}: {pin} is missing from the pins section")
        if (said[pin] == "checked") != (pin in rows):
            raise IncidentError(f"{source}:{stop}: {pin} is '{said[pin]}' but the report "
                                f"{'has' if pin in rows else 'lacks'} its row")

    arcs = parse_annotated(lines, found["annotated"][0] + 1, found["sdf"][0], source)
    return Run(modes[0], sdf_in, {pin: rows.get(pin) for pin in PINS}, arcs, Path(found["sdf"][1]))


# SDF of the case

class WidthLine(str):
    """A STROBE WIDTH line as written, with the sdf_cond and value that the SDF reader gives it."""
    width: Width

    def __new__(cls, text: str, width: Width) -> WidthLine:
        line = super().__new__(cls, text)
        line.width = width
        return line


def _read_sdf(text: str, source: str) -> SdfFile:
    try:
        sdf = sdf_read.parse(text, source)
    except SdfReadError as exc:
        raise IncidentError(str(exc)) from exc
    if sdf.header.get("DESIGN") != "strobe_top":
        raise IncidentError(f"{source}: not an SDF of strobe_top")

    # Refuse other units, because the report quotes WIDTH lines as written next to values in ns.
    if sdf.header.get("TIMESCALE") is None or sdf.timescale_ns != 1.0:
        raise IncidentError(f"{source}: TIMESCALE {sdf.header.get('TIMESCALE', 'missing')}, 1ns expected")
    return sdf


def _written(check: SdfCheck) -> str:
    """A WIDTH check of one port as OpenSTA and odcw sdf write it."""
    port = check.ports[0]
    text = f"({port.edge} {port.name})"
    if port.cond is not None:
        text = f"(COND {port.cond} {text})"
    return f"(WIDTH {text} {check.values[0].text})"


def _strobe_lines(sdf: SdfFile) -> dict[str, list[tuple[int, WidthLine]]]:
    """Line number and text of every STROBE WIDTH check, for each instance of the case."""
    lines = sdf.text.split("\n")
    rows: dict[str, list[tuple[int, WidthLine]]] = {instance: [] for _, instance in VARIANTS}
    for cell in sdf.cells:
        for check in cell.checks:
            if check.kind != "WIDTH" or check.ports[0].name.split("/")[-1] != "STROBE":
                continue
            if cell.instance in OTHER_INSTANCES:
                continue
            where = f"{sdf.source}:{check.line}"
            text = lines[check.line - 1].strip()
            if cell.instance not in rows:
                raise IncidentError(f"{where}: STROBE WIDTH line outside the case's instances: {text}")

            # check the line against its record
            if check.ports[0].edge != "posedge":
                raise IncidentError(f"{where}: STROBE WIDTH line without posedge, only high pulses are read: {text}")
            if text != _written(check):
                raise IncidentError(f"{where}: garbled STROBE WIDTH line, `{_written(check)}` alone on the line "
                                    f"expected: {text}")
            value = check.values[0]
            numbers = {number for number in value.numbers if number is not None}
            if len(numbers) != 1:
                raise IncidentError(f"{where}: WIDTH value {value.text} does not hold exactly one value")
            rows[cell.instance].append((check.line, WidthLine(text, Width(check.ports[0].cond or "", numbers.pop()))))
    return rows


def strobe_width_lines(text: str, source: str) -> dict[str, list[WidthLine]]:
    """WIDTH lines of STROBE in an SDF, as written, for each instance of the case."""
    return {instance: [line for _, line in rows] for instance, rows in _strobe_lines(_read_sdf(text, source)).items()}


def _cond_lines(sdf: SdfFile) -> dict[str, list[tuple[int, WidthLine]]]:
    """The two COND WIDTH lines of each STROBE pin; anything else is an error."""
    found = _strobe_lines(sdf)
    for instance, rows in found.items():
        conds = [line.width.cond for _, line in rows]
        if sorted(conds) != sorted(MODES):
            raise IncidentError(f"{sdf.source}: {instance} has STROBE WIDTH lines of sdf_cond {conds or 'none'}, "
                                f"exactly one each of {', '.join(MODES)} expected")
        if rows[1][0] != rows[0][0] + 1:
            raise IncidentError(f"{sdf.source}:{rows[1][0]}: the two COND WIDTH lines of {instance} "
                                f"are not on adjacent lines")
    return found


def sdf_cond_widths(text: str, source: str) -> dict[str, list[Width]]:
    """The two COND WIDTH lines of each STROBE pin, in file order."""
    return {instance: [line.width for _, line in rows]
            for instance, rows in _cond_lines(_read_sdf(text, source)).items()}


def swap_sdf_lines(text: str, source: str) -> str:
    """The SDF with the two COND WIDTH lines of each STROBE pin in the other order."""
    found = _cond_lines(_read_sdf(text, source))

    # swap the lines by number
    lines = text.split("\n")
    for (first, _), (second, _) in found.values():
        lines[first - 1], lines[second - 1] = lines[second - 1], lines[first - 1]
    swapped = "\n".join(lines)

    # read the copy back
    copy = f"{source} (swapped copy)"
    again = _cond_lines(_read_sdf(swapped, copy))
    for instance, rows in found.items():
        expected = [(number, line.width) for (number, _), (_, line) in zip(rows, rows[::-1])]
        if [(number, line.width) for number, line in again[instance]] != expected:
            raise IncidentError(f"{copy}:{rows[0][0]}: the COND WIDTH lines of {instance} read back as "
                                f"{[line for _, line in again[instance]]}, not swapped")
    return swapped


# Liberty of the case

def _only(groups: list, what: str, where: str):
    if len(groups) != 1:
        raise IncidentError(f"{where}: {len(groups)} {what} found, exactly one expected")
    return groups[0]


def _width_groups(library: Group, pin: Group, where: str) -> list[tuple[int, Width]]:
    """Place among the pin's groups and limit of each width group of a STROBE pin, in file order."""
    places = {id(group): place for place, group in enumerate(pin.groups)}
    found = []
    for group, limit in zip(pin.get_groups("min_pulse_width"), liberty_read.min_pulse_width_groups(pin)):
        values = [limit.constraint_high] if limit.constraint_high is not None else []
        found.append((places[id(group)], limit.when, limit.sdf_cond, values))
    for timing in liberty_read.timing_groups(pin, library, timing_type="min_pulse_width"):
        values = [float(value) for table in timing.tables.values() for value in table.values.flat]
        found.append((places[id(timing.group)], timing.when, timing.sdf_cond, values))

    # check each group
    widths = []
    for place, when, cond, values in sorted(found, key=lambda item: item[0]):
        here = f"{where}, group {place + 1} of pin STROBE"
        if cond not in MODES:
            raise IncidentError(f"{here}: sdf_cond '{cond}', {' or '.join(MODES)} expected")
        if when != MODES[cond][1]:
            raise IncidentError(f"{here}: when '{when}' with sdf_cond {cond}, '{MODES[cond][1]}' expected")
        widths.append((place, Width(cond, _only(values, "width values", here))))
    return widths


def _strobe_groups(library: Group, source: str) -> dict[str, tuple[Group, list[tuple[int, Width]]]]:
    """The STROBE pin and its two width groups, for each cell of the case."""
    found = {}
    for cell, instance in VARIANTS:
        where = f"{source}: cell {cell}"
        try:
            group = _only([group for name, group in liberty_read.cells(library).items() if name == cell],
                          f"cells named {cell}", where)
            pin = _only([group for name, group in liberty_read.pins(group).items() if name == "STROBE"],
                        "STROBE pins", where)
            widths = _width_groups(library, pin, where)
        except (LibertyReadError, AssertionError) as exc:
            # liberty-parser asserts when an attribute is given twice
            raise IncidentError(f"{where}: {exc}") from exc

        # check the pair
        conds = [width.cond for _, width in widths]
        if sorted(conds) != sorted(MODES):
            raise IncidentError(f"{where}: {cell} STROBE has width groups {conds or 'none'}, "
                                f"exactly one each of {', '.join(MODES)} expected")
        if widths[1][0] != widths[0][0] + 1:
            raise IncidentError(f"{where}: the two STROBE width groups of {cell} are not adjacent")
        found[instance] = (pin, widths)
    return found


def _read_library(text: str, source: str) -> Group:
    try:
        return liberty_read.parse(text, source)
    except LibertyReadError as exc:
        raise IncidentError(str(exc)) from exc


def library_groups(text: str, source: str) -> dict[str, list[Width]]:
    """The two STROBE width limits of each cell of the case, in file order."""
    found = _strobe_groups(_read_library(text, source), source)
    return {instance: [width for _, width in widths] for instance, (_, widths) in found.items()}


def _line_of(text: str, index: int) -> int:
    return text.count("\n", 0, index) + 1


def _close(text: str, brace: int, source: str) -> int:
    """Index after the brace that closes the one at `brace`."""
    depth = 0
    for index in range(brace, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise IncidentError(f"{source}:{_line_of(text, brace)}: group is never closed")


def _children(text: str, start: int, stop: int, source: str) -> list[tuple[str, str, int, int, int]]:
    """Groups directly inside text[start:stop] as (name, argument, start, body start, end)."""
    groups = []
    at = start
    while True:
        match = GROUP_HEAD.search(text, at, stop)
        if not match:
            return groups
        end = _close(text, match.end() - 1, source)
        if end > stop:
            raise IncidentError(f"{source}:{_line_of(text, match.start())}: group runs past its parent")
        groups.append((match.group(1), match.group(2).strip().strip('"'), match.start(), match.end(), end))
        at = end


def _pin_spans(text: str, cell: str, source: str) -> list[tuple[str, int, int]]:
    """Name, start and end in the text of every group of the STROBE pin of a cell."""
    library = _only([group for group in _children(text, 0, len(text), source) if group[0] == "library"],
                    "library groups", source)
    where = f"{source}: cell {cell}"
    body, end = _only([group for group in _children(text, library[3], library[4] - 1, source)
                       if group[0] == "cell" and group[1] == cell], f"cells named {cell}", where)[3:]
    body, end = _only([group for group in _children(text, body, end - 1, source)
                       if group[0] == "pin" and group[1] == "STROBE"], "STROBE pins", where)[3:]
    return [(name, start, stop) for name, _, start, _, stop in _children(text, body, end - 1, source)]


def swap_library_groups(text: str, source: str) -> str:
    """The Liberty with the two STROBE width groups of each cell in the other order."""
    library = _read_library(text, source)
    found = _strobe_groups(library, source)

    # Find the two groups with a brace matcher, because liberty-parser keeps no text positions. The
    # matcher must see the same groups in the pin as the reader.
    spans = []
    for cell, instance in VARIANTS:
        pin, ((first, _), (second, _)) = found[instance]
        groups = _pin_spans(text, cell, source)
        if [name for name, _, _ in groups] != [group.group_name for group in pin.groups]:
            raise IncidentError(f"{source}: cell {cell}: the STROBE groups found in the text "
                                f"{[name for name, _, _ in groups]} are not the groups read "
                                f"{[group.group_name for group in pin.groups]}")
        (_, start, first_end), (_, second_start, stop) = groups[first], groups[second]
        if text[first_end:second_start].strip():
            raise IncidentError(f"{source}:{_line_of(text, second_start)}: the two STROBE width groups of {cell} "
                                f"are not adjacent")
        spans.append((start, first_end, second_start, stop))

    # swap them, last first
    swapped = text
    for start, first_end, second_start, stop in sorted(spans, reverse=True):
        swapped = (swapped[:start] + swapped[second_start:stop] + swapped[first_end:second_start]
                   + swapped[start:first_end] + swapped[stop:])

    # read the copy back
    copy = f"{source} (swapped copy)"
    reread = _read_library(swapped, copy)
    again = _strobe_groups(reread, copy)
    for cell, instance in VARIANTS:
        before = [width for _, width in found[instance][1]]
        after = [width for _, width in again[instance][1]]
        if after != before[::-1]:
            raise IncidentError(f"{copy}: cell {cell}: STROBE width groups {after} read back, {before[::-1]} expected")

    # Put the pairs of the copy back in place and compare the two libraries as printed, to catch
    # any other change.
    for pin, ((first, _), (second, _)) in again.values():
        pin.groups[first], pin.groups[second] = pin.groups[second], pin.groups[first]
    if str(reread) != str(library):
        raise IncidentError(f"{copy}: the copy differs from {source} in more than the order of the STROBE "
                            f"width groups")
    return swapped


# OpenSTA runs

def sta_version(sta: str) -> str:
    return sta_tools.version(sta, IncidentError)


def run_case(libs: list[Path], folder: Path, case_analysis: bool, sdf_in: Path | None = None,
             sta: str = "sta") -> Run:
    """One OpenSTA run of sta/strobe_case.tcl, parsed, with the SDF lines of STROBE."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "strobe_top.sdf").unlink(missing_ok=True)

    # run sta/strobe_case.tcl
    settings = {"strobe_libs": [str(lib) for lib in libs], "strobe_out": folder,
                "strobe_case_analysis": int(case_analysis), "strobe_sdf_in": sdf_in or ""}
    text = sta_tools.run(SCRIPT.name, settings, folder, sta, IncidentError)
    output = folder / "sta.out"
    run = parse_output(text, str(output))
    if run.case_analysis != case_analysis:
        raise IncidentError(f"{output}: case analysis '{CASE_LINES[run.case_analysis]}', "
                            f"'{CASE_LINES[case_analysis]}' asked for")
    if run.sdf_in != sdf_in:
        raise IncidentError(f"{output}: read_sdf '{run.sdf_in or 'none'}', '{sdf_in or 'none'}' asked for")

    # read the SDF
    if not run.sdf.is_file():
        raise IncidentError(f"{output}: OpenSTA wrote no SDF at {run.sdf}")
    run.width_lines = strobe_width_lines(run.sdf.read_text(), str(run.sdf))
    return run


def write_odcw_sdf(lib: Path, out: Path) -> Path:
    """The SDF of strobe_top that `odcw sdf` writes."""
    from odcw.sdf.write import write_sdf

    try:
        paths = write_sdf([INCIDENT_LIB, lib], TOP_VERILOG, out, sdc=TOP_SDC)
    except OdcwError as exc:
        raise IncidentError(f"odcw sdf failed on strobe_top: {exc}") from exc
    if not paths["sdf"].is_file():
        raise IncidentError(f"{paths['sdf']}: odcw sdf wrote no SDF")
    return paths["sdf"]


def study(lib: Path, work: Path, sta: str = "sta") -> list[Run]:
    """The five runs of the case."""
    if shutil.which(sta) is None:
        raise IncidentError(f"OpenSTA `{sta}` is not on PATH")
    if not lib.is_file():
        raise IncidentError(f"{lib}: library not found (run make lib, or pass the committed sample "
                            f"lib/odcw__tt_025C_1v80.lib)")
    for path in (INCIDENT_LIB, SCRIPT, TOP_VERILOG, TOP_SDC):
        if not path.is_file():
            raise IncidentError(f"{path}: file not found")
    lib = lib.resolve()
    runs = []

    def run(name: str, title: str, library: Path, case_analysis: bool = False, sdf_in: Path | None = None) -> Run:
        print(f"odcw incident: OpenSTA run {len(runs) + 1}, {title}", flush=True)
        result = run_case([library, lib], work / name, case_analysis, sdf_in, sta)
        result.number, result.title = len(runs) + 1, title
        result.groups = library_groups(library.read_text(), str(library))
        if sdf_in is not None:
            result.read_lines = sdf_cond_widths(sdf_in.read_text(), str(sdf_in))
        runs.append(result)
        return result

    # run without and with case analysis
    run("case_off", "no case analysis", INCIDENT_LIB)
    run("case_on", "set_case_analysis 1 on rden, 0 on pgmen", INCIDENT_LIB, case_analysis=True)

    # read back the SDF of odcw sdf, as written and swapped
    print("odcw incident: writing the SDF of strobe_top with odcw sdf", flush=True)
    written = write_odcw_sdf(lib, work / "sdf_written" / "odcw_sdf" / "strobe_top.sdf")
    run("sdf_written", "the SDF of odcw sdf read back", INCIDENT_LIB, sdf_in=written)
    swapped = work / "sdf_swapped" / "strobe_top.swapped.sdf"
    swapped.parent.mkdir(parents=True, exist_ok=True)
    swapped.write_text(swap_sdf_lines(written.read_text(), str(written)))
    run("sdf_swapped", "the same SDF with its COND WIDTH lines swapped", INCIDENT_LIB, sdf_in=swapped)

    # run the Liberty with its STROBE groups swapped
    reordered = work / "lib_swapped" / "strobe_incident.swapped.lib"
    reordered.parent.mkdir(parents=True, exist_ok=True)
    reordered.write_text(swap_library_groups(INCIDENT_LIB.read_text(), str(INCIDENT_LIB)))
    run("lib_swapped", "the STROBE groups swapped in the Liberty", reordered)
    return runs


# observations

def _number(value: float) -> str:
    return f"{value:.4f}"


def _near(first: float, second: float) -> bool:
    return abs(first - second) <= LIMIT_TOLERANCE_NS


def _pins(pins: list[str]) -> str:
    return pins[0] if len(pins) == 1 else ", ".join(pins[:-1]) + " and " + pins[-1]


def _grouped(items: list[tuple[str, tuple]]) -> list[tuple[list[str], tuple]]:
    """Pins that share the same facts, in the order of first mention."""
    groups: dict[tuple, list[str]] = {}
    for pin, facts in items:
        groups.setdefault(facts, []).append(pin)
    return [(pins, facts) for facts, pins in groups.items()]


def _position(widths: list[Width], value: float) -> str:
    """Which of the widths holds the value: first, last or neither."""
    matched = [index for index, width in enumerate(widths) if _near(width.value, value)]
    if matched == [len(widths) - 1]:
        return "last"
    if matched == [0]:
        return "first"
    return "neither"


SOURCES = {"first": "the value of the first COND WIDTH line", "last": "the value of the last COND WIDTH line",
           "neither": "the value of neither COND WIDTH line"}


def _source(widths: list[Width], value: float) -> str:
    """sdf_cond of the one line that holds the value, or '' when none or both do."""
    matched = [width.cond for width in widths if _near(width.value, value)]
    return matched[0] if len(matched) == 1 else ""


def sdf_facts(written: Run, swapped: Run) -> list[str]:
    """What the runs that read the SDF as written and swapped show, from their parsed numbers."""
    facts = []
    runs = (written, swapped)

    # compare the required width with the lines read
    items = []
    for pin in PINS:
        instance = pin.split("/")[0]
        first, second = written.checks[pin], swapped.checks[pin]
        if first is None or second is None:
            continue
        items.append((pin, (first.required, first.slack, _position(written.read_lines[instance], first.required),
                            second.required, second.slack, _position(swapped.read_lines[instance], second.required))))
    for pins, (required, slack, position, other, other_slack, other_position) in _grouped(items):
        again = f"again the value of the {position} line" if other_position == position != "neither" else SOURCES[other_position]
        facts.append(f"With the SDF as written (run {written.number}), {_pins(pins)} "
                     f"{'requires' if len(pins) == 1 else 'require'} {_number(required)} ns (slack {_number(slack)} ns), "
                     f"{SOURCES[position]}. With the two lines swapped (run {swapped.number}), the requirement is "
                     f"{_number(other)} ns (slack {_number(other_slack)} ns), {again}.")
    if items and all(row[2] == row[5] == "last" for _, row in items):
        facts.append("In both orders the last COND WIDTH line of a STROBE pin sets its required width, so one "
                     "of the two limits reaches the pin and the other is lost.")
    elif items:
        facts.append("The required width does not follow the last COND WIDTH line on every STROBE pin.")

    # compare the annotated arcs with the line whose value is required
    items = []
    silent = []
    for pin in PINS:
        instance = pin.split("/")[0]
        if not any(run.arcs[pin] for run in runs):
            silent.append(pin)
            continue
        row = []
        for run in runs:
            row.append(_arcs(run, pin, True))
            row.append(_arcs(run, pin, False))
            check = run.checks[pin]
            row.append(_source(run.read_lines[instance], check.required) if check else "")
        items.append((pin, tuple(row)))
    for pins, row in _grouped(items):
        if row[0:2] == row[3:5]:
            facts.append(f"report_annotated_check lists {row[0]} as annotated and {row[1]} as unannotated on "
                         f"{_pins(pins)} in both runs.")
        else:
            facts.append(f"report_annotated_check lists {row[0]} as annotated and {row[1]} as unannotated on "
                         f"{_pins(pins)} in run {written.number}, and {row[3]} and {row[4]} in run {swapped.number}.")
        for run, (annotated, _, source) in zip(runs, (row[0:3], row[3:6])):
            if source and annotated != source:
                facts.append(f"In run {run.number} the arc listed as annotated ({annotated}) is not the arc of "
                             f"the line whose value {_pins(pins)} {'requires' if len(pins) == 1 else 'require'} "
                             f"({source}).")
    if silent:
        facts.append(f"report_annotated_check lists no width arc on {_pins(silent)}, so nothing is annotated there.")
    return facts


def annotation_facts(plain: Run, annotated: Run) -> list[str]:
    """Pins that require zero width without SDF and a real width once annotated."""
    facts = []
    for pin in PINS:
        before, after = plain.checks[pin], annotated.checks[pin]
        if before is None or after is None:
            continue
        if _near(before.required, 0.0) and not _near(after.required, 0.0):
            facts.append(f"Without SDF, {pin} requires {_number(before.required)} ns (run {plain.number}). Once the "
                         f"SDF is read, it requires {_number(after.required)} ns (run {annotated.number}).")
    return facts


def library_facts(first: Run, second: Run) -> list[str]:
    """What swapping the STROBE groups in the Liberty changes, from the parsed numbers."""
    facts = []
    items = []
    zero = []
    for pin in PINS:
        instance = pin.split("/")[0]
        if first.checks[pin] is None or second.checks[pin] is None:
            continue
        if all(_position(run.groups[instance], run.checks[pin].required) == "neither" for run in (first, second)):
            zero.append(pin)
            continue
        row = []
        for run in (first, second):
            groups = run.groups[instance]
            written = [line.width.value for line in run.width_lines[instance]]
            row += [MODES[groups[-1].cond][0], run.checks[pin].required, _position(groups, run.checks[pin].required),
                    groups[-1].value < max(width.value for width in groups),
                    " and ".join(_number(value) for value in written) or "no line"]
        items.append((pin, tuple(row)))
    for pins, row in _grouped(items):
        mode, required, position, _, written, other_mode, other, other_position, _, other_written = row
        facts.append(f"With the {mode}-mode group last in the Liberty (run {first.number}), {_pins(pins)} "
                     f"{'requires' if len(pins) == 1 else 'require'} {_number(required)} ns and OpenSTA's SDF "
                     f"WIDTH line holds {written}. With the {other_mode}-mode group last (run {second.number}), "
                     f"the requirement is {_number(other)} ns and the line holds {other_written}.")
    if items and all(row[2] == row[7] == "last" for _, row in items):
        smaller = any(row[3] or row[8] for _, row in items)
        facts.append("In both orders the required width is the limit of the last group in the file"
                     + (", not the larger one." if smaller else "."))
    elif items:
        facts.append("The required width does not follow the last group in the file on every STROBE pin.")
    for pin in zero:
        facts.append(f"{pin} requires {_number(first.checks[pin].required)} ns in run {first.number} and "
                     f"{_number(second.checks[pin].required)} ns in run {second.number}, neither of its two limits.")
    return facts


def case_facts(off: Run, on: Run) -> list[str]:
    """What case analysis changes."""
    changed = [pin for pin in PINS if off.checks[pin] != on.checks[pin]]
    sdf_changed = [instance for _, instance in VARIANTS if off.width_lines[instance] != on.width_lines[instance]]
    return [f"Case analysis changed the checks of {_pins(changed)}." if changed else
            "Case analysis changed no required width, actual width or slack of the three STROBE pins.",
            f"Case analysis changed the STROBE WIDTH lines of {_pins(sdf_changed)} in OpenSTA's SDF." if sdf_changed
            else "Case analysis left the STROBE WIDTH lines of OpenSTA's SDF as they were."]


def cond_facts(runs: list[Run]) -> list[str]:
    """Whether OpenSTA writes a COND on a STROBE WIDTH line."""
    written = [line for run in runs for lines in run.width_lines.values() for line in lines]
    conditional = [line for line in written if line.width.cond]
    if not written:
        return ["OpenSTA wrote no STROBE WIDTH line in any run."]
    if conditional:
        return [f"{len(conditional)} of the {len(written)} STROBE WIDTH lines that OpenSTA wrote carry a COND."]
    return [f"None of the {len(written)} STROBE WIDTH lines that OpenSTA wrote in the {len(runs)} runs carries a COND."]


def observations(runs: list[Run]) -> list[str]:
    """Every observation of the study, computed from its runs."""
    if len(runs) != 5:
        raise IncidentError(f"{len(runs)} runs given, the five runs of the study expected")
    off, on, written, swapped, library = runs
    return (sdf_facts(written, swapped) + annotation_facts(off, written) + library_facts(off, library)
            + case_facts(off, on) + cond_facts(runs))


# report

def _order_sentence(groups: dict[str, list[Width]]) -> str:
    """How the STROBE groups stand in the library of a run."""
    orders = {" and ".join(f"{MODES[width.cond][0]}-mode" for width in widths) for widths in groups.values()}
    if len(orders) != 1:
        raise IncidentError(f"the STROBE groups stand in different orders in the cells of the case: {sorted(orders)}")
    first, second = orders.pop().split(" and ")
    return f"In every cell the {first} group comes first and the {second} group second."


def _arcs(run: Run, pin: str, annotated: bool) -> str:
    names = [cond for cond, done in run.arcs[pin].items() if done == annotated]
    return ", ".join(sorted(names)) or "none"


def render(runs: list[Run], command: str, version: str, date: str) -> str:
    """The report in markdown."""
    text = [
        "# The STROBE incident case in OpenSTA",
        "",
        f"Made by `{command}` on {date} with OpenSTA {version}.",
        "",
        "The case models the STROBE input of an eFuse macro. STROBE has two min_pulse_width limits on its",
        "high pulse, with mutually exclusive conditions on the mode pins:",
        "",
        "| mode | when | sdf_cond | constraint_high (ns) |",
        "|---|---|---|---|",
        f"| read | RDEN&!PGMEN | check_read_start | {READ_LIMIT_NS:g} |",
        f"| program | !RDEN&PGMEN | check_pgm_start | {PROGRAM_LIMIT_NS:g} |",
        "",
        "In the incident, PrimeTime wrote both limits into SDF as one merged pair (142.4570::11000.0000).",
        "Without case analysis on the mode pins, it checked the functional 114 ns read-mode pulse against",
        "the program-mode limit. tests/cases/strobe_incident.lib writes the same cell three ways, and",
        "tests/cases/strobe_top.v places the three on one STROBE port (strobe) beside odcw_dfsr_1 (u_ff):",
        "",
        "| cell | instance | STROBE width groups |",
        "|---|---|---|",
        "| strobe_incident_pin | u_pin | two pin-level `min_pulse_width` groups (constraint_high, when, sdf_cond) |",
        "| strobe_incident_arc | u_arc | two `timing` groups of timing_type min_pulse_width (scalar rise_constraint) |",
        "| strobe_incident_setup | u_setup | the same two timing groups, and a setup_falling arc of D |",
        "",
        _order_sentence(runs[0].groups),
        "tests/cases/strobe_top.sdc drives strobe with a 114 ns high pulse (period 20000 ns). Against the",
        f"read-mode limit alone, the slack is {PULSE_NS:g} - {READ_LIMIT_NS:g} = {PULSE_NS - READ_LIMIT_NS:.3f} ns. "
        "Against the program-mode",
        f"limit, it is {PULSE_NS:g} - {PROGRAM_LIMIT_NS:g} = {SPEC_WORST_SLACK_NS:g} ns, the worst slack of the incident.",
        "",
        "## Running the study",
        "",
        "You run `make incident`, or `python3 -m odcw.incident --lib <merged library> --report <file>`.",
        "Add `--work <folder>` to keep every run's files. Each run sources sta/strobe_case.tcl in",
        "`sta -no_init -exit`. The script reports the min pulse width checks on net strobe",
        "(`report_check_types -min_pulse_width -net strobe`), lists the width arcs with",
        "`report_annotated_check -width -report_annotated -report_unannotated` and writes OpenSTA's own SDF",
        "(`write_sdf -digits 4`). The runs differ as follows:",
        "",
        "| run | STROBE library | SDF read before the checks | case analysis |",
        "|---|---|---|---|",
        "| 1 | tests/cases/strobe_incident.lib | none | none |",
        "| 2 | tests/cases/strobe_incident.lib | none | rden 1, pgmen 0 (read mode) |",
        "| 3 | tests/cases/strobe_incident.lib | the SDF of `odcw sdf` (odcw.sdf.write.write_sdf) | none |",
        "| 4 | tests/cases/strobe_incident.lib | the SDF of run 3 with the two COND WIDTH lines of each STROBE pin swapped | none |",
        "| 5 | a copy with the two STROBE groups of each cell swapped | none | none |",
        "",
        "The copies of runs 4 and 5 are made in the run folder by a text transform. The transform stops the",
        "study unless it finds exactly one read-mode and one program-mode line or group, adjacent, on",
        "each STROBE pin. An Error or Warning line, a non-zero exit of `sta`, a failed `odcw sdf`, a missing",
        "section or an unread line also stops the study with the file and line.",
        "",
        "In the tables, a pin without a row in OpenSTA's report reads `no check`. The program-mode limit",
        f"dominates when the required width is {PROGRAM_LIMIT_NS:g} ns within {LIMIT_TOLERANCE_NS:g} ns. "
        "The tolerance is needed because",
        "OpenSTA keeps times as single-precision floats in seconds. The same tolerance matches a required width",
        "with an SDF line or a Liberty group in the observations. The SDF column of runs 1, 2 and 5 holds the",
        "WIDTH lines of STROBE for that instance as OpenSTA wrote them (`none` where it wrote none). Runs 3 and 4",
        "list the COND WIDTH lines read, in file order, and the sdf_cond of each width arc that",
        "report_annotated_check lists as annotated or unannotated (`none` where it lists no arc).",
    ]

    for run in runs:
        text += ["", f"## Run {run.number}: {run.title}", ""]
        if run.sdf_in is None:
            text += ["| cell | instance | required width (ns) | actual width (ns) | slack (ns) | program-mode limit dominates | STROBE WIDTH lines in OpenSTA's SDF |",
                     "|---|---|---|---|---|---|---|"]
        else:
            text += ["| cell | instance | COND WIDTH lines read | required width (ns) | slack (ns) | annotated arc | unannotated arc |",
                     "|---|---|---|---|---|---|---|"]
        for cell, instance in VARIANTS:
            pin = f"{instance}/STROBE"
            check = run.checks[pin]
            if run.sdf_in is None:
                sdf = "<br>".join(f"`{line}`" for line in run.width_lines[instance]) or "none"
                if check is None:
                    text.append(f"| {cell} | {instance} | no check | no check | no check | no | {sdf} |")
                else:
                    text.append(f"| {cell} | {instance} | {_number(check.required)} | {_number(check.actual)} | "
                                f"{_number(check.slack)} ({check.status}) | {'yes' if dominated(check) else 'no'} | {sdf} |")
                continue
            read = "<br>".join(f"{width.cond} {_number(width.value)}" for width in run.read_lines[instance])
            numbers = (f"{_number(check.required)} | {_number(check.slack)} ({check.status})" if check
                       else "no check | no check")
            text.append(f"| {cell} | {instance} | {read} | {numbers} | {_arcs(run, pin, True)} | {_arcs(run, pin, False)} |")
        least = worst(run.checks)
        reported = (f"OpenSTA's worst STROBE slack is {_number(least[1].slack)} ns ({least[0]})" if least
                    else "OpenSTA reported no STROBE width check")
        text += ["", f"{reported}. The incident's worst slack, recomputed, is {PULSE_NS:g} - {PROGRAM_LIMIT_NS:g} = "
                     f"{SPEC_WORST_SLACK_NS:g} ns."]

    # compare the runs
    text += ["", "## Observations", "", "Each statement below is computed from the numbers of the runs above.", ""]
    text += [f"- {fact}" for fact in observations(runs)]
    return "\n".join(text) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m odcw.incident",
                                     description="the STROBE incident case in OpenSTA: case analysis, SDF read back "
                                                 "and group order")
    parser.add_argument("--lib", default="build/lib/odcw__tt_025C_1v80.lib",
                        help="odcw library of odcw_dfsr_1 (default: build/lib/odcw__tt_025C_1v80.lib)")
    parser.add_argument("--report", required=True, help="markdown report to write")
    parser.add_argument("--work", help="keep OpenSTA's output and the SDF files in this folder (default: a temporary one)")
    parser.add_argument("--sta", default="sta", help="OpenSTA binary (default: sta)")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = "python3 -m odcw.incident " + " ".join(shlex.quote(word) for word in words)

    try:
        if shutil.which(args.sta) is None:
            raise IncidentError(f"OpenSTA `{args.sta}` is not on PATH")
        version = sta_version(args.sta)
        if args.work:
            runs = study(Path(args.lib), Path(args.work).resolve(), args.sta)
        else:
            with tempfile.TemporaryDirectory(prefix="odcw-incident-") as work:
                runs = study(Path(args.lib), Path(work), args.sta)
        date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        text = render(runs, command, version, date)
    except (IncidentError, OSError) as exc:
        print(f"odcw incident: error: {exc}", file=sys.stderr)
        return 1

    # write the report
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(f"odcw incident: {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
