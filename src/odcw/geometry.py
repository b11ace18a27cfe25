"""Junction geometry and wiring."""
from __future__ import annotations

import argparse
import datetime
import re
import shlex
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import config, kit, measure, spice
from .deck import TRAN_STEP, template
from .errors import OdcwError

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.extracted.spice"

# Derived by `python3 -m odcw.geometry derive tests/fixtures/sky130_fd_sc_hd__dfrtp_1.extracted.spice`
# (Magic's C-only extraction of the kit's sky130_fd_sc_hd__dfrtp_1). Lengths are in um beyond the
# gate, edges count W in the perimeter (pd = edges * W + 2L), wiring is in fF.
END_LENGTH = 0.26
END_EDGES = 2
CONTACTED_LENGTH = 0.1833
CONTACTED_EDGES = 1
SHARED_LENGTH = 0.1525
SHARED_EDGES = 1
WIRE_PER_GATE_FF = 0.475
WIRE_PER_DIFFUSION_FF = 0.085
WIRE_SHARED_FF = 0.011

LENGTH_DIGITS = 4
WIRE_DIGITS = 3
PERIMETER_TOLERANCE = 0.005     # um, Magic's grid

# Wiring capacitors go to the cell's own ground port, never to node 0, so that their charge stays
# in the supply currents that energy and leakage benches read.
GROUND = "VGND"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR", "0")

# check on the kit cell
KIT_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
KIT_CELL = "sky130_fd_sc_hd__dfrtp_1"
CHECK_SLEWS = (0.01, 0.1225, 1.5)        # ns, 20-80%
CHECK_LOADS = (0.0005, 0.00922, 0.17)    # pF
CHECK_PROCESS = "tt"
CHECK_VDD = 1.8
CHECK_TEMP = 25.0
REPORT = ROOT / "reports" / "geometry-check.md"
WORK = ROOT / "build" / "geometry"

# check stimulus: RESET_B release, a CLK pulse that stores !dnew, D's move to dnew, 10 ps edges (s)
RESET_RELEASE, PRE_RISE, PRE_FALL, D_CHANGE = 0.2e-9, 0.5e-9, 1.5e-9, 2.0e-9
FAST_RAMP = measure.ramp(10e-12)
# Q must settle from the pulse before the measured CLK ramp starts, 0.17 pF included
EDGE_START = 6.0e-9
WATCH_FROM = 5.5e-9
SETTLE = 6.0e-9

_MOS_RE = re.compile(r"^sky130_fd_pr__(?:special_)?(?P<type>[np])fet_\w+$", re.IGNORECASE)
_NUMBER_RE = re.compile(r"^(?P<mantissa>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|mil|[tgkmunpfa])?$",
                        re.IGNORECASE)
_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
_GEOMETRY_KEYS = ("ad", "as", "pd", "ps")
_TWO_TERMINAL = "CRLD"


class GeometryError(OdcwError):
    """A netlist that cannot be read, or a device that already carries junction geometry."""


def number(text: str) -> float | None:
    """A SPICE number with its scale suffix (420000u is 0.42), or None."""
    m = _NUMBER_RE.match(text)
    if m is None:
        return None
    return float(m.group("mantissa")) * _SUFFIXES.get((m.group("suffix") or "").lower(), 1.0)


# netlist reading

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict[str, str]
    width: float
    length: float
    line: int          # first line of the statement
    last: int          # its last line (the one ad, as, pd, ps are appended to)

    @property
    def type(self) -> str:
        return _MOS_RE.match(self.model).group("type").lower()


@dataclass
class Subckt:
    name: str
    ports: list[str]
    line: int
    end: int = 0
    devices: list[Device] = field(default_factory=list)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)
    other_nets: set[str] = field(default_factory=set)     # nets that R, L, D or another subcircuit reach

    def terminals(self) -> dict[str, dict[str, list]]:
        """Net -> its diffusion terminals [(device, side)] and gates [device]."""
        nets: dict[str, dict[str, list]] = {}
        for device in self.devices:
            for side, net in (("d", device.drain), ("s", device.source)):
                nets.setdefault(net, {"diffusion": [], "gate": []})["diffusion"].append((device, side))
            nets.setdefault(device.gate, {"diffusion": [], "gate": []})["gate"].append(device)
        return nets

    def internal_nets(self) -> list[str]:
        ports = set(self.ports) | set(SUPPLIES)
        return [net for net in self.terminals() if net not in ports]


@dataclass
class Netlist:
    path: Path
    lines: list[str]
    subckts: list[Subckt]


def _statements(path: Path, lines: list[str]) -> list[tuple[int, int, list[str]]]:
    """(first line, last line, words) of each statement, continuation lines joined, comments dropped."""
    out: list[tuple[int, int, list[str]]] = []
    for number_, raw in enumerate(lines, 1):
        text = raw.split(";", 1)[0]
        text = re.split(r"\s\$", text, maxsplit=1)[0]
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        # glue `w = 1` into `w=1`
        if stripped.startswith("+"):
            if not out:
                raise GeometryError(f"{path}:{number_}: continuation line with no statement before it")
            first, _, before = out[-1]
            out[-1] = (first, number_, before + re.sub(r"\s*=\s*", "=", stripped[1:]).split())
        else:
            out.append((number_, number_, re.sub(r"\s*=\s*", "=", stripped).split()))
    return out


def _device(path: Path, first: int, last: int, words: list[str], geometry: bool) -> Device | None:
    """The MOSFET of an X statement, or None for another subcircuit."""
    where = f"{path}:{first}"
    positional = [w for w in words if "=" not in w]
    if len(positional) < 2:
        raise GeometryError(f"{where}: X line with too few fields: {' '.join(words)!r}")
    model = positional[-1]
    if _MOS_RE.match(model) is None:
        return None
    if len(positional) != 6:
        raise GeometryError(f"{where}: {positional[0]} needs drain, gate, source, bulk and a model, "
                            f"got {len(positional)} fields: {' '.join(words)!r}")
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise GeometryError(f"{where}: {positional[0]}: garbled parameter {word!r}")
            params[key.lower()] = value
    sizes = {}
    for key in ("w", "l"):
        if key not in params:
            raise GeometryError(f"{where}: {positional[0]} has no {key}=")
        value = number(params[key])
        if value is None or value <= 0:
            raise GeometryError(f"{where}: {positional[0]}: {key}={params[key]} is not a positive number")
        sizes[key] = value
    present = [key for key in _GEOMETRY_KEYS if key in params]
    if geometry:
        missing = [key for key in _GEOMETRY_KEYS if key not in params]
        if missing:
            raise GeometryError(f"{where}: {positional[0]} lacks {', '.join(missing)}")
        for key in _GEOMETRY_KEYS:
            if number(params[key]) is None:
                raise GeometryError(f"{where}: {positional[0]}: {key}={params[key]} is not a number")
    elif present:
        raise GeometryError(f"{where}: {positional[0]} already has {', '.join(present)}; the rule is written "
                            "once, on bare w and l")
    if "nf" in params and number(params["nf"]) != 1:
        raise GeometryError(f"{where}: {positional[0]}: nf={params['nf']}; the rule is for single fingers")
    drain, gate, source, bulk = positional[1:5]
    return Device(positional[0], drain, gate, source, bulk, model, params, sizes["w"], sizes["l"], first, last)


def read(path: Path, geometry: bool = False) -> Netlist:
    """Subcircuits of a netlist. With `geometry`, every MOSFET must carry ad, as, pd and ps (an
    extraction); without it, none may."""
    path = Path(path)
    if not path.is_file():
        raise GeometryError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    subckts: list[Subckt] = []
    current: Subckt | None = None
    for first, last, words in _statements(path, lines):
        where = f"{path}:{first}"
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise GeometryError(f"{where}: .subckt inside .subckt {current.name} (line {current.line})")
            if len(words) < 3:
                raise GeometryError(f"{where}: .subckt with no name or no ports")
            current = Subckt(words[1], [w for w in words[2:] if "=" not in w and w.lower() != "params:"], first)
            names: set[str] = set()
        elif head == ".ends":
            if current is None:
                raise GeometryError(f"{where}: .ends with no .subckt")
            current.end = first
            subckts.append(current)
            current = None
        elif head in (".include", ".inc", ".lib"):
            # Refuse an include, because the devices it brings would get no geometry.
            raise GeometryError(f"{where}: {words[0]} in a cell netlist; the rule sees only this file")
        elif head.startswith("."):
            continue
        elif current is None:
            raise GeometryError(f"{where}: element {words[0]} outside a .subckt")
        elif head in names:
            raise GeometryError(f"{where}: second element named {words[0]} in {current.name}")
        elif head.startswith("x"):
            names.add(head)
            device = _device(path, first, last, words, geometry)
            if device is None:
                current.other_nets.update(w for w in words[1:-1] if "=" not in w)
            else:
                current.devices.append(device)
        elif head[0].upper() in _TWO_TERMINAL:
            names.add(head)
            if len(words) < 4:
                raise GeometryError(f"{where}: {words[0]} needs two nodes and a value")
            if head.startswith("c"):
                value = number(words[3])
                if value is None:
                    raise GeometryError(f"{where}: {words[0]}: {words[3]} is not a number")
                current.capacitors.append((words[1], words[2], value))
            else:
                current.other_nets.update(words[1:3])
        else:
            raise GeometryError(f"{where}: element {words[0]} is not read here (X, C, R, L and D lines are)")
    if current is not None:
        raise GeometryError(f"{path}:{len(lines)}: .subckt {current.name} of line {current.line} has no .ends")
    if not subckts:
        raise GeometryError(f"{path}:{max(len(lines), 1)}: end of file and no .subckt")
    return Netlist(path, lines, subckts)


# rule

def terminal_classes(subckt: Subckt) -> dict[tuple[str, str], str]:
    """(device, side) -> "shared", "end" or "contacted" for every drain ("d") and source ("s").

    A shared terminal sits on an uncontacted diffusion between exactly two devices of one type in
    series, a net with no gate, port or other element. Every other terminal is contacted, and it is
    at the end of its strip when it is the net's only diffusion of its device type.
    """
    nets = subckt.terminals()
    ports = set(subckt.ports) | set(SUPPLIES)
    out = {}
    for net, found in nets.items():
        diffusion = found["diffusion"]
        series = (net not in ports and net not in subckt.other_nets and not found["gate"]
                  and len(diffusion) == 2 and diffusion[0][0] is not diffusion[1][0]
                  and diffusion[0][0].type == diffusion[1][0].type)
        for device, side in diffusion:
            alike = sum(1 for other, _ in diffusion if other.type == device.type)
            out[(device.name, side)] = "shared" if series else "end" if alike == 1 else "contacted"
    return out


RULE = {"end": (END_LENGTH, END_EDGES), "contacted": (CONTACTED_LENGTH, CONTACTED_EDGES),
        "shared": (SHARED_LENGTH, SHARED_EDGES)}


def junction(width: float, terminal_class: str, rule: dict = RULE) -> tuple[float, float]:
    """Area (um2) and perimeter (um) of one drain or source of width `width` (um)."""
    length, edges = rule[terminal_class]
    return width * length, edges * width + 2 * length


def net_classes(subckt: Subckt) -> dict[str, str]:
    """Internal net -> "shared" (series diffusion only) or "routed"."""
    classes = terminal_classes(subckt)
    nets = subckt.terminals()
    out = {}
    for net in subckt.internal_nets():
        diffusion = nets[net]["diffusion"]
        shared = diffusion and all(classes[(device.name, side)] == "shared" for device, side in diffusion)
        out[net] = "shared" if shared else "routed"
    return out


def wiring(subckt: Subckt) -> dict[str, float]:
    """Internal net -> its wiring estimate (fF)."""
    nets = subckt.terminals()
    out = {}
    for net, kind in net_classes(subckt).items():
        if kind == "shared":
            out[net] = WIRE_SHARED_FF
        else:
            out[net] = (len(nets[net]["gate"]) * WIRE_PER_GATE_FF
                        + len(nets[net]["diffusion"]) * WIRE_PER_DIFFUSION_FF)
    return out


# derivation from an extraction

@dataclass
class Derived:
    lengths: dict[str, float]          # class -> median length (um)
    edges: dict[str, int]              # class -> W edges in the perimeter
    wire_per_gate: float               # fF
    wire_per_diffusion: float          # fF
    wire_shared: float                 # fF
    text: str

    def constants(self) -> dict[str, float]:
        return {"END_LENGTH": self.lengths["end"], "END_EDGES": self.edges["end"],
                "CONTACTED_LENGTH": self.lengths["contacted"], "CONTACTED_EDGES": self.edges["contacted"],
                "SHARED_LENGTH": self.lengths["shared"], "SHARED_EDGES": self.edges["shared"],
                "WIRE_PER_GATE_FF": self.wire_per_gate, "WIRE_PER_DIFFUSION_FF": self.wire_per_diffusion,
                "WIRE_SHARED_FF": self.wire_shared}


def derive(path: Path) -> Derived:
    """The junction rule and the wiring estimate of an extracted netlist with one subcircuit."""
    netlist = read(path, geometry=True)
    if len(netlist.subckts) != 1:
        raise GeometryError(f"{path}: {len(netlist.subckts)} subcircuits; derive reads one cell")
    subckt = netlist.subckts[0]
    if not subckt.devices:
        raise GeometryError(f"{path}:{subckt.line}: {subckt.name} has no MOSFET")
    if not subckt.capacitors:
        raise GeometryError(f"{path}:{subckt.line}: {subckt.name} has no capacitor; derive needs a C extraction")
    classes = terminal_classes(subckt)
    total_ff = sum(value for _, _, value in subckt.capacitors) * 1e15
    text = [f"{path}: {subckt.name}, {len(subckt.devices)} MOSFETs, {2 * len(subckt.devices)} drains and sources, "
            f"{len(subckt.capacitors)} capacitors of {total_ff:.2f} fF", "",
            f"Junctions, with L = area / W. A perimeter fits a form when within {PERIMETER_TOLERANCE} um of it.", "",
            "| class | terminals | median L (um) | W + 2L | 2(W + L) | neither | rule | area rule/Magic | "
            "perimeter rule/Magic |", "|---|---|---|---|---|---|---|---|---|"]

    # sort the drains and sources by class
    rows: dict[str, list[tuple[float, float, float]]] = {"end": [], "contacted": [], "shared": []}
    for device in subckt.devices:
        for side in ("d", "s"):
            area = number(device.params[f"a{side}"])
            perimeter = number(device.params[f"p{side}"])
            rows[classes[(device.name, side)]].append((device.width, area, perimeter))

    # take the median L and perimeter form of each class
    lengths, edges = {}, {}
    for kind, found in rows.items():
        if not found:
            raise GeometryError(f"{path}: no {kind} drain or source, so its length cannot be derived")
        lengths[kind] = round(statistics.median(area / width for width, area, _ in found), LENGTH_DIGITS)
        extra = statistics.median((perimeter - width - 2 * area / width) / width for width, area, perimeter in found)
        edges[kind] = 2 if extra > 0.5 else 1
    rule = {kind: (lengths[kind], edges[kind]) for kind in rows}
    for kind, found in rows.items():
        short = sum(abs(p - w - 2 * a / w) <= PERIMETER_TOLERANCE for w, a, p in found)
        full = sum(abs(p - 2 * (w + a / w)) <= PERIMETER_TOLERANCE for w, a, p in found)
        area_rule = sum(junction(w, kind, rule)[0] for w, _, _ in found)
        perimeter_rule = sum(junction(w, kind, rule)[1] for w, _, _ in found)
        form = "2(W + L)" if edges[kind] == 2 else "W + 2L"
        text.append(f"| {kind} | {len(found)} | {lengths[kind]:g} | {short} | {full} | {len(found) - short - full} | "
                    f"pd = {form} | {area_rule:.4f} / {sum(a for _, a, _ in found):.4f} um2 | "
                    f"{perimeter_rule:.3f} / {sum(p for _, _, p in found):.3f} um |")

    # sum the capacitors on each internal net, a coupling capacitor on both of its nets
    nets = subckt.terminals()
    kinds = net_classes(subckt)
    totals = {net: sum(value for a, b, value in subckt.capacitors if net in (a, b) and a != b) * 1e15 for net in kinds}
    routed = [net for net in kinds if kinds[net] == "routed"]
    shared = [net for net in kinds if kinds[net] == "shared"]
    if len(routed) < 2 or not shared:
        raise GeometryError(f"{path}: {len(routed)} routed and {len(shared)} shared internal nets; the fit needs "
                            "two routed nets and a shared one")

    # fit the routed nets on their gates and diffusions, with no constant term
    counts = np.array([[len(nets[net]["gate"]), len(nets[net]["diffusion"])] for net in routed], dtype=float)
    fit, *_ = np.linalg.lstsq(counts, np.array([totals[net] for net in routed]), rcond=None)
    per_gate, per_diffusion = (round(float(value), WIRE_DIGITS) for value in fit)
    wire_shared = round(statistics.median(totals[net] for net in shared), WIRE_DIGITS)
    text += ["", f"Wiring of the {len(kinds)} internal nets (all capacitors on the net, to ground):", "",
             "| net | class | gates | diffusions | extracted (fF) | estimate (fF) |", "|---|---|---|---|---|---|"]
    estimate_total = 0.0
    for net in sorted(kinds):
        gates, diffusions = len(nets[net]["gate"]), len(nets[net]["diffusion"])
        estimate = wire_shared if kinds[net] == "shared" else gates * per_gate + diffusions * per_diffusion
        estimate_total += estimate
        text.append(f"| {net} | {kinds[net]} | {gates} | {diffusions} | {totals[net]:.3f} | {estimate:.3f} |")
    text += ["", f"Internal nets: {sum(totals.values()):.3f} fF extracted, {estimate_total:.3f} fF estimated "
             f"(routed: {per_gate:g} fF a gate + {per_diffusion:g} fF a diffusion; shared: the median, "
             f"{wire_shared:g} fF).", ""]
    derived = Derived(lengths, edges, per_gate, per_diffusion, wire_shared, "")
    text += ["Constants:", ""] + [f"{name} = {value:g}" for name, value in derived.constants().items()]
    derived.text = "\n".join(text) + "\n"
    return derived


# generator

def _number_text(value: float) -> str:
    return f"{value:.6g}"


def apply(path: Path, command: str) -> str:
    """The netlist text with ad, as, pd, ps on every MOSFET and one wiring capacitor an internal net."""
    netlist = read(path)
    lines = list(netlist.lines)
    appended: dict[int, str] = {}
    before_end: dict[int, list[str]] = {}
    for subckt in netlist.subckts:
        if GROUND not in subckt.ports:
            raise GeometryError(f"{path}:{subckt.line}: {subckt.name} has no {GROUND} port for the wiring capacitors")
        classes = terminal_classes(subckt)

        # write each device's junctions on its last line
        for device in subckt.devices:
            area_d, perimeter_d = junction(device.width, classes[(device.name, "d")])
            area_s, perimeter_s = junction(device.width, classes[(device.name, "s")])
            appended[device.last] = (f" ad={_number_text(area_d)} as={_number_text(area_s)} "
                                     f"pd={_number_text(perimeter_d)} ps={_number_text(perimeter_s)}")

        # add the wiring capacitors before .ends
        estimate = wiring(subckt)
        block = [f"* wiring estimate of the {len(estimate)} internal nets, lumped to {GROUND}"]
        block += [f"Cwire_{net} {net} {GROUND} {_number_text(round(value, 4))}f" for net, value in estimate.items()]
        before_end[subckt.end] = block

    # keep a trailing comment after the appended words
    out = []
    for number_, line in enumerate(lines, 1):
        if number_ in before_end:
            out += before_end[number_]
        if number_ in appended:
            m = re.match(r"^(?P<body>.*?)(?P<comment>\s(\$|;).*)?$", line)
            line = m.group("body").rstrip() + appended[number_] + (m.group("comment") or "")
        out.append(line)

    # note the command below the header comments
    header = 0
    while header < len(out) and out[header].lstrip().startswith("*"):
        header += 1
    note = [f"* Junction geometry (ad, as, pd, ps) and wiring capacitors (Cwire_*) applied by `{command}`."]
    return "\n".join(out[:header] + note + out[header:]) + "\n"


# check against the kit's extraction

def kit_subckt(name: str = KIT_CELL) -> str:
    """The kit's plain netlist of one cell, .subckt to .ends, as the library file writes it."""
    path = kit.pdk_root() / KIT_LIBRARY
    if not path.is_file():
        raise GeometryError(f"{path}: kit netlist not found")
    found, block = False, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not found and len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            found = True
        if found:
            block.append(line)
            if words and words[0].lower() == ".ends":
                return f"* {name} as {path} writes it\n" + "\n".join(block) + "\n"
    raise GeometryError(f"{path}: no complete .subckt {name}")


@dataclass(frozen=True)
class CheckPoint:
    slew: float        # ns
    load: float        # pF
    edge: str          # Q "rise" or "fall"


def check_points() -> list[CheckPoint]:
    return [CheckPoint(slew, load, edge) for slew, load in zip(CHECK_SLEWS, CHECK_LOADS) for edge in ("rise", "fall")]


def check_deck(netlist: Path, label: str, points: list[CheckPoint]) -> str:
    """Deck text of the CLK->Q points on one netlist of the kit cell."""
    if not Path(netlist).is_file():
        raise GeometryError(f"{netlist}: file not found")
    ports = config.subckt_ports(Path(netlist).read_text(), KIT_CELL)
    if ports is None:
        raise GeometryError(f"{netlist}: no .subckt {KIT_CELL}")
    nets = {"CLK": "clk", "D": "d", "RESET_B": "reset_b", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr",
            "VPWR": "vpwr", "Q": "q"}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise GeometryError(f"{netlist}: unexpected ports {', '.join(unknown)} of {KIT_CELL}")
    half = CHECK_VDD / 2
    body = []
    for i, point in enumerate(points):
        ramp = measure.ramp(point.slew * 1e-9)
        t_in = EDGE_START + ramp / 2
        stop = t_in + ramp / 2 + SETTLE
        level = 1 if point.edge == "rise" else 0
        body += [f"* point {i}: CLK slew {point.slew:g} ns, load {point.load:g} pF, Q {point.edge}",
                 f'echo "ODCW {i} BEGIN"',
                 f"alterparam clk_r = {ramp:.9e}", f"alterparam clk_t = {t_in:.9e}",
                 f"alterparam cload = {point.load * 1e-12:.9e}", f"alterparam dnew = {level}",
                 "reset", f"tran {TRAN_STEP} {stop + 0.05e-9:.6e}",
                 f"meas tran tclk when v(clk)={half:g} rise=1 td={WATCH_FROM:.6e}",
                 f"meas tran tq when v(q)={half:g} {point.edge}=1 td={WATCH_FROM:.6e}",
                 f"meas tran qstart find v(q) at={EDGE_START:.6e}",
                 f"meas tran qend find v(q) at={stop:.6e}"]
        body += [f'echo "ODCW {i} {name} $&{name}"' for name in ("tclk", "tq", "qstart", "qend")]
    times = {}
    for name, t in (("reset", RESET_RELEASE), ("pre_rise", PRE_RISE), ("pre_fall", PRE_FALL), ("d", D_CHANGE)):
        times[f"{name}_start"] = f"{t - FAST_RAMP / 2:.6e}"
        times[f"{name}_end"] = f"{t + FAST_RAMP / 2:.6e}"
    return template("geometry").format(
        cell=KIT_CELL, label=label, process=CHECK_PROCESS, vdd=f"{CHECK_VDD:g}", temp=f"{CHECK_TEMP:g}",
        models=kit.model_header(CHECK_PROCESS, whole=True).rstrip("\n"), netlist=Path(netlist).resolve(),
        ports=" ".join(nets[port] for port in ports), points="\n".join(body), **times)


def check_delays(netlist: Path, label: str, points: list[CheckPoint], work: Path) -> list[float]:
    """CLK->Q delay (ps) of each point; a point whose Q does not switch raises GeometryError."""
    deck = check_deck(netlist, label, points)
    print(f"odcw geometry: check: {label}: {len(points)} points in {work}", flush=True)
    try:
        result = spice.run(deck, work, expect=["tclk", "tq", "qstart", "qend"])
    except spice.SpiceError as exc:
        raise GeometryError(str(exc)) from exc
    delays = []
    for i, point in enumerate(points):
        values = result.get(i)
        if values is None:
            raise GeometryError(f"{work / 'ngspice.out'}: no result of point {i}")
        level = 1 if point.edge == "rise" else 0
        start_ok = values["qstart"] < 0.1 * CHECK_VDD if level else values["qstart"] > 0.9 * CHECK_VDD
        end_ok = values["qend"] > 0.9 * CHECK_VDD if level else values["qend"] < 0.1 * CHECK_VDD
        if not (start_ok and end_ok):
            raise GeometryError(f"{work / 'ngspice.out'}: point {i} ({label}, Q {point.edge}): Q goes from "
                                f"{values['qstart']:.3g} V to {values['qend']:.3g} V")
        delays.append((values["tq"] - values["tclk"]) * 1e12)
    return delays


def run_check(extracted: Path, work: Path, points: list[CheckPoint] | None = None,
              command: str = "python3 -m odcw.geometry check") -> dict[str, list[float]]:
    """CLK->Q delays (ps) of the kit cell in its plain netlist, with the rule, and extracted."""
    points = points or check_points()
    if not Path(extracted).is_file():
        raise GeometryError(f"{extracted}: extracted netlist not found")

    # cut the kit's netlist and apply the rule to it
    work.mkdir(parents=True, exist_ok=True)
    plain = work / "plain.spice"
    plain.write_text(kit_subckt())
    ruled = work / "rule.spice"
    ruled.write_text(apply(plain, command))

    # run the three netlists
    return {label: check_delays(path, label, points, work / label)
            for label, path in (("plain", plain), ("rule", ruled), ("extracted", Path(extracted)))}


def check_table(points: list[CheckPoint], delays: dict[str, list[float]]) -> tuple[list[str], dict[str, float]]:
    """Markdown rows of the check and the median |error| (%) of plain and rule against extracted."""
    rows = ["| CLK slew (ns) | load (pF) | Q | plain (ps) | plain + rule (ps) | extracted (ps) | "
            "plain error (%) | plain + rule error (%) |", "|---|---|---|---|---|---|---|---|"]
    errors: dict[str, list[float]] = {"plain": [], "rule": []}
    for i, point in enumerate(points):
        reference = delays["extracted"][i]
        for label in errors:
            errors[label].append((delays[label][i] - reference) / reference * 100)
        rows.append(f"| {point.slew:g} | {point.load:g} | {point.edge} | {delays['plain'][i]:.1f} | "
                    f"{delays['rule'][i]:.1f} | {reference:.1f} | {errors['plain'][-1]:+.1f} | "
                    f"{errors['rule'][-1]:+.1f} |")
    medians = {label: statistics.median(abs(e) for e in values) for label, values in errors.items()}
    return rows, medians


def render_check(points: list[CheckPoint], delays: dict[str, list[float]], command: str, extracted: Path) -> str:
    rows, medians = check_table(points, delays)
    version = re.search(r"ngspice-\S+", spice.version())
    grid = ", ".join(f"{slew:g} ns and {load:g} pF" for slew, load in zip(CHECK_SLEWS, CHECK_LOADS))
    text = ["# Junction rule and wiring estimate against the extraction", "",
            f"Made by `{command}` on {datetime.date.today().isoformat()} with "
            f"{version.group(0) if version else spice.version()}.", "",
            f"The kit's {KIT_CELL} is run in three netlists. The first is the kit's plain SPICE with bare w",
            "and l. The second is the same netlist after `python3 -m odcw.geometry apply`, and the third is",
            f"Magic's C-only extraction ({_shown(extracted)}).", "",
            "CLK rises with a straight ramp of slew/0.6 while RESET_B is high and D holds the new level. The",
            f"points are three of the 7 x 7 grid ({grid}). The delay is taken",
            f"from 50% of CLK to 50% of Q at {CHECK_PROCESS}, {CHECK_VDD:g} V and {CHECK_TEMP:g} C. "
            f"The whole {CHECK_PROCESS} section of the kit's model",
            "library is loaded, because the kit cell contains sky130_fd_pr__special_nfet_01v8, which the",
            "characteriser's FET subset leaves out. An error is (netlist - extracted) / extracted.", "",
            "The rule was derived from this same extraction, so the table shows how well a rule of medians",
            "reproduces its own source, not how well it predicts another cell. It is a figure, not a gate.", ""]
    text += rows
    text += ["", f"Median |error|: plain {medians['plain']:.1f}%, plain + rule {medians['rule']:.1f}%."]
    return "\n".join(text) + "\n"


def _shown(path: Path) -> str:
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


# command line

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m odcw.geometry",
                                     description="junction geometry and wiring estimate of own netlists")
    commands = parser.add_subparsers(dest="command", required=True)
    derive_parser = commands.add_parser("derive", help="print the rule and wiring fit of an extracted netlist")
    derive_parser.add_argument("file")
    apply_parser = commands.add_parser("apply", help="write ad, as, pd, ps and wiring capacitors")
    apply_parser.add_argument("netlist")
    apply_parser.add_argument("--out", help="file to write (default: standard output)")
    check_parser = commands.add_parser("check", help="CLK->Q of the kit cell: plain, plain + rule, extracted")
    check_parser.add_argument("--extracted", default=str(FIXTURE), help="extracted netlist of the kit cell")
    check_parser.add_argument("--report", default=str(REPORT), help="markdown report to write")
    check_parser.add_argument("--work", default=str(WORK), help="run folder")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = "python3 -m odcw.geometry " + " ".join(shlex.quote(word) for word in words)

    try:
        if args.command == "derive":
            print(derive(Path(args.file)).text, end="")
        elif args.command == "apply":
            text = apply(Path(args.netlist), command)
            if args.out:
                Path(args.out).write_text(text)
                print(f"odcw geometry: wrote {args.out}", file=sys.stderr)
            else:
                print(text, end="")
        else:
            points = check_points()
            delays = run_check(Path(args.extracted), Path(args.work).resolve(), points, command)
            text = render_check(points, delays, command, Path(args.extracted))
            Path(args.report).parent.mkdir(parents=True, exist_ok=True)
            Path(args.report).write_text(text)
            rows, medians = check_table(points, delays)
            print("\n".join(rows))
            print(f"odcw geometry: check: median |error| plain {medians['plain']:.1f}%, "
                  f"plain + rule {medians['rule']:.1f}%; wrote {args.report}")
    except (OdcwError, kit.KitError, OSError) as exc:
        print(f"odcw geometry: error: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
