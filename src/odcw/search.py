"""Batched bisection of table entries."""
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product
from typing import Callable, Hashable, NamedTuple

from .errors import SearchError


@dataclass
class Entry:
    key: Hashable
    lo: float
    hi: float
    resolution: float
    floor: float | None = None
    widened: int = 0
    grow: bool = False          # each widening doubles the bracket, for brackets set about a guess
    proven: bool = False
    value: float | None = None
    edge_limited: bool = False
    probes: list[tuple[float, bool]] = field(default_factory=list)
    scores: dict[float, float] = field(default_factory=dict)    # probe value -> margin, where measured
    guessed: int = 0            # rounds at an interpolated pair
    pair: tuple[float, float] | None = None     # the last pair, where both probes had a margin

    @property
    def done(self) -> bool:
        return self.value is not None


class Verdict(NamedTuple):
    """Pass/fail of one probe and its margin: >= 0 on a pass, < 0 on a fail, in any unit that is
    about linear in the probe value near the limit; None where the probe has none."""
    ok: bool
    score: float | None = None


@dataclass
class Stats:
    rounds: int = 0
    probes: int = 0


Evaluate = Callable[[list[tuple[Hashable, float]]], list]


GUESSES = 3     # rounds at an interpolated pair before an entry goes on by bisection alone


def interpolated(e: Entry) -> tuple[float, float] | None:
    """Two probes one resolution apart about the limit where a line through two margins puts it,
    or None where bisection is the better step.

    The line runs through the last pair where it missed the limit, as that pair is the nearest and
    shows the local slope, and otherwise through the bracket's ends. Bisection takes over where a
    margin is missing or does not agree with the verdicts, the bracket is within two resolutions,
    or after GUESSES pairs.
    """
    width = e.hi - e.lo
    if width <= 2 * e.resolution or e.guessed >= GUESSES:
        return None
    ends = e.pair if e.pair is not None else (e.lo, e.hi)
    low, high = (e.scores.get(x) for x in ends)
    if low is None or high is None:
        return None
    if e.pair is None and not low < 0 <= high:
        return None
    slope = (high - low) / (ends[1] - ends[0])
    if not slope > 0:
        return None
    root = ends[0] - low / slope
    inset = e.resolution / 8
    first = min(max(root - e.resolution / 2, e.lo + inset), e.hi - inset - e.resolution)
    return first, first + e.resolution


def bisect(entries: list[Entry], evaluate: Evaluate, max_rounds: int, widenings: int,
           stats: Stats | None = None) -> list[Entry]:
    """Run rounds until every entry is done and return the entries.

    `evaluate` takes a batch of (key, value) probes and returns one pass/fail a probe, a bool or a
    Verdict with its margin. Where both ends of a proven bracket have a margin, a round probes a
    pair about the interpolated limit instead of the midpoint. Raises SearchError naming the first
    entry that cannot be done.
    """
    stats = stats if stats is not None else Stats()
    by_key = {e.key: e for e in entries}
    if len(by_key) != len(entries):
        raise SearchError("two entries share one key")

    # start pulse entries at their floor
    for e in entries:
        if e.floor is not None and e.floor > e.lo:
            width = e.hi - e.lo
            e.lo = e.floor

            # A floor that cuts away most of a bracket set about a guess would leave widenings that
            # start from a sliver, so such a bracket keeps its width above the floor.
            if e.hi - e.lo < width / 2:
                e.hi = e.lo + width
        if not e.hi > e.lo:
            raise SearchError(f"entry {e.key}: bracket [{e.lo:.4g}, {e.hi:.4g}] is empty")

    rounds = 0
    while any(not e.done for e in entries):
        if rounds >= max_rounds:
            open_keys = [e.key for e in entries if not e.done]
            raise SearchError(f"out of rounds after {max_rounds}: entries still open: {open_keys}")
        rounds += 1
        stats.rounds += 1

        # probe each end of an unproven bracket not probed before, else a pair about the interpolated
        # limit or the midpoint
        batch: list[tuple[Hashable, float]] = []
        open_entries = [e for e in entries if not e.done]
        for e in open_entries:
            if not e.proven:
                known = dict(e.probes)
                batch += [(e.key, x) for x in (e.lo, e.hi) if x not in known]
                continue
            pair = interpolated(e)
            if pair:
                e.guessed += 1
            e.pair = pair
            batch += [(e.key, x) for x in pair] if pair else [(e.key, (e.lo + e.hi) / 2)]
        results = evaluate(batch) if batch else []
        if len(results) != len(batch):
            raise SearchError(f"evaluate returned {len(results)} results for {len(batch)} probes")
        stats.probes += len(batch)

        # log every probe and its margin
        outcome: dict[Hashable, list[tuple[float, bool]]] = {}
        for (key, value), got in zip(batch, results):
            ok, score = (got.ok, got.score) if isinstance(got, Verdict) else (bool(got), None)
            by_key[key].probes.append((value, bool(ok)))
            outcome.setdefault(key, []).append((value, bool(ok)))
            if score is not None:
                by_key[key].scores[value] = score

        # prove, widen or halve each bracket
        for e in open_entries:
            seen = outcome.get(e.key, [])
            if not e.proven:
                known = dict(e.probes)
                lo_ok, hi_ok = known[e.lo], known[e.hi]
                if lo_ok and e.floor is not None and e.lo == e.floor:
                    e.value, e.edge_limited = e.floor, True
                    continue
                if lo_ok or not hi_ok:
                    if e.widened >= widenings:
                        side = "lo passes" if lo_ok else "hi fails"
                        raise SearchError(f"entry {e.key}: bracket [{e.lo:.6g}, {e.hi:.6g}] does not bracket "
                                          f"({side}) after {widenings} widenings")
                    e.widened += 1
                    width = (e.hi - e.lo) * (2 if e.grow else 1)
                    if lo_ok:
                        e.hi, e.lo = e.lo, e.lo - width
                        if e.floor is not None and e.lo <= e.floor:
                            e.lo = e.floor
                    else:
                        e.lo, e.hi = e.hi, e.hi + width
                    continue
                e.proven = True
            else:
                # A pass below a fail is not taken, so the value stays above every failing probe.
                failed = [v for v, ok in seen if not ok]
                e.lo = max([e.lo, *failed])
                e.hi = min([v for v, ok in seen if ok and v > e.lo] + [e.hi])
                if e.pair is not None and any(x not in e.scores for x in e.pair):
                    e.pair = None
            if e.hi - e.lo <= e.resolution:
                e.value = e.hi
    return entries


def by_neighbours(axes_of: dict[Hashable, list[list[float]]],
                  start: Callable[[Hashable, tuple, float | None], Entry],
                  run: Callable[[list[Entry]], None]) -> dict[tuple, Entry]:
    """Search every point of every table in waves; return the entries by (name, *point).

    The first point of each table starts from `start(name, point, None)`, its class bracket. Each
    later wave takes every point next to a finished one along one axis, from
    `start(name, point, value)` centred on the value of that neighbour (the first along the axes,
    lower index first). `run` searches one wave, all tables together.
    """
    def neighbours(axes: list[list[float]], point: tuple) -> list[tuple]:
        out = []
        for axis, values in enumerate(axes):
            i = values.index(point[axis])
            for j in (i - 1, i + 1):
                if 0 <= j < len(values):
                    out.append(point[:axis] + (values[j],) + point[axis + 1:])
        return out

    done: dict[tuple, Entry] = {}
    wave = [start(name, tuple(a[0] for a in axes), None) for name, axes in axes_of.items()]
    while wave:
        run(wave)
        for e in wave:
            if e.value is None:
                raise SearchError(f"entry {e.key}: the search returned no value")
            done[e.key] = e
        wave = []
        for name, axes in axes_of.items():
            for point in product(*axes):
                if (name, *point) in done:
                    continue
                finished = [done[(name, *q)] for q in neighbours(axes, point) if (name, *q) in done]
                if finished:
                    wave.append(start(name, point, finished[0].value))
    return done
