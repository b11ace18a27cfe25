"""SDF writer: OpenSTA's DELAY, TIMINGCHECK from the Liberty."""

from __future__ import annotations

import json
import os
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from odcw import sta
from odcw.sdf import read
from odcw.sdf.checks import CheckError, Expected, Library, Slew, cell_checks, lib_files, load_libraries

__all__ = ["SdfWriteError", "PinSlews", "run_opensta", "parse_slews", "timing_lines", "rewrite", "write_sdf"]

DIGITS = 4


class SdfWriteError(CheckError):
    """An SDF that cannot be written; no file is left behind."""


@dataclass
class InstanceSlews:
    """Cell and input-pin slews of one instance, as OpenSTA uses them in its checks."""

    cell: str
    pins: dict[str, Slew]
    sources: dict[str, str]


PinSlews = dict[str, InstanceSlews]


def _strip(name: str) -> str:
    return name.replace("\\", "")


def parse_slews(output: str, source: str) -> PinSlews:
    """Slews from the odcw-slew lines of sta/write_sdf.tcl.

    A clock pin reached by two clocks of different slews, and a pin whose min and max slews differ,
    are errors, because one SDF line holds one value.
    """
    out: PinSlews = {}
    done = False
    for number, line in enumerate(output.splitlines(), 1):
        if line.startswith(("Error", "Warning")):
            raise SdfWriteError(f"{source}: OpenSTA said: {line.strip()}")
        if line == "odcw-done":
            done = True
            continue
        if not line.startswith("odcw-"):
            continue
        fields = line.split("\t")
        if fields[0] != "odcw-slew" or len(fields) != 9:
            raise SdfWriteError(f"{source}:{number}: unparsed line {line!r}")
        _, instance, cell, pin, max_rise, min_rise, max_fall, min_fall, origin = fields
        try:
            slews = [float(x) for x in (max_rise, min_rise, max_fall, min_fall)]
        except ValueError:
            raise SdfWriteError(f"{source}:{number}: slew is not a number in {line!r}") from None
        if slews[0] != slews[1] or slews[2] != slews[3]:
            raise SdfWriteError(f"{instance}/{pin}: min and max slews differ (rise {max_rise} and {min_rise}, "
                                f"fall {max_fall} and {min_fall} ns); odcw sdf writes one value a line")
        instance = _strip(instance)
        entry = out.setdefault(instance, InstanceSlews(cell, {}, {}))
        slew = Slew(rise=slews[0], fall=slews[2])
        if pin in entry.pins and entry.pins[pin] != slew:
            raise SdfWriteError(f"{instance}/{pin}: reached by clocks of different slews "
                                f"({entry.sources[pin]}, {origin}); odcw sdf writes one value a line")
        entry.pins[pin] = slew
        entry.sources[pin] = origin if pin not in entry.sources else f"{entry.sources[pin]}, {origin}"
    if not done:
        raise SdfWriteError(f"{source}: OpenSTA stopped before the end of sta/write_sdf.tcl")
    return out


def run_opensta(libs: list[Path], verilog: Path, top: str, sdc: Path | None, opensta_sdf: Path) -> PinSlews:
    """Run sta/write_sdf.tcl: OpenSTA's SDF into `opensta_sdf`, and the slews it used."""
    folder = opensta_sdf.with_suffix("")
    settings = {"odcw_libs": [p.resolve() for p in libs], "odcw_verilog": verilog.resolve(), "odcw_top": top,
                "odcw_sdc": sdc.resolve() if sdc else "", "odcw_sdf": opensta_sdf.resolve()}
    output = sta.run("write_sdf.tcl", settings, folder, error=SdfWriteError)
    return parse_slews(output, str(folder / "sta.out"))


def _number(value: float, digits: int) -> str:
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def _port(name: str, edge: str, cond: str | None) -> str:
    spec = f"({edge} {read.escape(name)})"
    return f"(COND {cond} {spec})" if cond else spec


def timing_lines(checks: list[Expected], slews: InstanceSlews | None, instance: str,
                 timescale_ns: float, digits: int = DIGITS) -> list[str]:
    """TIMINGCHECK lines of one instance, each value at its pins' slews."""
    lines = []
    for check in checks:
        value = check.value_ns(slews.pins if slews else {}, instance) / timescale_ns
        triple = f"({_number(value, digits)}::{_number(value, digits)})"
        ports = _port(check.pin, check.edge, check.cond)
        if check.related_pin:
            ports += " " + _port(check.related_pin, check.related_edge, check.cond)
        lines.append(f"({check.kind} {ports} {triple})")
    return lines


def _block(lines: list[str]) -> str:
    return "  (TIMINGCHECK\n" + "".join(f"    {line}\n" for line in lines) + "  )\n"


def _header(opensta: read.SdfFile) -> str:
    header = dict(opensta.header)
    header["VENDOR"] = "odcondwidth"
    header["PROGRAM"] = "odcw sdf (DELAY from OpenSTA write_sdf, TIMINGCHECK from Liberty)"
    header["VERSION"] = "0.1.0"
    header.setdefault("DATE", datetime.now(timezone.utc).strftime("%a %b %d %H:%M:%S %Y"))
    quoted = {"SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "PROCESS"}
    order = ["SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER",
             "VOLTAGE", "PROCESS", "TEMPERATURE", "TIMESCALE"]
    lines = []
    for key in order + sorted(set(header) - set(order)):
        if key in header:
            value = f'"{header[key]}"' if key in quoted else header[key]
            lines.append(f" ({key} {value})\n")
    return "(DELAYFILE\n" + "".join(lines)


def _cut(text: str, start: int, end: int, spans: list[tuple[int, int]]) -> str:
    """text[start:end] less the spans, each with its own indent and line end."""
    pieces, at = [], start
    for cut_start, cut_end in sorted(spans):
        line_start = text.rfind("\n", 0, cut_start) + 1
        if text[line_start:cut_start].strip() == "":
            cut_start = line_start
        if text[cut_end:cut_end + 1] == "\n":
            cut_end += 1
        pieces.append(text[at:cut_start])
        at = cut_end
    pieces.append(text[at:end])
    return "".join(pieces)


def rewrite(opensta: read.SdfFile, slews: PinSlews, library: Library, digits: int = DIGITS) -> str:
    """OpenSTA's SDF with every TIMINGCHECK block replaced by one written from the Liberty."""
    checks_of: dict[str, list[Expected]] = {}

    def checks(cell: str) -> list[Expected]:
        if cell not in checks_of:
            checks_of[cell] = cell_checks(library, cell)
        return checks_of[cell]

    # compute every line before writing any
    own: dict[str, list[str]] = {}
    for instance, entry in slews.items():
        lines = timing_lines(checks(entry.cell), entry, instance, opensta.timescale_ns, digits)
        if lines:
            own[instance] = lines

    # keep OpenSTA's cells, less their checks
    cells = []
    for cell in opensta.cells:
        body = _cut(opensta.text, *cell.span, cell.timingcheck_spans).rstrip()
        if cell.instance in own:
            body = body[:-1].rstrip() + "\n" + _block(own.pop(cell.instance)) + " )"
        cells.append(" " + body + "\n")

    # add a cell for each instance that OpenSTA wrote none for
    for instance, lines in own.items():
        path = read.escape_path(instance, opensta.header.get("DIVIDER", "."))
        cells.append(f' (CELL\n  (CELLTYPE "{slews[instance].cell}")\n  (INSTANCE {path})\n{_block(lines)} )\n')
    return _header(opensta) + "".join(cells) + ")\n"


def write_sdf(libs: list[Path], verilog: Path, out: Path, top: str | None = None, sdc: Path | None = None,
              digits: int = DIGITS) -> dict[str, Path]:
    """Write out.opensta.sdf, out.slews.json and out.sdf; on any error none of out.sdf is left."""
    if not verilog.is_file():
        raise SdfWriteError(f"{verilog}: no such Verilog file")
    if sdc is not None and not sdc.is_file():
        raise SdfWriteError(f"{sdc}: no such SDC file")
    top = top or verilog.stem
    out.parent.mkdir(parents=True, exist_ok=True)
    stem = out.with_suffix("")
    paths = {"sdf": out, "opensta": Path(f"{stem}.opensta.sdf"), "slews": Path(f"{stem}.slews.json")}
    for path in paths.values():
        path.unlink(missing_ok=True)

    # a folder stands for its *.lib files, in OpenSTA as in the checks
    libs = lib_files(libs)
    library = load_libraries(libs)
    slews = run_opensta(libs, verilog, top, sdc, paths["opensta"])
    opensta = read.load(paths["opensta"])
    text = rewrite(opensta, slews, library, digits)

    # check the text reads back before it is written
    read.parse(text, str(out))
    paths["slews"].write_text(json.dumps({
        "design": top, "verilog": str(verilog), "sdc": str(sdc) if sdc else None,
        "instances": {name: {"cell": e.cell,
                             "pins": {p: {"rise": s.rise, "fall": s.fall, "source": e.sources[p]}
                                      for p, s in e.pins.items()}}
                      for name, e in slews.items()}}, indent=1) + "\n")
    partial = out.with_name(out.name + ".part")
    partial.write_text(text)
    os.replace(partial, out)
    return paths


def load_slews(path: Path) -> PinSlews:
    """Slews of an out.slews.json file."""
    try:
        data = json.loads(Path(path).read_text())
        return {name: InstanceSlews(entry["cell"],
                                    {p: Slew(float(s["rise"]), float(s["fall"])) for p, s in entry["pins"].items()},
                                    {p: s["source"] for p, s in entry["pins"].items()})
                for name, entry in data["instances"].items()}
    except (ValueError, KeyError, TypeError) as exc:
        raise SdfWriteError(f"{path}: not a slews file of odcw sdf: {exc!r}") from exc
