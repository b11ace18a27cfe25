"""Latch setup against a second simulation."""
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import built_corner, committed_library, first_built_corner
from odcw import kit, spice
from odcw.liberty import read

ROOT = Path(__file__).resolve().parents[1]
CELL = "odcw_strbcap_1"
NETLIST = ROOT / "cells" / f"{CELL}.spice"

SLEW_NS = 0.01           # related and constrained transition, 20-80%
RAMP_NS = SLEW_NS / 0.6
T_DATA_NS = 2.0          # 50% time of the D edge
SETTLE_NS = 3.0          # end-state read after the later of the close and the deadline
RESOLUTION_NS = 0.002
TOLERANCE_NS = 0.010
WIDENINGS = 2
PROBES = 40


@dataclass(frozen=True)
class Case:
    sdf_cond: str
    when: str
    closing: str
    levels: dict
    reference_stop_ns: float


CASES = [
    Case("strobe_rd", "RDEN&!PGMEN", "STROBE", {"RDEN": 1, "PGMEN": 0}, 8.0),
    Case("strobe_pgm", "!RDEN&PGMEN", "STROBE", {"RDEN": 0, "PGMEN": 1}, 30.0),
    Case("rden_open", "STROBE&!PGMEN", "RDEN", {"STROBE": 1, "PGMEN": 0}, 8.0),
    Case("pgmen_open", "STROBE&!RDEN", "PGMEN", {"STROBE": 1, "RDEN": 0}, 30.0),
]


def _criterion(level, vdd):
    """Comparisons that pass a probe writing `level`: Q at the deadline, then the three end states."""
    half, high, low = 0.5 * vdd, 0.9 * vdd, 0.1 * vdd
    if level:
        return [("qd", "gt", half), ("qe", "gt", high), ("qne", "lt", low), ("xe", "lt", low)]
    return [("qd", "lt", half), ("qe", "lt", low), ("qne", "gt", high), ("xe", "gt", high)]


def _probe_lines(level, vdd):
    """One probe at the offset held in `offset`: close, run, read and judge."""
    test = " and ".join(f"({name} {op} {volts:.6g})" for name, op, volts in _criterion(level, vdd))
    lines = [
        "let probe = probe + 1",
        f"let closing = {T_DATA_NS}e-9 + offset",
        f"let tend = due + {SETTLE_NS}e-9",
        "if closing gt due",
        f"  let tend = closing + {SETTLE_NS}e-9",
        "end",
        "let stop = tend + 50e-12",
        "alterparam tclose = $&closing",
        "reset",
        "tran 10p $&stop",
        "meas tran qd find v(q) at=$&due",
        "meas tran qe find v(q) at=$&tend",
        "meas tran qne find v(q_n) at=$&tend",
        "meas tran xe find v(xdut.x) at=$&tend",
        f"let ok = {test}",
    ]
    return lines + [f'echo "ODCW $&probe {name} $&{name}"' for name in ("offset", "qd", "qe", "qne", "xe", "ok")]


def _deck(corner, case, level):
    """D moves to `level` with the latch open from the operating point; ngspice bisects the offset
    of the closing fall after the D edge."""
    vdd = corner.vdd
    edge = "rise" if level else "fall"
    probe = _probe_lines(level, vdd)
    lowest = -(T_DATA_NS - 2 * RAMP_NS)
    pins = {"STROBE": "strobe", "D": "d", "RDEN": "rden", "PGMEN": "pgmen"}
    before, after = (1 - level) * vdd, level * vdd
    sources = [f"VD d 0 PWL(0 {before:g} 'tdata-ramp/2' {before:g} 'tdata+ramp/2' {after:g})",
               f"V{case.closing} {pins[case.closing]} 0 PWL(0 'vdd' 'tclose-ramp/2' 'vdd' 'tclose+ramp/2' 0)"]
    sources += [f"V{pin} {pins[pin]} 0 {value * vdd:g}" for pin, value in case.levels.items()]
    return "\n".join([
        f"* second simulation: D {edge} setup of {CELL} against a {case.closing} fall ({case.sdf_cond})",
        kit.model_header(corner.process).rstrip("\n"),
        f'.include "{NETLIST}"',
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={vdd:g} ramp={RAMP_NS:.9f}n tdata={T_DATA_NS:g}n tclose=1",
        "VPWR vpwr 0 'vdd'",
        "VGND vgnd 0 0",
        *sources,
        f"XDUT strobe d rden pgmen vgnd vgnd vpwr vpwr q q_n {CELL}",
        "CQ q 0 2f",
        "CQN q_n 0 2f",
        ".control",
        "* Keep the search state in the const plot, because every tran opens a plot of its own.",
        "setplot const",
        *[f"let {name} = 0" for name in ("dref", "due", "width", "lo", "hi", "offset", "closing", "tend", "stop",
                                          "ok", "probe", "rounds")],
        "",
        "* measure d_ref with the latch left open",
        f"tran 10p {case.reference_stop_ns:g}n",
        f"meas tran d50 when v(d)={0.5 * vdd:.6g} {edge}=1",
        f"meas tran q50 when v(q)={0.5 * vdd:.6g} {edge}=1",
        'echo "ODCW 0 d50 $&d50"',
        'echo "ODCW 0 q50 $&q50"',
        "let dref = q50 - d50",
        f"let due = {T_DATA_NS}e-9 + 1.1 * dref",
        "let lo = -0.5 * dref",
        "let hi = 1.5 * dref",
        "let width = hi - lo",
        "",
        "* widen upwards until the top passes",
        "let offset = hi",
        *probe,
        "while (ok eq 0) and (rounds lt {})".format(WIDENINGS),
        "  let lo = hi",
        "  let hi = hi + width",
        "  let offset = hi",
        *[f"  {line}" for line in probe],
        "  let rounds = rounds + 1",
        "end",
        "",
        "* widen downwards until the bottom fails",
        "let rounds = 0",
        "let offset = lo",
        *probe,
        "while (ok eq 1) and (rounds lt {})".format(WIDENINGS),
        "  let hi = lo",
        "  let lo = lo - width",
        f"  if lo lt {lowest:.6g}e-9",
        f"    let lo = {lowest:.6g}e-9",
        "  end",
        "  let offset = lo",
        *[f"  {line}" for line in probe],
        "  let rounds = rounds + 1",
        "end",
        "",
        "* bisect",
        f"while (hi - lo gt {RESOLUTION_NS}e-9) and (probe lt {PROBES})",
        "  let offset = (lo + hi) / 2",
        *[f"  {line}" for line in probe],
        "  if ok",
        "    let hi = offset",
        "  else",
        "    let lo = offset",
        "  end",
        "end",
        'echo "ODCW END"',
        ".endc",
        ".end",
        ""])


def _judge(values, level, vdd):
    """The verdict on one probe's readings, or None where it rests on a reading that ngspice's six
    digits cannot tell from its limit."""
    verdicts = []
    for name, op, volts in _criterion(level, vdd):
        reading = values[name]
        if abs(reading - volts) <= 1e-5 * volts:
            verdicts.append(None)
        else:
            verdicts.append(reading > volts if op == "gt" else reading < volts)
    if False in verdicts:
        return False
    return None if None in verdicts else True


def simulate(corner, case, level, folder):
    """d_ref and the least passing setup (ns) of one closing edge, from one ngspice run."""
    vdd = corner.vdd
    label = f"{case.sdf_cond} D {'rise' if level else 'fall'}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(_deck(corner, case, level))
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
    log = folder / "ngspice.out"

    # run ngspice, printing each probe as it ends
    passed, failed = [], []
    text = []
    with subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace") as run:
        current = {}
        for line in run.stdout:
            text.append(line)
            words = line.split()
            if len(words) != 4 or words[0] != "ODCW":
                continue
            current[words[2]] = words[3]
            if words[2] == "q50":
                print(f"{label}: d_ref {(float(words[3]) - float(current['d50'])) * 1e12:.1f} ps", flush=True)
            if words[2] == "ok":
                offset = float(current["offset"]) * 1e9
                (passed if words[3] == "1" else failed).append(offset)
                low = f"{max(failed) * 1000:.1f}" if failed else "-"
                high = f"{min(passed) * 1000:.1f}" if passed else "-"
                print(f"{label}: probe {words[1]} at {offset * 1000:.1f} ps "
                      f"{'passes' if words[3] == '1' else 'fails'}, bounds {low} .. {high} ps", flush=True)
    output = "".join(text)
    log.write_text(output)
    assert run.returncode == 0, f"ngspice exit status {run.returncode}, see {log}"
    results = spice.parse_output(output, deck, log)

    # judge every probe again here
    reference = results.pop(0)
    d_ref = (reference["q50"] - reference["d50"]) * 1e9
    assert results, f"{label}: no probe ran, see {log}"
    for number, values in sorted(results.items()):
        missing = {"offset", "qd", "qe", "qne", "xe", "ok"} - set(values)
        assert not missing, f"{label}: probe {number} lacks {sorted(missing)}, see {log}"
        verdict = _judge(values, level, vdd)
        assert verdict in (None, values["ok"] == 1), f"{label}: probe {number} judged apart: {values}"

    # check the final bracket
    passing = sorted(v["offset"] * 1e9 for v in results.values() if v["ok"] == 1)
    failing = sorted(v["offset"] * 1e9 for v in results.values() if v["ok"] != 1)
    assert passing and failing, f"{label}: the bracket never closed (passing {passing}, failing {failing})"
    assert failing[-1] < passing[0], f"{label}: a pass below a fail ({passing[0]:.4f} ns, {failing[-1]:.4f} ns)"
    assert passing[0] - failing[-1] <= RESOLUTION_NS * 1.01, (
        f"{label}: bracket left at {failing[-1]:.4f} .. {passing[0]:.4f} ns")
    print(f"{label}: setup {passing[0] * 1000:.1f} ps after {len(results)} probes", flush=True)
    return d_ref, passing[0]


def library_groups(corner, case):
    """The setup_falling group of D against the case's closing pin, from the committed library."""
    library = read.load(committed_library(corner))
    pin = read.pin(read.cell(library, CELL), "D")
    groups = [g for g in read.timing_groups(pin, library, related_pin=case.closing, timing_type="setup_falling")
              if g.sdf_cond == case.sdf_cond]
    assert len(groups) == 1, (
        f"{corner}: {len(groups)} setup_falling groups of D against {case.closing} ({case.sdf_cond})")
    assert groups[0].when == case.when, f"{corner} {case.sdf_cond}: when {groups[0].when!r}"
    return groups[0]


@pytest.mark.spice
@pytest.mark.parametrize("corner", first_built_corner())
@pytest.mark.parametrize("case", CASES, ids=[case.sdf_cond for case in CASES])
def test_latch_setup_second_simulation(case, corner, tmp_path):
    conditions = built_corner(corner)
    d_ref, found = simulate(conditions, case, 1, tmp_path)

    # compare with the library at 10 ps transitions
    group = library_groups(corner, case)
    written = group.tables["rise_constraint"].lookup().at(SLEW_NS, SLEW_NS)
    print(f"{corner} {case.sdf_cond}: d_ref {d_ref * 1000:.1f} ps, setup {found * 1000:.1f} ps here, "
          f"{written * 1000:.1f} ps in the library", flush=True)
    assert abs(found - written) <= TOLERANCE_NS, (
        f"{case.sdf_cond}: D rise setup {found * 1000:.1f} ps here, {written * 1000:.1f} ps in the library")

    # check that the D fall table is its own
    # A falling D leaves the storage node at a weak high that the keeper restores slowly, so its
    # setup in this simulation stands 0.1 to 0.2 ns (read) and 1 to 5 ns (program) above the rising
    # one at every project corner.
    falling = group.tables["fall_constraint"].lookup().at(SLEW_NS, SLEW_NS)
    print(f"{corner} {case.sdf_cond}: D fall setup {falling * 1000:.1f} ps in the library", flush=True)
    assert abs(falling - written) > TOLERANCE_NS, (
        f"{case.sdf_cond}: D rise and D fall setups are {written * 1000:.1f} and {falling * 1000:.1f} ps")
