"""Shipped corners of a kit library."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import config, kit
from .errors import OdcwError
from .liberty import read

# a corner matches a shipped file within these
VOLTAGE_MATCH_V = 1e-4
TEMPERATURE_MATCH_C = 1e-3

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
NOMINALS = ("nom_process", "nom_voltage", "nom_temperature")
UNITS = ("time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
         "leakage_power_unit", "pulling_resistance_unit")
OPERATING_FIELDS = ("process", "voltage", "temperature")

_CELL_RE = re.compile(r"^\s*cell\s*\(")
_VOLTAGE_UNITS = {"1V": 1.0, "100mV": 0.1, "10mV": 0.01, "1mV": 0.001}

# corner names of the kind ff_n40C_1v95: process, temperature (n for minus), voltage
_NAME_RE = re.compile(r"^[a-z]+_(?P<minus>n?)(?P<temp>\d+)C_(?P<volts>\d+)v(?P<decimals>\d+)$")


class CornersError(OdcwError):
    """A kit, library folder, Liberty header or corners.yaml that cannot be read."""


@dataclass
class Header:
    """What the header of one shipped Liberty file states."""
    file: str
    library: str
    default_operating_conditions: str
    operating_conditions: dict[str, dict[str, float]]
    nominal: dict[str, float]
    thresholds: dict[str, float]
    units: dict[str, str]
    slew_derate_from_library: float | None = None
    derating: dict[str, float] = field(default_factory=dict)

    @property
    def default(self) -> dict[str, float]:
        return self.operating_conditions[self.default_operating_conditions]

    @property
    def process(self) -> str:
        """The process corner, the first word of the default operating_conditions name (ff_n40C_1v95: ff)."""
        return self.default_operating_conditions.split("_")[0]

    @property
    def voltage_v(self) -> float:
        return self.default["voltage"] * _VOLTAGE_UNITS[self.units["voltage_unit"]]

    @property
    def temperature_c(self) -> float:
        return self.default["temperature"]

    def as_dict(self) -> dict:
        return {"file": self.file, "library": self.library, "process": self.process,
                "default_operating_conditions": self.default_operating_conditions,
                "operating_conditions": self.operating_conditions, "nominal": self.nominal,
                "thresholds": self.thresholds, "slew_derate_from_library": self.slew_derate_from_library,
                "derating": self.derating, "units": self.units}


def header_text(path: Path) -> str:
    """The file's text up to its first `cell (` group, with the library group closed."""
    lines = []
    with open(path, encoding="utf-8", errors="strict") as handle:
        for line in handle:
            if _CELL_RE.match(line):
                return "".join(lines) + "}\n"
            lines.append(line)
    raise CornersError(f"{path}: no `cell (` group: the header is truncated or the file holds no cell")


def _number(group, name: str, where: str) -> float:
    value = group[name]
    if value is None:
        raise CornersError(f"{where}: missing field `{name}`")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornersError(f"{where}: field `{name}` must be a number, got {value!r}")
    return float(value)


def _unit(lib, name: str, where: str) -> str:
    value = lib[name]
    if value is None:
        raise CornersError(f"{where}: missing field `{name}`")
    # capacitive_load_unit (1.0, "pf") is written as 1pf
    if isinstance(value, list):
        if len(value) != 2:
            raise CornersError(f"{where}: field `{name}` must be (number, unit), got {value!r}")
        return f"{float(value[0]):g}{read.text(value[1])}"
    return read.text(value)


def read_header(path: Path) -> Header:
    """Read one Liberty file's header. Raises CornersError naming the file and field."""
    path = Path(path)
    try:
        lib = read.parse(header_text(path), str(path))
    except UnicodeDecodeError as exc:
        raise CornersError(f"{path}: not a text file: {exc}") from exc
    except read.LibertyReadError as exc:
        raise CornersError(f"{exc} (in the header, before the first cell)") from exc
    where = str(path)

    # operating conditions
    groups = lib.get_groups("operating_conditions")
    if not groups:
        raise CornersError(f"{where}: missing group `operating_conditions`")
    operating = {}
    for group in groups:
        name = read.text(group.args[0]) if group.args else ""
        operating[name] = {f: _number(group, f, f"{where}: operating_conditions ({name})")
                           for f in OPERATING_FIELDS}
    default = read.text(lib["default_operating_conditions"])
    if default is None:
        raise CornersError(f"{where}: missing field `default_operating_conditions`")
    if default not in operating:
        raise CornersError(f"{where}: field `default_operating_conditions` names {default!r}, "
                           f"which no operating_conditions group defines")

    # thresholds, nominals, units, derates
    header = Header(
        file=path.name,
        library=read.text(lib.args[0]) if lib.args else "",
        default_operating_conditions=default,
        operating_conditions=operating,
        nominal={f: _number(lib, f, where) for f in NOMINALS},
        thresholds={f: _number(lib, f, where) for f in THRESHOLDS},
        units={f: _unit(lib, f, where) for f in UNITS},
    )
    if header.units["voltage_unit"] not in _VOLTAGE_UNITS:
        raise CornersError(f"{where}: field `voltage_unit` is {header.units['voltage_unit']!r}, "
                           f"not one of {', '.join(_VOLTAGE_UNITS)}")
    if lib["slew_derate_from_library"] is not None:
        header.slew_derate_from_library = _number(lib, "slew_derate_from_library", where)
    for attribute in lib.attributes:
        if attribute.name.startswith("k_"):
            header.derating[attribute.name] = _number(lib, attribute.name, where)
    return header


def name_disagreement(header: Header) -> str | None:
    """Where the default operating_conditions name (ff_n40C_1v95) states another voltage or temperature."""
    m = _NAME_RE.match(header.default_operating_conditions)
    if m is None:
        return None
    temp = float(m["temp"]) * (-1 if m["minus"] else 1)
    volts = float(f"{m['volts']}.{m['decimals']}")
    if abs(temp - header.temperature_c) > TEMPERATURE_MATCH_C:
        return f"the name states {temp:g} C, field `temperature` is {header.temperature_c:g}"
    if abs(volts - header.voltage_v) > VOLTAGE_MATCH_V:
        return f"the name states {volts:g} V, field `voltage` is {header.voltage_v:g} V"
    return None


def liberty_files(folder: Path) -> list[Path]:
    """Every Liberty file of a library folder, sorted by name."""
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise CornersError(f"{folder}: no Liberty file (*.lib)")
    return files


@dataclass
class CornerRow:
    """One project corner against the shipped files."""
    corner: config.Corner
    shipped: list[str]
    extrapolated: bool

    def as_dict(self) -> dict:
        return {**self.corner.as_dict(), "status": "shipped" if self.shipped else "missing",
                "files": self.shipped, "extrapolated": self.extrapolated}


def matches(corner: config.Corner, header: Header) -> bool:
    return (corner.process == header.process
            and abs(corner.vdd - header.voltage_v) <= VOLTAGE_MATCH_V
            and abs(corner.temp - header.temperature_c) <= TEMPERATURE_MATCH_C)


def extrapolated(temp: float, kit_name: str) -> bool:
    low, high = kit.temperature_range(kit_name)
    return not low <= temp <= high


def corner_rows(corners: list[config.Corner], headers: list[Header], kit_name: str) -> list[CornerRow]:
    return [CornerRow(c, [h.file for h in headers if matches(c, h)], extrapolated(c.temp, kit_name))
            for c in corners]


@dataclass
class Listing:
    """Everything `odcw corners` read, and the errors met on the way."""
    kit: str
    library: str
    folder: str
    headers: list[Header] = field(default_factory=list)
    corners: list[CornerRow] = field(default_factory=list)
    errors: list[str] = field(default_factory=list)

    def as_dict(self) -> dict:
        return {"kit": self.kit, "library": self.library, "folder": self.folder,
                "temperature_range_c": list(kit.temperature_range(self.kit)),
                "shipped": [h.as_dict() for h in self.headers],
                "corners": [r.as_dict() for r in self.corners], "errors": self.errors}


def listing(kit_name: str, library: str, corners_path: Path | None) -> Listing:
    """Read every header and every corner; errors are collected, and what was read is kept."""
    try:
        folder = kit.liberty_dir(kit_name, library)
    except kit.KitError as exc:
        raise CornersError(str(exc)) from exc
    out = Listing(kit_name, library, str(folder))

    # shipped headers
    try:
        files = liberty_files(folder)
    except CornersError as exc:
        out.errors.append(str(exc))
        files = []
    for path in files:
        try:
            header = read_header(path)
        except CornersError as exc:
            out.errors.append(str(exc))
            continue
        if header.process not in kit.PROCESSES:
            out.errors.append(f"{path}: field `default_operating_conditions` {header.default_operating_conditions!r} "
                              f"does not begin with a process of the kit ({', '.join(kit.PROCESSES)})")
            continue
        disagreement = name_disagreement(header)
        if disagreement:
            out.errors.append(f"{path}: operating_conditions ({header.default_operating_conditions}): {disagreement}")
            continue
        out.headers.append(header)

    # project corners
    if corners_path is not None:
        rows, errors = config.corner_rows(corners_path)
        out.errors += errors
        out.corners = corner_rows(rows, out.headers, kit_name)
    return out


def _g(value: float) -> str:
    return f"{value:g}"


def _table(rows: list[list[str]]) -> list[str]:
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.ljust(w) for cell, w in zip(r, widths)).rstrip() for r in rows]


def render(result: Listing) -> str:
    """The plain text tables of `odcw corners`."""
    lines = [f"Shipped Liberty of {result.library} in {result.kit} ({result.folder})", ""]
    rows = [["file", "library", "operating_conditions (process V C)", "default", "nom (process V C)",
             "input r/f", "output r/f", "slew lower r/f", "slew upper r/f", "slew_derate", "k_*",
             "units (time V I C leakage R)"]]
    for h in result.headers:
        oc = ", ".join(f"{n} ({_g(v['process'])} {_g(v['voltage'])} {_g(v['temperature'])})"
                       for n, v in h.operating_conditions.items())
        t = h.thresholds
        rows.append([
            h.file, h.library, oc, h.default_operating_conditions,
            " ".join(_g(h.nominal[f]) for f in NOMINALS),
            f"{_g(t['input_threshold_pct_rise'])}/{_g(t['input_threshold_pct_fall'])}",
            f"{_g(t['output_threshold_pct_rise'])}/{_g(t['output_threshold_pct_fall'])}",
            f"{_g(t['slew_lower_threshold_pct_rise'])}/{_g(t['slew_lower_threshold_pct_fall'])}",
            f"{_g(t['slew_upper_threshold_pct_rise'])}/{_g(t['slew_upper_threshold_pct_fall'])}",
            "-" if h.slew_derate_from_library is None else _g(h.slew_derate_from_library),
            " ".join(f"{k}={_g(v)}" for k, v in h.derating.items()) or "-",
            " ".join(h.units[f] for f in UNITS)])
    lines += _table(rows) if result.headers else ["(no header read)"]

    if result.corners:
        low, high = kit.temperature_range(result.kit)
        lines += ["", f"Project corners (temperatures outside {_g(low)} to {_g(high)} C are extrapolated)", ""]
        rows = [["corner", "process", "vdd", "temp", "status", "file", "temperature"]]
        for r in result.corners:
            c = r.corner
            rows.append([c.name, c.process, f"{c.vdd:.2f}", _g(c.temp),
                         "shipped" if r.shipped else "missing", ", ".join(r.shipped) or "-",
                         "extrapolated" if r.extrapolated else "in range"])
        lines += _table(rows)
    return "\n".join(lines) + "\n"
