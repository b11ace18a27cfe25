"""Built figures against a second route."""
import json
from itertools import product
from pathlib import Path

import pytest

from conftest import built_corner, built_corners, built_file, first_built_corner
from odcw import config, kit, spice
from odcw.liberty import read

ROOT = Path(__file__).resolve().parents[1]
CELLS = config.load_cells(ROOT / "cellset.yaml")
CELL = CELLS["odcw_dfsr_1"]
ARCS = {arc.name: arc for arc in CELL.arcs}


def record(corner):
    # read what `make all` built: a missing file fails, never a skip
    return json.loads(built_file(corner, "odcw_dfsr_1.json").read_text())


def entry(rec, key):
    return next(e for e in rec["entries"] if e["key"] == key)


@pytest.mark.parametrize("corner", built_corners())
def test_bench_counts_from_probe_log(corner):
    built_corner(corner)
    rec = record(corner)
    stats = json.loads(built_file(corner, "odcw_dfsr_1.stats.json").read_text())
    # a pulse probe runs both stored levels or both CLK levels, any other probe one point
    searched = rec["entries"] + rec["midpoints"]
    from_log = sum(len(e["probes_ns"]) * (2 if ARCS[e["key"][0]].cls.endswith("pulse") else 1) for e in searched)
    # a reference runs one point for each entry and midpoint of a recovery, setup or hold table, and
    # a point run again after "Timestep too small" counts once more
    references = {tuple(e["key"]) for e in searched if "reference_ps" in e}
    assert stats["references"] == len(references)
    assert stats["transient_runs"] + stats["transient_runs_cached"] == (from_log + stats["retried_points"]
                                                                        + stats["references"])
    # every point of every table's own index is an entry, and the rest are midpoint checks
    grid = {(name, *p) for name, t in rec["tables"].items() for p in product(*t["axes_ns"])}
    assert {tuple(e["key"]) for e in rec["entries"]} == grid
    assert stats["entries"] == len(grid) and stats["midpoints"] == len(rec["midpoints"])


def _recovery_deck(process, vdd, temp, release_before_ns, clk_slew=0.01, reset_slew=0.01, deadline_ns=None):
    """RESET_B held low from 0, D = 1, SET_B = 1; RESET_B rises `release_before_ns` before CLK (slews in ns).

    Measures Q at the end and its 50% crossing, or with `deadline_ns` Q at that time.
    """
    rc, r = clk_slew / 0.6, reset_slew / 0.6
    t_clk = 4.0
    t_rel = t_clk - release_before_ns
    late = (f"meas tran qdl find v(q) at={deadline_ns:.6f}n" if deadline_ns is not None
            else f"meas tran qdl when v(q)={vdd / 2} rise=1")
    return "\n".join([
        "* second route: RESET_B recovery of odcw_dfsr_1, written out in the test",
        kit.model_header(process),
        f'.include "{ROOT / "cells" / "odcw_dfsr_1.spice"}"',
        ".option seed=1", f".temp {temp}",
        f"VP vp 0 {vdd}", "VG vg 0 0",
        f"VD d 0 {vdd}", f"VS s 0 {vdd}",
        f"VR r 0 PWL(0 0 {t_rel - r / 2:.6f}n 0 {t_rel + r / 2:.6f}n {vdd})",
        f"VC c 0 PWL(0 0 {t_clk - rc / 2:.6f}n 0 {t_clk + rc / 2:.6f}n {vdd})",
        "X1 c d r s vg vg vp vp q qn odcw_dfsr_1",
        "CQ q 0 2f", "CQN qn 0 2f",
        ".control", "tran 10p 7n",
        "meas tran qend find v(q) at=6.9n", 'echo "ODCW 0 qend $&qend"',
        late, 'echo "ODCW 0 qdl $&qdl"',
        'echo "ODCW END"', ".endc", ".end"])


def _recovery_takes(process, vdd, temp, folder, times, clk=0.01, reset=0.01):
    """Whether Q takes D within 1.1 d_ref at each release time, d_ref from a release 3 ns early."""
    ref = spice.run(_recovery_deck(process, vdd, temp, 3.0, clk, reset), folder / "ref")[0]
    deadline = 4.0 + 1.1 * (ref["qdl"] * 1e9 - 4.0)
    out = {}
    for name, t in times.items():
        got = spice.run(_recovery_deck(process, vdd, temp, t, clk, reset, deadline), folder / name)[0]
        out[name] = got["qend"] > 0.9 * vdd and got["qdl"] > 0.5 * vdd
    return out


@pytest.mark.spice
@pytest.mark.parametrize("corner", built_corners())
def test_recovery_entry_second_route(corner, tmp_path):
    conditions = built_corner(corner)
    process, vdd, temp = conditions.process, conditions.vdd, conditions.temp
    e = entry(record(corner), ["recovery/RESET_B", 0.01, 0.01])
    v = e["value_ns"]
    d = (e["resolution_ps"] + 5) / 1000
    takes = _recovery_takes(process, vdd, temp, tmp_path, {"plus": v + d, "minus": v - d})
    assert takes == {"plus": True, "minus": False}, (v, takes)


def recovery_table(path):
    """The RESET_B recovery_rising rise_constraint table of odcw_dfsr_1 in a written library."""
    library = read.load(path)
    pin = read.pin(read.cell(library, "odcw_dfsr_1"), "RESET_B")
    (group,) = read.timing_groups(pin, library, related_pin="CLK", timing_type="recovery_rising")
    return group.tables["rise_constraint"].lookup()


def recovery_takes_around(conditions, folder, table, clk, reset):
    """Whether Q takes D at the table's V + 6 ps and V - 6 ps at (clk, reset) ns, d_ref at that point."""
    v = table.at(clk, reset)
    print(f"{conditions.name}: CLK {clk:.4f} ns, RESET_B {reset:.4f} ns, V {v * 1000:.1f} ps")
    return v, _recovery_takes(conditions.process, conditions.vdd, conditions.temp, folder,
                              {"plus": v + 0.006, "minus": v - 0.006}, clk, reset)


@pytest.mark.spice
@pytest.mark.parametrize("corner", built_corners())
def test_recovery_between_entries_second_route(corner, tmp_path):
    # the written table read back from the Liberty, interpolated off its grid in both axes, in the
    # last interval of each; a deck written out here must take D at V + 6 ps and miss it at V - 6 ps
    table = recovery_table(built_file(corner, "odcw_dfsr_1.lib"))
    (c0, c1), (r0, r1) = table.index_1[-2:], table.index_2[-2:]
    v, takes = recovery_takes_around(built_corner(corner), tmp_path, table, c0 + 0.3 * (c1 - c0), r0 + 0.7 * (r1 - r0))
    assert takes == {"plus": True, "minus": False}, (v, takes)


def _setup_deck(corner, d_before_ns, level, deadline_ns=None):
    """10 ps slews: the flop stores !level, D changes to `level` `d_before_ns` before CLK rises."""
    vdd = corner.vdd
    r = 0.01 / 0.6
    t_clk, t_d = 4.0, 4.0 - d_before_ns
    stored = "VS s 0 PWL(0 0 {a}n 0 {b}n {vdd})" if level == 0 else "VR r 0 PWL(0 0 {a}n 0 {b}n {vdd})"
    other = f"VR r 0 {vdd}" if level == 0 else f"VS s 0 {vdd}"
    edge = "rise" if level else "fall"
    late = (f"meas tran qdl find v(q) at={deadline_ns:.6f}n" if deadline_ns is not None
            else f"meas tran qdl when v(q)={vdd / 2} {edge}=1 td=3.5n")
    return "\n".join([
        "* second route: D setup of odcw_dfsr_1, written out in the test",
        kit.model_header(corner.process),
        f'.include "{ROOT / "cells" / "odcw_dfsr_1.spice"}"',
        ".option seed=1", f".temp {corner.temp}", f"VP vp 0 {vdd}", "VG vg 0 0",
        stored.format(a=f"{0.2 - r / 2:.6f}", b=f"{0.2 + r / 2:.6f}", vdd=vdd), other,
        f"VD d 0 PWL(0 {vdd * (1 - level)} {t_d - r / 2:.6f}n {vdd * (1 - level)} {t_d + r / 2:.6f}n {vdd * level})",
        f"VC c 0 PWL(0 0 {t_clk - r / 2:.6f}n 0 {t_clk + r / 2:.6f}n {vdd})",
        "X1 c d r s vg vg vp vp q qn odcw_dfsr_1",
        "CQ q 0 2f", "CQN qn 0 2f",
        ".control", "tran 10p 7n",
        "meas tran qend find v(q) at=6.9n", 'echo "ODCW 0 qend $&qend"',
        late, 'echo "ODCW 0 qdl $&qdl"',
        'echo "ODCW END"', ".endc", ".end"])


@pytest.mark.spice
@pytest.mark.parametrize("corner", built_corners())
@pytest.mark.parametrize("sense, level", [("rise", 1), ("fall", 0)])
def test_setup_entry_second_route(sense, level, corner, tmp_path):
    """The written setup at 10 ps slews against decks written out here, at V + 2 ps and V - 2 ps."""
    conditions = built_corner(corner)
    vdd = conditions.vdd
    v = entry(record(corner), [f"setup_{sense}/D", 0.01, 0.01])["value_ns"]
    ref = spice.run(_setup_deck(conditions, 3.0, level), tmp_path / "ref")[0]
    deadline = 4.0 + 1.1 * (ref["qdl"] * 1e9 - 4.0)
    ok = {}
    for name, t in (("plus", v + 0.002), ("minus", v - 0.002)):
        got = spice.run(_setup_deck(conditions, t, level, deadline), tmp_path / name)[0]
        ends = got["qend"] > 0.9 * vdd if level else got["qend"] < 0.1 * vdd
        past = got["qdl"] > vdd / 2 if level else got["qdl"] < vdd / 2
        ok[name] = ends and past
    print(f"{corner}: setup of D {sense} at 10 ps slews: V {v * 1000:.1f} ps, {ok}")
    assert ok == {"plus": True, "minus": False}


@pytest.mark.parametrize("corner", built_corners())
def test_recovery_removal_window_is_open(corner):
    # recovery + removal of each pin and setup + hold of each D edge, at every point both tables hold
    built_corner(corner)
    entries = {tuple(e["key"]): e["value_ns"] for e in record(corner)["entries"]}
    pairs = [("recovery/RESET_B", "removal/RESET_B"), ("recovery/SET_B", "removal/SET_B"),
             ("setup_rise/D", "hold_rise/D"), ("setup_fall/D", "hold_fall/D")]
    for first, second in pairs:
        shared = [(key, value, entries[(second, *key[1:])]) for key, value in entries.items()
                  if key[0] == first and (second, *key[1:]) in entries]
        assert len(shared) >= 9, (first, len(shared))
        for key, a, b in shared:
            assert a + b > 0, f"{key}: {first} {a * 1000:.1f} ps, {second} {b * 1000:.1f} ps"
        print(f"{corner}: {first} + {second} > 0 at all {len(shared)} points the two tables share")


def _width_deck(corner, clk, width_ns):
    """Q set to 1 by SET_B from 0; D = 1; CLK held at `clk`; RESET_B low pulse of 50% width `width_ns` (10 ps slew)."""
    vdd = corner.vdd
    r = 0.01 / 0.6
    t1 = 1.0
    stop = max(4.0, t1 + width_ns + 2.0)
    return "\n".join([
        "* RESET_B width at one CLK level, written out in the test",
        kit.model_header(corner.process),
        f'.include "{ROOT / "cells" / "odcw_dfsr_1.spice"}"',
        ".option seed=1", f".temp {corner.temp}",
        f"VP vp 0 {vdd}", "VG vg 0 0", f"VD d 0 {vdd}", f"VC c 0 {vdd * clk}",
        f"VS s 0 PWL(0 0 {0.2 - r / 2:.6f}n 0 {0.2 + r / 2:.6f}n {vdd})",
        f"VR r 0 PWL(0 {vdd} {t1 - r / 2:.6f}n {vdd} {t1 + r / 2:.6f}n 0 {t1 + width_ns - r / 2:.6f}n 0 "
        f"{t1 + width_ns + r / 2:.6f}n {vdd})",
        "X1 c d r s vg vg vp vp q qn odcw_dfsr_1",
        "CQ q 0 2f", "CQN qn 0 2f",
        ".control", f"tran 10p {stop:g}n",
        f"meas tran qend find v(q) at={stop - 0.1:g}n", 'echo "ODCW 0 qend $&qend"',
        'echo "ODCW END"', ".endc", ".end"])


def _resets(corner, clk, width_ns, folder):
    return spice.run(_width_deck(corner, clk, width_ns), folder)[0]["qend"] < 0.1 * corner.vdd


@pytest.mark.spice
def test_reset_width_differs_by_clock_level(tmp_path):
    # 450 ps resets at CLK low and 400 ps at neither, on the netlist with junctions and wiring
    tt = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
    reset = {clk: _resets(tt, clk, 0.480, tmp_path / f"clk{clk}") for clk in (0, 1)}
    print(f"tt_025C_1v80: a 480 ps RESET_B pulse resets at CLK {reset}")
    assert reset == {0: True, 1: False}, "a 480 ps RESET_B pulse resets with CLK low only"


@pytest.mark.spice
@pytest.mark.parametrize("corner", built_corners())
def test_written_reset_width_resets_at_both_clock_levels(corner, tmp_path):
    conditions = built_corner(corner)
    written = entry(record(corner), ["async_pulse/RESET_B", 0.01])["value_ns"]
    print(f"{corner}: RESET_B width at 10 ps {written * 1000:.1f} ps")

    # at tt the width must clear the 480 ps that resets with CLK low only
    if corner == "tt_025C_1v80":
        assert written > 0.480
    assert all(_resets(conditions, clk, written + 0.006, tmp_path / f"w{clk}") for clk in (0, 1))


def _probe_module():
    import importlib.util
    path = ROOT / "tests" / "cases" / "strbcap_write_probe.py"
    spec = importlib.util.spec_from_file_location("strbcap_write_probe", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# The probe deck runs for minutes, so it runs at the first built corner only.
@pytest.mark.spice
@pytest.mark.parametrize("corner", first_built_corner())
def test_strobe_widths_second_route(corner, tmp_path):
    """The STROBE high widths of odcw_strbcap_1, as the library holds them and as the write probe
    deck bisects them in ngspice's own control language, within res + 5 ps."""
    conditions = built_corner(corner)
    library = read.load(built_file(corner, "odcw_strbcap_1.lib"))
    probe = _probe_module()
    (tmp_path / "probe.sp").write_text(probe.corner_deck(conditions, probe.NETLIST))
    (tmp_path / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
    import subprocess
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=1800)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = probe.results(done.stdout + done.stderr)

    # the library's tables at the probe's slews
    pin = read.pin(read.cell(library, "odcw_strbcap_1"), "STROBE")
    tables = {g.sdf_cond: g.tables["rise_constraint"].lookup()
              for g in read.timing_groups(pin, library, timing_type="min_pulse_width")}
    for mode, cond in (("read", "strobe_rd"), ("program", "strobe_pgm")):
        for slew, slew_ns in (("10p", 0.01), ("1.5n", 1.5)):
            measured = found[f"width {mode} {slew}"][0] * 1e9
            written = tables[cond].at(slew_ns)
            print(f"{corner}: {mode} at {slew_ns} ns: library {written * 1000:.1f} ps, probe {measured * 1000:.1f} ps")
            assert abs(measured - written) <= 0.006


def strobe_library(corner):
    library = read.load(built_file(corner, "odcw_strbcap_1.lib"))
    return library, read.cell(library, "odcw_strbcap_1")


@pytest.mark.parametrize("corner", built_corners())
def test_strobe_delays_differ_by_mode(corner):
    """Both modes' STROBE->Q tables are written, and at the 10 ps entry they differ by more than 5%."""
    built_corner(corner)
    library, cell = strobe_library(corner)
    for output in ("Q", "Q_N"):
        groups = {g.sdf_cond: g for g in read.timing_groups(read.pin(cell, output), library, related_pin="STROBE")}
        assert set(groups) == {"strobe_rd", "strobe_pgm"}
        for table in ("cell_rise", "cell_fall"):
            read_mode, program = (groups[c].tables[table].values[0][0] for c in ("strobe_rd", "strobe_pgm"))
            print(f"{corner} STROBE->{output} {table} at 10 ps: read {read_mode:.4f} ns, program {program:.4f} ns")
            assert program > 1.05 * read_mode


def _program_width_deck(process, vdd, temp, width_ns, level, low_ns):
    """One STROBE high pulse of `width_ns` in program mode, writing `level` over the other one, as
    the characterisation's points do: the operating point stores !level through the open program
    path, STROBE falls at 0.2 ns and rises `low_ns` (the written low width) later with a 10 ps slew,
    D reaches `level` 7 ps before that rise's ramp starts, and the end state is read 10 ns after the
    close."""
    ramp = 0.01 / 0.6
    t_rise = 0.2 + low_ns
    t_fall = t_rise + width_ns
    t_data = t_rise - ramp - 0.007
    d0, d1 = (1 - level) * vdd, level * vdd
    end = t_fall + ramp / 2 + CELLS["odcw_strbcap_1"].settle_ns
    return "\n".join([
        "* second route: one program-mode STROBE width point of odcw_strbcap_1, written out in the test",
        kit.model_header(process),
        f'.include "{ROOT / "cells" / "odcw_strbcap_1.spice"}"',
        ".option seed=1", f".temp {temp}",
        f"VP vp 0 {vdd}", "VG vg 0 0", "VR rden 0 0", f"VM pgmen 0 {vdd}",
        f"VS strobe 0 PWL(0 {vdd} {0.2 - ramp / 2:.6f}n {vdd} {0.2 + ramp / 2:.6f}n 0 {t_rise - ramp / 2:.6f}n 0 "
        f"{t_rise + ramp / 2:.6f}n {vdd} {t_fall - ramp / 2:.6f}n {vdd} {t_fall + ramp / 2:.6f}n 0)",
        f"VD d 0 PWL(0 {d0} {t_data - ramp / 2:.6f}n {d0} {t_data + ramp / 2:.6f}n {d1})",
        "X1 strobe d rden pgmen vg vg vp vp q qn odcw_strbcap_1",
        "CQ q 0 2f", "CQN qn 0 2f",
        ".control", f"tran 10p {end + 0.05:.6f}n",
        f"meas tran qend find v(q) at={end:.6f}n", 'echo "ODCW 0 qend $&qend"',
        f"meas tran qnend find v(qn) at={end:.6f}n", 'echo "ODCW 0 qnend $&qnend"',
        f"meas tran xend find v(x1.x) at={end:.6f}n", 'echo "ODCW 0 xend $&xend"',
        'echo "ODCW END"', ".endc", ".end"])


@pytest.mark.spice
@pytest.mark.parametrize("corner", built_corners())
def test_program_width_one_point_deck(corner, tmp_path):
    """The program-mode high width at 10 ps: a pulse 2% longer writes both levels, one 2% shorter
    fails to write one of them."""
    conditions = built_corner(corner)
    process, vdd, temp = conditions.process, conditions.vdd, conditions.temp
    library, cell = strobe_library(corner)
    pin = read.pin(cell, "STROBE")
    group = next(g for g in read.timing_groups(pin, library, timing_type="min_pulse_width") if g.sdf_cond == "strobe_pgm")
    width, low_width = group.tables["rise_constraint"].values[0], group.tables["fall_constraint"].values[0]

    def writes(scale, level):
        deck = _program_width_deck(process, vdd, temp, width * scale, level, low_width)
        got = spice.run(deck, tmp_path / f"{scale}-{level}")[0]
        high, low = 0.9 * vdd, 0.1 * vdd
        ok = (got["qend"] > high and got["qnend"] < low and got["xend"] < low) if level else \
             (got["qend"] < low and got["qnend"] > high and got["xend"] > high)
        print(f"{corner}: width {width * scale * 1000:.1f} ps writing {level}: Q {got['qend']:.3f} V, x {got['xend']:.3f} V")
        return ok

    assert writes(1.02, 0) and writes(1.02, 1)
    assert not (writes(0.98, 0) and writes(0.98, 1))


@pytest.mark.spice
@pytest.mark.parametrize("corner", built_corners())
def test_program_low_width_second_route(corner, tmp_path):
    """The program-mode STROBE low width at 10 ps: after STROBE closes the latch over each level,
    the last time x leaves its 10% band about the rail, measured in a deck written out here."""
    conditions = built_corner(corner)
    vdd = conditions.vdd
    library, cell = strobe_library(corner)
    pin = read.pin(cell, "STROBE")
    group = next(g for g in read.timing_groups(pin, library, timing_type="min_pulse_width") if g.sdf_cond == "strobe_pgm")
    written = group.tables["fall_constraint"].lookup().at(0.01)

    # store Q = 0 (x0 at vdd) and Q = 1 (x1 at 0) through the open program path, then close
    ramp = 0.01 / 0.6
    t_close, stop = 0.5, 12.5
    bands = {0: (0.9 * vdd, 1.1 * vdd), 1: (-0.1 * vdd, 0.1 * vdd)}
    lines = [
        "* second route: program-mode STROBE low width of odcw_strbcap_1, written out in the test",
        kit.model_header(conditions.process),
        f'.include "{ROOT / "cells" / "odcw_strbcap_1.spice"}"',
        ".option seed=1", f".temp {conditions.temp}",
        f"VP vp 0 {vdd}", "VG vg 0 0", "VR rden 0 0", f"VM pgmen 0 {vdd}",
        "VD0 d0 0 0", f"VD1 d1 0 {vdd}",
        f"VS strobe 0 PWL(0 {vdd} {t_close - ramp / 2:.6f}n {vdd} {t_close + ramp / 2:.6f}n 0)",
        "X0 strobe d0 rden pgmen vg vg vp vp q0 qn0 odcw_strbcap_1",
        "X1 strobe d1 rden pgmen vg vg vp vp q1 qn1 odcw_strbcap_1",
        "CQ0 q0 0 2f", "CQN0 qn0 0 2f", "CQ1 q1 0 2f", "CQN1 qn1 0 2f",
        ".control", f"tran 10p {stop}n"]

    # find the last exit of each x from its band, 0 where x never leaves it
    for level, (lower, upper) in bands.items():
        x = f"v(x{level}.x)"
        lines += [
            f"let last{level} = 0",
            f"meas tran low{level} min {x} from={t_close}n to={stop}n",
            f"meas tran high{level} max {x} from={t_close}n to={stop}n",
            f"meas tran end{level} find {x} at={stop}n",
            f"if low{level} lt {lower:.6f}",
            f"  meas tran below{level} when {x}={lower:.6f} rise=last",
            f"  let last{level} = below{level}",
            "end",
            f"if high{level} gt {upper:.6f}",
            f"  meas tran above{level} when {x}={upper:.6f} fall=last",
            f"  if above{level} gt last{level}",
            f"    let last{level} = above{level}",
            "  end",
            "end",
            *(f'echo "ODCW 0 {name}{level} $&{name}{level}"' for name in ("low", "high", "end", "last"))]
    lines += ['echo "ODCW END"', ".endc", ".end"]
    got = spice.run("\n".join(lines), tmp_path)[0]

    # take the later exit, from STROBE's 50% fall, floored at the ramp
    for level, (lower, upper) in bands.items():
        print(f"{corner}: x{level} from {got[f'low{level}']:.3f} V to {got[f'high{level}']:.3f} V, "
              f"last exit {got[f'last{level}'] * 1e9:.4f} ns")
        assert lower <= got[f"end{level}"] <= upper, (level, got[f"end{level}"])
    measured = max(ramp, *(got[f"last{level}"] * 1e9 - t_close for level in bands))
    bound = CELLS["odcw_strbcap_1"].resolution_ps["pulse"] + 5
    print(f"{corner}: program low width at 10 ps: library {written * 1000:.1f} ps, deck {measured * 1000:.1f} ps")
    assert abs(measured - written) * 1000 <= bound
