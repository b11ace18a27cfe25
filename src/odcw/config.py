"""Corners and cell set."""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import yaml

from . import logic
from .errors import ConfigError

ARC_CLASSES = ("clock_pulse", "async_pulse", "enable_pulse", "recovery", "removal", "setup", "hold")
SEARCH_CLASSES = ("pulse", "recovery", "removal", "setup", "hold")   # keys of resolution_ps and bracket_ns
DELAY_TYPES = ("rising_edge", "preset", "clear", "combinational")
MAX_STEP = r"\d+(\.\d+)?[pf]"   # a cap of ngspice's own step, in ps or fs


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def as_dict(self) -> dict:
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp}


@dataclass(frozen=True)
class Arc:
    """One constraint to characterise: a class, its pin, the related pin and its index grids (ns)."""
    cls: str
    pin: str
    related: str
    slews: tuple[float, ...]                 # related_pin_transition (pulse: the pulsed pin's own)
    constrained_slews: tuple[float, ...] = ()  # constrained_pin_transition (recovery, removal)
    when: str | None = None
    sdf_cond: str | None = None
    sense: str | None = None                 # clock_pulse: "high" or "low"; setup, hold: D's edge, "rise" or "fall"
    bracket_ns: tuple[float, float] | None = None    # first bracket of the table, in place of its class's
    related_edge: str = "rise"               # setup, hold: the related pin's edge, "rise" or "fall"
    latch: bool = False                      # an arc of a latch cell, named by its sdf_cond
    settles: bool = False                    # enable low pulse: the storage node is also back at its rail by its end
    after_low: tuple[str, ...] = ()          # the `settles` tables whose low width comes before each write

    @property
    def timing_type(self) -> str:
        if self.cls in ("setup", "hold"):
            return f"{self.cls}_{'rising' if self.related_edge == 'rise' else 'falling'}"
        return {"clock_pulse": "min_pulse_width", "async_pulse": "min_pulse_width", "enable_pulse": "min_pulse_width",
                "recovery": "recovery_rising", "removal": "removal_rising"}[self.cls]

    @property
    def edge(self) -> str:
        """The table of the arc in its timing group: "rise" or "fall" (rise_constraint, fall_constraint)."""
        if self.cls in ("recovery", "removal"):
            return "rise"        # SET_B and RESET_B are released by a rising edge
        if self.cls in ("clock_pulse", "enable_pulse"):
            return "rise" if self.sense == "high" else "fall"
        if self.cls == "async_pulse":
            return "fall"
        return self.sense

    @property
    def two_axes(self) -> bool:
        """A table over related and constrained pin transition."""
        return self.cls in ("recovery", "removal", "setup", "hold")

    @property
    def name(self) -> str:
        """The table's name; a latch enable's width names its condition, as each mode has its own."""
        sense = f"_{self.sense}" if self.sense else ""
        mode = f"/{self.sdf_cond}" if self.cls == "enable_pulse" or self.latch else ""
        return f"{self.cls}{sense}/{self.pin}{mode}"


@dataclass(frozen=True)
class DelayArc:
    """One delay arc: related pin, timing_type and, for a conditional arc, its `when` and sdf_cond."""
    related: str
    timing_type: str
    when: str | None = None
    sdf_cond: str | None = None
    settle_ns: float | None = None           # end of a point after its input edge, in place of the cell's


@dataclass(frozen=True)
class Delays:
    """Delay and transition tables of a cell's outputs, and its input pin capacitances."""
    slews: tuple[float, ...]                 # input_net_transition (ns)
    loads_pf: tuple[float, ...]              # total_output_net_capacitance (pF)
    arcs: tuple[DelayArc, ...]
    settle_ns: float                         # end of a point after its input edge
    capacitance_slew_ns: float               # input ramp of the pin capacitance runs
    run_limit: int                           # transient runs of the delay and capacitance decks, retries included
    simulated_ns_limit: int = 0              # transient time (ns) of those runs
    max_step: str | None = None              # cap of ngspice's own time step in these decks alone, e.g. "2p"


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    verilog: Path
    ports: tuple[str, ...]
    inputs: tuple[str, ...]
    outputs: dict                     # output pin -> Liberty function
    clock: str                        # a latch's enable pin
    data: str
    set_pin: str | None               # active low
    reset_pin: str | None             # active low
    state_node: str                   # inner node holding IQ_N (`sa` -> v(xdut.sa))
    ff: dict | None
    both_active: dict                 # outputs when set and reset are both active
    area: float
    load_pf: float
    settle_ns: float
    resolution_ps: dict
    max_rounds: int
    widenings: int
    run_limit: int
    arcs: tuple[Arc, ...]
    simulated_ns_limit: int = 0       # transient time (ns) a cell-corner, the same runs as run_limit
    bracket_ns: dict = field(default_factory=dict)
    refine_passes: int = 0            # times a table's index may gain points
    refine_bracket_ps: float = 0.0    # first bracket of a new point, centred on the interpolation
    delays: Delays | None = None
    latch: dict | None = None         # Liberty latch group: enable, data_in
    open_levels: dict = field(default_factory=dict)   # side pins that open a latch with its enable high
    legal: str | None = None          # allowed input levels
    left_out: dict = field(default_factory=dict)      # corner -> names of tables left out after a gate miss
    max_step: str | None = None       # cap of ngspice's own time step in every deck of the cell, e.g. "2p"

    @property
    def storage(self) -> str:
        return "latch" if self.latch is not None else "ff"


def _load_yaml(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: file not found")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise ConfigError(f"{path}: not YAML: {exc}") from exc
    if not isinstance(data, dict):
        raise ConfigError(f"{path}: expected a mapping at the top level")
    return data


def _get(mapping: dict, key: str, kind, where: str):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ConfigError(f"{where}: missing field `{key}`")
    value = mapping[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConfigError(f"{where}: field `{key}` must be a number, got {value!r}")
        return float(value)
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ConfigError(f"{where}: field `{key}` must be a positive whole number, got {value!r}")
        return value
    if not isinstance(value, kind):
        raise ConfigError(f"{where}: field `{key}` must be {kind.__name__}, got {value!r}")
    return value


def _corner(row, where: str) -> Corner:
    corner = Corner(name=_get(row, "name", str, where), process=_get(row, "process", str, where),
                    vdd=_get(row, "vdd", float, where), temp=_get(row, "temp", float, where))
    if corner.vdd <= 0:
        raise ConfigError(f"{where}: field `vdd` must be above 0 V, got {corner.vdd}")
    return corner


def load_corners(path: Path) -> dict[str, Corner]:
    data = _load_yaml(path)
    rows = _get(data, "corners", list, str(path))
    corners = {}
    for i, row in enumerate(rows):
        where = f"{path}: corners[{i}]"
        corner = _corner(row, where)
        if corner.name in corners:
            raise ConfigError(f"{where}: corner {corner.name} stands twice")
        corners[corner.name] = corner
    if not corners:
        raise ConfigError(f"{path}: no corner")
    return corners


def corner_rows(path: Path) -> tuple[list[Corner], list[str]]:
    """Every corner of corners.yaml that reads, and one error for each that does not."""
    try:
        rows = _get(_load_yaml(path), "corners", list, str(path))
    except ConfigError as exc:
        return [], [str(exc)]
    corners, errors = [], []
    for i, row in enumerate(rows):
        try:
            corners.append(_corner(row, f"{path}: corners[{i}]"))
        except ConfigError as exc:
            errors.append(str(exc))
    if not rows:
        errors.append(f"{path}: no corner")
    return corners, errors


def corner(path: Path, name: str) -> Corner:
    corners = load_corners(path)
    if name not in corners:
        raise ConfigError(f"{path}: unknown corner {name!r} (known: {', '.join(corners)})")
    return corners[name]


def _grid(row: dict, key: str, where: str) -> tuple[float, ...]:
    values = _get(row, key, list, where)
    if not values:
        raise ConfigError(f"{where}: field `{key}` is empty")
    out = []
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise ConfigError(f"{where}: field `{key}` holds {v!r}; transitions are positive numbers in ns")
        out.append(float(v))
    if any(b <= a for a, b in zip(out, out[1:])):
        raise ConfigError(f"{where}: field `{key}` must rise strictly: {out}")
    return tuple(out)


def _arc(row: dict, where: str, pins: set[str], latch: bool = False, data: str | None = None) -> Arc:
    cls = _get(row, "class", str, where)
    if cls not in ARC_CLASSES:
        raise ConfigError(f"{where}: unknown class {cls!r} (known: {', '.join(ARC_CLASSES)})")
    pin = _get(row, "pin", str, where)
    if pin not in pins:
        raise ConfigError(f"{where}: pin {pin!r} is not an input of the cell")
    related = row.get("related", pin)
    if related not in pins:
        raise ConfigError(f"{where}: related pin {related!r} is not an input of the cell")
    sense = row.get("sense")
    if cls == "clock_pulse" and sense not in ("high", "low"):
        raise ConfigError(f"{where}: clock_pulse needs `sense: high` or `sense: low`")
    if cls in ("setup", "hold") and sense not in ("rise", "fall"):
        raise ConfigError(f"{where}: {cls} needs `sense: rise` or `sense: fall` (the edge of its pin)")
    if cls == "enable_pulse" and (sense not in ("high", "low") or row.get("when") is None):
        raise ConfigError(f"{where}: enable_pulse needs `sense: high` or `sense: low` and a `when`")
    when, sdf_cond = _condition(row, where, pins)
    related_edge = row.get("edge", "rise")
    if related_edge not in ("rise", "fall") or ("edge" in row and cls not in ("setup", "hold")):
        raise ConfigError(f"{where}: `edge` is the related pin's edge of a setup or hold, `rise` or `fall`")
    if latch and cls in ("setup", "hold"):
        if when is None:
            raise ConfigError(f"{where}: a latch's {cls} needs a `when` and its `sdf_cond`, which name the table")

        # D closes on the related pin's fall; a mode pin's hold follows the enable's rise, its setup the fall
        due = "fall" if pin == data or cls == "setup" else "rise"
        if related_edge != due:
            raise ConfigError(f"{where}: a latch's {cls} of {pin} is timed from the {due} of {related}, "
                              f"so it needs `edge: {due}`")
    constrained = _grid(row, "constrained_slews", where) if cls in ("recovery", "removal", "setup", "hold") else ()
    bracket = row.get("bracket_ns")
    if bracket is not None:
        bracket = _bracket(bracket, f"{where}: `bracket_ns`")

    # a settling low width, and the writes that follow it
    settles = row.get("settles", False)
    if settles not in (True, False) or (settles and not (latch and cls == "enable_pulse" and sense == "low")):
        raise ConfigError(f"{where}: `settles: true` is for a latch enable's low pulse")
    after_low = row.get("after_low")
    if isinstance(after_low, str):
        after_low = [after_low]
    if after_low is not None:
        mode_pin = cls in ("setup", "hold") and pin != data
        if (not isinstance(after_low, list) or not after_low or not all(isinstance(name, str) for name in after_low)
                or len(set(after_low)) != len(after_low) or not latch
                or not ((cls == "enable_pulse" and sense == "high") or mode_pin)):
            raise ConfigError(f"{where}: `after_low` names one table or a list of them, and is for a latch "
                              "enable's high pulse or a mode pin's setup or hold")
    return Arc(cls=cls, pin=pin, related=related, slews=_grid(row, "slews", where),
               constrained_slews=constrained, when=when, sdf_cond=sdf_cond, sense=sense, bracket_ns=bracket,
               related_edge=related_edge, latch=latch, settles=settles, after_low=tuple(after_low or ()))


def _condition(row: dict, where: str, pins: set[str]) -> tuple[str | None, str | None]:
    """`when` and `sdf_cond` of an arc; the `when` must parse and name inputs only."""
    when, sdf_cond = row.get("when"), row.get("sdf_cond")
    if (when is None) != (sdf_cond is None):
        raise ConfigError(f"{where}: `when` and `sdf_cond` go together")
    if when is not None:
        try:
            named = logic.pins(when)
        except logic.ExpressionError as exc:
            raise ConfigError(f"{where}: `when`: {exc}") from exc
        if not set(named) <= pins:
            raise ConfigError(f"{where}: `when` {when!r} names {', '.join(sorted(set(named) - pins))}, not inputs")
    return when, sdf_cond


def _bracket(pair, where: str) -> tuple[float, float]:
    if (not isinstance(pair, list) or len(pair) != 2 or any(isinstance(v, bool) or not isinstance(v, (int, float))
                                                              for v in pair) or not pair[0] < pair[1]):
        raise ConfigError(f"{where} must be [lo, hi] in ns with lo < hi, got {pair!r}")
    return float(pair[0]), float(pair[1])


def _delays(row: dict, where: str, pins: set[str]) -> Delays:
    arcs = []
    for i, arc in enumerate(_get(row, "arcs", list, where)):
        related = _get(arc, "related", str, f"{where}.arcs[{i}]")
        kind = _get(arc, "timing_type", str, f"{where}.arcs[{i}]")
        if related not in pins:
            raise ConfigError(f"{where}.arcs[{i}]: related pin {related!r} is not an input of the cell")
        if kind not in DELAY_TYPES:
            raise ConfigError(f"{where}.arcs[{i}]: timing_type {kind!r} is not one of {', '.join(DELAY_TYPES)}")
        when, sdf_cond = _condition(arc, f"{where}.arcs[{i}]", pins)
        settle = arc.get("settle_ns")
        if settle is not None:
            settle = _get(arc, "settle_ns", float, f"{where}.arcs[{i}]")
            if settle <= 0:
                raise ConfigError(f"{where}.arcs[{i}]: `settle_ns` must be above 0 ns")
        arcs.append(DelayArc(related, kind, when, sdf_cond, settle))
    if not arcs or len({(a.related, a.timing_type, a.when) for a in arcs}) != len(arcs):
        raise ConfigError(f"{where}: `arcs` must list each delay arc once")
    settle, slew = _get(row, "settle_ns", float, where), _get(row, "capacitance_slew_ns", float, where)
    if settle <= 0 or slew <= 0:
        raise ConfigError(f"{where}: `settle_ns` and `capacitance_slew_ns` must be above 0 ns")
    return Delays(slews=_grid(row, "slews", where), loads_pf=_grid(row, "loads_pf", where), arcs=tuple(arcs),
                  settle_ns=settle, capacitance_slew_ns=slew, run_limit=_get(row, "run_limit", int, where),
                  simulated_ns_limit=_get(row, "simulated_ns_limit", int, where),
                  max_step=_max_step(row, where))


def _max_step(row: dict, where: str) -> str | None:
    max_step = row.get("max_step")
    if max_step is not None and (not isinstance(max_step, str) or not re.fullmatch(MAX_STEP, max_step)):
        raise ConfigError(f"{where}: `max_step` must be a time in ps or fs such as 2p, got {max_step!r}")
    return max_step


def subckt_ports(text: str, name: str) -> tuple[str, ...] | None:
    """Ports of `.subckt <name>` in a netlist, or None where it has none.

    The header may be indented, in any case, and continued on `+` lines; comment and blank lines
    between them are passed over, as ngspice does. Parameters (`params:` or `w=1`) end the ports.
    """
    lines = text.splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != name:
            continue

        # join continuation lines
        for more in lines[i + 1:]:
            stripped = more.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if not stripped.startswith("+"):
                break
            words += stripped[1:].split()

        ports = []
        for word in words[2:]:
            if word.lower() == "params:" or "=" in word:
                break
            ports.append(word)
        return tuple(ports)
    return None


def _latch(row: dict, where: str, inputs: set[str], role: dict) -> tuple[dict | None, dict, str | None]:
    """A latch cell's Liberty group, the side levels that open it with its enable high, and `legal`.

    The enable expression must be true with the enable pin high and the open levels, and false with
    the enable pin low, so the stimuli can store a level with the enable pin alone.
    """
    legal = row.get("legal")
    if legal is not None:
        try:
            named = logic.pins(_get(row, "legal", str, where))
        except logic.ExpressionError as exc:
            raise ConfigError(f"{where}: `legal`: {exc}") from exc
        if not set(named) <= inputs:
            raise ConfigError(f"{where}: `legal` names {', '.join(sorted(set(named) - inputs))}, not inputs")
    if "latch" not in row:
        return None, {}, legal
    latch = _get(row, "latch", dict, where)
    enable, data_in = _get(latch, "enable", str, f"{where}.latch"), _get(latch, "data_in", str, f"{where}.latch")
    if data_in != role["data"]:
        raise ConfigError(f"{where}.latch: data_in {data_in} is not the data pin {role['data']}")
    levels = _get(row, "open", dict, where)
    try:
        named = logic.pins(enable)
        if set(named) != set(levels) | {role["enable"]}:
            raise ConfigError(f"{where}: `open` must give a level to each pin of the enable but "
                              f"{role['enable']}: {', '.join(p for p in named if p != role['enable'])}")
        opened = logic.value(enable, {**levels, role["enable"]: 1})
        closed = logic.value(enable, {**levels, role["enable"]: 0})
    except logic.ExpressionError as exc:
        raise ConfigError(f"{where}.latch: `enable`: {exc}") from exc
    if not (opened and not closed):
        raise ConfigError(f"{where}: the enable {enable!r} at the `open` levels does not follow {role['enable']}")
    if legal is not None and not logic.value(legal, {p: levels.get(p, 0) for p in logic.pins(legal)}):
        raise ConfigError(f"{where}: the `open` levels are not `legal`")
    return {"enable": enable, "data_in": data_in}, {p: int(v) for p, v in levels.items()}, legal


def _left_out(rows, where: str, names: set[str]) -> dict[str, tuple[str, ...]]:
    """Tables left out of a corner's library after a gate miss, {corner: [table name, ...]}."""
    if not isinstance(rows, dict):
        raise ConfigError(f"{where} must map a corner to a list of table names")
    out = {}
    for corner, tables in rows.items():
        if not isinstance(tables, list) or not tables or not all(isinstance(t, str) for t in tables):
            raise ConfigError(f"{where}.{corner} must be a list of table names")
        unknown = [t for t in tables if t not in names]
        if unknown:
            raise ConfigError(f"{where}.{corner}: {', '.join(unknown)} is no table of the cell")
        out[str(corner)] = tuple(tables)
    return out


def _check_after_low(arcs: tuple[Arc, ...], where: str) -> None:
    """Each `after_low` must name a `settles` table of the arc's own pin or its related pin, whose
    `when` holds at the side levels of the arc's own `when`."""
    settling = {arc.name: arc for arc in arcs if arc.settles}
    for arc in arcs:
        closing = set()
        for name in arc.after_low:
            low = settling.get(name)
            if low is None or low.pin not in (arc.pin, arc.related):
                raise ConfigError(f"{where}: {arc.name}: `after_low` {name!r} is no `settles: true` table of "
                                  f"{' or '.join(dict.fromkeys((arc.pin, arc.related)))}")

            # each closing pin waits for one low width
            if low.pin in closing:
                raise ConfigError(f"{where}: {arc.name}: `after_low` names two tables of {low.pin}")
            closing.add(low.pin)
            levels = logic.literals(arc.when)
            if any(levels.get(pin, level) != level for pin, level in logic.literals(low.when).items()):
                raise ConfigError(f"{where}: {arc.name}: its `when` {arc.when} contradicts {low.name}'s {low.when}")


def _check_enable_pulses(arcs: tuple[Arc, ...], where: str, latch: dict, open_levels: dict) -> None:
    """A latch's pulse width is of a pin of its enable: high, at the side levels of the `when`, the
    pin must open the latch, and low it must close it."""
    for arc in arcs:
        if arc.cls != "enable_pulse":
            continue
        try:
            levels = {**open_levels, **logic.literals(arc.when)}
            opens = logic.value(latch["enable"], {**levels, arc.pin: 1})
            closes = not logic.value(latch["enable"], {**levels, arc.pin: 0})
        except logic.ExpressionError as exc:
            raise ConfigError(f"{where}: {arc.name}: `when` {arc.when}: {exc}") from exc
        if not (opens and closes):
            raise ConfigError(f"{where}: {arc.name}: at the levels of `when` {arc.when}, {arc.pin} does not "
                              f"open and close the latch enable {latch['enable']}")


def load_cells(path: Path, root: Path | None = None) -> dict[str, Cell]:
    path = Path(path)
    root = Path(root) if root else path.parent
    data = _load_yaml(path)
    defaults = data.get("defaults", {})
    if not isinstance(defaults, dict):
        raise ConfigError(f"{path}: `defaults` must be a mapping")
    cells = {}
    rows = _get(data, "cells", dict, str(path))
    for name, row in rows.items():
        where = f"{path}: cells.{name}"
        row = {**defaults, **(row or {})}
        netlist = root / _get(row, "netlist", str, where)
        if not netlist.is_file():
            raise ConfigError(f"{where}: netlist {netlist} not found")
        ports = tuple(_get(row, "ports", list, where))
        found = subckt_ports(netlist.read_text(), name)
        if found is None:
            raise ConfigError(f"{where}: {netlist} has no `.subckt {name}`")
        if found != ports:
            raise ConfigError(f"{where}: {netlist} orders the ports {' '.join(found)}, cellset.yaml {' '.join(ports)}")
        inputs = tuple(_get(row, "inputs", list, where))
        outputs = _get(row, "outputs", dict, where)
        for pin in (*inputs, *outputs):
            if pin not in ports:
                raise ConfigError(f"{where}: pin {pin} is not a port of {netlist}")
        roles = _get(row, "roles", dict, where)
        if ("ff" in row) == ("latch" in row):
            raise ConfigError(f"{where}: give exactly one of `ff` and `latch`")
        # take set and reset together or not at all
        keys = ("clock", "data") if "ff" in row else ("enable", "data")
        if "ff" in row and ("set" in roles or "reset" in roles):
            keys += ("set", "reset")
        role = {key: _get(roles, key, str, f"{where}.roles") for key in keys}
        for key, pin in role.items():
            if pin not in inputs:
                raise ConfigError(f"{where}.roles: {key} pin {pin} is not an input")
        latch, open_levels, legal = _latch(row, where, set(inputs), role)
        res = _get(row, "resolution_ps", dict, where)
        for key in SEARCH_CLASSES:
            if _get(res, key, float, f"{where}.resolution_ps") <= 0:
                raise ConfigError(f"{where}.resolution_ps: `{key}` must be above 0 ps")
        brackets = _get(row, "bracket_ns", dict, where)
        for key in SEARCH_CLASSES:
            pair = _get(brackets, key, list, f"{where}.bracket_ns")
            if (len(pair) != 2 or any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in pair)
                    or not pair[0] < pair[1]):
                raise ConfigError(f"{where}.bracket_ns: `{key}` must be [lo, hi] in ns with lo < hi, got {pair!r}")
        refine = _get(row, "refine", dict, where)
        passes = refine.get("passes")
        if isinstance(passes, bool) or not isinstance(passes, int) or passes < 0:
            raise ConfigError(f"{where}.refine: `passes` must be a whole number from 0, got {passes!r}")
        if _get(refine, "bracket_ps", float, f"{where}.refine") <= 0:
            raise ConfigError(f"{where}.refine: `bracket_ps` must be above 0 ps")
        arcs = tuple(_arc(a, f"{where}.arcs[{i}]", set(inputs), latch is not None, role["data"])
                     for i, a in enumerate(_get(row, "arcs", list, where)))
        if not arcs:
            raise ConfigError(f"{where}: no arc to characterise")
        released = [arc.name for arc in arcs if arc.cls in ("async_pulse", "recovery", "removal")]
        if "ff" in row and "set" not in role and released:
            raise ConfigError(f"{where}: {', '.join(released)} need the set and reset roles, which the cell has not")
        delays = _delays(_get(row, "delays", dict, where), f"{where}.delays", set(inputs)) if "delays" in row else None
        left_out = _left_out(row.get("left_out", {}), f"{where}.left_out", {arc.name for arc in arcs})
        _check_after_low(arcs, f"{where}.arcs")
        if latch is not None:
            _check_enable_pulses(arcs, f"{where}.arcs", latch, open_levels)
        max_step = _max_step(row, where)
        cells[name] = Cell(
            name=name, netlist=netlist, verilog=root / _get(row, "verilog", str, where), ports=ports,
            inputs=inputs, outputs=dict(outputs), clock=role.get("clock", role.get("enable")), data=role["data"],
            set_pin=role.get("set"), reset_pin=role.get("reset"), state_node=_get(row, "state_node", str, where),
            ff=_get(row, "ff", dict, where) if latch is None else None,
            both_active=_get(row, "both_active", dict, where) if "set" in role else {},
            area=_get(row, "area", float, where), load_pf=_get(row, "load_pf", float, where),
            settle_ns=_get(row, "settle_ns", float, where),
            resolution_ps={k: float(res[k]) for k in SEARCH_CLASSES},
            max_rounds=_get(row, "max_rounds", int, where), widenings=_get(row, "widenings", int, where),
            run_limit=_get(row, "run_limit", int, where), arcs=arcs,
            simulated_ns_limit=_get(row, "simulated_ns_limit", int, where),
            bracket_ns={k: (float(brackets[k][0]), float(brackets[k][1])) for k in SEARCH_CLASSES},
            refine_passes=passes, refine_bracket_ps=float(refine["bracket_ps"]), delays=delays,
            latch=latch, open_levels=open_levels, legal=legal, left_out=left_out, max_step=max_step)
    if not cells:
        raise ConfigError(f"{path}: no cell")
    return cells


def leave_out(cell: Cell, classes: list[str] | tuple[str, ...]) -> Cell:
    """The cell with the arcs of `classes` left out, as CI's sample builds it. Raises ConfigError for
    an unknown class or one that leaves no arc."""
    unknown = [c for c in classes if c not in ARC_CLASSES]
    if unknown:
        raise ConfigError(f"{cell.name}: unknown arc class {', '.join(unknown)} (known: {', '.join(ARC_CLASSES)})")
    kept = tuple(arc for arc in cell.arcs if arc.cls not in classes)
    if not kept:
        raise ConfigError(f"{cell.name}: leaving out {', '.join(classes)} leaves no arc to characterise")
    return replace(cell, arcs=kept)
