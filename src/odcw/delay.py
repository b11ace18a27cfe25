"""Delay, transition and input capacitance runs."""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from . import logic
from .config import Cell, Corner, DelayArc
from .errors import CharError
from .measure import INIT_SLEW, Check, Edge, Point, Wave, _init, _start, crossing, drive, latch_waves, node, passes, ramp

NS = 1e-9
PF = 1e-12
DELAY_THRESHOLD = 0.5
SLEW_LOWER, SLEW_UPPER = 0.2, 0.8
CAPACITANCE_WINDOW = 0.2e-9     # charge is integrated this long past the end of the ramp

#: timing_type -> (edge of the related pin, level it stores, timing_sense of Q)
EVENTS = {
    "rising_edge": (1, None, "non_unate"),
    "preset": (0, 1, "negative_unate"),
    "clear": (0, 0, "positive_unate"),
    "combinational": (None, None, "positive_unate"),
}


@dataclass(frozen=True)
class Run:
    """One transient of a delay table entry: its point, side state and the output edges it gives."""

    point: Point
    arc: DelayArc
    state: str
    slew: float                 # ns
    load: float                 # pF
    t_in: float                 # 50% time of the related pin's edge (s)
    outputs: dict[str, str]     # output pin -> "rise" or "fall"


def _output_levels(cell: Cell, q: int) -> dict[str, int]:
    return {pin: q if function == "IQ" else 1 - q for pin, function in cell.outputs.items()}


def _crossings(name: str, pin: str, edge: str, vdd: float, t_from: float) -> list[tuple[str, str]]:
    """`meas tran` arguments of the 20, 50 and 80% crossings of one output edge after t_from."""
    return [crossing(f"{name}_{tag}", node(pin), share * vdd, edge, t_from)
            for tag, share in (("20", SLEW_LOWER), ("50", DELAY_THRESHOLD), ("80", SLEW_UPPER))]


def side_states(cell: Cell, related: str, timing_type: str) -> list[tuple[str, dict[str, int], int]]:
    """(label, static input levels, stored level before the edge) of every allowed side state.

    A clock edge needs SET_B and RESET_B high and stores D, so D sets the direction. A preset or
    clear may come at either CLK level and either D, and each of the four is run.
    """
    if timing_type == "rising_edge":
        idle = {pin: 1 for pin in (cell.set_pin, cell.reset_pin) if pin is not None}
        return [(f"D={d}", {cell.data: d, **idle}, 1 - d) for d in (1, 0)]
    other = cell.reset_pin if related == cell.set_pin else cell.set_pin
    stored = 0 if timing_type == "preset" else 1
    return [(f"CLK={clk} D={d}", {cell.clock: clk, cell.data: d, other: 1}, stored)
            for clk, d in product((0, 1), (0, 1))]


def _latch_run(cell: Cell, corner: Corner, arc: DelayArc, stored: int, slew: float, load: float) -> Run:
    """One transient of a latch delay entry over the stored level `stored`.

    An enable arc (rising_edge) writes the other level: the related pin closes the latch after the
    initial write, D moves, and the related pin opens it again. A combinational arc moves D while the
    latch is open.
    """
    r = ramp(slew * NS)
    t_in = _start(cell) + r / 2
    t_end = t_in + r / 2 + (arc.settle_ns or cell.delays.settle_ns) * NS
    levels = logic.literals(arc.when) if arc.when else {}
    if arc.timing_type == "rising_edge":
        waves = latch_waves(cell, stored, levels, 1 - stored, gate=arc.related)
        waves[arc.related].edges.append(Edge(t_in, r, 1))
        label = f"{cell.data}={1 - stored}"
    elif arc.timing_type == "combinational" and arc.related == cell.data:
        waves = {pin: Wave(level) for pin, level in levels.items()}
        waves[cell.data] = Wave(stored, [Edge(t_in, r, 1 - stored)])
        label = f"{cell.data} {'rise' if stored == 0 else 'fall'}"
    else:
        raise CharError(f"{cell.name}: no latch stimulus for {arc.timing_type} from {arc.related}")
    missing = set(cell.inputs) - set(waves)
    if missing:
        raise CharError(f"{cell.name}: `when` {arc.when!r} of {arc.related} leaves {', '.join(sorted(missing))} free")
    entry = f"{arc.related} {arc.timing_type} when {arc.when} slew {slew:g} ns load {load:g} pF"
    return _run(cell, corner, arc, label, waves, stored, 1 - stored, entry, slew, load, t_in, t_end)


def _run(cell: Cell, corner: Corner, arc: DelayArc, label: str, waves: dict[str, Wave], stored: int, q: int,
         entry: str, slew: float, load: float, t_in: float, t_end: float) -> Run:
    """The run of `waves`, whose event at t_in moves IQ from `stored` to `q`: the outputs' end levels
    and the 20, 50 and 80% crossings of each output that moves."""
    final, before = _output_levels(cell, q), _output_levels(cell, stored)
    outputs = {pin: "rise" if final[pin] else "fall" for pin in cell.outputs if final[pin] != before[pin]}
    point = Point(label, waves, t_end, t_in, [Check(node(pin), level) for pin, level in final.items()],
                  entry=entry, params={"cload": load * PF})
    for pin, edge in outputs.items():
        point.extra += _crossings(pin.lower(), pin, edge, corner.vdd, t_in - ramp(slew * NS) / 2)
    return Run(point, arc, label, slew, load, t_in, outputs)


def delay_runs(cell: Cell, corner: Corner, arc: DelayArc, slew: float, load: float) -> list[Run]:
    """The transients of one table entry at input transition `slew` (ns) and load `load` (pF)."""
    if cell.storage == "latch":
        return [_latch_run(cell, corner, arc, stored, slew, load) for stored in (0, 1)]
    related, timing_type = arc.related, arc.timing_type
    edge_level, _, _ = EVENTS[timing_type]
    r = ramp(slew * NS)
    t_in = _start(cell) + r / 2
    t_end = t_in + r / 2 + cell.delays.settle_ns * NS
    runs = []
    for label, levels, stored in side_states(cell, related, timing_type):
        waves = _init(cell, stored, data=levels.get(cell.data))
        for pin, level in levels.items():
            waves.setdefault(pin, Wave(level))
        drive(waves, related, Wave(1 - edge_level, [Edge(t_in, r, edge_level)]))
        q = levels[cell.data] if timing_type == "rising_edge" else 1 - stored
        entry = f"{related} {timing_type} slew {slew:g} ns load {load:g} pF"
        runs.append(_run(cell, corner, arc, label, waves, stored, q, entry, slew, load, t_in, t_end))
    return runs


@dataclass(frozen=True)
class Edgeval:
    """Delay and transition of one output edge of one run, in ns."""

    delay: float
    transition: float
    state: str


def read_run(run: Run, values: dict[str, float], vdd: float) -> dict[str, Edgeval]:
    """Output pin -> its edge's delay and 20-80% transition; a wrong end state is a CharError."""
    if not passes(run.point, values, vdd):
        ends = ", ".join(f"{c.node} {values[f'e{j}']:.4g} V (expected {'high' if c.level else 'low'})"
                         for j, c in enumerate(run.point.checks))
        raise CharError(f"{run.point.entry}: an output ends away from its rail: {ends}")
    out = {}
    for pin in run.outputs:
        name = pin.lower()
        t20, t50, t80 = (values[f"{name}_{tag}"] for tag in ("20", "50", "80"))
        if not (min(t20, t80) <= t50 <= max(t20, t80)):
            raise CharError(f"{run.point.entry}: {pin} crosses 50% at {t50:.4e} s, outside its 20% and 80% "
                            f"crossings ({t20:.4e}, {t80:.4e} s)")
        out[pin] = Edgeval(delay=(t50 - run.t_in) / NS, transition=abs(t80 - t20) / NS, state=run.state)
    return out


def slowest(candidates: list[Edgeval]) -> Edgeval:
    """The side state with the largest delay; its transition goes with it."""
    if not candidates:
        raise CharError("no side state gave this output edge")
    return max(candidates, key=lambda e: e.delay)


def tables(cell: Cell, runs: list[Run], values: list[dict[str, float]], vdd: float) -> list[dict]:
    """Delay groups in the shape liberty/write.py takes: one a (output pin, related pin, timing_type)."""
    slews, loads = cell.delays.slews, cell.delays.loads_pf
    found: dict[tuple, list[Edgeval]] = {}
    for run, got in zip(runs, values):
        for pin, value in read_run(run, got, vdd).items():
            key = (pin, run.arc, run.outputs[pin], run.slew, run.load)
            found.setdefault(key, []).append(value)

    groups = []
    for arc in cell.delays.arcs:
        related, timing_type = arc.related, arc.timing_type
        for pin in cell.outputs:
            edges = sorted({k[2] for k in found if k[:2] == (pin, arc)})
            if not edges:
                raise CharError(f"{cell.name}: no {timing_type} edge of {pin} from {related}")
            # the inverted output falls where Q rises, so its preset arc is a clear arc
            kind, sense = timing_type, EVENTS[timing_type][2]
            if timing_type in ("preset", "clear") and cell.outputs[pin] == "IQ_N":
                kind = "clear" if timing_type == "preset" else "preset"
                sense = "positive_unate" if sense == "negative_unate" else "negative_unate"
            if timing_type == "combinational" and cell.outputs[pin] == "IQ_N":
                sense = "negative_unate"
            group = {"pin": pin, "related_pin": related, "timing_type": kind, "timing_sense": sense,
                     "index_1": list(slews), "index_2": list(loads), "states": {}}
            if arc.when:
                group["when"], group["sdf_cond"] = arc.when, arc.sdf_cond
            for edge in edges:
                picked = [[slowest(found[(pin, arc, edge, s, c)]) for c in loads] for s in slews]
                group[f"cell_{edge}"] = [[e.delay for e in row] for row in picked]
                group[f"{edge}_transition"] = [[e.transition for e in row] for row in picked]
                group["states"][edge] = sorted({e.state for row in picked for e in row})
            groups.append(group)
    return groups


def capacitance_points(cell: Cell) -> list[tuple[str, str, Point]]:
    """(pin, edge, point) of each input edge whose charge gives the pin's capacitance.

    Every other input stands still: CLK and D low, SET_B and RESET_B high. The flop first stores 0
    (1 before a RESET_B fall, which then clears it); a rising SET_B or RESET_B starts active and
    releases the flop instead. Each point runs until the outputs settle and checks the state they
    end in, while the charge is taken over the ramp and CAPACITANCE_WINDOW after it.
    """
    r = ramp(cell.delays.capacitance_slew_ns * NS)
    t_in = _start(cell) + r / 2
    t_charge = t_in + r / 2 + CAPACITANCE_WINDOW
    t_end = t_in + r / 2 + cell.delays.settle_ns * NS
    if cell.storage == "latch":
        return _latch_capacitance_points(cell, r, t_in, t_charge, t_end)
    still = {cell.clock: 0, cell.data: 0, **{p: 1 for p in (cell.set_pin, cell.reset_pin) if p is not None}}
    out = []
    for pin in cell.inputs:
        for edge, (before, after) in (("rise", (0, 1)), ("fall", (1, 0))):
            released = pin in (cell.set_pin, cell.reset_pin) and edge == "rise"
            ends = {"clock": before if pin == cell.clock else 0, "data": before if pin == cell.data else 0}
            waves = {} if released else _init(cell, 1 if pin == cell.reset_pin else 0, **ends)
            for other, level in still.items():
                waves.setdefault(other, Wave(before if other == pin else level))
            drive(waves, pin, Wave(before, [Edge(t_in, r, after)]))
            q = 1 if pin == cell.set_pin else 0
            out.append((pin, edge, _charge_point(cell, pin, edge, waves, q, r, t_in, t_charge, t_end)))
    return out


def _charge_point(cell: Cell, pin: str, edge: str, waves: dict[str, Wave], q: int, r: float, t_in: float,
                  t_charge: float, t_end: float) -> Point:
    """A capacitance point: the charge drawn through the pin's source over its ramp, and the outputs
    at the levels of IQ = q at the end."""
    checks = [Check(node(output), level) for output, level in _output_levels(cell, q).items()]
    return Point(f"{pin} {edge}", waves, t_end, t_in, checks, entry=f"capacitance of {pin}, {edge}",
                 extra=[("charge", f"integ i(v{node(pin)}) from={t_in - r / 2:.6e} to={t_charge:.6e}")])


def _latch_capacitance_points(cell: Cell, r: float, t_in: float, t_charge: float,
                              t_end: float) -> list[tuple[str, str, Point]]:
    """Capacitance points of a latch holding 0 with every input low, so that no edge opens it.

    A falling pin first rises at SIDE_TIME, the enable pin after the initial write closed the latch.
    """
    out = []
    for pin in cell.inputs:
        for edge, (before, after) in (("rise", (0, 1)), ("fall", (1, 0))):
            still = {other: 0 for other in cell.inputs if other not in (cell.clock, cell.data)}
            if pin != cell.clock:
                still[pin] = before
            waves = latch_waves(cell, 0, still, before if pin == cell.data else 0)
            # the enable pin rises again halfway to its own fall
            if pin == cell.clock and before == 1:
                closed = waves[pin].edges[0].t
                waves[pin].edges.append(Edge(closed + (t_in - closed) / 2, ramp(INIT_SLEW), 1))
            waves[pin].edges.append(Edge(t_in, r, after))
            out.append((pin, edge, _charge_point(cell, pin, edge, waves, 0, r, t_in, t_charge, t_end)))
    return out


def capacitances(points: list[tuple[str, str, Point]], values: list[dict[str, float]], vdd: float) -> dict[str, dict]:
    """Input pin -> rise and fall capacitance in pF (charge drawn from the source over the swing)."""
    if len(points) != len(values):
        raise CharError(f"{len(points)} capacitance points but {len(values)} results")
    out: dict[str, dict] = {}
    for (pin, edge, point), got in zip(points, values):
        if "charge" not in got or not passes(point, got, vdd):
            raise CharError(f"{point.entry}: no charge, or the outputs end away from the state the run sets up: {got}")
        out.setdefault(pin, {})[edge] = abs(got["charge"]) / vdd / PF
    for pin, caps in out.items():
        if set(caps) != {"rise", "fall"}:
            raise CharError(f"capacitance of {pin}: {', '.join(sorted(caps))} edge only")
        caps["capacitance"] = max(caps["rise"], caps["fall"])
    return out
