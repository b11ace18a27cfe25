"""Program width against the end-state read time."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from odcw import spice
from test_strobe_after_close import SLEW_NS, corner_conditions, deck, stored, strobe_program_widths

CORNER = "hot_low_supply"
READS_NS = (3.0, 5.0, 10.0, 20.0)
SHORT_NS, LONG_NS = 1.0, 11.0
RESOLUTION_NS = 0.0005
WORKERS = 4


def least_width(conditions, low_ns, level, read_ns, folder):
    """The least program pulse in SHORT_NS to LONG_NS that writes `level`, read `read_ns` after its close.
    The pulse rises `low_ns` after a close, and D reaches `level` 7 ps before its ramp starts, as in
    the characterisation."""
    runs = []

    def writes(width):
        rise = 0.2 + low_ns
        close = rise + width
        drives = {
            "strobe": (1, [(0.2, 0), (rise, 1), (close, 0)]),
            "d": (1 - level, [(rise - SLEW_NS / 0.6 - 0.007, level)]),
            "rden": (0, []),
            "pgmen": (1, []),
        }
        title = f"program width {width:.4f} ns read {read_ns:g} ns after the close, at {conditions.name}"
        runs.append(width)
        got = spice.run(deck(conditions, drives, {"end": close + read_ns}, title), folder / f"{len(runs)}")[0]
        return stored(got, "end", conditions.vdd) == level

    # check both ends of the bracket
    long_writes, short_writes = writes(LONG_NS), writes(SHORT_NS)
    assert long_writes and not short_writes, (
        f"read {read_ns:g} ns, writing {level}: {LONG_NS} ns writes {long_writes}, {SHORT_NS} ns writes {short_writes}")

    # bisect the width
    short, long = SHORT_NS, LONG_NS
    while long - short > RESOLUTION_NS:
        middle = (short + long) / 2
        if writes(middle):
            long = middle
        else:
            short = middle
    print(f"{conditions.name}: read {read_ns:g} ns, writing {level}: least width {long:.4f} ns ({len(runs)} runs)")
    return long


@pytest.mark.spice
def test_program_width_settles_before_the_read(tmp_path):
    conditions = corner_conditions(CORNER)
    high_width, low_width = strobe_program_widths(CORNER)
    low = low_width.at(SLEW_NS)
    written = high_width.at(SLEW_NS)

    # bisect each read time and level in parallel
    jobs = [(read_ns, level) for read_ns in READS_NS for level in (0, 1)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {job: pool.submit(least_width, conditions, low, job[1], job[0],
                                    tmp_path / f"read{job[0]:g}-level{job[1]}") for job in jobs}
        found = {job: future.result() for job, future in futures.items()}

    # report the table
    widths = {read_ns: max(found[read_ns, 0], found[read_ns, 1]) for read_ns in READS_NS}
    print(f"{CORNER}: low {low:.4f} ns before the pulse, library H(0.01) {written:.4f} ns")
    print("  read (ns)  least width (ns)  writing 0  writing 1")
    for read_ns in READS_NS:
        print(f"  {read_ns:9g}  {widths[read_ns]:16.4f}  {found[read_ns, 0]:9.4f}  {found[read_ns, 1]:9.4f}")

    # check the width has settled by 10 ns and matches the library
    assert abs(widths[10.0] - widths[20.0]) <= 0.001, (
        f"read at 10 ns {widths[10.0]:.4f} ns, at 20 ns {widths[20.0]:.4f} ns")
    assert abs(written - widths[20.0]) <= 0.006, (
        f"library {written:.4f} ns, least width read at 20 ns {widths[20.0]:.4f} ns")
