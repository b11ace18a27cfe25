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


def writes(conditions, drives, reads, title, level, folder):
    """Run the deck: the closed latch must hold the other level before the write, and the result is
    whether the write of `level` took."""
    got = spice.run(deck(conditions, drives, reads, title), folder)[0]
    print(f"  before the write: {voltages(got, 'before')}")
    print(f"  end: {voltages(got, 'end')}")
    assert stored(got, "before", conditions.vdd) == 1 - level, f"the closed latch did not hold {1 - level}"
    return stored(got, "end", conditions.vdd) == level


@pytest.mark.spice
@pytest.mark.parametrize("low", ["long", "least"])
@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("pin", ["PGMEN", "RDEN"])
@pytest.mark.parametrize("corner", CORNERS)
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
    assert writes(conditions, drives, reads, title, level, tmp_path), (
        f"{corner}: a {width:.4f} ns {pin} pulse {low_time:.4f} ns after a close does not write {level}")


REOPENS = [("tt_025C_1v80", 0.15), ("tt_025C_1v80", 0.3), ("hot_low_supply", 0.3), ("cold_high_supply", 0.15),
           ("tt_025C_1v80", 0.6), ("cold_high_supply", 0.6), ("hot_low_supply", 1.2)]


@pytest.mark.spice
@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("corner, low_ns", REOPENS)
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
    assert writes(conditions, drives, reads, title, level, tmp_path), (
        f"{corner}: PGMEN reopened {low_eff:.4f} ns after its close with STROBE falling {setup:.4f} ns "
        f"later does not write {level}")


LOW_WHEN = {"STROBE": "!RDEN&PGMEN", "PGMEN": "STROBE&!RDEN"}
CLOSE_NS = 0.5
RUN_NS = 12.5
BAND = 0.1
TOLERANCE_NS = 0.006   # the pulse resolution of 1 ps plus the library's 5 ps


@cache
def low_width_tables(corner):
    """The program low widths (fall_constraint) of STROBE and PGMEN in the committed library, at SLEW_NS."""
    library = read.load(committed_library(corner), only_cells=[CELL])
    cell = read.cell(library, CELL)
    widths = {}
    for pin, when in LOW_WHEN.items():
        for group in read.timing_groups(read.pin(cell, pin), library, timing_type="min_pulse_width"):
            if (group.when or "").replace(" ", "") == when and "fall_constraint" in group.tables:
                widths[pin] = group.tables["fall_constraint"].lookup().at(SLEW_NS)
    return widths


def last_crossings(conditions, pin, level, folder):
    """The last time (ns) the storage node crosses each edge of its band once `pin` has closed the
    latch over Q = `level` at CLOSE_NS (None for an edge it never crosses), with the end readings."""
    vdd = conditions.vdd
    rail = (1 - level) * vdd

    # hold the side pins at the `when`, close once and stay closed
    sides = {name.lstrip("!").lower(): int(not name.startswith("!")) for name in LOW_WHEN[pin].split("&")}
    drives = {**{node: (start, []) for node, start in sides.items()}, "d": (level, []),
              pin.lower(): (1, [(CLOSE_NS, 0)])}
    text = deck(conditions, drives, {"end": RUN_NS}, f"{pin} closes over Q = {level} and stays low, {CELL}")

    # ngspice fails a `when` measure that finds no crossing, and spice.run takes its "failed!" line
    # for an error. Measure each edge only where the run's extreme passes it.
    lines = [f"meas tran lowest min v(x1.x) from=0 to={RUN_NS:g}n",
             f"meas tran highest max v(x1.x) from=0 to={RUN_NS:g}n"]
    edges = {"below": (rail - BAND * vdd, "lowest", "<"), "above": (rail + BAND * vdd, "highest", ">")}
    for name, (edge, extreme, sense) in edges.items():
        lines += [f"if {extreme} {sense} {edge:g}", f"meas tran {name} when v(x1.x)={edge:g} cross=LAST",
                  f'echo "ODCW 0 {name} $&{name}"', "end"]
    lines += [f'echo "ODCW 0 {name} $&{name}"' for name in ("lowest", "highest")]
    text = text.replace('echo "ODCW END"', "\n".join(lines + ['echo "ODCW END"']))

    # run and convert the crossings to ns
    got = spice.run(text, folder)[0]
    crossings = {name: got[name] * 1e9 if name in got else None for name in edges}
    return crossings, got


@pytest.mark.spice
@pytest.mark.parametrize("pin", ["STROBE", "PGMEN"])
@pytest.mark.parametrize("corner", CORNERS)
def test_program_low_width_by_last_crossing(corner, pin, tmp_path):
    conditions = corner_conditions(corner)
    vdd = conditions.vdd
    written = low_width_tables(corner).get(pin)
    assert written is not None, f"{corner}: no fall_constraint of {pin} min_pulse_width when {LOW_WHEN[pin]}"

    # find each level's last crossing
    widths = {}
    for level in (0, 1):
        crossings, got = last_crossings(conditions, pin, level, tmp_path / f"q{level}")
        shown = ", ".join(f"{name} {'none' if time is None else f'{time:.4f} ns'}" for name, time in crossings.items())
        print(f"{corner}: {pin} closes over Q = {level}, x from {got['lowest']:.3f} V to {got['highest']:.3f} V, "
              f"last crossing {shown}")
        print(f"  end: {voltages(got, 'end')}")

        # check the close held, with x inside its band on either side
        rail = (1 - level) * vdd
        assert stored(got, "end", vdd) == level, f"{corner}: the {pin} close did not hold {level}"
        assert abs(got["xend"] - rail) <= BAND * vdd, f"{corner}: x ends at {got['xend']:.3f} V, outside its band"
        last = max((time for time in crossings.values() if time is not None), default=None)
        widths[level] = RAMP_NS if last is None else max(last - CLOSE_NS, RAMP_NS)

    # compare the wider level with the table
    width = max(widths.values())
    binding = max(widths, key=widths.get)
    print(f"{corner}: {pin} low width {width:.4f} ns (Q = {binding} binds), table {written:.4f} ns, "
          f"difference {(width - written) * 1e3:+.1f} ps")
    assert abs(width - written) <= TOLERANCE_NS, (
        f"{corner}: {pin} low width by the last crossing {width:.4f} ns against the table's {written:.4f} ns")
