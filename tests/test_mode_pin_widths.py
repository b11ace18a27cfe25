"""Mode pin pulse widths."""
from functools import cache

import pytest

from conftest import committed_library
from odcw import spice
from odcw.liberty import read
from test_strobe_after_close import CELL, MARGIN_NS, SETTLE_NS, SLEW_NS, corner_conditions, deck, stored, voltages

CORNERS = ["tt_025C_1v80", "hot_low_supply", "cold_high_supply"]
RAMP_NS = SLEW_NS / 0.6
OPEN_WHEN = {"PGMEN": "STROBE&!RDEN", "RDEN": "STROBE&!PGMEN"}
OTHER_MODE = {"PGMEN": "RDEN", "RDEN": "PGMEN"}
DATA_EDGE = {1: "rise_constraint", 0: "fall_constraint"}


@cache
def timing(corner):
    library = read.load(committed_library(corner), only_cells=[CELL])
    cell = read.cell(library, CELL)
    return {name: read.timing_groups(read.pin(cell, name), library) for name in ("D", "RDEN", "PGMEN")}


def table(corner, pin, related, timing_type, when, name):
    """One table of the committed library, or None when its group or the table is absent."""
    for group in timing(corner)[pin]:
        if related is not None and group.related_pin != related:
            continue
        if group.timing_type == timing_type and (group.when or "").replace(" ", "") == when:
            found = group.tables.get(name)
            return found.lookup() if found else None
    return None


def constraint(corner, pin, related, timing_type, when, name):
    found = table(corner, pin, related, timing_type, when, name)
    assert found is not None, f"{corner}: no {name} of {pin} {timing_type} {related} when {when}"
    return found.at(SLEW_NS, SLEW_NS)


def least_widths(corner, pin):
    """The least legal high and low widths of a mode pin while STROBE holds the latch open."""
    widths = []
    for side, name in (("high", "rise_constraint"), ("low", "fall_constraint")):
        found = table(corner, pin, None, "min_pulse_width", OPEN_WHEN[pin], name)
        value = found.at(SLEW_NS) if found else None
        widths.append(max(value, RAMP_NS) if found else RAMP_NS)
        print(f"{corner}: {pin} {side} width table {'none' if value is None else f'{value:.4f} ns'}, "
              f"least legal {widths[-1]:.4f} ns")
    return widths


def check(corner, checks):
    """Print each (given, needed) pair and fail when the stimulus breaks one."""
    for name, (given, needed) in checks.items():
        print(f"  {name}: {given:.4f} ns against {needed:.4f} ns")
    broken = [f"{name} {given:.4f} < {needed:.4f} ns" for name, (given, needed) in checks.items() if given < needed]
    assert not broken, f"{corner}: the stimulus breaks {', '.join(broken)}"


# listed misses (signoff/pending, case:mode-pin-widths/pulse and case:mode-pin-widths/reopen)
NO_WIDTH = pytest.mark.xfail(strict=True, reason=(
    "listed miss (case:mode-pin-widths/pulse in signoff/pending): the library states no width of RDEN or "
    "PGMEN, so a pulse at the edge floor meets every table and does not write"))
NO_LOW_WIDTH = pytest.mark.xfail(strict=True, reason=(
    "listed miss (case:mode-pin-widths/reopen in signoff/pending): the library states no PGMEN low width, "
    "and PGMEN reopens a program write before x has relaxed from its close"))
WRITES_BY_SETUP = {("tt_025C_1v80", "PGMEN", 0, "least"), ("cold_high_supply", "PGMEN", 0, "least")}
PULSES = [pytest.param(corner, pin, level, low, marks=() if (corner, pin, level, low) in WRITES_BY_SETUP else NO_WIDTH)
          for corner in CORNERS for pin in ("PGMEN", "RDEN") for level in (0, 1) for low in ("long", "least")]


@pytest.mark.spice
@pytest.mark.parametrize("corner, pin, level, low", PULSES)
def test_mode_pin_pulse(corner, pin, level, low, tmp_path):
    conditions = corner_conditions(corner)
    high_width, low_width = least_widths(corner, pin)

    # Keep the least low time at 0.25 ns or more, so that D moves at 0.4 ns before the pin rises.
    low_time = 4.0 if low == "long" else max(low_width, 0.25)

    # place the close, the data move and the least legal pulse, which D's setup may widen
    first_fall, data_move = 0.2, 0.4
    rise = first_fall + low_time
    setup = constraint(corner, "D", pin, "setup_falling", OPEN_WHEN[pin], DATA_EDGE[level])
    hold = constraint(corner, "D", pin, "hold_falling", OPEN_WHEN[pin], DATA_EDGE[level])
    width = max(high_width, setup - (rise - data_move)) + MARGIN_NS
    second_fall = rise + width
    print(f"{corner}: {pin} low {low_time:.4f} ns, high {width:.4f} ns, writing {level}")
    check(corner, {f"{pin} low width": (low_time, low_width), f"{pin} high width": (width, high_width),
                   f"D setup to {pin} fall": (second_fall - data_move, setup),
                   f"D hold from {pin} fall": (data_move - first_fall, hold)})

    # run and read both states
    drives = {
        "strobe": (1, []),
        "d": (1 - level, [(data_move, level)]),
        pin.lower(): (1, [(first_fall, 0), (rise, 1), (second_fall, 0)]),
        OTHER_MODE[pin].lower(): (0, []),
    }
    reads = {"before": rise - RAMP_NS / 2, "end": second_fall + SETTLE_NS}
    title = f"{pin} pulse of {width:.4f} ns after {low_time:.4f} ns low, {CELL} at {corner}"
    got = spice.run(deck(conditions, drives, reads, title), tmp_path)[0]
    print(f"  before the pulse: {voltages(got, 'before')}")
    print(f"  end: {voltages(got, 'end')}")

    # check the close held, then the write
    assert stored(got, "before", conditions.vdd) == 1 - level, f"the closed latch did not hold {1 - level}"
    assert stored(got, "end", conditions.vdd) == level, (
        f"{corner}: a {width:.4f} ns {pin} pulse {low_time:.4f} ns after a close does not write {level}")


REOPENS = [("tt_025C_1v80", 0.15), ("tt_025C_1v80", 0.3), ("hot_low_supply", 0.3), ("cold_high_supply", 0.15),
           ("tt_025C_1v80", 0.6), ("cold_high_supply", 0.6), ("hot_low_supply", 1.2)]


REOPEN_POINTS = [pytest.param(corner, low_ns, level, marks=NO_LOW_WIDTH if level == 0 and low_ns < 0.6 else ())
                 for corner, low_ns in REOPENS for level in (0, 1)]


@pytest.mark.spice
@pytest.mark.parametrize("corner, low_ns, level", REOPEN_POINTS)
def test_pgmen_reopens_after_its_close(corner, low_ns, level, tmp_path):
    conditions = corner_conditions(corner)
    low_width = least_widths(corner, "PGMEN")[1]
    low_eff = max(low_ns, low_width)

    # move D 7 ps after PGMEN's ramp ends
    pgmen_fall = 0.2
    data_move = pgmen_fall + RAMP_NS / 2 + 0.007
    pgmen_rise = pgmen_fall + low_eff

    # close STROBE at the least legal setup after PGMEN reopens
    pgmen_setup = constraint(corner, "PGMEN", "STROBE", "setup_falling", "!RDEN", "rise_constraint")
    data_setup = constraint(corner, "D", "STROBE", "setup_falling", "!RDEN&PGMEN", DATA_EDGE[level])
    data_hold = constraint(corner, "D", "PGMEN", "hold_falling", "STROBE&!RDEN", DATA_EDGE[level])
    setup = max(pgmen_setup, data_setup - (pgmen_rise - data_move)) + MARGIN_NS
    strobe_fall = pgmen_rise + setup
    print(f"{corner}: PGMEN low {low_ns:g} ns, used {low_eff:.4f} ns, STROBE falls {setup:.4f} ns after "
          f"PGMEN rises, writing {level}")
    check(corner, {"PGMEN low width": (low_eff, low_width),
                   "PGMEN setup to STROBE fall": (strobe_fall - pgmen_rise, pgmen_setup),
                   "D setup to STROBE fall": (strobe_fall - data_move, data_setup),
                   "D hold from PGMEN fall": (data_move - pgmen_fall, data_hold)})

    # run and read both states
    drives = {
        "strobe": (1, [(strobe_fall, 0)]),
        "d": (1 - level, [(data_move, level)]),
        "rden": (0, []),
        "pgmen": (1, [(pgmen_fall, 0), (pgmen_rise, 1)]),
    }
    reads = {"before": pgmen_rise - RAMP_NS / 2, "end": strobe_fall + SETTLE_NS}
    title = f"PGMEN reopens after {low_eff:.4f} ns, {CELL} at {corner}"
    got = spice.run(deck(conditions, drives, reads, title), tmp_path)[0]
    print(f"  before PGMEN rises: {voltages(got, 'before')}")
    print(f"  end: {voltages(got, 'end')}")

    # check the close held, then the write
    assert stored(got, "before", conditions.vdd) == 1 - level, f"the closed latch did not hold {1 - level}"
    assert stored(got, "end", conditions.vdd) == level, (
        f"{corner}: PGMEN reopened {low_eff:.4f} ns after its close with STROBE falling {setup:.4f} ns "
        f"later does not write {level}")
