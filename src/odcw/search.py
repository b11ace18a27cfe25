"""Batched bisection of table entries."""
from __future__ import annotations

from dataclasses import dataclass, field
from itertools import product
from typing import Callable, Hashable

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

    @property
    def done(self) -> bool:
        return self.value is not None


@dataclass
class Stats:
    rounds: int = 0
    probes: int = 0


Evaluate = Callable[[list[tuple[Hashable, float]]], list[bool]]


def bisect(entries: list[Entry], evaluate: Evaluate, max_rounds: int, widenings: int,
           stats: Stats | None = None) -> list[Entry]:
    """Run rounds until every entry is done and return the entries.

    `evaluate` takes a batch of (key, value) probes and returns one pass/fail a probe. Raises
    SearchError naming the first entry that cannot be done.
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
            if e.hi <= e.lo:
                e.hi = e.lo + width      # keep the width above a high floor
        if not e.hi > e.lo:
            raise SearchError(f"entry {e.key}: bracket [{e.lo:.4g}, {e.hi:.4g}] is empty")

    rounds = 0
    while any(not e.done for e in entries):
        if rounds >= max_rounds:
            open_keys = [e.key for e in entries if not e.done]
            raise SearchError(f"out of rounds after {max_rounds}: entries still open: {open_keys}")
        rounds += 1
        stats.rounds += 1

        # probe both ends of an unproven bracket, else its midpoint
        batch: list[tuple[Hashable, float]] = []
        for e in entries:
            if e.done:
                continue
            if not e.proven:
                batch += [(e.key, e.lo), (e.key, e.hi)]
            else:
                batch.append((e.key, (e.lo + e.hi) / 2))
        results = evaluate(batch)
        if len(results) != len(batch):
            raise SearchError(f"evaluate returned {len(results)} results for {len(batch)} probes")
        stats.probes += len(batch)

        # log every probe
        outcome: dict[Hashable, list[tuple[float, bool]]] = {}
        for (key, value), ok in zip(batch, results):
            by_key[key].probes.append((value, bool(ok)))
            outcome.setdefault(key, []).append((value, bool(ok)))

        # prove, widen or halve each bracket
        for key, seen in outcome.items():
            e = by_key[key]
            if not e.proven:
                (_, lo_ok), (_, hi_ok) = seen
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
                (mid, ok), = seen
                if ok:
                    e.hi = mid
                else:
                    e.lo = mid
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
