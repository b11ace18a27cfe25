"""Batched bisection over many table entries (section 6 of the plan).

Every entry looks for the least passing value of a quantity that passes when large (a pulse width,
a release time before or after the clock edge). One round probes every open entry once or twice and
hands the whole batch to `evaluate`, which runs one deck (split over the workers) and returns pass/fail
for each probe.

Round one proves the bracket: `lo` must fail and `hi` must pass. An entry with a floor (the narrowest
full-swing pulse) probes the floor as its `lo`: if the floor passes, the entry is written as the floor
and marked edge-limited. A bracket that does not bracket is widened by its width, downwards where `lo`
passed and upwards where `hi` failed, a counted number of times; then the entry is an error naming it.
Each later round probes the midpoint; the search stops when hi - lo <= resolution. The value is `hi`.
Every probe (value, pass) is logged for verification. Rounds are counted, never timed.
"""
from __future__ import annotations

from dataclasses import dataclass, field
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
    """Runs rounds until every entry is done; raises SearchError naming the first entry that cannot be."""
    stats = stats if stats is not None else Stats()
    by_key = {e.key: e for e in entries}
    if len(by_key) != len(entries):
        raise SearchError("two entries share one key")
    for e in entries:
        if e.floor is not None and e.floor > e.lo:
            width = e.hi - e.lo
            e.lo = e.floor
            if e.hi <= e.lo:
                e.hi = e.lo + width      # a floor above the bracket keeps the bracket's width
        if not e.hi > e.lo:
            raise SearchError(f"entry {e.key}: bracket [{e.lo:.4g}, {e.hi:.4g}] is empty")
    rounds = 0
    while any(not e.done for e in entries):
        if rounds >= max_rounds:
            open_keys = [e.key for e in entries if not e.done]
            raise SearchError(f"out of rounds after {max_rounds}: entries still open: {open_keys}")
        rounds += 1
        stats.rounds += 1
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
        outcome: dict[Hashable, list[tuple[float, bool]]] = {}
        for (key, value), ok in zip(batch, results):
            by_key[key].probes.append((value, bool(ok)))
            outcome.setdefault(key, []).append((value, bool(ok)))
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
                    width = e.hi - e.lo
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
