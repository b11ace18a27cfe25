"""Grid refinement on recorded curves."""
from itertools import product

import pytest

from odcw import refine
from odcw.refine import Grid, Request, Value

BOUND, RES = 0.006, 0.001          # res + 5 ps and res, in ns


def floor(s):
    return s / 0.6


def pulse_curve(s):
    """A cell that needs 200 ps plus 50 ps a ns of slew, or its full-swing floor where that is wider."""
    return max(0.2 + 0.05 * s, floor(s))


class Simulator:
    """Stands in for ngspice: the limit at a point is `curve(point)`; a window only says in or out."""

    def __init__(self, curve, floor=None):
        self.curve, self.floor, self.requests = curve, floor, []

    def __call__(self, requests):
        out = []
        for r in requests:
            self.requests.append(r)
            limit = self.curve(*r.point)
            edge = self.floor is not None and limit <= self.floor(r.point[0]) + 1e-12
            if r.window is not None and r.window[0] < limit <= r.window[1]:
                out.append(Value(None, lo=r.window[0], hi=r.window[1]))
            else:
                out.append(Value(limit, edge))
        return out


def grid_of(axes, curve, floor=None):
    values = {}
    for p in product(*axes):
        limit = curve(*p)
        values[tuple(p)] = Value(limit, floor is not None and limit <= floor(p[0]) + 1e-12)
    return Grid([list(a) for a in axes], values, floor)


def run(grid, curve, passes=4, floor=None):
    sim = Simulator(curve, floor)
    refine.refine({"t": grid}, sim, passes, {"t": BOUND}, {"t": RES})
    return grid, sim


def test_kink_interval_gains_its_midpoint_and_the_kink():
    # cell-limited below 0.1235 ns (0.2 + 0.05 s = s / 0.6), edge-limited above
    grid, _ = run(grid_of([[0.01, 0.1, 0.5, 1.5]], pulse_curve, floor), pulse_curve, floor=floor)
    print("added:", grid.added)
    assert grid.status == "met"
    assert (0, 0.3, "midpoint") in grid.added
    kinks = [x for axis, x, why in grid.added if why == "kink"]
    assert kinks and abs(kinks[0] - 0.2 / (1 / 0.6 - 0.05)) < 1e-5


def test_linear_curve_gains_nothing():
    def line(s):
        return 0.1 + 0.2 * s
    grid, sim = run(grid_of([[0.01, 0.1, 0.5, 1.5]], line), line)
    assert grid.status == "met" and grid.added == [] and grid.passes == 0
    assert [r.point for r in sim.requests] == [(0.055,), (0.3,), (1.0,)]
    assert all(r.window is not None for r in sim.requests)


def test_count_limit_stops_an_endless_curve():
    # every point the grid has not seen stands 20 ps above the table's interpolation there
    grid = grid_of([[0.01, 0.5, 1.5]], lambda s: 0.1 + 0.2 * s)

    def endless(requests):
        out = []
        for r in requests:
            value = grid.at(r.point) + 0.02 if r.window is not None else r.guess
            out.append(Value(value))
        return out

    refine.refine({"t": grid}, endless, 2, {"t": BOUND}, {"t": RES})
    assert grid.status == "missed" and grid.passes == 2
    assert len(grid.added) == 2 + 4        # two midpoints, then four
    assert grid.worst().error == pytest.approx(0.02)


def bowl_x(x, y):
    return 0.1 + 0.3 * x * x + 0.01 * y


def bowl_y(x, y):
    return bowl_x(y, x)


def test_error_along_the_first_axis_adds_a_row():
    grid, _ = run(grid_of([[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]], bowl_x), bowl_x)
    assert grid.status == "met"
    assert {axis for axis, _, _ in grid.added} == {0}
    assert grid.axes[1] == [0.01, 0.5, 1.5]


def test_error_along_the_second_axis_adds_a_column():
    grid, _ = run(grid_of([[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]], bowl_y), bowl_y)
    assert grid.status == "met"
    assert {axis for axis, _, _ in grid.added} == {1}
    assert grid.axes[0] == [0.01, 0.5, 1.5]


@pytest.mark.parametrize("first", [0, 1])
def test_both_orders_of_finding_give_one_grid(first):
    # bent along both axes; the second axis is found first when the surface is transposed
    def bent(x, y):
        return 0.1 + 0.3 * x * x + 0.2 * y * y

    def curve(x, y):
        return bent(x, y) if first == 0 else bent(y, x)

    grid, _ = run(grid_of([[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]], curve), curve)
    other, _ = run(grid_of([[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]], lambda x, y: curve(y, x)), lambda x, y: curve(y, x))
    assert grid.status == other.status == "met"
    assert grid.axes == other.axes[::-1]


def test_missed_centre_splits_the_bent_axis():
    # each edge midpoint within the bound, the centre off by their sum
    def curve(x, y):
        return 0.1 + 0.004 * 4 * (x - 0.5) ** 2 * 4 + 0.0035 * 4 * (y - 0.5) ** 2 * 2

    grid = grid_of([[0.0, 1.0], [0.0, 1.0]], curve)
    assert refine.bent_axis(grid_of([[0.0, 0.5, 1.0], [0.0, 1.0]], curve), (0.25, 0.5)) == 0
    assert refine.bent_axis(grid_of([[0.0, 1.0], [0.0, 0.5, 1.0]], curve), (0.5, 0.25)) == 1
    run(grid, curve)
    assert grid.status == "met"


def test_refined_table_off_the_grid_and_in_the_last_interval():
    # corners all differ; the point lies off the grid in both axes, in the last interval of each
    def curve(x, y):
        return 0.1 + 0.3 * x * x + 0.02 * y + 0.01 * x * y

    grid, _ = run(grid_of([[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]], curve), curve)
    x1, x2 = grid.axes[0][-2:]
    y1, y2 = grid.axes[1][-2:]
    x, y = x1 + 0.3 * (x2 - x1), y1 + 0.6 * (y2 - y1)
    corners = [grid.values[p].value for p in ((x1, y1), (x2, y1), (x1, y2), (x2, y2))]
    assert len(set(corners)) == 4
    hand = (0.7 * 0.4 * corners[0] + 0.3 * 0.4 * corners[1] + 0.7 * 0.6 * corners[2] + 0.3 * 0.6 * corners[3])
    assert grid.at((x, y)) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("error, ok", [(0.006, True), (0.0061, False), (-0.0049, True), (-0.005, False)])
def test_window_edges(error, ok):
    assert refine.within(error, BOUND, RES) is ok


def test_kink_of_a_constant_width():
    # cell-limited 0.2 ns at 0.1 ns, edge-limited at 0.5 ns: the floor s / 0.6 reaches 0.2 ns at 0.12 ns
    grid = Grid([[0.1, 0.5]], {(0.1,): Value(0.2), (0.5,): Value(floor(0.5), True)}, floor)
    assert refine.kink(grid, 0.1, 0.5) == pytest.approx(0.12)


def test_kink_needs_ends_of_each_kind():
    grid = Grid([[0.1, 0.5]], {(0.1,): Value(0.2), (0.5,): Value(0.3)}, floor)
    assert refine.kink(grid, 0.1, 0.5) is None


def test_grid_point_without_a_value_fails():
    grid = Grid([[0.01, 0.5]], {(0.01,): Value(0.2)})
    with pytest.raises(ValueError, match="without a value"):
        refine.refine({"t": grid}, Simulator(lambda s: 0.2), 1, {"t": BOUND}, {"t": RES})


def test_measure_that_drops_a_value_fails():
    grid = grid_of([[0.01, 0.5, 1.5]], lambda s: 0.1 + s * s)

    def short(requests):
        return [Value(0.1) for _ in requests[1:]]

    with pytest.raises(ValueError, match="values for"):
        refine.refine({"t": grid}, short, 1, {"t": BOUND}, {"t": RES})


def bowl_xy(x, y):
    """Bent along the first axis, by more at larger second-axis values."""
    return 0.1 + 0.3 * x * x * y


def test_window_result_without_a_value_for_a_grid_point_fails():
    grid = grid_of([[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]], bowl_xy)

    def vague(requests):
        out = []
        for r in requests:
            if r.window is None:
                out.append(Value(None, lo=0.0, hi=1.0))
            elif r.window[0] < bowl_xy(*r.point) <= r.window[1]:
                out.append(Value(None, lo=r.window[0], hi=r.window[1]))
            else:
                out.append(Value(bowl_xy(*r.point)))
        return out

    with pytest.raises(ValueError, match="no value measured"):
        refine.refine({"t": grid}, vague, 1, {"t": BOUND}, {"t": RES})


def test_fill_goes_on_from_a_shown_window():
    # a row added in 2-D takes its other points from their windows, never from a fresh bracket
    grid, sim = run(grid_of([[0.01, 0.5, 1.5], [0.01, 0.5, 1.5]], bowl_xy), bowl_xy)
    fills = [r for r in sim.requests if r.window is None]
    assert grid.status == "met"
    assert (0.255, 0.01) in [r.point for r in fills]
    assert all(r.known is not None for r in fills if r.point[1] == 0.01)
    assert all(isinstance(r, Request) for r in sim.requests)


def test_kink_interval_checks_its_kink():
    grid = Grid([[0.1, 0.5]], {(0.1,): Value(0.2), (0.5,): Value(floor(0.5), True)}, floor)
    kinds = {kind: point for _, point, kind in refine.midpoints(grid)}
    assert kinds["midpoint"] == (0.3,) and kinds["kink"] == (0.12,)


@pytest.mark.parametrize("slope", [0.0, 0.0407, 0.2])
def test_refined_pulse_table_holds_between_every_point(slope):
    # a bent cell width rising with slew meets the floor; after refinement the table is within the
    # window at 2000 slews across the range, the kink included
    def curve(s):
        return max(0.4035 + slope * (s - 0.1) + 0.4 * (s - 0.01) ** 2, floor(s))

    grid, _ = run(grid_of([[0.01, 0.1, 0.5, 1.5]], curve, floor), curve, floor=floor)
    assert grid.status == "met"
    worst = max((curve(x) - grid.at((x,)) for x in [0.01 + i * 1.49 / 2000 for i in range(2001)]), key=abs)
    print(f"slope {slope}: index {grid.axes[0]}, worst {worst * 1000:+.2f} ps")
    assert refine.within(worst, BOUND, RES)


def test_kink_near_an_index_value_is_found_by_its_own_check():
    # hot_low_supply CLK high: a kink point guessed short of the true kink leaves the interval up to
    # 0.3 ns with a midpoint within the window (-4.6 ps) and the kink itself 8 ps off
    def curve(s):
        return max(0.4035 + 0.0407 * (s - 0.1), floor(s))

    grid = grid_of([[0.01, 0.1, 0.2401, 0.3, 0.5, 1.5]], curve, floor)
    assert refine.within(curve(0.27005) - grid.at((0.27005,)), BOUND, RES)
    assert not refine.within(curve(0.24566) - grid.at((0.24566,)), BOUND, RES)
    run(grid, curve, floor=floor)
    worst = max((curve(x) - grid.at((x,)) for x in [0.2401 + i * 0.0599 / 1000 for i in range(1001)]), key=abs)
    assert grid.status == "met" and refine.within(worst, BOUND, RES)


def test_kink_estimate_moved_by_a_measured_midpoint():
    # the midpoint at 0.055 ns misses, so its value moves the kink estimate of the next interval
    # after it was planned; the pass still checks the kink it measured
    def curve(s):
        return max(0.2 + 0.4 * s ** 0.5, floor(s))

    grid, _ = run(grid_of([[0.01, 0.1, 0.5, 1.5]], curve, floor), curve, floor=floor)
    assert grid.status == "met"
    assert (0, 0.055, "midpoint") in grid.added


def test_window_of_a_moved_interpolation_is_checked_again():
    # the centre holds against the bilinear mean (+3 ps), but once the column through it is added
    # (its edge midpoint at x = 0 is 20 ps off) the interpolation there moves 10 ps and the centre misses
    def curve(x, y):
        bump = 4 * y * (1 - y)
        return 0.02 * (1 - x) * bump - 0.028 * x * (1 - x) * bump

    grid, sim = run(grid_of([[0.0, 1.0], [0.0, 1.0]], curve), curve)
    assert [r.point for r in sim.requests].count((0.5, 0.5)) == 2
    assert grid.status == "met" and 0.5 in grid.axes[0] and 0.5 in grid.axes[1]


def test_window_inside_a_wider_one_needs_no_run():
    assert refine.decided(Value(None, lo=0.100, hi=0.106), (0.099, 0.110))
    assert not refine.decided(Value(None, lo=0.100, hi=0.106), (0.101, 0.110))
    assert not refine.decided(Value(None, lo=0.100, hi=0.106), (0.099, 0.105))
    assert refine.decided(Value(0.3), (0.0, 0.001)) and not refine.decided(None, (0.0, 0.001))


def test_window_back_from_seconds_is_the_same_window():
    # 0.9896 ns to seconds and back is 0.9896000000000001 ns
    lo = 0.9896e-9 / 1e-9
    assert lo != 0.9896
    assert refine.decided(Value(None, lo=lo, hi=0.9956), (0.9896, 0.9956))


def test_window_that_passes_early_and_fails_late_misses_its_table():
    # one table's check at 0.255 ns finds its early end passing and its late end failing; the other
    # table goes on and meets the bound
    def line(s):
        return 0.1 + 0.05 * s

    grids = {"odd": grid_of([[0.01, 0.5, 1.5]], line), "even": grid_of([[0.01, 0.5, 1.5]], line)}
    sim = Simulator(line)

    def measure(requests):
        out = sim(requests)
        return [Value(None, note="200.0 ps passes and 211.0 ps fails") if r.name == "odd" and r.point == (0.255,)
                else v for r, v in zip(requests, out)]

    refine.refine(grids, measure, 4, {"odd": BOUND, "even": BOUND}, {"odd": RES, "even": RES})
    assert grids["odd"].status == "missed"
    assert grids["odd"].note == "200.0 ps passes and 211.0 ps fails at [0.255] ns"
    assert grids["even"].status == "met"
