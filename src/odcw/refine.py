"""Grid refinement of constraint tables."""
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product
from typing import Callable, Hashable

from .table import Table

DIGITS = 6          # index values in ns are rounded to 1 fs, so a point has one key
NEAREST = 0.001     # ns; a kink closer than 1 ps of slew to an index value is not a new point
SAME = 1e-9         # ns; window ends this close are one, as a window comes back through seconds


@dataclass(frozen=True)
class Value:
    """A measured limit (ns), or only the window it was shown to lie in (lo < limit <= hi).

    `note` says why a window check gave no answer (the early end passes while the late end fails);
    the table is then a miss.
    """
    value: float | None
    edge_limited: bool = False
    lo: float | None = None
    hi: float | None = None
    note: str | None = None


@dataclass(frozen=True)
class Request:
    """One point to measure: a full value, or with `window` only whether the limit lies in it."""
    name: Hashable
    point: tuple[float, ...]
    guess: float                                  # ns, centre of a first bracket
    window: tuple[float, float] | None = None     # ns, (lo, hi)
    known: tuple[float, float] | None = None      # ns, a window shown before, to go on from


@dataclass
class Check:
    """One interval midpoint, cell centre (axis None) or kink against the table's interpolation there."""
    point: tuple[float, ...]
    axis: int | None
    measured: float | None          # None: within the window, not measured further
    interpolated: float
    kind: str = "midpoint"

    @property
    def error(self) -> float | None:
        return None if self.measured is None else self.measured - self.interpolated


@dataclass
class Grid:
    """One constraint table under refinement: its axes (ns), every value measured and its floor."""
    axes: list[list[float]]
    values: dict[tuple[float, ...], Value]
    floor: Callable[[float], float] | None = None     # edge-limited floor (ns) of a pulse table
    added: list[tuple[int, float, str]] = field(default_factory=list)
    checks: list[Check] = field(default_factory=list)
    history: list[list[Check]] = field(default_factory=list)     # the checks of every pass
    passes: int = 0
    status: str = "open"            # open, met or missed
    note: str | None = None         # why a missed table could not be refined

    def table(self) -> Table:
        if len(self.axes) == 1:
            return Table(self.axes[0], [self.values[(x,)].value for x in self.axes[0]])
        return Table(self.axes[0], [[self.values[(x, y)].value for y in self.axes[1]] for x in self.axes[0]],
                     self.axes[1])

    def at(self, point: tuple[float, ...]) -> float:
        return self.table().at(*point)

    def points(self) -> list[tuple[float, ...]]:
        return [tuple(p) for p in product(*self.axes)]

    def worst(self) -> Check | None:
        measured = [c for c in self.checks if c.measured is not None]
        return max(measured, key=lambda c: abs(c.error), default=None)


def key(x: float) -> float:
    return round(x, DIGITS)


def midpoint(a: float, b: float) -> float:
    return key((a + b) / 2)


def midpoints(grid: Grid) -> list[tuple[int | None, tuple[float, ...], str]]:
    """(axis, point, kind) of the midpoint of every interval of each axis, the last included, at
    every index value of the other axis; in 2-D also the centre of every cell (axis None); in a
    pulse table also the kink of every interval whose ends differ in edge limitation, as the
    interpolation is off by most there."""
    out = []
    for axis, values in enumerate(grid.axes):
        for a, b in zip(values, values[1:]):
            other = [grid.axes[k] if k != axis else [midpoint(a, b)] for k in range(len(grid.axes))]
            out += [(axis, tuple(p), "midpoint") for p in product(*other)]
    if len(grid.axes) == 2:
        centres = [[midpoint(a, b) for a, b in zip(v, v[1:])] for v in grid.axes]
        out += [(None, tuple(p), "centre") for p in product(*centres)]
    if grid.floor is not None and len(grid.axes) == 1:
        values = grid.axes[0]
        for a, b in zip(values, values[1:]):
            s = kink(grid, a, b)
            if s is not None and s != midpoint(a, b):
                out.append((0, (s,), "kink"))
    return out


def window(interpolated: float, bound: float, resolution: float) -> tuple[float, float]:
    """The window a limit must lie in for the gate to hold at that point (ns).

    A measured value stands up to one resolution above the true limit, so the low side allows
    bound - resolution and the high side the whole bound.
    """
    return interpolated - (bound - resolution), interpolated + bound


def within(error: float | None, bound: float, resolution: float) -> bool:
    """True when a limit `error` away from the interpolation keeps the gate at that point; None is a
    limit shown to lie in the window."""
    if error is None:
        return True
    lo, hi = window(0.0, bound, resolution)
    return lo < error <= hi


def kink(grid: Grid, a: float, b: float) -> float | None:
    """Slew where the cell-limited width meets the floor between `a` and `b` (ns), or None.

    The cell-limited side is a line through its two points nearest the kink (one point: a constant
    width). The floor is linear in slew.
    """
    if grid.floor is None or len(grid.axes) != 1:
        return None
    va, vb = grid.values[(a,)], grid.values[(b,)]
    if va.edge_limited == vb.edge_limited:
        return None
    side = a if not va.edge_limited else b

    # slope of the cell-limited side from its two points nearest the kink
    limited = sorted(x for (x,), v in grid.values.items() if v.value is not None and not v.edge_limited)
    near = [x for x in limited if x <= a][-2:] if side == a else [x for x in limited if x >= b][:2]
    slope = 0.0
    if len(near) == 2:
        slope = (grid.values[(near[1],)].value - grid.values[(near[0],)].value) / (near[1] - near[0])
    width = grid.values[(side,)].value

    # solve width + slope (s - side) = floor(s), the floor being f0 + f1 s
    f0 = grid.floor(0.0)
    f1 = grid.floor(1.0) - f0
    if abs(f1 - slope) < 1e-12:
        return None
    s = key((width - slope * side - f0) / (f1 - slope))
    lo, hi = min(a, b), max(a, b)
    if not lo + NEAREST < s < hi - NEAREST:
        return None
    return s


def additions(grid: Grid, checks: list[Check], bound: float, resolution: float) -> list[tuple[int, float, str]]:
    """(axis, index value, reason) to add after a pass: every missed midpoint, the more bent axis of
    a missed centre, and in a pulse table the kink of a missed interval whose ends differ in edge
    limitation."""
    out: dict[tuple[int, float], str] = {}
    for c in checks:
        if within(c.error, bound, resolution):
            continue
        if c.axis is None:
            axis = bent_axis(grid, c.point)
            out.setdefault((axis, c.point[axis]), c.kind)
        else:
            out.setdefault((c.axis, c.point[c.axis]), c.kind)
        if grid.floor is None:
            continue

        # a kink beside the missed midpoint
        x = c.point[0]
        values = grid.axes[0]
        i = max(k for k, v in enumerate(values) if v < x)
        a, b = values[i], values[i + 1]
        trial = Grid([sorted(values + [x])], grid.values, grid.floor)
        for u, v in ((a, x), (x, b)):
            s = kink(trial, u, v)
            if s is not None:
                out.setdefault((0, s), "kink")
    return [(axis, x, why) for (axis, x), why in sorted(out.items())]


def bent_axis(grid: Grid, centre: tuple[float, float]) -> int:
    """The axis to split for a missed cell centre: the one whose interpolation error, estimated from
    the second difference of the index values around the cell, is the larger (axis 0 on a tie).

    A bilinear table is exact for the cross term, so a centre's error is about the sum of the two
    axes' midpoint errors, and splitting the more bent axis removes the larger share.
    """
    estimates = []
    for axis in (0, 1):
        values = grid.axes[axis]
        other = grid.axes[1 - axis]
        i = max(k for k, v in enumerate(values) if v < centre[axis])
        j = max(k for k, v in enumerate(other) if v < centre[1 - axis])
        h = values[i + 1] - values[i]

        # three index values with this interval, the neighbour on the right where there is one
        trio = values[i:i + 3] if i + 2 < len(values) else values[max(i - 1, 0):i + 2]
        if len(trio) < 3:
            estimates.append(0.0)
            continue
        bends = []
        for y in other[j:j + 2]:
            f = [grid.values[(x, y) if axis == 0 else (y, x)].value for x in trio]
            slope_lo = (f[1] - f[0]) / (trio[1] - trio[0])
            slope_hi = (f[2] - f[1]) / (trio[2] - trio[1])
            bends.append(abs(2 * (slope_hi - slope_lo) / (trio[2] - trio[0])))
        estimates.append(max(bends) * h * h / 8)
    return 0 if estimates[0] >= estimates[1] else 1


Measure = Callable[[list[Request]], list[Value]]


def decided(have: Value | None, span: tuple[float, float]) -> bool:
    """True when a point needs no new run for this window: it has a value, or an earlier window
    that lies inside this one. A point whose interpolation moved since its check is run again."""
    if have is None:
        return False
    return have.value is not None or (span[0] - SAME <= have.lo and have.hi <= span[1] + SAME)


def refine(grids: dict[Hashable, Grid], measure: Measure, passes: int,
           bound: dict[Hashable, float], resolution: dict[Hashable, float]) -> dict[Hashable, Grid]:
    """Refine every grid in lock-step until its midpoints hold the bound, at most `passes` additions.

    `measure` takes Requests and returns one Value each (ns). Every point of a grid's axes must
    already have a value. A grid ends `met`, or `missed` when the last pass still finds a midpoint
    off by more than the bound.
    """
    for name, grid in grids.items():
        missing = [p for p in grid.points() if grid.values.get(p, Value(None)).value is None]
        if missing:
            raise ValueError(f"{name}: grid points without a value: {missing}")

    for done in range(passes + 1):
        open_grids = {name: g for name, g in grids.items() if g.status == "open"}
        if not open_grids:
            break

        # check each point against its window, unless a value or an earlier window already decides it
        batch = []
        planned = {name: midpoints(grid) for name, grid in open_grids.items()}
        for name, grid in open_grids.items():
            seen = set()
            for _, point, _ in planned[name]:
                guess = grid.at(point)
                span = window(guess, bound[name], resolution[name])
                if point not in seen and not decided(grid.values.get(point), span):
                    seen.add(point)
                    batch.append(Request(name, point, guess, span))
        for request, got in zip(batch, _measure(measure, batch)):
            if got.note is not None:
                grid = grids[request.name]
                grid.status, grid.passes = "missed", done
                grid.note = grid.note or f"{got.note} at {list(request.point)} ns"
                continue
            grids[request.name].values[request.point] = got

        # compare each with the interpolation
        fill = []
        for name, grid in open_grids.items():
            if grid.status == "missed":
                continue
            grid.checks = [Check(point, axis, grid.values[point].value, grid.at(point), kind)
                           for axis, point, kind in planned[name]]
            late = [c.point for c in grid.checks
                    if not decided(grid.values[c.point], window(c.interpolated, bound[name], resolution[name]))]
            if late:
                raise ValueError(f"{name}: points {late} hold a window of another interpolation")
            grid.history.append(grid.checks)
            grid.passes = done
            adds = additions(grid, grid.checks, bound[name], resolution[name])
            if not adds:
                grid.status = "met"
                continue
            if done == passes:
                grid.status = "missed"
                continue

            # add the points and list the grid points still without a value
            old = Grid([list(a) for a in grid.axes], grid.values, grid.floor)
            for axis, x, why in adds:
                if x not in grid.axes[axis]:
                    grid.axes[axis] = sorted(grid.axes[axis] + [x])
                    grid.added.append((axis, x, why))
            for p in grid.points():
                have = grid.values.get(p)
                if have is None:
                    fill.append(Request(name, p, _guess(old, grid, p)))
                elif have.value is None:
                    fill.append(Request(name, p, (have.lo + have.hi) / 2, known=(have.lo, have.hi)))

        # measure the new grid points
        for request, got in zip(fill, _measure(measure, fill)):
            grids[request.name].values[request.point] = got
    return grids


def _measure(measure: Measure, batch: list) -> list[Value]:
    if not batch:
        return []
    got = measure(batch)
    if len(got) != len(batch):
        raise ValueError(f"measure returned {len(got)} values for {len(batch)} points")
    for request, value in zip(batch, got):
        if request.window is None and value.value is None:
            raise ValueError(f"{request.name} at {request.point}: no value measured")
    return got


def _guess(old: Grid, new: Grid, point: tuple[float, ...]) -> float:
    """A first value for a new grid point: in 2-D the mean of its measured neighbours along each
    axis of the new grid; in a pulse table the floor, as a kink lies on it; else the old grid's
    interpolation."""
    near = []
    for axis, values in enumerate(new.axes):
        i = values.index(point[axis])
        for j in (i - 1, i + 1):
            if 0 <= j < len(values):
                p = tuple(values[j] if k == axis else point[k] for k in range(len(point)))
                if p in new.values and new.values[p].value is not None:
                    near.append(new.values[p].value)
    if near and len(point) > 1:
        return sum(near) / len(near)
    if new.floor is not None:
        return new.floor(point[0])
    return old.at(point)
