"""Batched bisection."""

import pytest

from odcw.errors import SearchError
from odcw.search import Entry, Stats, Verdict, bisect, by_neighbours

PS = 1e-12
KEY = ("clock_pulse_high/CLK", 2)


def fake(thresholds: dict, calls: list | None = None):
    """evaluate: pass when value >= thresholds[key]; records each batch in `calls`."""
    def evaluate(batch):
        if calls is not None:
            calls.append(list(batch))
        return [value >= thresholds[key] for key, value in batch]
    return evaluate


def one(lo, hi, res, threshold, floor=None, max_rounds=60, widenings=4, stats=None):
    e = Entry(key=KEY, lo=lo, hi=hi, resolution=res, floor=floor)
    bisect([e], fake({KEY: threshold}), max_rounds, widenings, stats)
    return e


def test_converges_hi_passes_lo_fails():
    e = one(0.0, 1000 * PS, 1 * PS, 123.4 * PS)
    assert e.value == e.hi
    assert e.hi - e.lo <= 1 * PS
    assert e.hi >= 123.4 * PS > e.lo
    assert not e.edge_limited


def test_threshold_on_a_probe_value():
    # the first midpoint of [0, 1.024 ns] is (0 + 1.024e-9) / 2, as bisect computes it
    mid = (0.0 + 1024 * PS) / 2
    e = one(0.0, 1024 * PS, 1 * PS, mid)
    assert (mid, True) in e.probes
    assert e.value == mid
    assert e.hi - e.lo <= 1 * PS


def test_threshold_just_past_a_probe_value():
    mid = (0.0 + 1024 * PS) / 2
    e = one(0.0, 1024 * PS, 1 * PS, mid + 1e-15)
    assert (mid, False) in e.probes
    assert e.lo >= mid
    assert e.value > mid + 1e-15
    assert e.value - (mid + 1e-15) <= 1 * PS


def test_lo_passes_widens_downwards():
    # threshold -2.5: [0,1] -> [-1,0] -> [-2,-1] -> [-3,-2] brackets: 3 widenings
    e = one(0.0, 1.0, 0.01, -2.5, widenings=3)
    assert e.widened == 3
    assert -2.5 <= e.value <= -2.5 + 0.01


def test_hi_fails_widens_upwards():
    # threshold 3.5: [0,1] -> [1,2] -> [2,3] -> [3,4] brackets: 3 widenings
    e = one(0.0, 1.0, 0.01, 3.5, widenings=3)
    assert e.widened == 3
    assert 3.5 <= e.value <= 3.5 + 0.01


@pytest.mark.parametrize("threshold", [3.5, -2.5])
def test_one_widening_too_many_names_the_entry(threshold):
    # 3 widenings needed, 2 allowed
    with pytest.raises(SearchError, match="clock_pulse_high/CLK") as info:
        one(0.0, 1.0, 0.01, threshold, widenings=2)
    assert "after 2 widenings" in str(info.value)


def test_counts_by_hand():
    # Units are ps (bisect is unit-free): bracket [0, 1024], resolution 1, threshold 300.5.
    # Round 1 (bracket): probes 0 (fails) and 1024 (passes): 2 probes, width 1024.
    # Rounds 2-11 (bisection), one probe each, width halves: 512 P, 256 F, 384 P, 320 P, 288 F,
    # 304 P, 296 F, 300 F, 302 P, 301 P -> [300, 301], width 1024 / 2**10 = 1 <= 1.
    # Total: 11 rounds, 2 + 10 = 12 probes; value 301.
    stats = Stats()
    e = one(0.0, 1024.0, 1.0, 300.5, stats=stats)
    assert (stats.rounds, stats.probes) == (11, 12)
    assert (e.lo, e.value) == (300.0, 301.0)
    assert [v for v, _ in e.probes] == [0, 1024, 512, 256, 384, 320, 288, 304, 296, 300, 302, 301]


def test_max_rounds_exact_passes_one_fewer_raises():
    assert one(0.0, 1024.0, 1.0, 300.5, max_rounds=11).value == 301.0
    with pytest.raises(SearchError, match="out of rounds after 10"):
        one(0.0, 1024.0, 1.0, 300.5, max_rounds=10)


def test_floor_that_passes_is_edge_limited():
    floor = 16.7 * PS
    stats = Stats()
    e = one(0.0, 1000 * PS, 1 * PS, 10 * PS, floor=floor, stats=stats)
    assert e.value == floor and e.edge_limited
    assert (stats.rounds, stats.probes) == (1, 2)


def test_floor_that_fails_searches_normally():
    floor = 16.7 * PS
    e = one(0.0, 1000 * PS, 1 * PS, 200 * PS, floor=floor)
    assert not e.edge_limited
    assert e.probes[0] == (floor, False)
    assert 200 * PS <= e.value <= 201 * PS and e.lo < 200 * PS


def test_floor_above_bracket_keeps_the_bracket_width():
    # slew 1.5 ns: floor 2.5 ns above the pulse bracket [0, 1 ns]. Line 61 sets hi = floor + 2 res
    # (its `max(e.hi - e.lo, 0)` is always 0 there), so 4 widenings reach only floor + 10 ps.
    # A failing floor with a limit 300 ps above it must still be found within 4 widenings.
    floor = 2500 * PS
    e = one(0.0, 1000 * PS, 1 * PS, floor + 300 * PS, floor=floor, widenings=4)
    assert floor + 300 * PS <= e.value <= floor + 301 * PS


def test_wrong_number_of_results_raises():
    e = Entry(key=KEY, lo=0.0, hi=1.0, resolution=0.1)
    with pytest.raises(SearchError, match="returned 1 results for 2 probes"):
        bisect([e], lambda batch: [True], 10, 2)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_batch_of_entries_each_gets_its_value(order):
    thresholds = {"a": 100.25, "b": 700.75}
    entries = [Entry(key=k, lo=0.0, hi=1024.0, resolution=1.0) for k in order]
    calls = []
    bisect(entries, fake(thresholds, calls), 30, 2)
    got = {e.key: e.value for e in entries}
    assert got == {"a": 101.0, "b": 701.0}
    # one batch a round holds both entries
    assert all({k for k, _ in batch} == {"a", "b"} for batch in calls)


def test_growing_bracket_doubles_each_widening():
    # threshold -5: [0,1] -> [-2,0] -> [-6,-2] brackets after 2 widenings; a fixed width would need 5
    e = Entry(key=KEY, lo=0.0, hi=1.0, resolution=0.01, grow=True)
    bisect([e], fake({KEY: -5.0}), 60, 2)
    assert e.widened == 2
    assert -5.0 <= e.value <= -5.0 + 0.01


# neighbour brackets

def _true_limit(name, point):
    # rises along the first axis and falls along the second, all corners different
    if name == "a":
        return 100e-12 + 40e-12 * point[0] - 25e-12 * point[1] ** 2
    return 300e-12 - 10e-12 * point[0]


def _start(name, point, guess):
    if guess is None:
        return Entry((name, *point), lo=-500e-12, hi=1000e-12, resolution=1e-12)
    return Entry((name, *point), lo=guess - 16e-12, hi=guess + 16e-12, resolution=1e-12, grow=True)


def _run_with(log):
    def run(wave):
        log.append(sorted(e.key for e in wave))
        bisect(wave, lambda batch: [value >= _true_limit(key[0], key[1:]) for key, value in batch], 24, 4)
    return run


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_neighbour_waves_find_every_value(order):
    axes = {"a": [[0.0, 1.0, 2.0], [0.0, 1.0, 3.0]], "b": [[0.0, 1.0, 2.0, 3.0]]}
    log = []
    found = by_neighbours({name: axes[name] for name in order}, _start, _run_with(log))
    assert len(found) == 9 + 4
    for key, e in found.items():
        assert _true_limit(key[0], key[1:]) <= e.value <= _true_limit(key[0], key[1:]) + 1e-12, key

    # the first wave holds one entry a table, each from its class bracket
    assert log[0] == sorted([("a", 0.0, 0.0), ("b", 0.0)])
    assert len(log) == 5


def test_neighbour_bracket_that_misses_widens():
    # the step from (0, 1) to (0, 3) is -200 ps, far outside a 32 ps bracket about the neighbour
    axes = {"a": [[0.0], [0.0, 1.0, 3.0]]}
    found = by_neighbours(axes, _start, _run_with([]))
    e = found[("a", 0.0, 3.0)]
    assert e.widened > 0
    assert _true_limit("a", (0.0, 3.0)) <= e.value <= _true_limit("a", (0.0, 3.0)) + 1e-12


def test_neighbour_probes_fewer_than_class_brackets():
    axes = {"a": [[0.0, 1.0, 2.0], [0.0, 1.0]]}
    found = by_neighbours(axes, _start, _run_with([]))
    first = len(found[("a", 0.0, 0.0)].probes)
    assert all(len(e.probes) < first for key, e in found.items() if key != ("a", 0.0, 0.0))


# interpolated pairs from margins

def scored(limit, slope=1.0, bend=0.0, calls=None):
    """evaluate with a margin slope * (value - limit) + bend * (value - limit)**2 ** sign, pass at >= limit."""
    def evaluate(batch):
        if calls is not None:
            calls.append(list(batch))
        out = []
        for key, value in batch:
            d = value - limit[key] if isinstance(limit, dict) else value - limit
            out.append(Verdict(d >= 0, slope * d + bend * d * abs(d)))
        return out
    return evaluate


def test_linear_margin_ends_in_two_rounds_after_the_bracket():
    # [0, 32] about a limit of 10.3: the line through the ends' margins puts the pair at 9.8 and 10.8
    stats = Stats()
    e = Entry(key=KEY, lo=0.0, hi=32.0, resolution=1.0)
    bisect([e], scored(10.3), 24, 4, stats)
    assert [v for v, _ in e.probes] == [0.0, 32.0, pytest.approx(9.8), pytest.approx(10.8)]
    assert (stats.rounds, stats.probes) == (2, 4)
    assert e.lo < 10.3 <= e.value and e.value - e.lo <= 1.0


@pytest.mark.parametrize("bend", [0.5, -0.5])
def test_bent_margin_still_ends_within_resolution(bend):
    # a strongly bent margin misses the first pair; the next round bisects, so the bracket still halves
    for limit in (0.4, 3.3, 17.7, 31.6):
        e = Entry(key=KEY, lo=0.0, hi=32.0, resolution=1.0)
        bisect([e], scored(limit, bend=bend), 24, 4)
        assert e.lo < limit <= e.value and e.value - e.lo <= 1.0, limit
        assert len(e.probes) <= 9, limit


def test_pair_that_misses_steers_by_its_own_slope():
    # the bent margin puts the first pair at 23.4 and 24.4, above the limit; the line through each
    # missed pair comes closer (21.3 and 22.3), and the third pair (20.2 and 21.2) holds the limit
    e = Entry(key=KEY, lo=0.0, hi=32.0, resolution=1.0)
    calls = []
    bisect([e], scored(20.5, bend=0.5, calls=calls), 24, 4)
    assert [len(batch) for batch in calls] == [2, 2, 2, 2]
    assert calls[2][0][1] == pytest.approx(21.305, abs=1e-3)
    assert e.lo < 20.5 <= e.value and e.value - e.lo <= 1.0


def test_pairs_stop_after_their_count():
    # a margin that never crosses where its line says: three pairs, then bisection to the end
    def evaluate(batch):
        return [Verdict(v >= 25.0, 1.0 if v >= 25.0 else -1.0 + v / 1000) for _, v in batch]
    calls = []
    e = Entry(key=KEY, lo=0.0, hi=32.0, resolution=1.0)
    bisect([e], lambda batch: calls.append(batch) or evaluate(batch), 24, 4)
    sizes = [len(batch) for batch in calls]
    assert sizes.count(2) == 1 + 3
    assert e.lo < 25.0 <= e.value and e.value - e.lo <= 1.0


def test_pass_below_a_fail_keeps_the_value_above_the_fail():
    # the pair at about 9.8 passes and 10.8 fails: the value must stay above 10.8
    def evaluate(batch):
        return [Verdict(v >= 30 or 9.5 <= v <= 10.0, v - 10.3) for _, v in batch]
    e = Entry(key=KEY, lo=0.0, hi=32.0, resolution=1.0)
    bisect([e], evaluate, 24, 4)
    assert e.value >= 30 and e.value - e.lo <= 1.0


def test_no_margin_falls_back_to_bisection():
    # verdicts alone: the same probes as test_counts_by_hand
    def evaluate(batch):
        return [Verdict(v >= 300.5) for _, v in batch]
    e = Entry(key=KEY, lo=0.0, hi=1024.0, resolution=1.0)
    bisect([e], evaluate, 24, 4)
    assert [v for v, _ in e.probes] == [0, 1024, 512, 256, 384, 320, 288, 304, 296, 300, 302, 301]


def test_margin_against_its_verdict_falls_back_to_bisection():
    # a failing end with a positive margin gives no line to follow
    def evaluate(batch):
        return [Verdict(v >= 300.5, 1.0) for _, v in batch]
    e = Entry(key=KEY, lo=0.0, hi=1024.0, resolution=1.0)
    bisect([e], evaluate, 24, 4)
    assert [v for v, _ in e.probes][:3] == [0, 1024, 512]


def test_pair_stays_inside_the_bracket_near_either_end():
    for limit in (0.05, 31.95):
        calls = []
        e = Entry(key=KEY, lo=0.0, hi=32.0, resolution=1.0)
        bisect([e], scored(limit, calls=calls), 24, 4)
        assert all(0.0 < v < 32.0 for batch in calls[1:] for _, v in batch), limit
        assert e.lo < limit <= e.value and e.value - e.lo <= 1.0, limit


def test_known_end_is_not_probed_again_after_a_widening():
    # [0, 1] fails at both ends, moves to [1, 2]: 1 was probed, so the second round probes 2 only
    calls = []
    e = Entry(key=KEY, lo=0.0, hi=1.0, resolution=0.01)
    bisect([e], fake({KEY: 1.5}, calls), 60, 4)
    assert calls[0] == [(KEY, 0.0), (KEY, 1.0)] and calls[1] == [(KEY, 2.0)]
    assert 1.5 <= e.value <= 1.51


@pytest.mark.parametrize("above_floor_ps, hi_ps", [(1.3, 865.3), (17.0, 850.3), (15.0, 865.3)])
def test_floor_that_cuts_most_of_a_bracket_keeps_its_width(above_floor_ps, hi_ps):
    # a bracket about a guess, 32 ps wide, whose top stands just above the floor
    floor = 833.3 * PS
    e = Entry(key=KEY, lo=floor + (above_floor_ps - 32) * PS, hi=floor + above_floor_ps * PS, resolution=1 * PS,
              floor=floor, grow=True)
    first = []
    bisect([e], lambda probes: first.append(list(probes)) or [v >= 1005 * PS for _, v in probes], 60, 6)
    print(f"{above_floor_ps} ps above the floor: first probes {[v / PS for _, v in first[0]]}, value {e.value / PS:.1f} ps")
    assert sorted(v for _, v in first[0]) == pytest.approx([floor, hi_ps * PS])
    assert 1005 * PS <= e.value <= 1006 * PS
