"""Stimuli and pass/fail criteria."""
from __future__ import annotations

from dataclasses import dataclass, field

from .config import Arc, Cell

RAMP_PER_SLEW = 1 / 0.6       # 20-80% slew -> 0-100% ramp
END_BAND = 0.10               # end state within 10% of the rail
STAND_BAND = 0.50             # a standing output never crosses half the swing
INIT_RELEASE = 0.2e-9         # 50% time of the release that fixes the stored level
INIT_SLEW = 0.01e-9           # slew of that release
INIT_SETTLE = 0.5e-9          # wait before the first event's ramp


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
    standing: bool = False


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


def _init(cell: Cell, stored: int) -> dict[str, Wave]:
    """Set and reset waves that hold `stored` from 0 and release it at INIT_RELEASE."""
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
    """Points of a CLK high (low) pulse of 50% width `width`, one writing 0 and one writing 1."""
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


def recovery(cell: Cell, arc: Arc, clock_slew: float, pin_slew: float, t: float) -> list[Point]:
    """The point of a SET_B (RESET_B) release `t` before the CLK rising edge."""
    value = 1 if arc.pin == cell.set_pin else 0
    waves, t_clk, t_end = _release(cell, arc, clock_slew, pin_slew, -t)
    return [Point("take D", waves, t_end, t_clk, _outputs(cell, 1 - value))]


def removal(cell: Cell, arc: Arc, clock_slew: float, pin_slew: float, t: float) -> list[Point]:
    """The point of a SET_B (RESET_B) release `t` after the CLK rising edge, with Q checked as standing."""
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
    return names + [name for name, _ in point.extra]


def passes(point: Point, values: dict[str, float], vdd: float) -> bool:
    """True when every check of the point holds at supply `vdd`."""
    # Round the band edges to 1 nV, because ngspice prints 6 digits and a reading on an edge must pass.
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
