"""CLK->Q at the written width."""
from pathlib import Path

import pytest

from conftest import committed_library
from odcw import config, deck, measure, pushout, spice, verify
from odcw.errors import CharError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = config.load_cells(ROOT / "cellset.yaml")
HOT = config.corner(ROOT / "corners.yaml", "hot_low_supply")
NS, PS = 1e-9, 1e-12
SLEW = 0.01 * NS

# the recorded deck: odcw_dfsr_1 at hot_low_supply, CLK high at the committed 681.1849 ps, writing 1
RECORDED_WIDTH = 0.6811849 * NS
RECORDED_CROSSING = 1.29741e-09


def arc(cell: str, name: str):
    return next(a for a in CELLS[cell].arcs if a.name == name)


def runs(cell: str, name: str, written: float):
    return pushout.runs_for(CELLS[cell], arc(cell, name), SLEW, written, HOT.vdd)


def recorded_run() -> pushout.Run:
    return next(r for r in runs("odcw_dfsr_1", "clock_pulse_high/CLK", RECORDED_WIDTH)
                if not r.long and r.label == "write 1")


def crossing_of(run: pushout.Run) -> str:
    return dict(run.point.extra)[pushout.HALF]


# the point builder

def check_pair(built, labels, written):
    """Each label once at the written width and once at the written width + 2 ns, ending 2 ns apart."""
    assert [(r.label, r.long) for r in built] == [(label, long) for long in (False, True) for label in labels]
    short, long = built[:len(labels)], built[len(labels):]
    for a, b in zip(short, long):
        assert a.width == written and b.width == pytest.approx(written + 2 * NS, abs=1e-18)
        assert b.point.t_end - a.point.t_end == pytest.approx(2 * NS, abs=1e-18)
        assert a.point.t_watch == b.point.t_watch


@pytest.mark.parametrize("cell", ["odcw_dfsr_1", "odcw_plat_1"])
def test_clock_high_launches_from_the_rise_that_starts_the_pulse(cell):
    written = 0.3 * NS
    built = runs(cell, "clock_pulse_high/CLK", written)
    check_pair(built, ["write 0", "write 1"], written)
    for r in built:
        clk = r.point.waves["CLK"].edges
        print(f"{cell} {r.label} {'long' if r.long else 'written'}: CLK rise {r.launch.t / NS:.4f} ns, "
              f"fall {clk[-1].t / NS:.4f} ns, {crossing_of(r)}")
        assert r.launch is clk[-2] and r.launch.level == 1 and r.launch.t == r.point.t_watch
        assert clk[-1].level == 0 and clk[-1].t - r.launch.t == pytest.approx(r.width, abs=1e-18)
        edge = "rise" if r.label == "write 1" else "fall"
        assert r.q_edge == edge
        assert crossing_of(r) == f"when v(q)=0.8 {edge}=1 td={r.launch.t - r.launch.ramp / 2:.6e}"


@pytest.mark.parametrize("name, pin, lows", [
    ("enable_pulse_high/RDEN/rden_open", "RDEN", None),
    ("enable_pulse_high/PGMEN/pgmen_open", "PGMEN", {"PGMEN": 1.2 * NS}),
])
def test_mode_pin_width_launches_from_its_own_rise(name, pin, lows):
    # STROBE stays high, so the pulsed mode pin opens the latch
    written = 0.3 * NS
    built = pushout.runs_for(CELLS["odcw_strbcap_1"], arc("odcw_strbcap_1", name), SLEW, written, HOT.vdd, lows)
    check_pair(built, ["write 0", "write 1"], written)
    for r in built:
        edges = r.point.waves[pin].edges
        assert r.launch is edges[-2] and r.launch.level == 1 and r.launch.t == r.point.t_watch
        assert edges[-1].level == 0 and edges[-1].t - r.launch.t == pytest.approx(r.width, abs=1e-18)
        assert r.point.waves["STROBE"].edges == []


def test_clock_low_launches_from_the_rise_that_ends_the_pulse():
    written = 0.35 * NS
    built = runs("odcw_dfsr_1", "clock_pulse_low/CLK", written)
    check_pair(built, ["write 0", "write 1"], written)
    for r in built:
        clk = r.point.waves["CLK"]
        print(f"{r.label} {'long' if r.long else 'written'}: CLK fall {clk.edges[-2].t / NS:.4f} ns, "
              f"rise {r.launch.t / NS:.4f} ns, {crossing_of(r)}")
        assert clk.v0 == 1 and clk.edges[-2].level == 0 and clk.edges[-2].t == r.point.t_watch
        assert r.launch is clk.edges[-1] and r.launch.level == 1
        assert r.launch.t - r.point.t_watch == pytest.approx(r.width, abs=1e-18)
        assert f"td={r.launch.t - r.launch.ramp / 2:.6e}" in crossing_of(r)


@pytest.mark.parametrize("pin, edge", [("SET_B", "rise"), ("RESET_B", "fall")])
def test_async_pulse_launches_from_its_falling_edge_at_both_clock_levels(pin, edge):
    written = 0.3 * NS
    built = runs("odcw_dfsr_1", f"async_pulse/{pin}", written)
    check_pair(built, ["CLK=0", "CLK=1"], written)
    for r in built:
        wave = r.point.waves[pin]
        print(f"{pin} {r.label} {'long' if r.long else 'written'}: fall {r.launch.t / NS:.4f} ns, {crossing_of(r)}")
        assert r.launch is wave.edges[-2] and r.launch.level == 0 and r.launch.t == r.point.t_watch
        assert wave.edges[-1].t - r.launch.t == pytest.approx(r.width, abs=1e-18)
        assert r.point.waves["CLK"].v0 == int(r.label[-1]) and r.q_edge == edge
        assert crossing_of(r).startswith(f"when v(q)=0.8 {edge}=1 ")


def test_latch_enable_high_launches_from_the_rise_that_opens_it():
    written = 0.3 * NS
    built = runs("odcw_strbcap_1", "enable_pulse_high/STROBE/strobe_rd", written)
    check_pair(built, ["write 0", "write 1"], written)
    for r in built:
        strobe = r.point.waves["STROBE"].edges
        print(f"{r.label} {'long' if r.long else 'written'}: STROBE rise {r.launch.t / NS:.4f} ns, {crossing_of(r)}")
        assert r.launch is strobe[-2] and r.launch.level == 1 and r.launch.t == r.point.t_watch
        assert strobe[-1].t - r.launch.t == pytest.approx(r.width, abs=1e-18)


def test_tables_whose_pulse_moves_q_are_covered():
    covered = {name: [a.name for a in cell.arcs if pushout.covered(a)] for name, cell in CELLS.items()}
    print(covered)
    assert covered["odcw_dfsr_1"] == ["clock_pulse_high/CLK", "clock_pulse_low/CLK", "async_pulse/SET_B",
                                      "async_pulse/RESET_B"]
    assert covered["odcw_plat_1"] == ["clock_pulse_high/CLK", "clock_pulse_low/CLK"]
    assert covered["odcw_strbcap_1"] == ["enable_pulse_high/STROBE/strobe_rd", "enable_pulse_high/STROBE/strobe_pgm",
                                         "enable_pulse_high/RDEN/rden_open", "enable_pulse_high/PGMEN/pgmen_open"]


def test_points_at_the_written_width_are_those_of_the_search():
    # the stimulus is the characterised one, with the crossing added
    for r in runs("odcw_dfsr_1", "clock_pulse_high/CLK", RECORDED_WIDTH):
        (same,) = [p for p in measure.points_for(CELLS["odcw_dfsr_1"], arc("odcw_dfsr_1", "clock_pulse_high/CLK"),
                                                 (SLEW,), r.width) if p.label == r.label]
        assert same.waves == r.point.waves and same.checks == r.point.checks and same.t_end == r.point.t_end
        assert [name for name, _ in r.point.extra] == [pushout.HALF]


def test_the_deck_saves_q_right_after_its_tran(tmp_path):
    text = pushout.deck_text(CELLS["odcw_dfsr_1"], HOT, recorded_run(), "* models\n", tmp_path)
    lines = text.splitlines()
    (k,) = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    print(lines[k], "/", lines[k + 1])
    assert lines[k + 1] == f"wrdata {pushout.RAW_FILE} v(q)"


def test_decks_keep_the_cell_step_cap_and_its_retries(monkeypatch, tmp_path):
    # odcw_plat_1 caps ngspice's step in every deck; the first deck stops on "Timestep too small"
    cell = CELLS["odcw_plat_1"]
    written = next(r for r in runs("odcw_plat_1", "clock_pulse_high/CLK", 0.2 * NS) if r.label == "write 1")
    trans = []

    def fake(text, folder, **kwargs):
        trans.append(next(line for line in text.splitlines() if line.startswith("tran ")))
        if len(trans) == 1:
            return {0: {spice.FAILED: 1.0}}
        return {0: {"e0": HOT.vdd, "e1": 0.0, pushout.HALF: written.launch.t + 300 * PS}}

    monkeypatch.setattr(spice, "run", fake)
    (got,) = pushout.run(cell, HOT, [written], tmp_path, 1, None)
    print(trans, f"{got / PS:.1f} ps")
    assert cell.max_step is not None and got == pytest.approx(300 * PS, abs=1e-18)
    assert [line.split()[1] + " " + line.split()[-1] for line in trans] == [
        f"10p {cell.max_step}", f"5p {deck.retry_cap(cell.max_step, 0)}"]


# the reader of ngspice's output

def test_reader_gives_the_delay_of_a_good_output():
    got = pushout.read_output((CASES / "pushout_good.txt").read_text(), recorded_run(), HOT.vdd,
                              CASES / "pushout_good.txt")
    print(f"recorded delay {got / PS:.3f} ps")
    assert got == pytest.approx(RECORDED_CROSSING - recorded_run().launch.t, abs=1e-18)
    assert got / PS == pytest.approx(580.743, abs=0.001)


def test_reader_fails_on_a_missing_crossing():
    # recorded from the same deck with Q's fall searched for, which a write of 1 never makes
    text = (CASES / "pushout_no_crossing.txt").read_text()
    why = r"clock_pulse_high/CLK .*ngspice error at .*q_half  when\(WHEN\) : out of interval"
    with pytest.raises(CharError, match=why) as caught:
        pushout.read_output(text, recorded_run(), HOT.vdd, CASES / "pushout_no_crossing.txt")
    print(caught.value)


@pytest.mark.parametrize("old, new, why", [
    ("ODCW 0 q_half 1.29741E-09", "ODCW 0 q_half", "does not parse"),
    ("ODCW 0 q_half 1.29741E-09", "ODCW 0 q_half 1.29741E-0", "not a float"),
    ("ODCW 0 q_half 1.29741E-09", "ODCW 0 q_hal 1.29741E-09", r"lacks \['q_half'\]"),
    ("ODCW END\n", "", "no 'ODCW END'"),
])
def test_reader_fails_on_a_garbled_or_truncated_output(old, new, why):
    text = (CASES / "pushout_good.txt").read_text()
    assert old in text
    with pytest.raises(CharError, match=why) as caught:
        pushout.read_output(text.replace(old, new), recorded_run(), HOT.vdd, CASES / "pushout_good.txt")
    print(caught.value)


@pytest.mark.parametrize("end, ok", [("1.44001", True), ("1.43999", False)])
def test_reader_fails_where_the_written_pulse_does_not_reach_its_rails(end, ok):
    # Q must end within 10% of 1.6 V, 1.44 V
    text = (CASES / "pushout_good.txt").read_text().replace("ODCW 0 e0 1.6", f"ODCW 0 e0 {end}")
    if ok:
        assert pushout.read_output(text, recorded_run(), HOT.vdd, CASES / "pushout_good.txt") > 0
        return
    with pytest.raises(CharError, match=r"clock_pulse_high/CLK \(write 1, written pulse of 681.185 ps\) "
                                        r"does not end at its rails") as caught:
        pushout.read_output(text, recorded_run(), HOT.vdd, CASES / "pushout_good.txt")
    print(caught.value)


# the second route, from the saved samples

def test_saved_samples_give_the_recorded_crossing():
    got = pushout.raw_crossing(CASES / "pushout_good_q.txt", recorded_run(), HOT.vdd)
    print(f"samples {got / NS:.6f} ns, meas {RECORDED_CROSSING / NS:.6f} ns")
    assert abs(got - RECORDED_CROSSING) < 1 * PS


def test_saved_samples_that_are_garbled_missing_or_never_cross_fail(tmp_path):
    lines = (CASES / "pushout_good_q.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:100] + [lines[100].split()[0]] + lines[101:]) + "\n")
    with pytest.raises(CharError, match=r"garbled.txt:101: not a time and a voltage"):
        pushout.raw_crossing(garbled, recorded_run(), HOT.vdd)
    with pytest.raises(CharError, match="no saved samples"):
        pushout.raw_crossing(tmp_path / "none.txt", recorded_run(), HOT.vdd)
    falling = next(r for r in runs("odcw_dfsr_1", "clock_pulse_high/CLK", RECORDED_WIDTH)
                   if not r.long and r.label == "write 0")
    with pytest.raises(CharError, match=r"never crosses 0.8 V \(fall\)"):
        pushout.raw_crossing(CASES / "pushout_good_q.txt", falling, HOT.vdd)


# the slower of two

@pytest.mark.parametrize("delays", [
    {"write 0": (700 * PS, 900 * PS), "write 1": (710 * PS, 500 * PS)},
    {"write 1": (710 * PS, 500 * PS), "write 0": (700 * PS, 900 * PS)},
])
def test_slowest_picks_the_larger_delay_at_the_written_width(delays):
    assert pushout.slowest(delays) == "write 1"


@pytest.mark.parametrize("order", [(1100 * PS, 560 * PS), (560 * PS, 1100 * PS)])
def test_table_row_holds_the_slower_point_and_its_own_long_pulse(monkeypatch, order):
    # CLK=0 and CLK=1 at the written width, then after the long pulse
    first, second = order
    monkeypatch.setattr(pushout, "run", lambda cell, corner, built, *rest: [first, second, 600 * PS, 700 * PS])
    cell = CELLS["odcw_dfsr_1"]
    (row,) = pushout.table_rows(cell, HOT, [(arc("odcw_dfsr_1", "async_pulse/SET_B"), SLEW, 0.3 * NS)],
                                Path("unused"), 1, None)
    print(row)
    slow, settled = ("CLK=0", 600 * PS) if first > second else ("CLK=1", 700 * PS)
    assert row.delay == 1100 * PS and row.settled == settled
    assert row.launched_by == f"SET_B fall, {slow}, Q rise"
    assert row.ratio == pytest.approx(1100 / settled * PS)


def test_an_empty_choice_and_a_crossing_at_the_launch_fail():
    with pytest.raises(CharError, match="no point"):
        pushout.slowest({})
    launch = recorded_run().launch.t
    values = {"e0": 1.6, "e1": 0.0, "e2": 0.0, pushout.HALF: launch + 1e-15}
    assert pushout.delay(recorded_run(), values, HOT.vdd) == pytest.approx(1e-15, abs=1e-21)
    with pytest.raises(CharError, match="crosses 50% 0.0 ps from the launching edge"):
        pushout.delay(recorded_run(), values | {pushout.HALF: launch}, HOT.vdd)


# the report

def test_report_holds_the_section_of_each_cell():
    rows = [pushout.Row("clock_pulse_high/CLK", SLEW, 100 * PS, 330 * PS, 150 * PS,
                        "CLK rise starting the pulse, write 1, Q rise")]
    stats = {"transient_runs": 0, "transient_runs_cached": 0, "decks": 0, "cpu_seconds": 0.0}
    text = verify.report(HOT, {"odcw_plat_1": ([], stats, {})}, "odcw verify",
                         widths={"odcw_plat_1": pushout.section(rows)})
    print(text)
    assert "### CLK->Q at the written width" in text
    assert ("| clock_pulse_high/CLK | 0.01 | 100.0 | 330.0 | 150.0 | 2.200 | CLK rise starting the pulse, write 1, "
            "Q rise |") in text
    assert "gates nothing" in text
    assert "writes no CLK, SET_B, RESET_B or high enable width table" in pushout.section([])


def test_a_failed_push_out_run_fails_verify(monkeypatch, tmp_path, capsys):
    tables = {"clock_pulse_high/CLK": {"status": "met"}}
    stats = {"transient_runs": 0, "transient_runs_cached": 0, "decks": 0, "cpu_seconds": 0.0}
    monkeypatch.setattr(verify, "verify_cell", lambda *args: ([], dict(stats), tables))

    def fail(*args):
        raise CharError("clock_pulse_high/CLK (write 1, written pulse of 72.500 ps) does not end at its rails")

    monkeypatch.setattr(pushout, "cell_rows", fail)
    (tmp_path / "pending").write_text("")
    report = tmp_path / "report.md"
    ok = verify.verify_corner({"odcw_plat_1": CELLS["odcw_plat_1"]}, HOT, tmp_path, 1, None, report,
                              tmp_path / "pending")
    err = capsys.readouterr().err
    print(err)
    assert not ok and "does not end at its rails" in err and not report.exists()


# P3: the reported delay against the saved samples, in real decks

def second_route(cell_name: str, library: Path, tmp_path: Path) -> None:
    """Run CLK high at the width the library writes at 10 ps, both directions, and compare each
    reported delay with the crossing interpolated from its saved samples."""
    cell = CELLS[cell_name]
    ((high, slew, written),) = pushout.written_widths(library, cell, ["clock_pulse_high/CLK"])
    print(f"{cell_name} at {HOT.name}: {library.relative_to(ROOT)} writes {written / PS:.3f} ps at {slew / NS:g} ns")
    assert slew == SLEW
    built = [r for r in pushout.runs_for(cell, high, slew, written, HOT.vdd) if not r.long]
    delays = pushout.run(cell, HOT, built, tmp_path, 2, None)
    for r, got in zip(built, delays):
        samples = pushout.raw_crossing(tmp_path / r.folder / pushout.RAW_FILE, r, HOT.vdd) - r.launch.t
        print(f"  {r.label}: meas {got / PS:.3f} ps, samples {samples / PS:.3f} ps")
        assert abs(got - samples) < 1 * PS


@pytest.mark.spice
def test_second_route_of_the_pulse_latch(tmp_path):
    # needs odcw_plat_1 in the committed library, after make all and make samples
    second_route("odcw_plat_1", committed_library(HOT.name), tmp_path)


@pytest.mark.spice
def test_second_route_of_the_flop(tmp_path):
    second_route("odcw_dfsr_1", committed_library(HOT.name), tmp_path)
