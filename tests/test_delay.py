"""Delay, transition and capacitance runs."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import built_corner, built_corners, built_file
from odcw import config, delay, kit, spice
from odcw.config import DelayArc
from odcw.errors import CharError
from odcw.liberty import read
from odcw.liberty.write import write_cell_lib

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
TT = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
NS = 1e-9


def run_of(related, kind, label, slew=0.1, load=0.01):
    return next(r for r in delay.delay_runs(CELL, TT, DelayArc(related, kind), slew, load) if r.state == label)


def values_of(run, times, ends=None):
    """Recorded values of one run: crossing times (s) of each output, and end levels."""
    values = {f"e{j}": (ends or {}).get(c.node, 1.8 if c.level else 0.0) for j, c in enumerate(run.point.checks)}
    for pin, (t20, t50, t80) in times.items():
        values |= {f"{pin.lower()}_20": t20, f"{pin.lower()}_50": t50, f"{pin.lower()}_80": t80}
    return values


# stimuli and side states

def test_side_states():
    assert [r.state for r in delay.delay_runs(CELL, TT, DelayArc("CLK", "rising_edge"), 0.1, 0.01)] == ["D=1", "D=0"]
    assert [r.state for r in delay.delay_runs(CELL, TT, DelayArc("SET_B", "preset"), 0.1, 0.01)] == [
        "CLK=0 D=0", "CLK=0 D=1", "CLK=1 D=0", "CLK=1 D=1"]


def test_clock_edge_writes_d():
    run = run_of("CLK", "rising_edge", "D=1")
    assert run.outputs == {"Q": "rise", "Q_N": "fall"}

    # a RESET_B pulse stores 0 first, then CLK rises with a 0.1 ns 20-80% edge
    assert run.point.waves["RESET_B"].edges[0].level == 1 and run.point.waves["RESET_B"].v0 == 0
    edge = run.point.waves["CLK"].edges[0]
    assert (edge.level, edge.ramp, edge.t) == (1, pytest.approx(0.1 * NS / 0.6), pytest.approx(run.t_in))
    assert run.point.params == {"cload": pytest.approx(0.01e-12)}


def test_preset_keeps_the_initial_reset():
    run = run_of("SET_B", "preset", "CLK=1 D=0")
    waves = run.point.waves
    assert waves["RESET_B"].v0 == 0 and waves["RESET_B"].edges, "the stored 0 comes from a RESET_B pulse"
    assert (waves["SET_B"].v0, waves["SET_B"].edges[0].level) == (1, 0)
    assert (waves["CLK"].v0, waves["D"].v0) == (1, 0)
    assert run.outputs == {"Q": "rise", "Q_N": "fall"}


def test_crossing_measures():
    run = run_of("RESET_B", "clear", "CLK=0 D=1")
    assert run.outputs == {"Q": "fall", "Q_N": "rise"}
    extra = dict(run.point.extra)
    assert extra["q_20"].startswith("when v(q)=0.36 fall=1")
    assert extra["q_n_80"].startswith("when v(q_n)=1.44 rise=1")


# reading a run

def test_delay_and_transition_from_crossings():
    run = run_of("CLK", "rising_edge", "D=1")
    t = run.t_in
    got = delay.read_run(run, values_of(run, {"Q": (t + 200e-12, t + 230e-12, t + 260e-12),
                                              "Q_N": (t + 330e-12, t + 300e-12, t + 280e-12)}), 1.8)
    assert got["Q"].delay == pytest.approx(0.230) and got["Q"].transition == pytest.approx(0.060)
    assert got["Q_N"].delay == pytest.approx(0.300) and got["Q_N"].transition == pytest.approx(0.050)


def test_wrong_rail_is_an_error():
    run = run_of("CLK", "rising_edge", "D=1")
    t = run.t_in
    times = {"Q": (t + 1e-10, t + 2e-10, t + 3e-10), "Q_N": (t + 3e-10, t + 2e-10, t + 1e-10)}
    with pytest.raises(CharError, match="ends away from its rail"):
        delay.read_run(run, values_of(run, times, ends={"q": 0.2}), 1.8)
    # just inside the 10% band
    delay.read_run(run, values_of(run, times, ends={"q": 1.62}), 1.8)
    with pytest.raises(CharError):
        delay.read_run(run, values_of(run, times, ends={"q": 1.619}), 1.8)


def test_crossings_out_of_order_are_an_error():
    run = run_of("CLK", "rising_edge", "D=1")
    t = run.t_in
    with pytest.raises(CharError, match="outside its 20% and 80%"):
        delay.read_run(run, values_of(run, {"Q": (t + 1e-10, t + 4e-10, t + 3e-10),
                                            "Q_N": (t + 3e-10, t + 2e-10, t + 1e-10)}), 1.8)


def test_missing_crossing_is_an_error(tmp_path):
    # ngspice prints "failed" for a `when` with no crossing; the run is an error, never a value
    text = 'ODCW 0 BEGIN\nError: measure  q_20  when(WHEN) : out of interval\n meas tran q_20 when v(q)=0.36 rise=1 td=7e-10 failed!\nODCW END\n'
    with pytest.raises(spice.SpiceError, match="ngspice error"):
        spice.parse_output(text, tmp_path / "deck.sp", tmp_path / "ngspice.out")


@pytest.mark.parametrize("order", [(0.30, 0.25), (0.25, 0.30)])
def test_slowest_state_in_both_orders(order):
    states = [delay.Edgeval(d, transition=d / 10, state=f"s{d}") for d in order]
    picked = delay.slowest(states)
    assert (picked.delay, picked.transition, picked.state) == (0.30, 0.030, "s0.3")


def test_no_state_is_an_error():
    with pytest.raises(CharError):
        delay.slowest([])


# the written table, read back and looked up

def test_delay_table_off_grid(tmp_path):
    import json
    result = json.loads((ROOT / "tests" / "cases" / "dfsr_result_sample.json").read_text())
    del result["comment"]
    result["delays"] = [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
                         "index_1": [0.01, 0.1, 1.5], "index_2": [0.001, 0.01, 0.1],
                         "cell_rise": [[0.20, 0.26, 0.71], [0.23, 0.30, 0.75], [0.41, 0.52, 1.02]],
                         "rise_transition": [[0.02, 0.05, 0.40], [0.03, 0.06, 0.41], [0.09, 0.12, 0.47]]}]
    path = tmp_path / "cell.lib"
    write_cell_lib(result, path, "Test library: invented delays.")
    lib = read.load(path)
    group = read.timing_groups(read.pin(read.cell(lib, "odcw_dfsr_1"), "Q"), lib)[0]
    table = group.tables["cell_rise"].lookup()

    # slew 1.0 in the last interval (0.1, 1.5), load 0.04 in the last interval (0.01, 0.1)
    along = (1.0 - 0.1) / 1.4
    across = (0.04 - 0.01) / 0.09
    low = 0.30 + across * (0.75 - 0.30)
    high = 0.52 + across * (1.02 - 0.52)
    assert table.at(1.0, 0.04) == pytest.approx(low + along * (high - low), abs=1e-12)
    assert table.at(0.04, 1.0) != pytest.approx(table.at(1.0, 0.04), abs=0.01)


# a second simulation at one point

@pytest.mark.spice
@pytest.mark.parametrize("name", built_corners())
def test_clock_to_q_against_a_one_point_deck(name, tmp_path):
    """CLK->Q rise at 53.13 ps and 3.49 fF against a plain deck and a reading of its waveform."""
    corner = built_corner(name)
    vdd = corner.vdd
    lib = read.load(built_file(name, "odcw_dfsr_1.lib"))
    group = next(g for g in read.timing_groups(read.pin(read.cell(lib, "odcw_dfsr_1"), "Q"), lib)
                 if g.related_pin == "CLK")
    slew, load = 0.05313, 0.00349
    assert slew in group.tables["cell_rise"].index_1 and load in group.tables["cell_rise"].index_2
    table_delay = group.tables["cell_rise"].lookup().at(slew, load)
    table_slew = group.tables["rise_transition"].lookup().at(slew, load)

    # CLK rises at 2 ns over slew/0.6, RESET_B released at 1 ns stores 0 first, D high
    ramp = slew / 0.6
    deck = tmp_path / "one.sp"
    deck.write_text(f"""* CLK->Q rise of odcw_dfsr_1, one point
{kit.model_header(corner.process)}
.include "{ROOT / 'cells' / 'odcw_dfsr_1.spice'}"
.option seed=1
.temp {corner.temp:g}
VPWR vpwr 0 {vdd:g}
VGND vgnd 0 0
VD d 0 {vdd:g}
VS set_b 0 {vdd:g}
VR reset_b 0 PWL(0 0 1n 0 1.01n {vdd:g})
VC clk 0 PWL(0 0 {2 - ramp / 2}n 0 {2 + ramp / 2}n {vdd:g})
X1 clk d reset_b set_b vgnd vgnd vpwr vpwr q qn odcw_dfsr_1
CQ q 0 {load}p
CQN qn 0 {load}p
.tran 1p 5n
.meas tran delay trig v(clk) val={vdd / 2:g} rise=1 targ v(q) val={vdd / 2:g} rise=1
.control
set num_threads=1
run
wrdata {tmp_path / 'q.txt'} v(q)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = re.search(r"^delay\s*=\s*([0-9.eE+-]+)", done.stdout, re.M)
    assert found, done.stdout[-2000:]
    second_delay = float(found.group(1)) / NS

    # read the 20% and 80% crossings of the waveform by linear interpolation
    data = np.loadtxt(tmp_path / "q.txt")
    time, volts = data[:, 0], data[:, 1]

    def crossing(level):
        k = np.nonzero((volts[:-1] < level) & (volts[1:] >= level) & (time[1:] > 2e-9))[0][0]
        return time[k] + (level - volts[k]) / (volts[k + 1] - volts[k]) * (time[k + 1] - time[k])

    second_slew = (crossing(0.8 * vdd) - crossing(0.2 * vdd)) / NS
    print(f"{name}: table {table_delay * 1000:.1f} ps, {table_slew * 1000:.1f} ps; one-point deck "
          f"{second_delay * 1000:.1f} ps, {second_slew * 1000:.1f} ps")

    # a 10-90% slew would be about a third larger, a swapped edge tens of ps away
    assert second_delay == pytest.approx(table_delay, rel=0.02, abs=0.002)
    assert second_slew == pytest.approx(table_slew, rel=0.03, abs=0.002)


def test_tables_pick_per_entry_and_name_the_inverted_output():
    from dataclasses import replace
    cell = replace(CELL, delays=replace(CELL.delays, slews=(0.1,), loads_pf=(0.01,), arcs=(DelayArc("SET_B", "preset"),)))
    runs = delay.delay_runs(cell, TT, DelayArc("SET_B", "preset"), 0.1, 0.01)
    values = []
    for k, run in enumerate(runs):
        t = run.t_in
        # the third side state is slowest on Q, the first on Q_N
        q = 300e-12 + (50e-12 if k == 2 else 0)
        qn = 200e-12 + (40e-12 if k == 0 else 0)
        values.append(values_of(run, {"Q": (t + q - 20e-12 - k * 1e-12, t + q, t + q + 20e-12 + k * 1e-12),
                                      "Q_N": (t + qn + 10e-12, t + qn, t + qn - 10e-12)}))
    groups = {g["pin"]: g for g in delay.tables(cell, runs, values, 1.8)}
    assert (groups["Q"]["timing_type"], groups["Q"]["timing_sense"]) == ("preset", "negative_unate")
    assert (groups["Q_N"]["timing_type"], groups["Q_N"]["timing_sense"]) == ("clear", "positive_unate")
    assert groups["Q"]["cell_rise"] == [[pytest.approx(0.350)]]
    assert groups["Q"]["rise_transition"] == [[pytest.approx(0.044)]]
    assert groups["Q"]["states"] == {"rise": [runs[2].state]}
    assert groups["Q_N"]["cell_fall"] == [[pytest.approx(0.240)]] and "cell_rise" not in groups["Q_N"]


def test_garbled_measure_line_is_an_error(tmp_path):
    text = "ODCW 0 BEGIN\nODCW 0 q_50 9.1x3E-10\nODCW END\n"
    with pytest.raises(spice.SpiceError, match="not a float|does not parse"):
        spice.parse_output(text, tmp_path / "deck.sp", tmp_path / "ngspice.out")
