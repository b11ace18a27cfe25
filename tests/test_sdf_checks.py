"""SDF timing checks read from Liberty."""

from pathlib import Path

import pytest

from odcw.sdf.checks import CheckError, Slew, cell_checks, load_libraries

CASES = Path(__file__).parent / "cases"
TABLES = CASES / "sdf_tables.lib"
INCIDENT = CASES / "strobe_incident.lib"
DFSR = Path(__file__).parents[1] / "lib" / "odcw__tt_025C_1v80.lib"


def checks_by_key(path, cell):
    return {(c.kind, c.pin, c.edge, c.cond): c for c in cell_checks(load_libraries([path]), cell)}


def test_dfsr_lines():
    checks = checks_by_key(DFSR, "odcw_dfsr_1")
    assert sorted(checks) == sorted([
        ("WIDTH", "CLK", "posedge", "sr_idle"), ("WIDTH", "CLK", "negedge", "sr_idle"),
        ("WIDTH", "RESET_B", "negedge", None), ("WIDTH", "SET_B", "negedge", None),
        ("RECOVERY", "RESET_B", "posedge", "rst_d1"), ("REMOVAL", "RESET_B", "posedge", "rst_d1"),
        ("RECOVERY", "SET_B", "posedge", "set_d0"), ("REMOVAL", "SET_B", "posedge", "set_d0"),
        ("SETUP", "D", "posedge", "sr_idle"), ("SETUP", "D", "negedge", "sr_idle"),
        ("HOLD", "D", "posedge", "sr_idle"), ("HOLD", "D", "negedge", "sr_idle")])
    recovery = checks[("RECOVERY", "RESET_B", "posedge", "rst_d1")]
    assert (recovery.related_pin, recovery.related_edge, recovery.axes) == ("CLK", "posedge", ("related", "constrained"))

    # timing groups, not the pin-level copies
    assert {c.source for c in checks.values()} == {"timing group"}


def test_incident_variants():
    for cell, source in (("strobe_incident_pin", "pin-level min_pulse_width"),
                         ("strobe_incident_arc", "timing group"), ("strobe_incident_setup", "timing group")):
        checks = checks_by_key(INCIDENT, cell)
        read_start = checks[("WIDTH", "STROBE", "posedge", "check_read_start")]
        program_start = checks[("WIDTH", "STROBE", "posedge", "check_pgm_start")]
        assert read_start.source == program_start.source == source
        assert read_start.value_ns({}) == pytest.approx(142.457, abs=1e-9)
        assert program_start.value_ns({}) == pytest.approx(11000.0, abs=1e-9)


def test_width_off_grid_last_interval():
    checks = checks_by_key(TABLES, "sdf_tables_cell")
    slews = {"CLK": Slew(rise=0.4, fall=0.05)}

    # high pulse: rise table at the rise slew, 0.26 + (0.4 - 0.1) / 0.4 * (0.50 - 0.26)
    assert checks[("WIDTH", "CLK", "posedge", "enabled")].value_ns(slews) == pytest.approx(0.44, abs=1e-12)

    # low pulse: fall table at the fall slew, 0.12 + (0.05 - 0.01) / 0.09 * (0.15 - 0.12)
    assert checks[("WIDTH", "CLK", "negedge", "enabled")].value_ns(slews) == pytest.approx(0.133333333333, abs=1e-9)


def test_recovery_off_grid_both_axes():
    recovery = checks_by_key(TABLES, "sdf_tables_cell")[("RECOVERY", "RESET_B", "posedge", None)]

    # CLK rise 0.5 in the last interval (0.2, 0.6), RESET_B rise 0.1 in (0.02, 0.3)
    across = (0.1 - 0.02) / 0.28
    row_1 = -0.14 + across * (-0.08 + 0.14)
    row_2 = -0.30 + across * (-0.20 + 0.30)
    hand = row_1 + 0.75 * (row_2 - row_1)
    value = recovery.value_ns({"CLK": Slew(rise=0.5, fall=9.0), "RESET_B": Slew(rise=0.1, fall=9.0)})
    assert value == pytest.approx(hand, abs=1e-12)
    assert hand == pytest.approx(-0.2342857142857, abs=1e-12)

    # the swapped axes give another value
    swapped = recovery.value_ns({"CLK": Slew(rise=0.1, fall=9.0), "RESET_B": Slew(rise=0.3, fall=9.0)})
    assert abs(swapped - hand) > 0.02


@pytest.mark.parametrize("slew, ok", [(0.01, True), (0.5, True), (0.0099999, False), (0.5000001, False)])
def test_slew_at_and_past_the_index_ends(slew, ok):
    width = checks_by_key(TABLES, "sdf_tables_cell")[("WIDTH", "CLK", "posedge", "enabled")]
    slews = {"CLK": Slew(rise=slew, fall=0.05)}
    if ok:
        assert width.value_ns(slews) in (pytest.approx(0.20), pytest.approx(0.50))
    else:
        with pytest.raises(CheckError, match="outside the index"):
            width.value_ns(slews, "u1")


def test_constrained_slew_past_the_index():
    recovery = checks_by_key(TABLES, "sdf_tables_cell")[("RECOVERY", "RESET_B", "posedge", None)]
    with pytest.raises(CheckError, match="u1/RESET_B: posedge slew 0.31 ns"):
        recovery.value_ns({"CLK": Slew(0.1, 0.1), "RESET_B": Slew(0.31, 0.1)}, "u1")


def test_missing_slew():
    width = checks_by_key(TABLES, "sdf_tables_cell")[("WIDTH", "CLK", "posedge", "enabled")]
    with pytest.raises(CheckError, match="no slew recorded for pin CLK"):
        width.value_ns({}, "u1")


def test_picosecond_library(tmp_path):
    text = TABLES.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"')
    path = tmp_path / "ps.lib"
    path.write_text(text)
    width = checks_by_key(path, "sdf_tables_cell")[("WIDTH", "CLK", "posedge", "enabled")]
    assert width.value_ns({"CLK": Slew(rise=1e-5, fall=1)}) == pytest.approx(0.20e-3)


def test_cell_in_two_files():
    with pytest.raises(CheckError, match="defined in both"):
        load_libraries([TABLES, TABLES])


def test_missing_library(tmp_path):
    with pytest.raises(CheckError, match="no such Liberty file"):
        load_libraries([tmp_path / "none.lib"])
    with pytest.raises(CheckError, match="no \\*.lib file"):
        load_libraries([tmp_path])
