"""Stimuli and pass/fail criteria."""
from __future__ import annotations

from dataclasses import dataclass, field, replace

from . import logic
from .config import Arc, Cell

RAMP_PER_SLEW = 1 / 0.6       # 20-80% slew -> 0-100% ramp
END_BAND = 0.10               # end state within 10% of the rail
STAND_BAND = 0.50             # a standing output never crosses half the swing
GLITCH_BAND = 0.10            # removal and hold: an output moves at most 10% of the swing
PUSH_OUT = 0.10               # recovery and setup: Q is past 50% by the reference event + 1.1 d_ref
REFERENCE_WIDTHS = 2          # a reference point moves its event this many bracket widths away
INIT_RELEASE = 0.2e-9         # 50% time of the release that fixes the stored level
INIT_SLEW = 0.01e-9           # slew of that release
INIT_SETTLE = 0.5e-9          # wait before the first event's ramp
SIDE_TIME = 0.4e-9            # 50% time of a latch's side-pin and D edges after its initial write
LATCH_SETTLE = 4e-9           # a latch's wait before the first event's ramp
OPEN_START = 0.5e-9           # start of the first ramp of a latch held open from the operating point
EDGE_GAP = 7e-12              # time between one pin's ramp and the next pin's in a write after a close
CLOCK_STORE_HIGH = 1.0e-9     # CLK high time of the pulse that stores a level in a flop without set and reset
CLOCK_STORE_DATA = 1.5e-9     # 50% time of D's move after that pulse, to the event's first level
CLOCK_STORE_SETTLE = 2.5e-9   # wait after INIT_RELEASE before the first event's ramp of such a flop


def ramp(slew: float) -> float:
    return slew * RAMP_PER_SLEW


@dataclass(frozen=True)
class Edge:
    t: float        # 50% crossing
    ramp: float     # 0-100% ramp time
    level: int      # level after the edge


@dataclass
class Wave:
    """The PWL stimulus of one pin, as a starting level and its edges."""
    v0: int
    edges: list[Edge] = field(default_factory=list)

    def check(self, pin: str) -> None:
        """Raises ValueError when an edge overlaps the one before or keeps the level."""
        last = 0.0
        level = self.v0
        for e in self.edges:
            start = e.t - e.ramp / 2
            if start < last - 1e-18 or e.ramp <= 0:
                raise ValueError(f"PWL of {pin}: edge at {e.t:.4g} s overlaps the one before")
            if e.level == level:
                raise ValueError(f"PWL of {pin}: edge at {e.t:.4g} s does not change the level")
            last, level = e.t + e.ramp / 2, e.level


@dataclass(frozen=True)
class Check:
    node: str          # deck node name, e.g. "q" or "xdut.sa"
    level: int         # expected logic level at the end
    standing: bool = False         # also never further than `band` of the swing from the level
    band: float = STAND_BAND
    since: float | None = None     # start of the standing window (s), else the point's t_watch
    deadline: float | None = None  # past 50% towards the level by this time (s)
    two_sided: bool = False        # standing: also never further than `band` beyond the rail, from
                                   # the value at the window's start on


@dataclass
class Point:
    label: str
    waves: dict[str, Wave]
    t_end: float
    t_watch: float
    checks: list[Check]
    entry: str = ""        # table entry and probe value, for messages and decks
    extra: list[tuple[str, str]] = field(default_factory=list)   # (name, `meas tran` arguments)
    params: dict[str, float] = field(default_factory=dict)       # deck parameters of this point (cload)

    def stop(self) -> float:
        return self.t_end + 0.05e-9


def node(pin: str) -> str:
    return pin.lower()


def _init(cell: Cell, stored: int, clock: int = 0, data: int | None = None) -> dict[str, Wave]:
    """Waves that store `stored` by INIT_RELEASE: set and reset waves that hold it from 0 and release
    it then, or, on a flop without them, a CLK pulse rising then over D at `stored`.

    On such a flop CLK ends at `clock` and D moves to `data` at CLOCK_STORE_DATA; the caller adds
    the event's edges with drive().
    """
    r = ramp(INIT_SLEW)
    if cell.set_pin is None:
        falls = [Edge(INIT_RELEASE + CLOCK_STORE_HIGH, r, 0)] if clock == 0 else []
        moves = [Edge(CLOCK_STORE_DATA, r, data)] if data is not None and data != stored else []
        return {cell.clock: Wave(0, [Edge(INIT_RELEASE, r, 1), *falls]), cell.data: Wave(stored, moves)}
    hold, other = (cell.set_pin, cell.reset_pin) if stored == 1 else (cell.reset_pin, cell.set_pin)
    return {hold: Wave(0, [Edge(INIT_RELEASE, r, 1)]), other: Wave(1)}


def drive(waves: dict[str, Wave], pin: str, wave: Wave) -> None:
    """Give `pin` the wave, or append its edges to the pin's wave from _init, which must end at its
    starting level."""
    if pin not in waves:
        waves[pin] = wave
        return
    before = waves[pin]
    level = before.edges[-1].level if before.edges else before.v0
    if level != wave.v0:
        raise ValueError(f"{pin} ends its storing wave at {level}, and the event starts it at {wave.v0}")
    before.edges += wave.edges


def levels_at(point: Point, t: float, leave: tuple[str, ...] = ()) -> dict[str, int]:
    """The level each input of a point has reached at time t (an edge counts from its 50% time),
    the pins of `leave` left out."""
    out = {}
    for pin, wave in point.waves.items():
        if pin in leave:
            continue
        level = wave.v0
        for edge in wave.edges:
            if edge.t <= t and edge.level is not None:
                level = edge.level
        out[pin] = level
    return out


def opens(cell: Cell, levels: dict[str, int]) -> bool:
    """True when the latch is open at these pin levels."""
    return bool(logic.value(cell.latch["enable"], levels))


def latch_waves(cell: Cell, stored: int, levels: dict[str, int], data: int, gate: str | None = None) -> dict[str, Wave]:
    """Waves that write `stored` into a latch from t = 0 and close it with `gate` (the enable pin by
    default) falling at INIT_RELEASE, then move the side pins to `levels` and D to `data` at SIDE_TIME.

    The write goes through the side levels of `levels` where they open the latch with `gate` high,
    else through the cell's open levels. The caller adds the edges of the event itself.
    """
    gate = gate or cell.clock
    r = ramp(INIT_SLEW)
    sides = {pin: level for pin, level in levels.items() if pin not in (gate, cell.data)}
    start = {cell.clock: 1, **sides, gate: 1}
    if not opens(cell, start):
        start = {cell.clock: 1, **cell.open_levels, gate: 1}
        if not opens(cell, start):
            raise ValueError(f"{cell.name}: neither the levels {levels} nor the open levels open the latch")
    waves = {gate: Wave(1, [Edge(INIT_RELEASE, r, 0)]), cell.data: Wave(stored)}
    for pin, level in start.items():
        waves.setdefault(pin, Wave(level))
    for pin, level in sides.items():
        if waves[pin].v0 != level:
            waves[pin].edges.append(Edge(SIDE_TIME, r, level))
    if data != stored:
        waves[cell.data].edges.append(Edge(SIDE_TIME, r, data))
    return waves


def _outputs(cell: Cell, q: int, standing: bool = False) -> list[Check]:
    checks = []
    for pin, function in cell.outputs.items():
        level = q if function == "IQ" else 1 - q
        checks.append(Check(node(pin), level, standing))
    checks.append(Check(f"xdut.{cell.state_node}", 1 - q))
    return checks


def _start(cell: Cell | None = None) -> float:
    """Start of the first event's ramp. A latch waits longer, because the write that stores its first
    level kicks the storage node past its rail, and a delay measured before the node has relaxed
    comes out about 5% long. A flop without set and reset waits for the pulse that stores its level
    and for D's move."""
    wait = INIT_SETTLE
    if cell is not None and cell.storage == "latch":
        wait = LATCH_SETTLE
    elif cell is not None and cell.set_pin is None:
        wait = CLOCK_STORE_SETTLE
    return INIT_RELEASE + ramp(INIT_SLEW) / 2 + wait


def clock_pulse(cell: Cell, arc: Arc, slew: float, width: float) -> list[Point]:
    """Points of a CLK high (low) pulse of 50% width `width`, one writing 0 and one writing 1."""
    r = ramp(slew)
    points = []
    for level in (0, 1):
        t1 = _start(cell) + r / 2
        high = arc.sense == "high"
        waves = _init(cell, 1 - level, clock=0 if high else 1, data=level)
        drive(waves, cell.data, Wave(level))
        drive(waves, cell.clock, Wave(0 if high else 1, [Edge(t1, r, 1 if high else 0),
                                                          Edge(t1 + width, r, 0 if high else 1)]))
        t_end = t1 + width + r / 2 + cell.settle_ns * 1e-9
        points.append(Point(f"write {level}", waves, t_end, t1, _outputs(cell, level)))
    return points


def async_pulse(cell: Cell, arc: Arc, slew: float, width: float) -> list[Point]:
    """Points of a SET_B (RESET_B) low pulse of 50% width `width`, one at CLK low and one at CLK high."""
    r = ramp(slew)
    value = 1 if arc.pin == cell.set_pin else 0
    points = []
    for clk in (0, 1):
        t1 = _start() + r / 2
        waves = _init(cell, 1 - value)
        waves[arc.pin] = Wave(1, [Edge(t1, r, 0), Edge(t1 + width, r, 1)])
        waves[cell.data] = Wave(1 - value)
        waves[cell.clock] = Wave(clk)
        t_end = t1 + width + r / 2 + cell.settle_ns * 1e-9
        points.append(Point(f"CLK={clk}", waves, t_end, t1, _outputs(cell, value)))
    return points


def enable_pulse(cell: Cell, arc: Arc, slew: float, width: float, refs: dict | None = None) -> list[Point]:
    """Points of a high (low) pulse of 50% width `width` on a pin of a latch's enable, at the side
    levels of the arc's `when`.

    High: the pulse writes the other level, writing 0 and writing 1, and the outputs and the stored
    node end at the written level. With `after_low`, the pulse follows the close of the write before
    it by the low width in `refs`. Low: the pin is high before and after the pulse, with D at the
    stored level, and the outputs never cross half the swing and end at their rails. With `settles`,
    two more points close the latch over each level and hold it closed: the stored node must stay
    within 10% of its rail, on either side, from the end of the pulse.
    """
    r = ramp(slew)
    pin = arc.pin
    levels = logic.literals(arc.when)
    if arc.sense == "high" and arc.after_low:
        return [_write_after_close(cell, arc, level, (pin, slew), (pin, slew), width, low, gate, label)
                for gate, low, label in _lows(cell, arc, refs) for level in (0, 1)]
    points = [] if arc.sense == "high" or not arc.settles else [_settling(cell, arc, level, slew, width)
                                                               for level in (0, 1)]
    for level in (0, 1):
        t_open = _start(cell) + r / 2
        if arc.sense == "high":
            waves = latch_waves(cell, 1 - level, levels, level, gate=pin)
            waves[pin].edges += [Edge(t_open, r, 1), Edge(t_open + width, r, 0)]
            t_end = t_open + width + r / 2 + cell.settle_ns * 1e-9
            points.append(Point(f"write {level}", waves, t_end, t_open, _outputs(cell, level)))
            continue

        # open, then the low pulse; the latch ends open, so its storage node follows D through the
        # mode's write path and only the outputs are judged
        waves = latch_waves(cell, level, levels, level, gate=pin)
        t_close = t_open + r + INIT_SETTLE
        waves[pin].edges += [Edge(t_open, r, 1), Edge(t_close, r, 0), Edge(t_close + width, r, 1)]
        t_end = t_close + width + r / 2 + cell.settle_ns * 1e-9
        checks = [c for c in _outputs(cell, level, standing=True) if c.standing]
        points.append(Point(f"hold {level}", waves, t_end, t_close - r / 2, checks))
    return points


def _lows(cell: Cell, arc: Arc, refs: dict | None) -> list[tuple[str, float, str]]:
    """The closing pin, the low width (s) that comes before the write and the label suffix of each
    `after_low` table of the arc, in its order. One table leaves the labels as they are."""
    lows = (refs or {}).get("after close", {})
    pins = {a.name: a.pin for a in cell.arcs}
    missing = [name for name in arc.after_low if pins.get(name) not in lows]
    if missing:
        raise ValueError(f"{arc.name}: an `after_low` point needs the low width of {', '.join(missing)}")
    several = len(arc.after_low) > 1
    return [(pins[name], lows[pins[name]], f" after {pins[name]} closes" if several else "")
            for name in arc.after_low]


def _held_open(cell: Cell, arc: Arc, stored: int, high: tuple[str, ...]) -> dict[str, Wave]:
    """Waves of a latch open from the operating point over `stored`, with the pins of `high` high and
    the other side pins at the levels of the arc's `when` (else the open levels)."""
    levels = {**cell.open_levels, **logic.literals(arc.when), **{pin: 1 for pin in high}}
    if not opens(cell, levels):
        raise ValueError(f"{cell.name} {arc.name}: the levels {levels} do not open the latch")
    waves = {pin: Wave(level) for pin, level in levels.items() if pin != cell.data}
    waves[cell.data] = Wave(stored)
    return waves


def _settling(cell: Cell, arc: Arc, level: int, slew: float, width: float) -> Point:
    """The latch open over `level` from the operating point, closed by the arc's pin and held closed:
    the stored node stays within 10% of its rail, on either side, from `width` after the close."""
    r = ramp(slew)
    waves = _held_open(cell, arc, level, (arc.pin,))
    t_close = OPEN_START + r / 2
    waves[arc.pin].edges.append(Edge(t_close, r, 0))
    t_end = t_close + width + r / 2 + cell.settle_ns * 1e-9
    state = Check(f"xdut.{cell.state_node}", 1 - level, standing=True, band=END_BAND, since=t_close + width,
                  two_sided=True)
    return Point(f"settle {level}", waves, t_end, t_close - r / 2, [state])


def _write_after_close(cell: Cell, arc: Arc, level: int, opener: tuple[str, float], closer: tuple[str, float],
                       t: float, low: float, gate: str, suffix: str = "") -> Point:
    """A write of `level` that `opener` starts and `closer` ends t later, after a write of the other
    level that `gate` closed `low` earlier.

    The latch is open from the operating point and `gate` falls at OPEN_START. D reaches its new
    level just before the first ramp of the write starts, so the stored node has none of D's help
    while it relaxes from the close. Where the other pin opens, it falls while `gate` is low and
    rises once `gate` is high again, and the low time of `gate` stretches to hold the other pin's
    fall. Ramps of different pins that follow each other stand EDGE_GAP apart, because a corner on
    a time point of the tran step (two ramps adding up to a round time) stops ngspice with
    "Timestep too small" at every retry step.
    """
    (first, first_slew), (second, second_slew) = opener, closer
    r_gate = ramp(opener[1] if first == gate else closer[1])
    r_open, r_close = ramp(first_slew), ramp(second_slew)
    if low < r_gate - 1e-18:
        raise ValueError(f"{cell.name} {arc.name}: a low width of {low:.4g} s is below {gate}'s full-swing "
                         f"floor {r_gate:.4g} s")
    waves = _held_open(cell, arc, 1 - level, (first, second))
    t_low = OPEN_START + r_gate / 2
    waves[gate].edges.append(Edge(t_low, r_gate, 0))
    if first == gate:
        # reopen with the gate, close with it or the other pin
        t_open = t_low + low + max(-t, 0.0)
        waves[gate].edges.append(Edge(t_open, r_open, 1))
        if second != gate:
            waves[second].edges.append(Edge(t_open + t, r_close, 0))
        else:
            waves[gate].edges.append(Edge(t_open + t, r_close, 0))
    else:
        # drop and raise the other pin while the gate is low, then high
        t_pin_low = t_low + (r_gate + r_open) / 2 + EDGE_GAP
        t_high = max(t_low + low, t_pin_low + (r_open + r_gate) / 2 + EDGE_GAP)
        t_open = max(t_high + (r_gate + r_open) / 2 + EDGE_GAP, t_high + r_gate + EDGE_GAP - t)
        waves[first].edges += [Edge(t_pin_low, r_open, 0), Edge(t_open, r_open, 1)]
        waves[gate].edges += [Edge(t_high, r_gate, 1), Edge(t_open + t, r_close, 0)]
    t_close = t_open + t
    r_data = ramp(INIT_SLEW)
    first_ramp = min(t_open - r_open / 2, t_close - r_close / 2)
    waves[cell.data].edges.append(Edge(first_ramp - EDGE_GAP - r_data / 2, r_data, level))
    t_end = max(t_open + r_open / 2, t_close + r_close / 2) + cell.settle_ns * 1e-9
    return Point(f"write {level}{suffix}", waves, t_end, min(t_open, t_close), _outputs(cell, level))


def _release(cell: Cell, arc: Arc, clock_slew: float, pin_slew: float, offset: float) -> tuple[dict, float, float]:
    """Waves of a release of `arc.pin` at t_clk + offset, with t_clk and the end time."""
    value = 1 if arc.pin == cell.set_pin else 0
    rc, rp = ramp(clock_slew), ramp(pin_slew)
    base = _start() + max(rc, rp) / 2
    t_clk = base + max(-offset, 0.0)
    t_rel = t_clk + offset
    other = cell.reset_pin if arc.pin == cell.set_pin else cell.set_pin
    waves = {arc.pin: Wave(0, [Edge(t_rel, rp, 1)]), other: Wave(1),
             cell.data: Wave(1 - value), cell.clock: Wave(0, [Edge(t_clk, rc, 1)])}
    t_end = max(t_clk + rc / 2, t_rel + rp / 2) + cell.settle_ns * 1e-9
    return waves, t_clk, t_end


def _data_change(cell: Cell, clock_slew: float, data_slew: float, offset: float, level: int,
                 stored: int) -> tuple[dict, float, float]:
    """Waves of a D edge to `level` at t_clk + offset over a stored level, with t_clk and the end time."""
    rc, rd = ramp(clock_slew), ramp(data_slew)
    base = _start(cell) + max(rc, rd) / 2
    t_clk = base + max(-offset, 0.0)
    t_data = t_clk + offset
    waves = _init(cell, stored, data=1 - level)
    drive(waves, cell.data, Wave(1 - level, [Edge(t_data, rd, level)]))
    drive(waves, cell.clock, Wave(0, [Edge(t_clk, rc, 1)]))
    t_end = max(t_clk + rc / 2, t_data + rd / 2) + cell.settle_ns * 1e-9
    return waves, t_clk, t_end


def _q(cell: Cell) -> str:
    return node(next(pin for pin, function in cell.outputs.items() if function == "IQ"))


def crossing(name: str, net: str, volts: float, edge: str, t_from: float) -> tuple[str, str]:
    """A `meas tran` crossing of v(net) through `volts` on its first `edge` ("rise", "fall") after t_from."""
    return name, f"when v({net})={volts:.6g} {edge}=1 td={t_from:.6e}"


def deadline(t_event: float, d_ref: float) -> float:
    """Latest time Q may pass 50%: the reference event (an edge, or a latch's data event) + 1.1 d_ref."""
    return t_event + (1 + PUSH_OUT) * d_ref


def recovery(cell: Cell, arc: Arc, clock_slew: float, pin_slew: float, t: float, refs: dict) -> list[Point]:
    """The point of a SET_B (RESET_B) release `t` before the CLK rising edge: Q takes D within 1.1 d_ref."""
    value = 1 if arc.pin == cell.set_pin else 0
    waves, t_clk, t_end = _release(cell, arc, clock_slew, pin_slew, -t)
    checks = [replace(c, deadline=deadline(t_clk, refs["take D"]["half"])) if c.node == _q(cell) else c
              for c in _outputs(cell, 1 - value)]
    return [Point("take D", waves, t_end, t_clk, checks)]


def removal(cell: Cell, arc: Arc, clock_slew: float, pin_slew: float, t: float) -> list[Point]:
    """The point of a SET_B (RESET_B) release `t` after the CLK rising edge: Q and Q_N never move more
    than 10% of the swing from their set (reset) levels."""
    value = 1 if arc.pin == cell.set_pin else 0
    waves, t_clk, t_end = _release(cell, arc, clock_slew, pin_slew, t)
    watch = t_clk - ramp(clock_slew) / 2
    checks = [replace(c, band=GLITCH_BAND) if c.standing else c for c in _outputs(cell, value, standing=True)]
    return [Point("stay", waves, t_end, watch, checks)]


def setup(cell: Cell, arc: Arc, clock_slew: float, data_slew: float, t: float, refs: dict) -> list[Point]:
    """The point of a D edge (the arc's sense) `t` before the CLK rising edge, over the other stored
    level: Q takes D within 1.1 d_ref."""
    level = 1 if arc.sense == "rise" else 0
    label = f"write {level}"
    waves, t_clk, t_end = _data_change(cell, clock_slew, data_slew, -t, level, 1 - level)
    checks = [replace(c, deadline=deadline(t_clk, refs[label]["half"])) if c.node == _q(cell) else c
              for c in _outputs(cell, level)]
    return [Point(label, waves, t_end, t_clk, checks)]


def hold(cell: Cell, arc: Arc, clock_slew: float, data_slew: float, t: float, refs: dict) -> list[Point]:
    """The point of a D edge (the arc's sense) `t` after the CLK rising edge, over the other stored
    level: Q takes the level D held at the edge, past 50% within 1.1 d_ref, and once within 1.1 times
    the reference's time to reach 10% of its rail, it stays within 10% of that rail to the end."""
    level = 0 if arc.sense == "rise" else 1
    label = f"write {level}"
    waves, t_clk, t_end = _data_change(cell, clock_slew, data_slew, t, 1 - level, 1 - level)
    late = {"deadline": deadline(t_clk, refs[label]["half"]), "since": deadline(t_clk, refs[label]["rail"])}
    checks = [replace(c, standing=True, band=GLITCH_BAND, **late) if c.node == _q(cell) else c
              for c in _outputs(cell, level)]
    return [Point(label, waves, t_end, t_clk, checks)]


def latch_open_levels(cell: Cell, arc: Arc) -> dict[str, int]:
    """Input levels that hold a latch open with the arc's closing pin high: the `when` and the closing
    pin high, other pins at the cell's open levels. Raises ValueError where the closing pin's fall
    does not close the latch there."""
    levels = {**cell.open_levels, cell.clock: 1, **logic.literals(arc.when), arc.related: 1}
    if not opens(cell, levels) or opens(cell, {**levels, arc.related: 0}):
        raise ValueError(f"{cell.name} {arc.name}: at {levels} a fall of {arc.related} does not close the latch")
    return levels


def _closing(cell: Cell, arc: Arc, close_slew: float, data_slew: float, offset: float, level: int,
             stored: int) -> tuple[dict, float, float, float]:
    """Waves of a latch held open from the operating point with D at `stored`, D moving to `level`
    at t_close + offset and the closing pin falling at t_close; with t_close, t_data and the end of
    the events."""
    rc, rd = ramp(close_slew), ramp(data_slew)
    base = OPEN_START + max(rc, rd) / 2
    t_close = base + max(-offset, 0.0)
    t_data = t_close + offset
    waves = {pin: Wave(level_) for pin, level_ in latch_open_levels(cell, arc).items() if pin != cell.data}
    waves[arc.related] = Wave(1, [Edge(t_close, rc, 0)])
    waves[cell.data] = Wave(stored, [Edge(t_data, rd, level)])
    return waves, t_close, t_data, max(t_close + rc / 2, t_data + rd / 2)


def latch_setup(cell: Cell, arc: Arc, close_slew: float, data_slew: float, t: float, refs: dict) -> list[Point]:
    """The point of a D edge (the arc's sense) `t` before the closing pin falls, the latch open from
    the start over the other level: Q takes D, past 50% within 1.1 d_ref of the D edge, d_ref being
    D->Q with the latch open (review C1), and ends within 10% of its rail."""
    level = 1 if arc.sense == "rise" else 0
    label = f"write {level}"
    waves, _, t_data, t_last = _closing(cell, arc, close_slew, data_slew, -t, level, 1 - level)
    due = deadline(t_data, refs[label]["half"])
    checks = [replace(c, deadline=due) if c.node == _q(cell) else c for c in _outputs(cell, level)]
    return [Point(label, waves, max(t_last, due) + cell.settle_ns * 1e-9, t_data, checks)]


def latch_hold(cell: Cell, arc: Arc, close_slew: float, data_slew: float, t: float) -> list[Point]:
    """The point of a D edge (the arc's sense) `t` after the closing pin falls, the latch open from
    the start at the other level: Q and Q_N never move more than 10% of the swing from the level D
    held at the close, from the start of the first of the two ramps, and end there."""
    level = 0 if arc.sense == "rise" else 1
    waves, t_close, t_data, t_last = _closing(cell, arc, close_slew, data_slew, t, 1 - level, level)
    watch = min(t_close - ramp(close_slew) / 2, t_data - ramp(data_slew) / 2)
    checks = [replace(c, band=GLITCH_BAND) if c.standing else c for c in _outputs(cell, level, standing=True)]
    return [Point(f"hold {level}", waves, t_last + cell.settle_ns * 1e-9, watch, checks)]


def _closed_before(cell: Cell, arc: Arc, waves: dict[str, Wave], t: float) -> None:
    """Raises ValueError unless the latch is closed at time t with the `when` holding, and the enable
    high opens it with the mode pin high and not with the mode pin low, at legal levels."""
    levels = levels_at(Point("", waves, t, t, []), t)
    both = {**levels, arc.pin: 1, arc.related: 1}
    if (opens(cell, levels) or not logic.value(arc.when, levels) or not opens(cell, both)
            or opens(cell, {**both, arc.pin: 0}) or (cell.legal and not logic.value(cell.legal, both))):
        raise ValueError(f"{cell.name} {arc.name}: at {levels} the mode pin and {arc.related} do not open "
                         f"and close the latch under `when` {arc.when}")


def mode_setup(cell: Cell, arc: Arc, enable_slew: float, pin_slew: float, t: float,
               refs: dict | None = None) -> list[Point]:
    """Points of a mode pin rising `t` before the enable falls, the latch closed by the mode pin
    until then, one writing 0 and one writing 1: the short enable they make writes D cleanly, and
    the outputs and the stored node end within 10% of the new rails. With `after_low`, the write
    before them was closed by the pin of each of its tables, that low width in `refs` before the pin
    rose again."""
    opener, closer = (arc.pin, pin_slew), (arc.related, enable_slew)
    if arc.after_low:
        return [_write_after_close(cell, arc, level, opener, closer, t, low, gate, label)
                for gate, low, label in _lows(cell, arc, refs) for level in (0, 1)]
    return _short_enable(cell, arc, opener, closer, t)


def mode_hold(cell: Cell, arc: Arc, enable_slew: float, pin_slew: float, t: float,
              refs: dict | None = None) -> list[Point]:
    """Points of a mode pin falling `t` after the enable rises, the latch closed by the enable until
    then, one writing 0 and one writing 1: the short enable they make writes D cleanly, and the
    outputs and the stored node end within 10% of the new rails. With `after_low`, the write before
    them was closed by the pin of each of its tables, that low width in `refs` before the pin rose
    again."""
    opener, closer = (arc.related, enable_slew), (arc.pin, pin_slew)
    if arc.after_low:
        return [_write_after_close(cell, arc, level, opener, closer, t, low, gate, label)
                for gate, low, label in _lows(cell, arc, refs) for level in (0, 1)]
    return _short_enable(cell, arc, opener, closer, t)


def _short_enable(cell: Cell, arc: Arc, opener: tuple[str, float], closer: tuple[str, float],
                  t: float) -> list[Point]:
    """Points of one pin (name, transition) opening the latch and another closing it `t` later,
    after a write that the opener closed, writing 0 and writing 1."""
    (first, r_open), (second, r_close) = ((pin, ramp(slew)) for pin, slew in (opener, closer))
    points = []
    for level in (0, 1):
        waves = latch_waves(cell, 1 - level, {**logic.literals(arc.when), second: 1}, level, gate=first)
        t_open = _start(cell) + max(r_open, r_close) / 2 + max(-t, 0.0)
        t_close = t_open + t
        _closed_before(cell, arc, waves, min(t_open, t_close) - max(r_open, r_close) / 2)
        waves[first].edges.append(Edge(t_open, r_open, 1))
        waves[second].edges.append(Edge(t_close, r_close, 0))
        t_end = max(t_open + r_open / 2, t_close + r_close / 2) + cell.settle_ns * 1e-9
        points.append(Point(f"write {level}", waves, t_end, min(t_open, t_close), _outputs(cell, level)))
    return points


def latch_reference_points(cell: Cell, arc: Arc, index: tuple[float, ...], vdd: float) -> list[Point]:
    """Points that measure d_ref of a latch's D setup: D->Q from the D edge with the latch open, the
    close REFERENCE_WIDTHS bracket widths later."""
    low, high = arc.bracket_ns or cell.bracket_ns[arc.cls]
    away = (high - low) * REFERENCE_WIDTHS * 1e-9
    late = {f"write {level}": {"half": 0.0, "rail": 0.0} for level in (0, 1)}
    return _references(cell, latch_setup(cell, arc, index[0], index[1], away, late), index[1], vdd)


def _references(cell: Cell, points: list[Point], slew: float, vdd: float) -> list[Point]:
    """The probe points as reference points: end states only, and Q's crossings of 50% and of 10%
    from its rail, searched from the start of the ramp (of transition `slew`) at t_watch."""
    out = []
    for p in points:
        q = next(c for c in p.checks if c.node == _q(cell))
        edge = "rise" if q.level == 1 else "fall"
        start = p.t_watch - ramp(slew) / 2
        rail = (1 - GLITCH_BAND) * vdd if q.level == 1 else GLITCH_BAND * vdd
        extra = [crossing("half", q.node, 0.5 * vdd, edge, start), crossing("rail", q.node, rail, edge, start)]
        out.append(Point(p.label, p.waves, p.t_end, p.t_watch, [Check(c.node, c.level) for c in p.checks],
                         extra=extra))
    return out


def is_mode_pin(cell: Cell, arc: Arc) -> bool:
    """A latch's setup or hold of a pin of its enable other than the enable pin: a mode pin."""
    return cell.storage == "latch" and arc.cls in ("setup", "hold") and arc.pin != cell.data


def reference_points(cell: Cell, arc: Arc, index: tuple[float, ...], vdd: float) -> list[Point]:
    """Points that measure d_ref, CLK->Q from the edge, with the constrained event REFERENCE_WIDTHS
    bracket widths away.

    Each point's label is the label of the probe point that uses its d_ref. Removal needs none.
    """
    if arc.cls not in ("recovery", "setup", "hold") or is_mode_pin(cell, arc):
        return []
    if cell.storage == "latch":
        return latch_reference_points(cell, arc, index, vdd) if arc.cls == "setup" else []
    low, high = cell.bracket_ns[arc.cls]
    away = (high - low) * REFERENCE_WIDTHS * 1e-9
    late = {label: {"half": 0.0, "rail": 0.0} for label in ("take D", "write 0", "write 1")}
    probe = {"recovery": recovery, "setup": setup, "hold": hold}[arc.cls]
    return _references(cell, probe(cell, arc, index[0], index[1], away, late), index[0], vdd)


def reference_delays(points: list[Point], values: list[dict[str, float]], vdd: float, entry: str) -> dict[str, dict]:
    """Each reference point's times (s) from the edge: Q past 50% (`half`, d_ref) and within 10% of its
    rail (`rail`), by label. A point that does not end as it writes is an error."""
    out = {}
    for p, got in zip(points, values, strict=True):
        if not passes(p, got, vdd):
            raise ValueError(f"{entry}: reference point {p.label} does not end in the state it writes: {got}")
        times = {name: got[name] - p.t_watch for name in ("half", "rail")}
        if not 0 < times["half"] < times["rail"]:
            raise ValueError(f"{entry}: reference point {p.label} gives d_ref {times['half']:.4g} s and "
                             f"{times['rail']:.4g} s to the rail")
        out[p.label] = times
    return out


def points_for(cell: Cell, arc: Arc, index: tuple[float, ...], value: float, refs: dict | None = None) -> list[Point]:
    """Points of one probe; `index` holds the entry's transitions in seconds (related[, constrained]).

    Recovery, setup and hold take `refs`, the d_ref (s) of each point label from reference_points.
    """
    if arc.cls == "clock_pulse":
        return clock_pulse(cell, arc, index[0], value)
    if arc.cls == "async_pulse":
        return async_pulse(cell, arc, index[0], value)
    if arc.cls == "enable_pulse":
        return enable_pulse(cell, arc, index[0], value, refs)
    if arc.cls == "recovery":
        return recovery(cell, arc, index[0], index[1], value, refs)
    if arc.cls == "removal":
        return removal(cell, arc, index[0], index[1], value)
    if is_mode_pin(cell, arc):
        return (mode_setup if arc.cls == "setup" else mode_hold)(cell, arc, index[0], index[1], value, refs)
    if cell.storage == "latch" and arc.cls == "setup":
        return latch_setup(cell, arc, index[0], index[1], value, refs)
    if cell.storage == "latch" and arc.cls == "hold":
        return latch_hold(cell, arc, index[0], index[1], value)
    if arc.cls == "setup":
        return setup(cell, arc, index[0], index[1], value, refs)
    if arc.cls == "hold":
        return hold(cell, arc, index[0], index[1], value, refs)
    raise ValueError(f"unknown arc class {arc.cls}")


def floor(arc: Arc, index: tuple[float, ...]) -> float | None:
    """The narrowest full-swing pulse at this slew (its 0-100% ramp), or None where the class has no floor."""
    if arc.cls in ("clock_pulse", "async_pulse", "enable_pulse"):
        return ramp(index[0])
    return None


def measures(i: int, point: Point) -> list[str]:
    """`.control` lines that measure point i's checks and echo them as ODCW lines."""
    lines = []
    for j, check in enumerate(point.checks):
        name = f"e{j}"
        lines.append(f"meas tran {name} find v({check.node}) at={point.t_end:.6e}")
        lines.append(f'echo "ODCW {i} {name} $&{name}"')
        if check.standing:
            kind, other = ("max", "min") if check.level == 0 else ("min", "max")
            since = point.t_watch if check.since is None else check.since
            lines.append(f"meas tran x{j} {kind} v({check.node}) from={since:.6e} to={point.t_end:.6e}")
            lines.append(f'echo "ODCW {i} x{j} $&x{j}"')
            if check.two_sided:
                # max and min take the time points inside the window only, and ngspice's step may be
                # long where the node moves slowly, so the value at the start is read as well
                lines.append(f"meas tran y{j} {other} v({check.node}) from={since:.6e} to={point.t_end:.6e}")
                lines.append(f'echo "ODCW {i} y{j} $&y{j}"')
                lines.append(f"meas tran z{j} find v({check.node}) at={since:.6e}")
                lines.append(f'echo "ODCW {i} z{j} $&z{j}"')
        if check.deadline is not None:
            lines.append(f"meas tran d{j} find v({check.node}) at={check.deadline:.6e}")
            lines.append(f'echo "ODCW {i} d{j} $&d{j}"')
    for name, arguments in point.extra:
        lines.append(f"meas tran {name} {arguments}")
        lines.append(f'echo "ODCW {i} {name} $&{name}"')
    return lines


def expected_names(point: Point) -> list[str]:
    names = []
    for j, check in enumerate(point.checks):
        names.append(f"e{j}")
        if check.standing:
            names.append(f"x{j}")
        if check.standing and check.two_sided:
            names += [f"y{j}", f"z{j}"]
        if check.deadline is not None:
            names.append(f"d{j}")
    return names + [name for name, _ in point.extra]


def _extreme(check: Check, values: dict[str, float], j: int, inner: bool) -> float:
    """A standing check's furthest value towards the other rail (`inner`) or beyond its own rail;
    a two-sided check counts the value at the window's start as well."""
    if not check.two_sided:
        return values[f"x{j}"]
    got = values[f"x{j}"] if inner else values[f"y{j}"]
    towards_one = (check.level == 1) != inner
    return max(got, values[f"z{j}"]) if towards_one else min(got, values[f"z{j}"])


def margin(point: Point, values: dict[str, float], vdd: float) -> float | None:
    """The least margin (V) of the point's deadline and glitch checks, or None where it has none or
    an end state misses its band, as the end state is a step, not a slope, in the probe value.

    A deadline's margin is how far Q is past 50% at the deadline, and a glitch's is how far the
    extreme stays inside its band. Each is positive where its check holds.
    """
    high, low = (1 - END_BAND) * vdd, END_BAND * vdd
    out = []
    for j, check in enumerate(point.checks):
        end = values[f"e{j}"]
        if (check.level == 1 and end < high) or (check.level == 0 and end > low):
            return None
        sign = 1 if check.level == 1 else -1
        if check.standing:
            out.append(sign * (_extreme(check, values, j, inner=True) - vdd * (0.5 + sign * (0.5 - check.band))))
        if check.standing and check.two_sided:
            out.append(sign * (vdd * (0.5 + sign * (0.5 + check.band)) - _extreme(check, values, j, inner=False)))
        if check.deadline is not None:
            out.append(sign * (values[f"d{j}"] - 0.5 * vdd))
    return min(out, default=None)


def passes(point: Point, values: dict[str, float], vdd: float) -> bool:
    """True when every check of the point holds at supply `vdd`."""
    # Round the band edges to 1 nV, because ngspice prints 6 digits and a reading on an edge must pass.
    high, low = round((1 - END_BAND) * vdd, 9), round(END_BAND * vdd, 9)
    half = round(0.5 * vdd, 9)
    for j, check in enumerate(point.checks):
        end = values[f"e{j}"]
        if check.level == 1 and end < high:
            return False
        if check.level == 0 and end > low:
            return False
        if check.standing:
            extreme = _extreme(check, values, j, inner=True)
            if check.level == 1 and extreme < round((1 - check.band) * vdd, 9):
                return False
            if check.level == 0 and extreme > round(check.band * vdd, 9):
                return False
        if check.standing and check.two_sided:
            beyond = _extreme(check, values, j, inner=False)
            if check.level == 1 and beyond > round((1 + check.band) * vdd, 9):
                return False
            if check.level == 0 and beyond < round(-check.band * vdd, 9):
                return False
        if check.deadline is not None:
            at = values[f"d{j}"]
            if (check.level == 1 and at < half) or (check.level == 0 and at > half):
                return False
    return True
