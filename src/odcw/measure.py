"""Stimuli and pass/fail criteria of every constraint class (section 6 of the plan).

A probe is one value (a pulse width, or a release time before/after the clock edge) of one table entry.
It expands into points: one transient run each, with its own PWL stimuli. A probe passes only if every
point passes: both stored levels for a clock pulse, both clock levels for an asynchronous pulse.

Times are in seconds here. A slew is the 20-80% transition; the PWL ramp runs rail to rail in slew/0.6.
An edge time is the 50% crossing of that ramp.

Pass/fail is read from end-state values only (`meas ... FIND v(node) AT=t`, and MIN/MAX over a window):
  - every checked node within 10% of its expected rail at the end of the settle window;
  - an output that must stand (removal) never crosses 50% of the swing towards the other rail.
No crossing is measured, so no measure can be missing on the failing side.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .config import Arc, Cell

RAMP_PER_SLEW = 1 / 0.6       # 20-80% slew -> 0-100% ramp
END_BAND = 0.10               # end state within 10% of the rail
STAND_BAND = 0.50             # a standing output never crosses half the swing
INIT_RELEASE = 0.2e-9         # set/reset that fixes the first state is released here (50%)
INIT_SLEW = 0.01e-9           # slew of that release, and of D
INIT_SETTLE = 0.5e-9          # after the release, before the first event's ramp starts


def ramp(slew: float) -> float:
    return slew * RAMP_PER_SLEW


@dataclass(frozen=True)
class Edge:
    t: float        # 50% crossing
    ramp: float     # 0-100% ramp time
    level: int      # level after the edge


@dataclass
class Wave:
    """PWL stimulus of one pin as data: a starting level and its edges."""
    v0: int
    edges: list[Edge] = field(default_factory=list)

    def check(self, pin: str) -> None:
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
    standing: bool = False


@dataclass
class Point:
    label: str
    waves: dict[str, Wave]
    t_end: float
    t_watch: float
    checks: list[Check]
    entry: str = ""        # the table entry and probe value this point belongs to, for messages and decks

    def stop(self) -> float:
        return self.t_end + 0.05e-9


def node(pin: str) -> str:
    return pin.lower()


def _init(cell: Cell, stored: int) -> dict[str, Wave]:
    """Set and reset pins: the one that gives `stored` is held active from 0 and released at INIT_RELEASE."""
    r = ramp(INIT_SLEW)
    hold, other = (cell.set_pin, cell.reset_pin) if stored == 1 else (cell.reset_pin, cell.set_pin)
    return {hold: Wave(0, [Edge(INIT_RELEASE, r, 1)]), other: Wave(1)}


def _outputs(cell: Cell, q: int, standing: bool = False) -> list[Check]:
    checks = []
    for pin, function in cell.outputs.items():
        level = q if function == "IQ" else 1 - q
        checks.append(Check(node(pin), level, standing))
    checks.append(Check(f"xdut.{cell.state_node}", 1 - q))
    return checks


def _start() -> float:
    return INIT_RELEASE + ramp(INIT_SLEW) / 2 + INIT_SETTLE


def clock_pulse(cell: Cell, arc: Arc, slew: float, width: float) -> list[Point]:
    """CLK high (low) pulse of 50% width `width`, writing each level L over a stored !L.

    High pulse: CLK low from 0, D = L, so the master holds L; CLK rises, then falls after `width`.
    Low pulse: CLK high from 0, both latches forced to !L; D = L; CLK falls, then rises after `width`.
    Pass: Q = L, Q_N = !L and the slave node = !L at the end of the settle window.
    """
    r = ramp(slew)
    points = []
    for level in (0, 1):
        t1 = _start() + r / 2
        high = arc.sense == "high"
        waves = _init(cell, 1 - level)
        waves[cell.data] = Wave(level)
        waves[cell.clock] = Wave(0 if high else 1, [Edge(t1, r, 1 if high else 0), Edge(t1 + width, r, 0 if high else 1)])
        t_end = t1 + width + r / 2 + cell.settle_ns * 1e-9
        points.append(Point(f"write {level}", waves, t_end, t1, _outputs(cell, level)))
    return points


def async_pulse(cell: Cell, arc: Arc, slew: float, width: float) -> list[Point]:
    """SET_B (RESET_B) low pulse of 50% width `width` over the opposite stored level, at CLK low and CLK high.

    D holds the opposite level, so a master open to D (CLK low) works against the set (reset).
    Pass: Q, Q_N and the slave node at the set (reset) levels at the end of the settle window.
    """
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


def _release(cell: Cell, arc: Arc, clock_slew: float, pin_slew: float, offset: float) -> tuple[dict, float, float]:
    """Stored level forced by `arc.pin` from 0; D the other level; release at t_clk + offset."""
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


def recovery(cell: Cell, arc: Arc, clock_slew: float, pin_slew: float, t: float) -> list[Point]:
    """Release of SET_B (RESET_B) `t` before the CLK rising edge, D at the other level.

    Pass: Q takes D (Q, Q_N and the slave node at D's levels at the end of the settle window).
    """
    value = 1 if arc.pin == cell.set_pin else 0
    waves, t_clk, t_end = _release(cell, arc, clock_slew, pin_slew, -t)
    return [Point("take D", waves, t_end, t_clk, _outputs(cell, 1 - value))]


def removal(cell: Cell, arc: Arc, clock_slew: float, pin_slew: float, t: float) -> list[Point]:
    """Release of SET_B (RESET_B) `t` after the CLK rising edge, D at the other level.

    Pass: Q stays set (reset): Q and Q_N never cross half the swing from the start of the CLK ramp
    and end within 10% of their rails; the slave node ends at its level.
    """
    value = 1 if arc.pin == cell.set_pin else 0
    waves, t_clk, t_end = _release(cell, arc, clock_slew, pin_slew, t)
    watch = t_clk - ramp(clock_slew) / 2
    return [Point("stay", waves, t_end, watch, _outputs(cell, value, standing=True))]


def points_for(cell: Cell, arc: Arc, index: tuple[float, ...], value: float) -> list[Point]:
    """Points of one probe; `index` holds the entry's transitions in seconds (related[, constrained])."""
    if arc.cls == "clock_pulse":
        return clock_pulse(cell, arc, index[0], value)
    if arc.cls == "async_pulse":
        return async_pulse(cell, arc, index[0], value)
    if arc.cls == "recovery":
        return recovery(cell, arc, index[0], index[1], value)
    if arc.cls == "removal":
        return removal(cell, arc, index[0], index[1], value)
    raise ValueError(f"unknown arc class {arc.cls}")


def floor(arc: Arc, index: tuple[float, ...]) -> float | None:
    """The narrowest full-swing pulse at this slew (its 0-100% ramp), or None where the class has no floor."""
    if arc.cls in ("clock_pulse", "async_pulse"):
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
            kind = "max" if check.level == 0 else "min"
            lines.append(f"meas tran x{j} {kind} v({check.node}) from={point.t_watch:.6e} to={point.t_end:.6e}")
            lines.append(f'echo "ODCW {i} x{j} $&x{j}"')
    return lines


def expected_names(point: Point) -> list[str]:
    names = []
    for j, check in enumerate(point.checks):
        names.append(f"e{j}")
        if check.standing:
            names.append(f"x{j}")
    return names


def passes(point: Point, values: dict[str, float], vdd: float) -> bool:
    """End state within 10% of each rail; standing outputs never past half the swing."""
    # band edges rounded to 1 nV: ngspice prints 6 digits, and a reading on the edge passes
    high, low = round((1 - END_BAND) * vdd, 9), round(END_BAND * vdd, 9)
    half = round(STAND_BAND * vdd, 9)
    for j, check in enumerate(point.checks):
        end = values[f"e{j}"]
        if check.level == 1 and end < high:
            return False
        if check.level == 0 and end > low:
            return False
        if check.standing:
            extreme = values[f"x{j}"]
            if check.level == 1 and extreme < half:
                return False
            if check.level == 0 and extreme > half:
                return False
    return True
