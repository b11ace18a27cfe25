"""Program writes after a recent close."""
from pathlib import Path

import pytest

from conftest import committed_library
from odcw import config, kit, spice
from odcw.liberty import read

ROOT = Path(__file__).resolve().parents[1]
CELL = "odcw_strbcap_1"
NETLIST = ROOT / "cells" / f"{CELL}.spice"
SLEW_NS = 0.01
MARGIN_NS = 0.006
SETTLE_NS = 10.0
FIRST_RISE_NS = 4.2
FIRST_WIDTH_NS = 12.0


def corner_conditions(name):
    return config.corner(ROOT / "corners.yaml", name)


def strobe_program_widths(corner):
    """The program-mode high and low width tables of STROBE in the committed library."""
    library = read.load(committed_library(corner), only_cells=[CELL])
    pin = read.pin(read.cell(library, CELL), "STROBE")
    (group,) = [g for g in read.timing_groups(pin, library, timing_type="min_pulse_width")
                if g.sdf_cond == "strobe_pgm"]
    return group.tables["rise_constraint"].lookup(), group.tables["fall_constraint"].lookup()


def pgmen_setup(corner):
    """The PGMEN setup_falling rise_constraint table, STROBE transition on index_1."""
    library = read.load(committed_library(corner), only_cells=[CELL])
    pin = read.pin(read.cell(library, CELL), "PGMEN")
    (group,) = read.timing_groups(pin, library, related_pin="STROBE", timing_type="setup_falling")
    return group.tables["rise_constraint"].lookup()


def source(node, vdd, start, edges=()):
    """A source from level `start` through (time_ns, level) or (time_ns, level, slew_ns) edges."""
    if not edges:
        return f"V{node} {node} 0 {start * vdd:g}"
    points, level = [f"0 {start * vdd:g}"], start
    for edge in edges:
        time, new = edge[:2]
        ramp = (edge[2] if len(edge) > 2 else SLEW_NS) / 0.6
        points += [f"{time - ramp / 2:.6f}n {level * vdd:g}", f"{time + ramp / 2:.6f}n {new * vdd:g}"]
        level = new
    return f"V{node} {node} 0 PWL({' '.join(points)})"


def deck(corner, drives, reads, title):
    """The cell with each pin driven as `drives` gives it, {node: (start, edges)}; Q, Q_N and the
    storage node are read at each {label: time_ns} of `reads`."""
    vdd = corner.vdd
    lines = [f"* {title}", kit.model_header(corner.process), f'.include "{NETLIST}"',
             ".option seed=1", f".temp {corner.temp}", f"VP vp 0 {vdd}", "VG vg 0 0"]
    lines += [source(node, vdd, start, edges) for node, (start, edges) in drives.items()]
    lines += [f"X1 strobe d rden pgmen vg vg vp vp q qn {CELL}", "CQ q 0 2f", "CQN qn 0 2f",
              ".control", f"tran 10p {max(reads.values()) + 0.05:.6f}n"]
    for label, time in reads.items():
        for signal, node in (("q", "q"), ("qn", "qn"), ("x", "x1.x")):
            name = f"{signal}{label}"
            lines += [f"meas tran {name} find v({node}) at={time:.6f}n", f'echo "ODCW 0 {name} $&{name}"']
    return "\n".join(lines + ['echo "ODCW END"', ".endc", ".end"])


def stored(got, label, vdd):
    """The level that Q, Q_N and the storage node (x = !Q) all hold within 10% of their rails, or None."""
    high, low = 0.9 * vdd, 0.1 * vdd
    q, qn, x = (got[f"{signal}{label}"] for signal in ("q", "qn", "x"))
    if q > high and qn < low and x < low:
        return 1
    if q < low and qn > high and x > high:
        return 0
    return None


def voltages(got, label):
    return ", ".join(f"{name} {got[f'{signal}{label}']:.3f} V"
                     for name, signal in (("Q", "q"), ("Q_N", "qn"), ("x", "x")))


CLOSES = [("tt_025C_1v80", 0.614), ("cold_high_supply", 0.394),
          ("tt_025C_1v80", 12.0), ("cold_high_supply", 12.0), ("hot_low_supply", 12.0)]


@pytest.mark.spice
@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("corner, low_ns", CLOSES)
def test_program_pulse_after_a_close(corner, low_ns, level, tmp_path):
    conditions = corner_conditions(corner)
    high_width, low_width = strobe_program_widths(corner)
    low_eff = max(low_ns, low_width.at(SLEW_NS))
    width = high_width.at(SLEW_NS) + MARGIN_NS

    # place the two program pulses
    first_close = FIRST_RISE_NS + FIRST_WIDTH_NS
    second_rise = first_close + low_eff
    second_close = second_rise + width
    drives = {
        "strobe": (1, [(0.2, 0), (FIRST_RISE_NS, 1), (first_close, 0), (second_rise, 1), (second_close, 0)]),
        "d": (level, [(0.4, 1 - level), (first_close + 0.1, level)]),
        "rden": (0, []),
        "pgmen": (1, []),
    }
    reads = {"before": second_rise - SLEW_NS / 0.6 / 2, "end": second_close + SETTLE_NS}

    # run and read both states
    title = f"program pulse {low_eff:.4f} ns after a close, {CELL} at {corner}"
    got = spice.run(deck(conditions, drives, reads, title), tmp_path)[0]
    print(f"{corner}: low {low_eff:.4f} ns, width {width:.4f} ns, writing {level}")
    print(f"  before the second pulse: {voltages(got, 'before')}")
    print(f"  end: {voltages(got, 'end')}")

    # check the first pulse wrote, then the second
    assert stored(got, "before", conditions.vdd) == 1 - level, f"the 12 ns pulse did not write {1 - level}"
    assert stored(got, "end", conditions.vdd) == level, (
        f"{corner}: a {width:.4f} ns pulse {low_eff:.4f} ns after a close does not write {level}")


def pgmen_reopens(level, closed_ns, strobe_slew, pgmen_slew, data_ns, folder):
    """Whether a program write that PGMEN closed at 0.2 ns, STROBE high throughout, is followed by a
    write of `level` when PGMEN opens the latch `closed_ns` later and STROBE falls the written
    setup_falling + 6 ps after that (tt_025C_1v80)."""
    corner = "tt_025C_1v80"
    conditions = corner_conditions(corner)
    setup = pgmen_setup(corner).at(strobe_slew, pgmen_slew)

    # close with PGMEN, reopen with PGMEN, close with STROBE
    pgmen_rise = 0.2 + closed_ns
    strobe_fall = pgmen_rise + setup + MARGIN_NS
    drives = {
        "strobe": (1, [(strobe_fall, 0, strobe_slew)]),
        "d": (1 - level, [(data_ns, level)]),
        "rden": (0, []),
        "pgmen": (1, [(0.2, 0), (pgmen_rise, 1, pgmen_slew)]),
    }
    reads = {"before": pgmen_rise - pgmen_slew / 0.6 / 2, "end": strobe_fall + SETTLE_NS}

    # run and read both states
    title = f"PGMEN setup after a {closed_ns:g} ns close, {CELL} at {corner}"
    got = spice.run(deck(conditions, drives, reads, title), folder)[0]
    print(f"{corner}: PGMEN closed {closed_ns:g} ns, STROBE {strobe_slew} ns, PGMEN {pgmen_slew} ns, setup "
          f"{setup:.4f} ns, STROBE falls {setup + MARGIN_NS:.4f} ns after PGMEN rises, writing {level}")
    print(f"  before PGMEN rises: {voltages(got, 'before')}")
    print(f"  end: {voltages(got, 'end')}")

    # check the closed latch held, then the write
    assert stored(got, "before", conditions.vdd) == 1 - level, f"the closed latch did not hold {1 - level}"
    return stored(got, "end", conditions.vdd) == level


@pytest.mark.spice
@pytest.mark.parametrize("level", [0, 1])
def test_pgmen_setup_after_a_long_close(level, tmp_path):
    assert pgmen_reopens(level, 12.0, 0.173, 0.029, 0.4, tmp_path), f"PGMEN after a 12 ns close does not write {level}"


def pgmen_low_width(corner):
    """The program low width table of PGMEN (fall_constraint, `when` STROBE&!RDEN)."""
    library = read.load(committed_library(corner), only_cells=[CELL])
    pin = read.pin(read.cell(library, CELL), "PGMEN")
    (group,) = [g for g in read.timing_groups(pin, library, timing_type="min_pulse_width")
                if g.sdf_cond == "pgmen_open"]
    return group.tables["fall_constraint"].lookup()


@pytest.mark.spice
def test_pgmen_setup_after_a_short_close_writes_one(tmp_path):
    assert pgmen_reopens(1, 0.3, 0.01, 0.01, 0.3, tmp_path), "PGMEN after a 0.3 ns close does not write 1"


# The reopen 0.3 ns after the close, with D moving 0.2 ns before PGMEN rises, does not write 0. The
# library rules it out by PGMEN's program low width, and tests/test_mode_pin_widths.py runs the
# legal reopen.
@pytest.mark.spice
def test_pgmen_short_close_is_ruled_out(tmp_path):
    low = pgmen_low_width("tt_025C_1v80").at(SLEW_NS)
    print(f"tt_025C_1v80: PGMEN program low width at {SLEW_NS} ns: {low:.4f} ns")
    assert low > 0.3, f"the library allows PGMEN to reopen 0.3 ns after its close ({low:.4f} ns)"
    assert not pgmen_reopens(0, 0.3, 0.01, 0.01, 0.3, tmp_path), "PGMEN after a 0.3 ns close writes 0"
