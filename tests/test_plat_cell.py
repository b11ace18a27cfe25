"""The pulse latch odcw_plat_1."""
import importlib.util
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from conftest import committed_library
from odcw import config, kit, measure, spice
from odcw.liberty import read
from odcw.measure import Check, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAME = "odcw_plat_1"
CELL = config.load_cells(ROOT / "cellset.yaml")[NAME]
NETLIST = ROOT / "cells" / f"{NAME}.spice"
CORNERS = config.load_corners(ROOT / "corners.yaml")
PATCH = ROOT / "tests" / "faults" / "plat_chain_cut.patch"

SLEW = 10e-12                 # CLK, D and the driver's input, 20-80%
RAMP = measure.ramp(SLEW)
T_CLK = 5e-9                  # 50% time of the measured CLK rise
JOBS = 2                      # ngspice runs side by side
SLEW_SPREAD = 0.10            # the pulse at 1.5 ns CLK slew within 10% of the one at 10 ps
LEAST_RATIO = 2.0             # the pulse at least twice the write of x
INV_1 = {"nfet": (0.65, 0.15), "pfet": (1.0, 0.15)}   # w, l (um) of sky130_fd_sc_hd__inv_1
D_LOAD = 1e-15
STEP_PS = 2                   # setup and hold: the library value +- this must pass and fail


def _module(name):
    path = CASES / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _probe_module():
    return _module("plat_pulse_probe")


def run_decks(decks: dict[str, tuple[Path, str]]) -> dict[str, str]:
    """Run each deck (folder, text) in its folder, JOBS at a time; the output of each by name.
    A run that exits non-zero fails the test."""
    def one(name):
        folder, text = decks[name]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=900)
        output = done.stdout + done.stderr
        (folder / "ngspice.out").write_text(output)
        assert done.returncode == 0, f"{name}: ngspice exit status {done.returncode}, see {folder / 'ngspice.out'}"
        print(f"{name}: ngspice done", flush=True)
        return output

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(zip(decks, pool.map(one, decks)))


def plat_library(corner: str):
    return read.load(committed_library(corner), only_cells=[NAME])


# internal pulse and write of x

def probe_table(netlist: Path, work: Path) -> dict[str, dict]:
    """The pulse probe's results at every corner, by corner and CLK slew."""
    probe = _probe_module()
    table = {}
    # Run two corners at a time, because the probe starts one ngspice for each corner it is given.
    names = list(probe.CORNERS)
    for start in range(0, len(names), JOBS):
        probe.CORNERS = tuple(names[start:start + JOBS])
        print(f"pulse probe of {netlist.name}: {', '.join(probe.CORNERS)}", flush=True)
        table.update(probe.run(CORNERS, netlist, work))
    return table


def print_table(table: dict[str, dict]) -> None:
    for corner, rows in table.items():
        for slew, row in rows.items():
            print(f"{corner} CLK slew {slew}: pulse {row['pulse'] * 1e12:.1f} ps, write {row['write'] * 1e12:.1f} ps, "
                  f"pulse / write {row['ratio']:.2f}, stored {'yes' if row['held'] else 'no'}")


def slew_spread(rows: dict[str, dict]) -> float:
    """How far the pulse at 1.5 ns CLK slew stands from the one at 10 ps, as a share of that one."""
    fast, slow = rows["10p"]["pulse"], rows["1.5n"]["pulse"]
    if not fast > 0:
        raise ValueError(f"pulse at 10 ps CLK slew is {fast}")
    return abs(slow - fast) / fast


def short_pulses(table: dict[str, dict]) -> list[str]:
    """Every point of the 3 corners x 4 slews whose pulse is less than LEAST_RATIO times the write
    of x, or whose x does not end at the written level. A missing point raises ValueError."""
    slews = _probe_module().SLEWS
    misses = []
    for corner in CORNERS:
        for slew in slews:
            row = table.get(corner, {}).get(slew)
            if row is None:
                raise ValueError(f"no probe result at {corner}, CLK slew {slew}")
            if row["ratio"] < LEAST_RATIO or not row["held"]:
                misses.append(f"{corner} {slew}: pulse / write {row['ratio']:.2f}, "
                              f"stored {'yes' if row['held'] else 'no'}")
    return misses


@pytest.fixture(scope="module")
def pulses(tmp_path_factory):
    table = probe_table(NETLIST, tmp_path_factory.mktemp("plat_probe"))
    print_table(table)
    return table


@pytest.mark.spice
@pytest.mark.parametrize("corner", list(CORNERS))
def test_pulse_does_not_follow_the_clock_slew(pulses, corner):
    rows = pulses[corner]
    spread = slew_spread(rows)
    print(f"{corner}: pulse {rows['10p']['pulse'] * 1e12:.1f} ps at 10 ps CLK slew, "
          f"{rows['1.5n']['pulse'] * 1e12:.1f} ps at 1.5 ns, apart by {spread:.2%}")
    assert spread < SLEW_SPREAD


@pytest.mark.spice
def test_pulse_is_twice_the_write(pulses):
    misses = short_pulses(pulses)
    print("\n".join(misses) or "every point has pulse / write >= 2 and stores x")
    assert misses == []


def cut_copy(folder: Path) -> Path:
    """A copy of the cell's netlist with the chain cut planted; patch(1) must take every hunk."""
    (folder / "cells").mkdir(parents=True)
    shutil.copy(NETLIST, folder / "cells" / NETLIST.name)
    done = subprocess.run(["patch", "-p1", "--batch", "-i", str(PATCH)], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "cells" / NETLIST.name


def test_chain_cut_removes_two_stages(tmp_path):
    text = cut_copy(tmp_path).read_text()
    assert PATCH.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    assert " dl4 " not in text and " dl5 " not in text and "XPN2 pn1 dl3 " in text and "XPP2 pb dl3 " in text


@pytest.mark.spice
def test_chain_cut_is_caught(tmp_path):
    table = probe_table(cut_copy(tmp_path / "copy"), tmp_path / "probe")
    print_table(table)
    misses = short_pulses(table)
    print("\n".join(misses) or "no miss")
    assert misses and min(row["ratio"] for rows in table.values() for row in rows.values()) < LEAST_RATIO


def _row(ratio, held=True, pulse=300e-12):
    return {"pulse": pulse, "write": pulse / ratio, "ratio": ratio, "held": held}


def _table(**changed):
    slews = _probe_module().SLEWS
    table = {corner: {slew: _row(2.5) for slew in slews} for corner in CORNERS}
    for key, row in changed.items():
        corner, slew = key.split("__")
        table[corner][slew.replace("_", ".")] = row
    return table


def test_short_pulse_check_limits():
    assert short_pulses(_table()) == []
    assert short_pulses(_table(hot_low_supply__10p=_row(2.0))) == []
    assert len(short_pulses(_table(hot_low_supply__10p=_row(1.99)))) == 1
    assert len(short_pulses(_table(cold_high_supply__1_5n=_row(3.0, held=False)))) == 1
    table = _table()
    del table["tt_025C_1v80"]["500p"]
    with pytest.raises(ValueError, match="500p"):
        short_pulses(table)


@pytest.mark.parametrize("fast, slow, ok", [(300, 329.7, True), (300, 330.3, False), (300, 270.3, True),
                                            (300, 269.7, False), (329.7, 300, True), (270, 300, False)])
def test_slew_spread_limits(fast, slow, ok):
    rows = {"10p": {"pulse": fast * 1e-12}, "1.5n": {"pulse": slow * 1e-12}}
    assert (slew_spread(rows) < SLEW_SPREAD) is ok


def test_slew_spread_needs_both_slews():
    with pytest.raises(KeyError):
        slew_spread({"10p": {"pulse": 300e-12}})
    with pytest.raises(ValueError):
        slew_spread({"10p": {"pulse": 0.0}, "1.5n": {"pulse": 300e-12}})


# written CLK high width with D driven by an inverter

def written_high_width(corner: str) -> float:
    """The CLK high width (s) that the committed library writes at its first CLK slew, 10 ps."""
    library = plat_library(corner)
    pin = read.pin(read.cell(library, NAME), "CLK")
    groups = read.timing_groups(pin, library, related_pin="CLK", timing_type="min_pulse_width")
    assert len(groups) == 1, f"{corner}: {len(groups)} min_pulse_width groups of CLK"
    table = groups[0].tables["rise_constraint"]
    assert table.index_1[0] == pytest.approx(SLEW * 1e9), f"{corner}: first CLK slew {table.index_1[0]} ns"
    return float(table.values[0]) * 1e-9


def deck_head(title: str, corner: config.Corner, params: str) -> list[str]:
    """Title, models, the cell, corner settings, the ramp and CLK rise parameters and the supplies."""
    return [
        f"* {NAME}: {title}",
        kit.model_header(corner.process).rstrip("\n"),
        f'.include "{NETLIST}"',
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} ramp={RAMP:.6e} rise={T_CLK:.6e} {params}",
        "Vvpwr vpwr 0 'vdd'",
        "Vvgnd vgnd 0 0",
    ]


def driven_point(width: float) -> Point:
    """x and Q of both cells at their new rails, read as a width point reads them."""
    t_end = T_CLK + width + RAMP / 2 + CELL.settle_ns * 1e-9
    checks = [Check("xup.x", 1), Check("q_up", 0), Check("xdn.x", 0), Check("q_dn", 1)]
    return Point("D driven", {}, t_end, T_CLK, checks)


def driven_deck(corner: config.Corner, width: float) -> str:
    """Two cells, x written high (D falls) and low (D rises), each D driven by an inverter of the
    kit's inv_1 sizes through 1 fF, then a CLK high pulse of `width`."""
    (wn, ln), (wp, lp) = INV_1["nfet"], INV_1["pfet"]
    t_end = driven_point(width).t_end
    lines = deck_head(f"D driven by an inverter of sky130_fd_sc_hd__inv_1 sizes, CLK high {width * 1e12:.2f} ps",
                      corner, f"width={width:.6e}") + [
        "",
        "* store the old level with a CLK pulse, then rise at 5 ns for the width",
        "Vclk clk 0 PWL(0 0 '0.3n-ramp/2' 0 '0.3n+ramp/2' 'vdd' '1.3n-ramp/2' 'vdd' '1.3n+ramp/2' 0",
        "+ 'rise-ramp/2' 0 'rise+ramp/2' 'vdd' 'rise+width-ramp/2' 'vdd' 'rise+width+ramp/2' 0)",
    ]
    for side, (before, after) in (("up", (0, 1)), ("dn", (1, 0))):
        lines += [
            "",
            f"* drive D_{side} from an inverter whose input moves at 2 ns",
            f"Va_{side} a_{side} 0 PWL(0 '{before}*vdd' '2n-ramp/2' '{before}*vdd' '2n+ramp/2' '{after}*vdd')",
            f"XN_{side} d_{side} a_{side} vgnd vgnd sky130_fd_pr__nfet_01v8 w={wn} l={ln}",
            f"XP_{side} d_{side} a_{side} vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w={wp} l={lp}",
            f"Cd_{side} d_{side} 0 {D_LOAD:g}",
            f"X{side} clk d_{side} vgnd vgnd vpwr vpwr q_{side} {NAME}",
            f"Cq_{side} q_{side} 0 {CELL.load_pf:g}p",
        ]
    # cap the step as the cell's own decks do, since the width was found with that cap
    lines += ["", ".control", f"tran 10p {t_end + 0.05e-9:.6e} 0 {CELL.max_step}"]
    for name, net in (("xu", "xup.x"), ("qu", "q_up"), ("xd", "xdn.x"), ("qd", "q_dn")):
        lines += [f"meas tran {name} find v({net}) at={t_end:.6e}", f'echo "ODCW 0 {name} $&{name}"']
    return "\n".join(lines + ['echo "ODCW END"', ".endc", ".end", ""])


@pytest.mark.spice
def test_written_width_with_driven_d(tmp_path):
    widths = {name: written_high_width(name) for name in CORNERS}
    decks = {name: (tmp_path / name, driven_deck(corner, widths[name])) for name, corner in CORNERS.items()}
    outputs = run_decks(decks)

    failed = []
    for name, corner in CORNERS.items():
        folder = tmp_path / name
        values = spice.parse_output(outputs[name], folder / "deck.sp", folder / "ngspice.out",
                                    expect=["xu", "qu", "xd", "qd"])[0]
        point = driven_point(widths[name])
        values = {f"e{j}": values[key] for j, key in enumerate(("xu", "qu", "xd", "qd"))}
        ok = measure.passes(point, values, corner.vdd)
        print(f"{name}: CLK high {widths[name] * 1e12:.2f} ps; x up {values['e0']:.4f} V, Q {values['e1']:.4f} V; "
              f"x down {values['e2']:.4f} V, Q {values['e3']:.4f} V; {'writes' if ok else 'does not write'}")
        if not ok:
            failed.append(name)
    assert failed == []


def test_driven_deck_sizes_are_the_kits():
    kit_cells = (kit.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    body = kit_cells.split(".subckt sky130_fd_sc_hd__inv_1 ", 1)[1].split(".ends", 1)[0]
    sizes = {}
    for line in body.splitlines()[1:]:
        words = line.split()
        kind = "nfet" if "nfet" in words[5] else "pfet"
        fields = dict(word.split("=") for word in words[6:])
        sizes[kind] = tuple(round(float(fields[key].rstrip("u")) / 1e6, 6) for key in ("w", "l"))
    assert sizes == INV_1
    deck = driven_deck(CORNERS["tt_025C_1v80"], 300e-12)
    assert "sky130_fd_sc_hd__inv_1" in deck.splitlines()[0]
    assert not any(line.lower().startswith(".lib") for line in deck.splitlines())
    assert "sky130_fd_sc_hd.spice" not in deck
    assert deck.count(f"w={INV_1['nfet'][0]} l={INV_1['nfet'][1]}") == 2
    assert deck.count("Cd_up d_up 0 1e-15") == 1 and deck.count("Cd_dn d_dn 0 1e-15") == 1


# width criterion on recorded waveforms

WAVES = _module("make_plat_waveforms")


def recorded(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Time and v(x) of a recorded waveform; a file without the generator's header or with a line
    that does not parse raises ValueError."""
    lines = path.read_text().splitlines()
    if len(lines) < 3 or f"written by {WAVES.GENERATOR}" not in lines[1]:
        raise ValueError(f"{path}: no header naming {WAVES.GENERATOR}")
    data = np.loadtxt(lines[2:], ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape} is not two columns of samples")
    return data[:, 0], data[:, 1]


@pytest.mark.parametrize("kind, ok", [("short", False), ("long", True)])
def test_width_criterion_on_recorded_pulses(kind, ok):
    vdd = CORNERS[WAVES.CORNER].vdd
    width = WAVES.WIDTHS_PS[kind] * 1e-12
    time, volts = recorded(CASES / WAVES.file_name(kind))
    point = Point("write 0", {}, WAVES.end_time(width), WAVES.T_RISE, [Check("xdut.x", 1)])
    assert time[0] < point.t_watch and point.t_end < time[-1], "the record does not cover the point"

    # check what each record shows: x stops short of 90% of its swing, or passes it
    peak = volts[time > point.t_watch].max()
    end = float(np.interp(point.t_end, time, volts))
    print(f"CLK high {width * 1e12:g} ps: x peaks at {peak:.4f} V ({peak / vdd:.1%}), {end:.4f} V at the read "
          f"{point.t_end * 1e9:.4f} ns")
    assert bool(peak > (1 - measure.END_BAND) * vdd) is ok

    assert measure.passes(point, {"e0": end}, vdd) is ok


def test_recorded_pulse_without_header_fails(tmp_path):
    good = (CASES / WAVES.file_name("long")).read_text().splitlines(keepends=True)
    (tmp_path / "bare.txt").write_text("".join(good[2:]))
    (tmp_path / "garbled.txt").write_text("".join(good[:10]) + "5.0e-09 high\n" + "".join(good[10:]))
    with pytest.raises(ValueError, match="header"):
        recorded(tmp_path / "bare.txt")
    with pytest.raises(ValueError):
        recorded(tmp_path / "garbled.txt")


@pytest.mark.spice
def test_recorded_pulses_are_the_generators(tmp_path):
    for path in WAVES.write(tmp_path):
        assert path.read_text() == (CASES / path.name).read_text(), path.name


# setup and hold against a second simulation

@dataclass(frozen=True)
class Entry:
    timing_type: str
    table: str
    level: int          # Q at the end
    stored: int         # Q before the CLK rise

    @property
    def kind(self) -> str:
        return self.timing_type.split("_")[0]


ENTRIES = [Entry("setup_rising", "fall_constraint", 0, 1), Entry("hold_rising", "rise_constraint", 0, 1)]
SETUP_CORNER = "hot_low_supply"


def written_constraint(corner: str, entry: Entry) -> float:
    """The entry's value (s) at the first index point, 10 ps CLK and D slews, of the committed library."""
    library = plat_library(corner)
    pin = read.pin(read.cell(library, NAME), "D")
    groups = read.timing_groups(pin, library, related_pin="CLK", timing_type=entry.timing_type)
    assert len(groups) == 1, f"{corner}: {len(groups)} {entry.timing_type} groups of D"
    table = groups[0].tables[entry.table]
    assert table.index_1[0] == pytest.approx(SLEW * 1e9) and table.index_2[0] == pytest.approx(SLEW * 1e9)
    return float(table.values[0][0]) * 1e-9


def away() -> float:
    """How far the reference moves D from the edge: two bracket widths of the class."""
    low, high = CELL.bracket_ns["setup"]
    return (high - low) * measure.REFERENCE_WIDTHS * 1e-9


def d_edges(entry: Entry, t: float) -> tuple[float, float]:
    """50% times of D's two edges. Setup: to the new level t before the CLK rise, no second edge.
    Hold: to the level to hold at 2 ns, back to the stored level t after the CLK rise."""
    if entry.kind == "setup":
        return T_CLK - t, 1e-6
    return 2e-9, T_CLK + t


def end_time(entry: Entry, t: float) -> float:
    first, second = d_edges(entry, t)
    last = second if entry.kind == "hold" else first
    return max(T_CLK, last) + RAMP / 2 + CELL.settle_ns * 1e-9


def constraint_deck(corner: config.Corner, entry: Entry, runs: list[tuple[float, list[str]]]) -> str:
    """One run for each (t, measures) of `runs`: D stores the old level under a CLK pulse, moves as
    d_edges gives, and CLK rises at T_CLK with 10 ps slews."""
    old, new = entry.stored, 1 - entry.stored
    lines = deck_head(f"second simulation: {entry.timing_type} {entry.table} of D", corner, "edge1=1n edge2=2n") + [
        "",
        "* store the old level with a CLK pulse, then rise at 5 ns and stay high",
        "Vclk clk 0 PWL(0 0 '0.3n-ramp/2' 0 '0.3n+ramp/2' 'vdd' '1.3n-ramp/2' 'vdd' '1.3n+ramp/2' 0",
        "+ 'rise-ramp/2' 0 'rise+ramp/2' 'vdd')",
        f"Vd d 0 PWL(0 '{old}*vdd' 'edge1-ramp/2' '{old}*vdd' 'edge1+ramp/2' '{new}*vdd'",
        f"+ 'edge2-ramp/2' '{new}*vdd' 'edge2+ramp/2' '{old}*vdd')",
        f"Xdut clk d vgnd vgnd vpwr vpwr q {NAME}",
        f"Cq q 0 {CELL.load_pf:g}p",
        "",
        ".control",
    ]
    for i, (t, measures) in enumerate(runs):
        first, second = d_edges(entry, t)
        lines += [f'echo "ODCW {i} BEGIN"', f"alterparam edge1 = {first:.6e}", f"alterparam edge2 = {second:.6e}",
                  "reset", f"tran 10p {end_time(entry, t) + 0.05e-9:.6e} 0 {CELL.max_step}"]
        for text in measures:
            name = text.split()[0]
            lines += [f"meas tran {text}", f'echo "ODCW {i} {name} $&{name}"']
    return "\n".join(lines + ['echo "ODCW END"', ".endc", ".end", ""])


def run_constraint_deck(folder: Path, text: str, expect: list[str]) -> dict[int, dict[str, float]]:
    output = run_decks({folder.name: (folder, text)})[folder.name]
    return spice.parse_output(output, folder / "deck.sp", folder / "ngspice.out", expect=expect)


def reference(corner: config.Corner, entry: Entry, folder: Path) -> dict[str, float]:
    """d_ref (`half`) and the time to 10% of the rail (`rail`) of Q from the CLK edge, with D's
    constrained edge `away` from it, as the project's reference point runs it."""
    vdd = corner.vdd
    edge = "rise" if entry.level else "fall"
    rail = (1 - measure.GLITCH_BAND) * vdd if entry.level else measure.GLITCH_BAND * vdd
    start = T_CLK - RAMP / 2
    t_end = end_time(entry, away())
    measures = [f"half when v(q)={0.5 * vdd:.6g} {edge}=1 td={start:.6e}",
                f"rail when v(q)={rail:.6g} {edge}=1 td={start:.6e}",
                f"e0 find v(q) at={t_end:.6e}", f"e1 find v(xdut.x) at={t_end:.6e}"]
    values = run_constraint_deck(folder, constraint_deck(corner, entry, [(away(), measures)]),
                                 ["half", "rail", "e0", "e1"])[0]
    point = Point("reference", {}, t_end, T_CLK, [Check("q", entry.level), Check("xdut.x", 1 - entry.level)])
    assert measure.passes(point, values, vdd), f"the reference does not end as it writes: {values}"
    times = {name: values[name] - T_CLK for name in ("half", "rail")}
    assert 0 < times["half"] < times["rail"], f"reference crossings out of order: {times}"
    return times


def probe_point(entry: Entry, t: float, refs: dict[str, float]) -> Point:
    """The project's criterion for a probe at t: Q past 50% by the edge + 1.1 d_ref and, for hold,
    within 10% of its rail from the edge + 1.1 times the reference's time to it; Q and x end at
    their rails."""
    q = Check("q", entry.level, deadline=measure.deadline(T_CLK, refs["half"]))
    if entry.kind == "hold":
        q = Check("q", entry.level, standing=True, band=measure.GLITCH_BAND,
                  since=measure.deadline(T_CLK, refs["rail"]), deadline=q.deadline)
    checks = [q, Check("xdut.x", 1 - entry.level)]
    return Point(f"{entry.kind} at {t * 1e12:.2f} ps", {}, end_time(entry, t), T_CLK, checks)


def probe_measures(point: Point) -> list[str]:
    q, x = point.checks
    out = [f"e0 find v(q) at={point.t_end:.6e}", f"d0 find v(q) at={q.deadline:.6e}",
           f"e1 find v(xdut.x) at={point.t_end:.6e}"]
    if q.standing:
        kind = "min" if q.level == 1 else "max"
        out.append(f"x0 {kind} v(q) from={q.since:.6e} to={point.t_end:.6e}")
    return out


@pytest.mark.spice
@pytest.mark.parametrize("entry", ENTRIES, ids=[f"{e.kind}_{e.table}" for e in ENTRIES])
def test_constraint_second_simulation(entry, tmp_path):
    corner = CORNERS[SETUP_CORNER]
    written = written_constraint(SETUP_CORNER, entry)
    refs = reference(corner, entry, tmp_path / "reference")
    print(f"{SETUP_CORNER} {entry.timing_type} {entry.table}: {written * 1e12:.2f} ps in the library; "
          f"d_ref {refs['half'] * 1e12:.2f} ps, rail {refs['rail'] * 1e12:.2f} ps", flush=True)

    # probe the library value +- STEP_PS
    offsets = {"above": written + STEP_PS * 1e-12, "below": written - STEP_PS * 1e-12}
    points = {side: probe_point(entry, t, refs) for side, t in offsets.items()}
    runs = [(offsets[side], probe_measures(points[side])) for side in offsets]
    names = ["e0", "d0", "e1"] + (["x0"] if entry.kind == "hold" else [])
    found = run_constraint_deck(tmp_path / "probes", constraint_deck(corner, entry, runs), names)

    verdicts = {}
    for i, side in enumerate(offsets):
        verdicts[side] = measure.passes(points[side], found[i], corner.vdd)
        print(f"{points[side].label}: {found[i]} {'passes' if verdicts[side] else 'fails'}", flush=True)
    assert verdicts == {"above": True, "below": False}
