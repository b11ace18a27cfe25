"""Stimuli and configuration of a flop without set and reset."""
from pathlib import Path

import pytest
import yaml

from odcw import char, config, deck, delay, measure, spice
from odcw.errors import ConfigError
from odcw.measure import Edge, Wave, ramp

ROOT = Path(__file__).resolve().parents[1]
CELLS = config.load_cells(ROOT / "cellset.yaml")
PLAT = CELLS["odcw_plat_1"]
FLOP = CELLS["odcw_dfsr_1"]
ARCS = {a.name: a for a in PLAT.arcs}
NS = 1e-9
REFS = {"write 0": {"half": 0.4 * NS, "rail": 0.5 * NS}, "write 1": {"half": 0.3 * NS, "rail": 0.45 * NS}}


def levels(wave: Wave) -> list[int]:
    return [wave.v0] + [e.level for e in wave.edges]


def stored_then(point: measure.Point) -> tuple[int, int]:
    """The level the storing CLK pulse writes (D at its rise) and D's level when the event starts."""
    clock, data = point.waves[PLAT.clock], point.waves[PLAT.data]
    store_rise = clock.edges[0]
    assert (store_rise.t, store_rise.level) == (measure.INIT_RELEASE, 1)
    at_store = measure.levels_at(point, store_rise.t + store_rise.ramp)[PLAT.data]
    at_start = measure.levels_at(point, measure._start(PLAT))[PLAT.data]
    assert data.v0 == at_store
    return at_store, at_start


def cell_with(tmp_path: Path, name: str, **change) -> Path:
    """cellset.yaml with the named cell's row changed, keys set to None dropped."""
    data = yaml.safe_load((ROOT / "cellset.yaml").read_text())
    row = data["cells"][name]
    for key, value in change.items():
        if value is None:
            row.pop(key, None)
        else:
            row[key] = value
    for cell in data["cells"].values():
        for key in ("netlist", "verilog"):
            cell[key] = str(ROOT / cell[key])
    path = tmp_path / "cellset.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


# configuration

def test_plat_is_a_flop_without_set_and_reset():
    assert (PLAT.storage, PLAT.set_pin, PLAT.reset_pin, PLAT.both_active) == ("ff", None, None, {})
    assert PLAT.max_step == "2.5p"
    assert FLOP.max_step is None


def test_flop_with_set_alone_is_refused(tmp_path):
    path = cell_with(tmp_path, "odcw_plat_1", roles={"clock": "CLK", "data": "D", "set": "D"})
    with pytest.raises(ConfigError, match="reset"):
        config.load_cells(path)


def test_release_arcs_need_set_and_reset(tmp_path):
    arcs = [*yaml.safe_load((ROOT / "cellset.yaml").read_text())["cells"]["odcw_plat_1"]["arcs"],
            {"class": "async_pulse", "pin": "D", "slews": [0.01]}]
    with pytest.raises(ConfigError, match="need the set and reset roles"):
        config.load_cells(cell_with(tmp_path, "odcw_plat_1", arcs=arcs))


@pytest.mark.parametrize("value", ["2.5x", "p", 2.5, "-1p"])
def test_garbled_max_step_fails(tmp_path, value):
    with pytest.raises(ConfigError, match="max_step"):
        config.load_cells(cell_with(tmp_path, "odcw_plat_1", max_step=value))


# storing pulse

def test_storing_pulse_then_data_move():
    waves = measure._init(PLAT, 1, clock=0, data=0)
    r = ramp(measure.INIT_SLEW)
    assert waves[PLAT.clock] == Wave(0, [Edge(measure.INIT_RELEASE, r, 1),
                                         Edge(measure.INIT_RELEASE + measure.CLOCK_STORE_HIGH, r, 0)])
    assert waves[PLAT.data] == Wave(1, [Edge(measure.CLOCK_STORE_DATA, r, 0)])

    # CLK left high, D already at its level
    waves = measure._init(PLAT, 0, clock=1, data=0)
    assert levels(waves[PLAT.clock]) == [0, 1] and waves[PLAT.data] == Wave(0)


def test_flop_with_set_and_reset_keeps_its_release():
    assert set(measure._init(FLOP, 1, clock=1, data=0)) == {FLOP.set_pin, FLOP.reset_pin}


def test_drive_appends_and_refuses_a_jump():
    waves = measure._init(PLAT, 0)
    measure.drive(waves, PLAT.clock, Wave(0, [Edge(3 * NS, 1e-11, 1)]))
    assert levels(waves[PLAT.clock]) == [0, 1, 0, 1]
    with pytest.raises(ValueError, match="ends its storing wave at 1"):
        measure.drive(waves, PLAT.clock, Wave(0, [Edge(4 * NS, 1e-11, 1)]))

    # a pin without a storing wave takes the wave whole
    measure.drive(waves, "X", Wave(1))
    assert waves["X"] == Wave(1)


def test_storing_pulse_ends_before_the_event():
    start = measure._start(PLAT)
    assert start > measure.CLOCK_STORE_DATA + ramp(measure.INIT_SLEW) / 2 > measure.INIT_RELEASE + measure.CLOCK_STORE_HIGH
    assert measure._start(FLOP) == measure._start()


# event stimuli

@pytest.mark.parametrize("sense", ["high", "low"])
def test_clock_pulse_writes_the_other_level(sense):
    arc = ARCS[f"clock_pulse_{sense}/CLK"]
    points = measure.points_for(PLAT, arc, (0.1 * NS,), 0.3 * NS)
    for point, level in zip(points, (0, 1)):
        point.waves[PLAT.clock].check(PLAT.clock)
        stored, data = stored_then(point)
        assert (stored, data) == (1 - level, level)
        clock = levels(point.waves[PLAT.clock])
        assert clock == ([0, 1, 0, 1, 0] if sense == "high" else [0, 1, 0, 1])
        first = point.waves[PLAT.clock].edges[-2]
        assert first.t - first.ramp / 2 == pytest.approx(measure._start(PLAT))
        assert point.waves[PLAT.clock].edges[-1].t - first.t == pytest.approx(0.3 * NS)
        assert [(c.node, c.level) for c in point.checks] == [("q", level), ("xdut.x", 1 - level)]


@pytest.mark.parametrize("cls,sense,offset", [("setup", "rise", 0.2), ("setup", "fall", -0.3),
                                               ("hold", "rise", 0.6), ("hold", "fall", -0.1)])
def test_data_edges_after_the_storing_pulse(cls, sense, offset):
    arc = ARCS[f"{cls}_{sense}/D"]
    point, = measure.points_for(PLAT, arc, (0.5 * NS, 0.01 * NS), offset * NS, REFS)
    clock, data = point.waves[PLAT.clock], point.waves[PLAT.data]
    clock.check(PLAT.clock)
    data.check(PLAT.data)
    stored, first = stored_then(point)
    t_clk = clock.edges[-1].t
    t_data = data.edges[-1].t
    assert (t_data - t_clk) * (1 if cls == "hold" else -1) == pytest.approx(offset * NS)

    # setup writes D's new level over the other one; hold keeps the level D held at the edge
    moved = 1 if sense == "rise" else 0
    if cls == "setup":
        assert (stored, first, data.edges[-1].level) == (1 - moved, 1 - moved, moved)
    else:
        assert (stored, first, data.edges[-1].level) == (moved, 1 - moved, moved)
    assert min(t_clk - clock.edges[-1].ramp / 2, t_data - data.edges[-1].ramp / 2) >= measure._start(PLAT) - 1e-18


def test_delay_runs_store_the_other_level():
    runs = delay.delay_runs(PLAT, config.corner(ROOT / "corners.yaml", "tt_025C_1v80"), PLAT.delays.arcs[0], 0.1, 0.002)
    assert [r.state for r in runs] == ["D=1", "D=0"]
    for run in runs:
        stored, data = stored_then(run.point)
        assert stored == 1 - data
        assert run.outputs == {"Q": "rise" if data else "fall"}


def test_capacitance_points_hold_zero():
    points = delay.capacitance_points(PLAT)
    assert [(pin, edge) for pin, edge, _ in points] == [("CLK", "rise"), ("CLK", "fall"), ("D", "rise"), ("D", "fall")]
    for pin, edge, point in points:
        for name, wave in point.waves.items():
            wave.check(name)
        assert point.waves[pin].edges[-1].level == (1 if edge == "rise" else 0)
        assert point.waves[PLAT.clock].edges[0].t == measure.INIT_RELEASE
        assert [c.level for c in point.checks] == [0]


# retries of a capped deck

def test_retry_cap_shrinks_a_cap_only():
    caps = [deck.retry_cap("2.5p", k) for k in range(len(deck.RETRY_STEPS))]
    print(f"retry caps of 2.5p: {caps}")
    assert caps == ["2400f", "2200f"]
    assert deck.retry_cap("500f", 1) == "440f"
    assert deck.retry_cap(None, 0) is None
    with pytest.raises(ValueError, match="not a time"):
        deck.retry_cap("2.5", 0)


@pytest.mark.parametrize("first, second, finer", [("3p", "2.5p", "2.5p"), ("2.5p", "3p", "2.5p"),
                                                  ("2400f", "2.5p", "2400f"), ("2.5p", "2400f", "2400f"),
                                                  (None, "2.5p", "2.5p"), ("3p", None, "3p"), (None, None, None)])
def test_finer_cap_in_both_orders(first, second, finer):
    assert deck.finer_cap(first, second) == finer


def test_runner_keeps_the_cell_cap_and_shrinks_it_on_retry(monkeypatch, tmp_path):
    """The first deck carries the cell's cap; a point stopped by "Timestep too small" is run again
    with the smaller step and the shrunk cap."""
    decks = []

    def run_cached(text, folder, cache=None, point_failures=False):
        decks.append(text)
        stopped = len(decks) == 1
        return {"0": {spice.FAILED: 1.0} if stopped else {"e0": 0.0}}, False

    monkeypatch.setattr(spice, "run_cached", run_cached)
    corner = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
    runner = char.Runner(PLAT, corner, tmp_path, 1, None, max_step=PLAT.max_step)
    point = measure.points_for(PLAT, ARCS["clock_pulse_high/CLK"], (0.01 * NS,), 0.3 * NS)[:1]
    runner._run_one("pulse", 0, point)
    trans = [next(line for line in text.splitlines() if line.startswith("tran ")) for text in decks]
    print(trans)
    assert trans[0].endswith(f" 0 {PLAT.max_step}") and trans[0].startswith(f"tran {deck.TRAN_STEP} ")
    assert trans[1].startswith(f"tran {deck.RETRY_STEPS[0]} ") and trans[1].endswith(" 0 2400f")


def test_char_and_verify_runners_take_the_cell_cap():
    """Every Runner that char, verify and draw build for a cell passes the cell's cap."""
    for name in ("char.py", "verify.py", "draw.py"):
        text = (ROOT / "src" / "odcw" / name).read_text()
        calls = text.count("Runner(cell, corner,")
        capped = (text.count("max_step=cell.max_step") + text.count("max_step=finer_cap(max_step, cell.max_step)")
                  + text.count("max_step=deck.finer_cap(cell.delays.max_step, cell.max_step)"))
        print(f"{name}: {calls} Runner calls, {capped} with the cell's cap")
        assert calls and calls == capped
