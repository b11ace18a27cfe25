"""Timed-path gate of path_top."""
from __future__ import annotations

import argparse
import datetime
import math
import re
import shlex
import shutil
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .config import Corner, corner as load_corner, subckt_ports
from .deck import TRAN_STEP
from . import sta as sta_tools
from .errors import OdcwError
from .measure import ramp
from .spice import SpiceError, parse_output, run_cached, version as spice_version

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "timed_path.tcl"
CASES = ROOT / "tests" / "cases"
VERILOG = CASES / "path_top.v"
SDC = CASES / "path_top.sdc"
CELL_DIR = ROOT / "cells"
CORNERS = ROOT / "corners.yaml"
TOP = "path_top"
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
CONSTANTS = {"1'b1": "vpwr", "1'b0": "vgnd"}
LIMIT = 0.10
NS = 1e-9
SLOT = 5e-9          # time from one event to the next, so every node settles in between
FIRST_EVENT = 2e-9
EDGES = ("rise", "fall")
PATHS = ("CLK", "STROBE", "SET_B", "RESET_B", "D", "input")


@dataclass(frozen=True)
class Cell:
    pins: tuple[str, ...]          # every pin but the supplies
    outputs: tuple[str, ...]
    arcs: tuple[tuple[str, str, tuple[str, ...]], ...]     # delay arcs to Q: related pin, timing_type, tables

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(pin for pin in self.pins if pin not in self.outputs)


# list the pins and delay arcs of each cell that path_top may hold
CELLS = {
    "odcw_dfsr_1": Cell(("CLK", "D", "RESET_B", "SET_B", "Q", "Q_N"), ("Q", "Q_N"),
                        (("CLK", "rising_edge", ("cell_rise", "cell_fall")), ("SET_B", "preset", ("cell_rise",)),
                         ("RESET_B", "clear", ("cell_fall",)))),
    "odcw_plat_1": Cell(("CLK", "D", "Q"), ("Q",), (("CLK", "rising_edge", ("cell_rise", "cell_fall")),)),
    "odcw_strbcap_1": Cell(("STROBE", "D", "RDEN", "PGMEN", "Q", "Q_N"), ("Q", "Q_N"),
                           (("STROBE", "rising_edge", ("cell_rise", "cell_fall")),
                            ("D", "combinational", ("cell_rise", "cell_fall")))),
}

# Each event is a port, its edge and the arrivals it launches as (pin, edge, path), and optionally the
# number of slots it holds before the next event. Three clock cycles with d low flush the flops, then
# d toggles through the chain.
# Pulse sb and rb once with CLK low and once with CLK high, because the library's preset and clear
# tables hold the slower CLK level and OpenSTA's arrival is compared with the slower of the two.
# Clock pl1 on its own port clkp, 10 ns after the clk edge that moves q, because pl1's hold exceeds
# ff3's CLK->Q at some corners and on a shared edge pl1 would then take the new q in the same cycle.
SEQUENCE = (
    ("clk", "rise", ()), ("clk", "fall", ()),
    ("clk", "rise", ()), ("clk", "fall", ()),
    ("clk", "rise", ()), ("clk", "fall", ()),
    ("d", "rise", (("ff1/D", "rise", "input"),)),
    ("clk", "rise", (("ff1/Q", "rise", "CLK"), ("ff2/D", "rise", "CLK"))),
    ("clk", "fall", ()),
    ("clk", "rise", (("ff2/Q", "rise", "CLK"), ("ff3/D", "rise", "CLK"))),
    ("clk", "fall", ()),
    ("d", "fall", (("ff1/D", "fall", "input"),)),
    ("clk", "rise", (("ff1/Q", "fall", "CLK"), ("ff2/D", "fall", "CLK"), ("ff3/Q", "rise", "CLK"),
                     ("pl1/D", "rise", "CLK"))),
    ("clk", "fall", ()),
    ("clk", "rise", (("ff2/Q", "fall", "CLK"), ("ff3/D", "fall", "CLK"))),
    ("clk", "fall", ()),
    ("clk", "rise", (("ff3/Q", "fall", "CLK"), ("pl1/D", "fall", "CLK"))),
    ("clk", "fall", ()),
    ("sb", "fall", (("ff2/Q", "rise", "SET_B"), ("ff3/D", "rise", "SET_B"))),
    ("sb", "rise", ()),
    ("clk", "rise", ()),
    ("sb", "fall", (("ff2/Q", "rise", "SET_B"), ("ff3/D", "rise", "SET_B"))),
    ("sb", "rise", ()),
    ("clk", "fall", ()),
    ("rb", "fall", (("ff3/Q", "fall", "RESET_B"), ("pl1/D", "fall", "RESET_B"))),
    ("rb", "rise", ()),
    ("clk", "rise", ()),
    ("rb", "fall", (("ff3/Q", "fall", "RESET_B"), ("pl1/D", "fall", "RESET_B"))),
    ("rb", "rise", ()),
    ("clk", "fall", ()),

    # load pl1 with the low q, set ff2 to raise q, take it in pl1, then lower q and take that
    ("clkp", "rise", ()), ("clkp", "fall", ()),
    ("sb", "fall", ()), ("sb", "rise", ()),
    ("clk", "rise", ()), ("clk", "fall", ()),
    ("clkp", "rise", (("pl1/Q", "rise", "CLK"),)), ("clkp", "fall", ()),
    ("clk", "rise", ()), ("clk", "fall", ()),
    ("clkp", "rise", (("pl1/Q", "fall", "CLK"),)), ("clkp", "fall", ()),

    # Write sr and sp with ds low, because their first state is unknown, then take a high and a low
    # ds through both into tr and tp. Hold each strobe pulse for 4 slots (20 ns), because at
    # hot_low_supply a program write needs 7.9 ns of STROBE high and tp/Q follows up to 8.8 ns late.
    ("strobe", "rise", (), 4), ("strobe", "fall", ()),
    ("ds", "rise", (("sr/D", "rise", "input"), ("sp/D", "rise", "input"))),
    ("strobe", "rise", (("sr/Q", "rise", "STROBE"), ("tr/D", "rise", "STROBE"), ("tr/Q", "rise", "D"),
                        ("sp/Q", "rise", "STROBE"), ("tp/D", "rise", "STROBE"), ("tp/Q", "rise", "D")), 4),
    ("strobe", "fall", ()),
    ("ds", "fall", (("sr/D", "fall", "input"), ("sp/D", "fall", "input"))),
    ("strobe", "rise", (("sr/Q", "fall", "STROBE"), ("tr/D", "fall", "STROBE"), ("tr/Q", "fall", "D"),
                        ("sp/Q", "fall", "STROBE"), ("tp/D", "fall", "STROBE"), ("tp/Q", "fall", "D")), 4),
    ("strobe", "fall", ()),
)

PREFIX = "timed_path: "
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?"
STA_LINES = {
    "library": re.compile(r"^library (\S.*)$"),
    "verilog": re.compile(r"^verilog (\S.*)$"),
    "sdc": re.compile(r"^sdc (\S.*)$"),
    "clock": re.compile(rf"^clock (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) (ideal|propagated)$"),
    "input": re.compile(rf"^input (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})$"),
    "load": re.compile(rf"^load (\S+) ({NUMBER}) ({NUMBER})$"),
    "arrival": re.compile(rf"^arrival (\S+/(?:D|Q)) (rise|fall) ({'|'.join(PATHS)}) (\S+) ({NUMBER})$"),
    "none": re.compile(r"^none (\S+/(?:D|Q)) (rise|fall)$"),
    "end": re.compile(r"^end$"),
}

Key = tuple[str, str, str]     # pin, edge, path


class TimedPathError(OdcwError):
    """A failed run, or OpenSTA or ngspice output that cannot be read."""


# OpenSTA side

@dataclass(frozen=True)
class Clock:
    name: str
    period: float          # ns, as are all times below
    rise: float
    fall: float
    slew_rise: float
    slew_fall: float
    ideal: bool


@dataclass(frozen=True)
class Input:
    slew_rise: float
    slew_fall: float
    delay_rise: float
    delay_fall: float

    def slew(self, edge: str) -> float:
        return self.slew_rise if edge == "rise" else self.slew_fall

    def delay(self, edge: str) -> float:
        return self.delay_rise if edge == "rise" else self.delay_fall


@dataclass(frozen=True)
class Arrival:
    pin: str
    edge: str
    path: str
    start: str
    ns: float


@dataclass
class StaReport:
    """What sta/timed_path.tcl printed: the bench as OpenSTA holds it, and the arrivals."""
    library: str = ""
    verilog: str = ""
    sdc: str = ""
    clocks: dict[str, Clock] = field(default_factory=dict)
    inputs: dict[str, Input] = field(default_factory=dict)
    loads: dict[str, float] = field(default_factory=dict)       # pin and wire load (pF)
    arrivals: dict[Key, Arrival] = field(default_factory=dict)
    none: set[tuple[str, str]] = field(default_factory=set)

    def values(self) -> dict[Key, float]:
        return {key: arrival.ns for key, arrival in self.arrivals.items()}


def parse_sta(text: str, source: str) -> StaReport:
    """Read the output of sta/timed_path.tcl; an Error or Warning line or an unread line is an error."""
    report = StaReport()
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if line.startswith(("Error", "Warning")):
            raise TimedPathError(f"{where}: OpenSTA reported: {line}")
        if not line.startswith(PREFIX):
            continue
        body = line[len(PREFIX):]
        if ended:
            raise TimedPathError(f"{where}: line after 'end': {line!r}")
        kind, match = next(((kind, rx.match(body)) for kind, rx in STA_LINES.items() if rx.match(body)), (None, None))
        if match is None:
            raise TimedPathError(f"{where}: garbled timed_path line: {line!r}")
        values = match.groups()

        # read the headers and the bench
        if kind in ("library", "verilog", "sdc"):
            if getattr(report, kind):
                raise TimedPathError(f"{where}: {kind} given twice")
            setattr(report, kind, values[0])
        elif kind == "clock":
            if values[0] in report.clocks:
                raise TimedPathError(f"{where}: clock {values[0]} given twice")
            numbers = [_finite(value, where) for value in values[1:6]]
            report.clocks[values[0]] = Clock(values[0], *numbers, ideal=values[6] == "ideal")
        elif kind == "input":
            if values[0] in report.inputs:
                raise TimedPathError(f"{where}: input {values[0]} given twice")
            report.inputs[values[0]] = Input(*(_finite(value, where) for value in values[1:]))
        elif kind == "load":
            if values[0] in report.loads:
                raise TimedPathError(f"{where}: load of {values[0]} given twice")
            report.loads[values[0]] = _finite(values[1], where) + _finite(values[2], where)

        # read the arrivals
        elif kind == "arrival":
            pin, edge, path, start, value = values
            key = (pin, edge, path)
            if key in report.arrivals:
                raise TimedPathError(f"{where}: a second {path} arrival of {pin} {edge}")
            if (pin, edge) in report.none:
                raise TimedPathError(f"{where}: {pin} {edge} has an arrival and a 'none' line")
            report.arrivals[key] = Arrival(pin, edge, path, start, _finite(value, where))
        elif kind == "none":
            pin, edge = values
            if (pin, edge) in report.none or any(key[:2] == (pin, edge) for key in report.arrivals):
                raise TimedPathError(f"{where}: {pin} {edge} has a second line")
            report.none.add((pin, edge))
        else:
            ended = True

    # check that every section came
    if not ended:
        raise TimedPathError(f"{source}: no 'timed_path: end' line (OpenSTA stopped early?)")
    for kind in ("library", "verilog", "sdc"):
        if not getattr(report, kind):
            raise TimedPathError(f"{source}: no 'timed_path: {kind}' line")
    if not report.clocks:
        raise TimedPathError(f"{source}: no 'timed_path: clock' line")
    for clock in report.clocks.values():
        if not clock.ideal or clock.rise != 0.0:
            raise TimedPathError(f"{source}: clock {clock.name} must be ideal and rise at 0 ns "
                                 f"({'ideal' if clock.ideal else 'propagated'}, rises at {clock.rise:g} ns)")
    if not report.inputs:
        raise TimedPathError(f"{source}: no 'timed_path: input' line")
    return report


def _finite(text: str, where: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise TimedPathError(f"{where}: {text} is not a finite number")
    return value


def sta_version(sta: str) -> str:
    return sta_tools.version(sta, TimedPathError)


def run_sta(lib: Path, folder: Path, sta: str = "sta", verilog: Path = VERILOG, sdc: Path = SDC) -> StaReport:
    """One OpenSTA run of sta/timed_path.tcl in `folder`, parsed."""
    if shutil.which(sta) is None:
        raise TimedPathError(f"OpenSTA `{sta}` is not on PATH")
    for path in (lib, verilog, sdc, SCRIPT):
        if not Path(path).is_file():
            raise TimedPathError(f"{path}: file not found")
    settings = {"timed_path_lib": Path(lib).resolve(), "timed_path_verilog": Path(verilog).resolve(),
                "timed_path_sdc": Path(sdc).resolve()}
    text = sta_tools.run(SCRIPT.name, settings, folder, sta, TimedPathError)
    return parse_sta(text, str(folder / "sta.out"))


# netlist

@dataclass(frozen=True)
class Netlist:
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    instances: dict[str, dict[str, str]]      # instance -> cell pin -> net, or vpwr/vgnd for a constant
    cells: dict[str, str]                     # instance -> cell

    def net(self, pin: str) -> str:
        instance, port = pin.split("/")
        if instance not in self.instances or port not in self.instances[instance]:
            raise TimedPathError(f"no pin {pin} in {TOP}")
        return self.instances[instance][port]

    def driver(self, net: str) -> str:
        """The instance output pin or input port that drives a net."""
        if net in self.inputs:
            return net
        found = [f"{name}/{port}" for name, pins in self.instances.items()
                 for port in CELLS[self.cells[name]].outputs if pins[port] == net]
        if len(found) != 1:
            raise TimedPathError(f"net {net} of {TOP} has {len(found)} drivers")
        return found[0]

    def flop_pins(self) -> list[tuple[str, str]]:
        """Every (pin, edge) whose arrival the gate compares: D and Q of each instance, rise and fall."""
        return [(f"{name}/{port}", edge) for name in sorted(self.instances) for port in ("D", "Q") for edge in EDGES]

    def census(self) -> str:
        """The instances counted by cell, as in `3 odcw_dfsr_1, 1 odcw_plat_1`."""
        counts = Counter(self.cells.values())
        return ", ".join(f"{counts[cell]} {cell}" for cell in sorted(counts))


_NAME = r"[A-Za-z_][A-Za-z0-9_]*"
_CONNECTION = re.compile(rf"^\.({_NAME})\s*\(\s*({_NAME}|1'b[01])\s*\)$")


def read_netlist(path: Path) -> Netlist:
    """The ports and cell instances of path_top; anything else in the file is an error."""
    text = Path(path).read_text()
    text = re.sub(r"//[^\n]*", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    match = re.fullmatch(rf"\s*module\s+{TOP}\s*\(([^)]*)\)\s*;(.*)\bendmodule\s*", text, re.S)
    if match is None:
        raise TimedPathError(f"{path}: expected exactly one module {TOP}")
    ports = [word.strip() for word in match.group(1).split(",")]
    inputs, outputs, wires, instances, cells = [], [], set(), {}, {}
    for statement in (part.strip() for part in match.group(2).split(";")):
        if not statement:
            continue
        words = statement.split(None, 1)

        # read the declarations
        if words[0] in ("input", "output", "wire"):
            names = [name.strip() for name in words[1].split(",")] if len(words) == 2 else []
            if not names or not all(re.fullmatch(_NAME, name) for name in names):
                raise TimedPathError(f"{path}: garbled declaration `{statement}`")
            {"input": inputs, "output": outputs}.get(words[0], []).extend(names)
            wires.update(names)
            continue

        # read an instance with named connections
        found = re.fullmatch(rf"({_NAME})\s+({_NAME})\s*\((.*)\)", statement, re.S)
        if found is None or found.group(1) not in CELLS:
            raise TimedPathError(f"{path}: statement `{statement}` is not a declaration or an instance of "
                                 f"{' or '.join(CELLS)}")
        cell, name = found.groups()[:2]
        pins = {}
        for item in found.group(3).split(","):
            connection = _CONNECTION.match(item.strip())
            if connection is None:
                raise TimedPathError(f"{path}: {name}: garbled connection `{item.strip()}`")
            pin, net = connection.groups()
            if pin in pins:
                raise TimedPathError(f"{path}: {name}: pin {pin} connected twice")
            if net not in CONSTANTS and net not in wires:
                raise TimedPathError(f"{path}: {name}: net {net} is not declared")
            pins[pin] = CONSTANTS.get(net, net)
        if sorted(pins) != sorted(CELLS[cell].pins):
            raise TimedPathError(f"{path}: {name} connects {' '.join(sorted(pins))}, every pin of {cell} expected "
                                 f"({' '.join(sorted(CELLS[cell].pins))})")
        if name in instances:
            raise TimedPathError(f"{path}: instance {name} appears twice")
        instances[name] = pins
        cells[name] = cell

    # check the ports and the net names ngspice will see
    if sorted(ports) != sorted(inputs + outputs):
        raise TimedPathError(f"{path}: port list {ports} does not match the inputs and outputs declared")
    if not instances:
        raise TimedPathError(f"{path}: no cell instance")
    nets = wires | set(SUPPLIES.values())
    if len({net.lower() for net in nets}) != len(nets) or wires & set(SUPPLIES.values()):
        raise TimedPathError(f"{path}: net names clash once lowered for ngspice or with the rails vpwr and vgnd")
    return Netlist(tuple(inputs), tuple(outputs), instances, cells)


# ngspice side

@dataclass(frozen=True)
class Event:
    port: str
    edge: str
    t: float           # 50% time (s)
    ramp: float        # 0-100% (s)

    @property
    def label(self) -> str:
        return f"{self.port} {self.edge} at {self.t / NS:g} ns"


@dataclass(frozen=True)
class Probe:
    pin: str
    edge: str
    path: str
    event: int         # index of the launching event
    node: str
    state: str = ""    # CLK level during a SET_B or RESET_B pulse

    @property
    def key(self) -> Key:
        return (self.pin, self.edge, self.path)

    @property
    def name(self) -> str:
        return f"{self.pin.replace('/', '_')}_{self.edge}_{self.path}_{self.event}".lower()


@dataclass(frozen=True)
class Plan:
    events: tuple[Event, ...]
    probes: tuple[Probe, ...]
    stop: float
    delays: dict[int, float]      # event index -> input delay that OpenSTA counts before it (s)

    def window(self, probe: Probe) -> tuple[float, float]:
        """From the start of the launching ramp to the start of the next event's ramp (s)."""
        event = self.events[probe.event]
        following = self.events[probe.event + 1] if probe.event + 1 < len(self.events) else None
        end = following.t - following.ramp / 2 if following else self.stop
        return event.t - event.ramp / 2, end


def _launch_pin(netlist: Netlist, pin: str, path: str) -> str:
    """The instance input or port that a path to `pin` starts its last stage from."""
    instance, port = pin.split("/")
    if port == "D":
        driver = netlist.driver(netlist.net(pin))
        if path == "input":
            if driver not in netlist.inputs:
                raise TimedPathError(f"{pin} is driven by {driver}, not by an input port")
            return driver
        instance = driver.split("/")[0]
    elif path == "input":
        raise TimedPathError(f"{pin} cannot be reached from an input port without a cell")
    return f"{instance}/{path}"


def _reaches(netlist: Netlist, port: str, net: str) -> bool:
    """Whether input port `port` reaches `net` through the delay arcs of the cells that drive it."""
    pending, seen = [net], set()
    while pending:
        net = pending.pop()
        if net == port:
            return True
        if net in seen or net in netlist.inputs or net in SUPPLIES.values():
            continue
        seen.add(net)
        instance = netlist.driver(net).split("/")[0]
        pins = netlist.instances[instance]
        pending += [pins[related] for related, _, _ in CELLS[netlist.cells[instance]].arcs]
    return False


def plan(netlist: Netlist, report: StaReport, sequence: tuple = SEQUENCE) -> Plan:
    """Times of every event of the stimulus and the probe of every arrival it launches."""
    events, probes, delays = [], [], {}
    t = FIRST_EVENT
    last: dict[str, str] = {}

    # start each port at the level before its first edge, as its PWL source does
    levels: dict[str, str] = {}
    for port, edge, *_ in sequence:
        levels.setdefault(port, "low" if edge == "rise" else "high")

    for index, (port, edge, launched, *hold) in enumerate(sequence):
        slots = hold[0] if hold else 1
        if len(hold) > 1 or not isinstance(slots, int) or slots < 1:
            raise TimedPathError(f"event {index} of the stimulus: {port} {edge} holds "
                                 f"{', '.join(str(value) for value in hold)} slots, one whole number from 1 up "
                                 f"expected")
        if last.get(port) == edge:
            raise TimedPathError(f"event {index} of the stimulus: port {port} has two {edge} edges in a row")
        last[port] = edge
        levels[port] = "high" if edge == "rise" else "low"
        if port in report.clocks:
            clock = report.clocks[port]
            slew = clock.slew_rise if edge == "rise" else clock.slew_fall
        elif port in report.inputs:
            slew = report.inputs[port].slew(edge)
            delays[index] = report.inputs[port].delay(edge) * NS
        else:
            raise TimedPathError(f"OpenSTA reported no slew of port {port}")
        if not 0 < ramp(slew * NS) <= SLOT / 2:
            raise TimedPathError(f"port {port} has a {edge} slew of {slew:g} ns, outside the 0 to "
                                 f"{SLOT / 2 * 0.6 / NS:g} ns that the stimulus allows")
        events.append(Event(port, edge, t, ramp(slew * NS)))

        # check that each probe starts at this event's port, or at a net that the port reaches
        for pin, pin_edge, path in launched:
            launch = _launch_pin(netlist, pin, path)
            source = launch if launch in netlist.inputs else netlist.net(launch)
            if source != port and (source in netlist.inputs or source in SUPPLIES.values()):
                raise TimedPathError(f"{pin} {pin_edge} through {path} starts at {launch} on net {source}, "
                                     f"not at port {port}")
            if source != port and not _reaches(netlist, port, source):
                raise TimedPathError(f"{pin} {pin_edge} through {path} starts at {launch} on net {source}, "
                                     f"driven by {netlist.driver(source)}, which port {port} does not reach "
                                     f"through any delay arc")
            state = ""
            if path in ("SET_B", "RESET_B"):
                clock_net = netlist.net(f"{launch.split('/')[0]}/CLK")
                if clock_net not in levels:
                    raise TimedPathError(f"{launch} of {pin} {pin_edge} is on a flop whose CLK ({clock_net}) "
                                         f"has no event in the stimulus")
                state = f"CLK {levels[clock_net]}"
            probes.append(Probe(pin, pin_edge, path, index, netlist.net(pin).lower(), state))
        t += SLOT * slots
    return Plan(tuple(events), tuple(probes), t, delays)


def _source(port: str, events: list[Event]) -> str:
    parts = ["0", "0" if events[0].edge == "rise" else "'vdd'"]
    for event in events:
        before, after = ("0", "'vdd'") if event.edge == "rise" else ("'vdd'", "0")
        parts += [f"{event.t - event.ramp / 2:.9e}", before, f"{event.t + event.ramp / 2:.9e}", after]
    return f"V{port} {port.lower()} 0 PWL(" + " ".join(parts) + ")"


def deck_text(netlist: Netlist, report: StaReport, timeline: Plan, corner: Corner, models: str,
              cell_dir: Path = CELL_DIR) -> str:
    """The ngspice deck of path_top: one transient and a 50% crossing for every probe."""
    half = f"{corner.vdd / 2:.6g}"

    # read the subckt ports of each cell from cells/<cell>.spice
    includes, subckts = [], {}
    for cell in sorted(set(netlist.cells.values())):
        path = (Path(cell_dir) / f"{cell}.spice").resolve()
        if not path.is_file():
            raise TimedPathError(f"{path}: netlist of {cell} not found")
        ports = subckt_ports(path.read_text(), cell)
        if ports is None:
            raise TimedPathError(f"{path}: no `.subckt {cell}`")
        if sorted(ports) != sorted(CELLS[cell].pins + tuple(SUPPLIES)):
            raise TimedPathError(f"{path}: {cell} has ports {' '.join(ports)}")
        includes.append(f'.include "{path}"')
        subckts[cell] = ports

    # drive every input port
    sources = []
    for port in netlist.inputs:
        events = [event for event in timeline.events if event.port == port]
        if not events:
            raise TimedPathError(f"input port {port} has no event in the stimulus")
        sources.append(_source(port, events))

    # place the cells and the loads
    instances = []
    for name in sorted(netlist.instances):
        pins, cell = netlist.instances[name], netlist.cells[name]
        nodes = [SUPPLIES[port] if port in SUPPLIES else pins[port].lower() for port in subckts[cell]]
        instances.append(f"X{name} {' '.join(nodes)} {cell}")
    loads = []
    for port in netlist.outputs:
        if port not in report.loads:
            raise TimedPathError(f"OpenSTA reported no load on output {port}")
        loads.append(f"C{port} {port.lower()} 0 {report.loads[port]:.6g}p")

    # measure each probe from its launching edge
    measures = ['echo "ODCW 0 BEGIN"', f"tran {TRAN_STEP} {timeline.stop:.6e}"]
    for index, event in enumerate(timeline.events):
        if not any(probe.event == index for probe in timeline.probes):
            continue
        start = event.t - event.ramp / 2
        measures.append(f"meas tran launch{index} when v({event.port.lower()})={half} {event.edge}=1 td={start:.9e}")
        for probe in (probe for probe in timeline.probes if probe.event == index):
            measures += [f"meas tran at_{probe.name} when v({probe.node})={half} {probe.edge}=1 td={start:.9e}",
                         f"let delay_{probe.name} = at_{probe.name} - launch{index}",
                         f'echo "ODCW 0 at_{probe.name} $&at_{probe.name}"',
                         f'echo "ODCW 0 delay_{probe.name} $&delay_{probe.name}"']

    return "\n".join([
        f"* odcw timed path deck: {TOP}, {netlist.census()} at {corner.name} ({corner.process}, "
        f"{corner.vdd:g} V, {corner.temp:g} C)",
        "* load models and cells",
        models.rstrip("\n"),
        *includes,
        "* set seed, temperature and supply",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "* drive the ports",
        "VVPWR vpwr 0 'vdd'",
        "VVGND vgnd 0 0",
        *sources,
        "* place the cells and the loads",
        *instances,
        *loads,
        "* run the stimulus once",
        ".control",
        *measures,
        'echo "ODCW END"',
        ".endc",
        ".end",
        "",
    ])


_FAILED_MEASURE = re.compile(r"\b(at_\w+|launch\d+)\b")


def _describe(timeline: Plan, name: str) -> str:
    """The pin and event behind a measure name."""
    if name.startswith("launch"):
        return timeline.events[int(name[len("launch"):])].label
    for probe in timeline.probes:
        if name in (f"at_{probe.name}", f"delay_{probe.name}"):
            return f"{probe.pin} {probe.edge} after {timeline.events[probe.event].label}"
    return f"measure {name}"


def read_spice(text: str, log: str, timeline: Plan) -> dict[Probe, float]:
    """Arrival (ns) of every probe from ngspice output, each taken from its launching event.

    A failed measure, a missing value or a crossing outside its event's window is an error that
    names the pin and the event.
    """
    # Number the lines at newlines only, as an editor does, because ngspice's progress lines hold
    # carriage returns.
    for number, line in enumerate(text.split("\n"), 1):
        if re.search(r"\bfailed!?\s*$", line) or "out of interval" in line:
            found = _FAILED_MEASURE.search(line)
            if found:
                raise TimedPathError(f"{log}:{number}: ngspice found no 50% crossing of "
                                     f"{_describe(timeline, found.group(1))} ({line.strip()})")
    try:
        values = parse_output(text, Path(log).with_name("deck.sp"), Path(log))
    except SpiceError as exc:
        raise TimedPathError(str(exc)) from exc
    if list(values) != [0]:
        raise TimedPathError(f"{log}: results of points {sorted(values)}, one run (point 0) expected")
    values = values[0]

    # take each arrival from its launching event
    arrivals = {}
    for probe in timeline.probes:
        for name in (f"at_{probe.name}", f"delay_{probe.name}"):
            if name not in values:
                raise TimedPathError(f"{log}: no value of {name}, the 50% crossing of {_describe(timeline, name)}")
        low, high = timeline.window(probe)
        at = values[f"at_{probe.name}"]
        if not low <= at < high:
            raise TimedPathError(f"{log}: {probe.pin} {probe.edge} crosses 50% at {at / NS:.4f} ns, outside the "
                                 f"window of {timeline.events[probe.event].label} ({low / NS:.4f} to {high / NS:.4f} ns)")
        arrivals[probe] = (values[f"delay_{probe.name}"] + timeline.delays.get(probe.event, 0.0)) / NS
    return arrivals


def slowest(arrivals: dict[Probe, float]) -> dict[Key, float]:
    """The greatest arrival of each pin, edge and path over its probes, as OpenSTA's max arrival is."""
    out: dict[Key, float] = {}
    for probe, value in arrivals.items():
        out[probe.key] = max(out.get(probe.key, value), value)
    return out


# library

def missing_delay_data(lib: Path, cells: list[str] | None = None) -> list[str]:
    """The cells, delay tables of Q and input capacitances that the library lacks for this gate.

    `cells` defaults to the cells of path_top.
    """
    from .liberty import read as liberty_read

    if cells is None:
        cells = sorted(set(read_netlist(VERILOG).cells.values()))
    try:
        library = liberty_read.load(lib, only_cells=cells)
        found = liberty_read.cells(library)
        missing = []
        for name in cells:
            if name not in found:
                missing.append(f"cell {name}")
                continue

            # check each delay arc to Q and each input capacitance
            cell = found[name]
            for related, timing_type, tables in CELLS[name].arcs:
                groups = liberty_read.timing_groups(liberty_read.pin(cell, "Q"), library, related_pin=related,
                                                    timing_type=timing_type)
                for table in tables:
                    if not any(table in group.tables for group in groups):
                        missing.append(f"{name} {related}->Q {table}")
            for pin in CELLS[name].inputs:
                if liberty_read.pin(cell, pin).get("capacitance") is None:
                    missing.append(f"{name} capacitance of {pin}")
    except (liberty_read.LibertyReadError, AssertionError, KeyError) as exc:
        raise TimedPathError(f"{lib}: {exc}") from exc
    return missing


# gate

@dataclass(frozen=True)
class Row:
    pin: str
    edge: str
    path: str
    sta: float | None         # ns
    spice: float | None       # ns

    @property
    def error(self) -> float | None:
        """(OpenSTA - ngspice) / ngspice, or None where either is missing or ngspice is not above 0."""
        if self.sta is None or self.spice is None or self.spice <= 0:
            return None
        return (self.sta - self.spice) / self.spice

    @property
    def passed(self) -> bool:
        return (self.sta is not None and self.spice is not None and self.spice > 0
                and abs(self.sta - self.spice) <= LIMIT * self.spice)

    @property
    def verdict(self) -> str:
        if self.sta is None:
            return "fail (no OpenSTA arrival)"
        if self.spice is None:
            return "fail (no ngspice arrival)"
        if self.spice <= 0:
            return "fail (ngspice arrival not above 0)"
        return "pass" if self.passed else "fail"


def compare(sta: dict[Key, float], spice: dict[Key, float], required: list[tuple[str, str]]) -> list[Row]:
    """One row for every arrival on either side, and one for each required pin and edge that has none."""
    order = {pin_edge: index for index, pin_edge in enumerate(required)}
    keys = set(sta) | set(spice)
    for pin, edge in required:
        if not any(key[:2] == (pin, edge) for key in keys):
            keys.add((pin, edge, "-"))
    rows = [Row(pin, edge, path, sta.get((pin, edge, path)), spice.get((pin, edge, path))) for pin, edge, path in keys]
    return sorted(rows, key=lambda row: (order.get((row.pin, row.edge), len(order)), row.pin, row.edge, row.path))


def gate_passes(rows: list[Row]) -> bool:
    return bool(rows) and all(row.passed for row in rows)


# report

@dataclass
class Result:
    corner: Corner
    report: StaReport
    probes: dict[Probe, float]     # ngspice arrival (ns) of each probe
    rows: list[Row]
    missing: list[str] = field(default_factory=list)     # delay data the library lacks


def _ps(value: float | None) -> str:
    return "-" if value is None else f"{value * 1000:.1f}"


def _pair(rise: float, fall: float) -> str:
    return f"{rise:g} ns" if rise == fall else f"{rise:g} ns rise, {fall:g} ns fall"


def render(result: Result, command: str, date: str, versions: tuple[str, str], lib: str) -> str:
    """The markdown report of one corner."""
    corner, report, rows = result.corner, result.report, result.rows
    settings = [f"| clock {name} | ideal, period {clock.period:g} ns, rising at 0 ns, transition "
                f"{_pair(clock.slew_rise, clock.slew_fall)} |" for name, clock in sorted(report.clocks.items())]
    for port, value in sorted(report.inputs.items()):
        settings.append(f"| input {port} | transition {_pair(value.slew_rise, value.slew_fall)}, "
                        f"input delay {_pair(value.delay_rise, value.delay_fall)} |")
    for port, value in sorted(report.loads.items()):
        settings.append(f"| output {port} | load {value:g} pF |")
    failed = [row for row in rows if not row.passed]
    verdict = ("The gate passes." if gate_passes(rows)
               else f"The gate fails: {len(failed)} of {len(rows)} rows fail.")
    text = [
        f"# Timed path: {corner.name}",
        "",
        f"Made by `{command}` on {date} with OpenSTA {versions[0]} and {versions[1]} "
        f"({corner.process}, {corner.vdd:g} V, {corner.temp:g} C).",
        "",
        "The design is tests/cases/path_top.v. Three odcw_dfsr_1 form a chain on clock clk: ff1 takes",
        "port d, ff2 takes the Q of ff1, and ff3 takes the Q of ff2 and drives port q. Port sb drives the",
        "SET_B of ff2 and port rb the RESET_B of ff3. The other SET_B and RESET_B pins are tied to constant",
        "1, which the ngspice deck connects to VPWR. The pulse latch pl1 (odcw_plat_1) takes q as D and",
        "drives port qp. It is clocked from its own port clkp, which the SDC defines as a second clock with",
        "the period and waveform of clk.",
        "",
        "Four odcw_strbcap_1 carry read-mode and program-mode paths into a following cell. sr (RDEN at 1,",
        "PGMEN at 0) and sp (RDEN at 0, PGMEN at 1) capture port ds on clock strobe. tr and tp are held",
        "open in read mode (STROBE and RDEN at 1, PGMEN at 0) and take the Q of sr and sp to ports qs and",
        "qsp. The D->Q delay of tr and tp depends on the transition at their D, so the tr/Q and tp/Q rows",
        "check the transition that OpenSTA gives the Q of sr and sp in each mode. ds is launched from the",
        "strobe fall, which is why its input delay below includes the 20 ns of strobe high, and it arrives",
        "while sr and sp are closed. OpenSTA then times no D->Q path from ds through them.",
        "tests/cases/path_top.sdc sets the bench, and the table below is what OpenSTA reports back from it:",
        "",
        "| setting | value |",
        "|---|---|",
        *settings,
        "",
        f"sta/timed_path.tcl reads {lib} and prints the arrival that OpenSTA computes at every D and Q",
        "pin, rise and fall, for each path that reaches the pin. A path is named by the cell input it came",
        "through last (CLK, STROBE, SET_B, RESET_B or D), or `input` where a port drives the pin. Paths",
        "through preset and clear arcs are enabled for this.",
        "",
        "One ngspice run of the same netlist, built from cells/odcw_dfsr_1.spice, cells/odcw_plat_1.spice",
        "and cells/odcw_strbcap_1.spice, drives every port with PWL ramps whose 20-80% time is the",
        "transition above, 5 ns apart. d toggles through the chain on clk edges. sb and rb are each",
        "pulsed low once with CLK low and once with CLK high, and the slower of the two is compared, as",
        "OpenSTA's arrival is the worst over the CLK level. After that, one clkp pulse loads pl1 with a low",
        "q, and two more take a high q and a low q, each 10 ns after the clk edge that moved q. pl1 has its",
        "own clock port because it holds its D open past the CLK edge by its hold requirement, which",
        "exceeds the CLK->Q of ff3 at some corners. On a shared clk edge, pl1 could then take the new q in",
        "the same cycle, and its CLK->Q arrival would not be defined. Last, a strobe pulse with ds low",
        "writes sr and sp, whose state is unknown until then, and two more take a high and a low ds",
        "through both into tr and tp. Each strobe pulse is 20 ns long, because a program write needs",
        "STROBE high for its program width and the program-mode arrivals take several ns at a slow corner.",
        "",
        "Each arrival is the 50% crossing of the pin, taken from the 50% time of the clock edge that",
        "launched it, or from the edge of d, sb, rb or ds less its input delay. Note that ports d and ds",
        "drive ff1/D, sr/D and sp/D directly, so both sides give these pins exactly the input delay of",
        "the port, and that pl1/D, tr/D and tp/D are the nets q, sq1 and sq2, so their rows repeat those",
        f"of ff3/Q, sr/Q and sp/Q. A row passes when |OpenSTA - ngspice| <= {LIMIT:.0%} of ngspice. The",
        "gate passes when every row passes and no pin or edge is missing from either side.",
        "",
        "## Running the gate",
        "",
        "You run every corner of the Makefile with `make timed-path`, or one corner with:",
        "",
        "```",
        f"python3 -m odcw.timedpath --corner {corner.name} --lib build/lib/odcw__{corner.name}.lib "
        f"--report reports/timed-path-{corner.name}.md",
        "```",
        "",
        "The command exits 0 when the gate passes, 1 when it fails and 2 when a run or its output cannot",
        "be used. OpenSTA's output and the ngspice deck and log are kept in build/run/timed_path/<corner>.",
        "",
        "## Arrivals",
        "",
        "| pin | edge | path | OpenSTA (ps) | ngspice (ps) | error (%) | verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        error = "-" if row.error is None else f"{row.error * 100:+.1f}"
        text.append(f"| {row.pin} | {row.edge} | {row.path} | {_ps(row.sta)} | {_ps(row.spice)} | {error} | "
                    f"{row.verdict} |")
    text += ["", verdict]

    # list the SET_B and RESET_B arrivals at each CLK level
    states = [(probe, value) for probe, value in result.probes.items() if probe.state]
    if states:
        text += ["", "## SET_B and RESET_B at each CLK level", "",
                 "The ngspice arrival of the table above is the greater of these.", "",
                 "| pin | edge | path | CLK during the pulse | ngspice (ps) |", "|---|---|---|---|---|"]
        for probe, value in sorted(states, key=lambda item: (item[0].pin, item[0].path, item[0].event)):
            text.append(f"| {probe.pin} | {probe.edge} | {probe.path} | {probe.state.split()[1]} | {_ps(value)} |")
    if result.missing:
        text += ["", f"The library lacks {', '.join(result.missing)}. A pin without an OpenSTA arrival is",
                 "reached by no delay arc, so the gate cannot pass before these are written."]
    return "\n".join(text) + "\n"


# command line

def run_gate(corner_name: str, lib: Path, work: Path, sta: str = "sta") -> Result:
    """OpenSTA and one ngspice run for one corner, compared."""
    corner = load_corner(CORNERS, corner_name)
    if not Path(lib).is_file():
        raise TimedPathError(f"{lib}: library not found (run make lib)")

    # run OpenSTA
    print(f"odcw timedpath: {corner.name}: OpenSTA on {lib}", flush=True)
    report = run_sta(Path(lib), work / "sta", sta)
    netlist = read_netlist(VERILOG)

    # run ngspice once
    timeline = plan(netlist, report)
    text = deck_text(netlist, report, timeline, corner, kit.model_header(corner.process))
    folder = work / "spice"
    log = folder / "ngspice.out"
    print(f"odcw timedpath: {corner.name}: ngspice, {len(timeline.probes)} crossings in {folder}", flush=True)
    try:
        run_cached(text, folder, cache=None)
    except SpiceError as exc:
        # name the pin and event of a failed measure before the bare ngspice error
        if log.is_file():
            read_spice(log.read_bytes().decode("utf-8", errors="replace"), str(log), timeline)
        raise TimedPathError(str(exc)) from exc
    probes = read_spice(log.read_bytes().decode("utf-8", errors="replace"), str(log), timeline)

    # compare
    rows = compare(report.values(), slowest(probes), netlist.flop_pins())
    for row in rows:
        print(f"odcw timedpath: {corner.name}: {row.pin} {row.edge} {row.path}: OpenSTA {_ps(row.sta)} ps, "
              f"ngspice {_ps(row.spice)} ps, {row.verdict}", flush=True)
    missing = missing_delay_data(Path(lib), sorted(set(netlist.cells.values()))) if any(
        row.sta is None for row in rows) else []
    return Result(corner, report, probes, rows, missing)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m odcw.timedpath",
                                     description="timed-path gate: OpenSTA arrivals through path_top "
                                                 "against one ngspice run")
    parser.add_argument("--corner", required=True, help="a corner of corners.yaml")
    parser.add_argument("--lib", required=True, help="odcw library of the corner (build/lib/odcw__<corner>.lib)")
    parser.add_argument("--report", required=True, help="markdown report to write")
    parser.add_argument("--work", help="run folder (default: build/run/timed_path/<corner>)")
    parser.add_argument("--sta", default="sta", help="OpenSTA binary (default: sta)")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = "python3 -m odcw.timedpath " + " ".join(shlex.quote(word) for word in words)
    work = Path(args.work) if args.work else ROOT / "build" / "run" / "timed_path" / args.corner

    try:
        result = run_gate(args.corner, Path(args.lib), work.resolve(), args.sta)
        versions = (sta_version(args.sta), ngspice_version())
        date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        text = render(result, command, date, versions, args.lib)
    except (OdcwError, kit.KitError, OSError) as exc:
        print(f"odcw timedpath: error: {exc}", file=sys.stderr)
        return 2

    # write the report
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    passed = gate_passes(result.rows)
    print(f"odcw timedpath: {result.corner.name}: {'PASS' if passed else 'FAIL'}, {path}")
    return 0 if passed else 1


def ngspice_version() -> str:
    try:
        line = spice_version()
    except SpiceError as exc:
        raise TimedPathError(str(exc)) from exc
    found = re.search(r"ngspice-\S+", line)
    return found.group(0) if found else line


if __name__ == "__main__":
    sys.exit(main())
