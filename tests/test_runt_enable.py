"""Runt read enable of odcw_strbcap_1."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import built_corner, committed_library, first_built_corner
from odcw import kit, spice
from odcw.liberty import read as liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "cells" / "odcw_strbcap_1.spice"
CELL = "odcw_strbcap_1"
PORTS = ("STROBE", "D", "RDEN", "PGMEN", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N")
NS = 1e-9
SLEW = 0.01            # ns, 20-80%, of every edge and of the table lookups
RUNT = 0.05            # ns from the STROBE rise to the RDEN fall
LATE = 1.0             # ns, the same for the write that must pass
HIGH = 20.0            # ns of STROBE high
BAND = 0.10            # an output within 10% of the swing is at its rail
SECTIONS = ("edges", "hold", "width", "end")
OFFSETS = {"runt": RUNT, "late": LATE}
WRITES = {"write 0": (1, 0), "write 1": (0, 1)}   # old and new level of D and Q


# library values

def library_cell(path: Path):
    library = liberty.load(path, only_cells=[CELL])
    return library, liberty.cell(library, CELL)


def rden_hold(path: Path) -> float:
    """RDEN's hold against the STROBE rise at 10 ps slews, with PGMEN low (ns)."""
    library, cell = library_cell(path)
    groups = [group for group in liberty.timing_groups(liberty.pin(cell, "RDEN"), library, related_pin="STROBE",
                                                       timing_type="hold_rising") if group.when == "!PGMEN"]
    assert len(groups) == 1, (f"{path}: {len(groups)} hold_rising groups of RDEN against STROBE with when "
                              f"\"!PGMEN\", expected exactly one")
    table = groups[0].tables.get("fall_constraint")
    assert table is not None, f"{path}: the hold_rising group of RDEN has no fall_constraint"
    value = table.lookup().at(SLEW, SLEW) if table.index_2 is not None else table.lookup().at(SLEW)
    print(f"library: RDEN hold_rising when !PGMEN = {value:.4f} ns at {SLEW} ns slews")
    return value


def strobe_widths(path: Path) -> dict[str, float]:
    """STROBE's high width of each `when` at a 10 ps slew (ns)."""
    library, cell = library_cell(path)
    groups = liberty.timing_groups(liberty.pin(cell, "STROBE"), library, related_pin="STROBE",
                                   timing_type="min_pulse_width")
    widths = {group.when: group.tables["rise_constraint"].lookup().at(SLEW)
              for group in groups if "rise_constraint" in group.tables}
    assert "RDEN&!PGMEN" in widths, f"{path}: no read-mode min_pulse_width of STROBE, found {sorted(widths)}"
    return widths


# OpenSTA run and report

def run_sta(library: Path, folder: Path) -> dict[str, str]:
    """The sections of tests/cases/runt_enable.tcl's output, by name."""
    binary = shutil.which("sta")
    if binary is None:
        pytest.fail("OpenSTA `sta` is not on PATH", pytrace=False)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "run.tcl"
    wrapper.write_text(f"set runt_lib {{{library}}}\nsource {{{CASES / 'runt_enable.tcl'}}}\n")
    print(f"running OpenSTA on {library}", flush=True)
    done = subprocess.run([binary, "-no_init", "-exit", str(wrapper)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "sta.out").write_text(text)
    print(text)
    assert done.returncode == 0, f"OpenSTA exited {done.returncode}, see {folder / 'sta.out'}"

    # split at the section lines
    sections: dict[str, list[str]] = {}
    current = None
    for line in text.splitlines():
        marker = re.fullmatch(r"runt_enable: (\w+)", line)
        if marker:
            current = marker.group(1)
            assert current not in sections, f"section {current} appears twice in {folder / 'sta.out'}"
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    assert tuple(sections) == SECTIONS, \
        f"sections {list(sections)} in {folder / 'sta.out'}, expected {list(SECTIONS)}"
    return {name: "\n".join(lines) for name, lines in sections.items()}


def numbers(pattern: str, text: str, what: str, count: int = 1) -> list[float]:
    found = re.findall(pattern, text, flags=re.MULTILINE)
    assert len(found) == count, f"{what}: {len(found)} matches of {pattern!r}, expected {count}, in\n{text}"
    return [float(value) for value in found]


def number(pattern: str, text: str, what: str) -> float:
    return numbers(pattern, text, what)[0]


def parse_hold(text: str) -> dict[str, float | str]:
    """The one hold path of the min report: arrival, hold, slack and its verdict."""
    assert "No paths found" not in text, "OpenSTA found no min path to u_cap/RDEN"
    assert len(re.findall(r"^Startpoint: ", text, flags=re.MULTILINE)) == 1, f"not one path in\n{text}"
    assert re.search(r"^Startpoint: rden \(input port clocked by strobe_clk\)$", text, flags=re.MULTILINE), text
    assert re.search(r"^Path Type: min$", text, flags=re.MULTILINE), text
    assert re.search(r"^\s+\S+\s+\S+ v u_cap/RDEN \(odcw_strbcap_1\)$", text, flags=re.MULTILINE), \
        f"no falling RDEN in\n{text}"
    assert re.search(r"^\s+\S+ \^ u_cap/STROBE \(odcw_strbcap_1\)$", text, flags=re.MULTILINE), \
        f"no rising STROBE in\n{text}"
    verdict = re.findall(r"^\s+-?\d+\.\d+\s+slack \((VIOLATED|MET)\)$", text, flags=re.MULTILINE)
    assert len(verdict) == 1, f"no single slack line in\n{text}"
    # The summary repeats the arrival time with its sign changed.
    arrival, summary = numbers(r"^\s+(-?\d+\.\d+)\s+data arrival time$", text, "data arrival time", 2)
    assert summary == -arrival, f"arrival {arrival} and summary {summary} differ in\n{text}"
    return {
        "arrival": arrival,
        "hold": number(r"^\s+(-?\d+\.\d+)\s+-?\d+\.\d+\s+library hold time$", text, "library hold time"),
        "slack": number(r"^\s+(-?\d+\.\d+)\s+slack \((?:VIOLATED|MET)\)$", text, "slack"),
        "verdict": verdict[0],
    }


def parse_widths(text: str) -> list[dict[str, float | str]]:
    """The width checks of u_cap/STROBE: sense, required and actual width, slack and verdict."""
    blocks = re.split(r"^(?=Pin: )", text, flags=re.MULTILINE)
    checks = []
    for block in blocks:
        if not block.startswith("Pin: u_cap/STROBE\n"):
            continue
        assert re.search(r"^Check: sequential_clock_pulse_width$", block, flags=re.MULTILINE), block
        sense = re.findall(r"^\s+-?\d+\.\d+\s+required pulse width \((high|low)\)$", block, flags=re.MULTILINE)
        verdict = re.findall(r"^\s+-?\d+\.\d+\s+slack \((VIOLATED|MET)\)$", block, flags=re.MULTILINE)
        assert len(sense) == 1 and len(verdict) == 1, f"width check does not parse:\n{block}"
        checks.append({
            "sense": sense[0],
            "required": number(r"^\s+(-?\d+\.\d+)\s+required pulse width \((?:high|low)\)$", block,
                               "required width"),
            "actual": number(r"^\s+(-?\d+\.\d+)\s+actual pulse width$", block, "actual width"),
            "slack": number(r"^\s+(-?\d+\.\d+)\s+slack \((?:VIOLATED|MET)\)$", block, "width slack"),
            "verdict": verdict[0],
        })
    return checks


@pytest.fixture(scope="module", params=first_built_corner())
def opensta(request, tmp_path_factory):
    """The committed library of the first built corner and OpenSTA's report sections on it, run once."""
    built_corner(request.param)
    library = committed_library(request.param)
    return library, run_sta(library, tmp_path_factory.mktemp("sta"))


def test_opensta_reports_the_rden_hold(opensta):
    library, sections = opensta
    hold = rden_hold(library)

    # check that the library check reaches the timing graph
    edges = sections["edges"]
    assert re.search(r"^STROBE -> RDEN hold\n\s+Condition: !PGMEN$", edges, flags=re.MULTILINE), \
        f"OpenSTA has no hold edge STROBE -> RDEN with condition !PGMEN:\n{edges}"

    # compare the path with the library
    path = parse_hold(sections["hold"])
    print(f"RDEN hold: arrival {path['arrival']:.4f} ns, hold {path['hold']:.4f} ns, "
          f"slack {path['slack']:.4f} ns ({path['verdict']})")
    assert path["arrival"] == pytest.approx(RUNT, abs=1e-5)
    assert path["hold"] == pytest.approx(hold, abs=1e-4)
    assert path["slack"] == pytest.approx(RUNT - hold, abs=2e-5)
    assert path["slack"] < 0 and path["verdict"] == "VIOLATED"


def test_opensta_passes_the_strobe_width(opensta):
    library, sections = opensta
    widths = strobe_widths(library)

    # find the high-pulse check
    checks = parse_widths(sections["width"])
    high = [c for c in checks if c["sense"] == "high"]
    assert len(high) == 1, f"{len(high)} high width checks of u_cap/STROBE in\n{sections['width']}"
    check = high[0]

    # match the required width to a library group
    # A required width of 0 ns must fail. OpenSTA 3.1.0 computes width arcs only on a pin that is the
    # reference of a setup or hold check, and it then takes the pin's first width arc whatever its
    # `when`, so the program-mode width can stand in for the read-mode one with PGMEN held low.
    taken = [when for when, width in widths.items() if abs(width - check["required"]) < 1e-4]
    print(f"STROBE high: required {check['required']:.4f} ns (library when {', '.join(taken) or 'none'}), "
          f"actual {check['actual']:.4f} ns, slack {check['slack']:.4f} ns ({check['verdict']})")
    print("library STROBE high widths: " + ", ".join(f"{when} {width:.4f} ns" for when, width in widths.items()))
    assert taken, f"required width {check['required']} ns is none of the library's {widths}"
    assert check["actual"] == pytest.approx(HIGH, abs=1e-5)
    assert check["slack"] > 0 and check["verdict"] == "MET"
    assert all(c["verdict"] == "MET" and c["slack"] > 0 for c in checks), checks


# SPICE deck and run

def subckt_ports(netlist: Path) -> tuple[str, ...]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == CELL:
            return tuple(words[2:])
    raise AssertionError(f"{netlist}: no .subckt {CELL}")


def deck_text(corner) -> tuple[str, list[str]]:
    """Four latches on one STROBE pulse: each write direction, with RDEN falling at RUNT and at LATE."""
    vdd = corner.vdd
    ramp = SLEW / 0.6
    rise = 4.5
    end = rise + HIGH + ramp / 2 + 3.0
    lines = [
        f"* odcw runt enable deck: {CELL} at {corner.name} ({corner.process}, {vdd:g} V, {corner.temp:g} C)",
        "* load models and cell",
        kit.model_header(corner.process).rstrip("\n"),
        f'.include "{NETLIST}"',
        "* set seed, temperature and supply",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={vdd:g} ramp={ramp:g}n rise={rise:g}n high={HIGH:g}n",
        "* drive the pins",
        "VVPWR vpwr 0 'vdd'",
        "VVGND vgnd 0 0",
        "VSTROBE strobe 0 PWL(0 'vdd' '0.2n-ramp/2' 'vdd' '0.2n+ramp/2' 0 'rise-ramp/2' 0 'rise+ramp/2' 'vdd'"
        " 'rise+high-ramp/2' 'vdd' 'rise+high+ramp/2' 0)",
        "VD_FALL d_fall 0 PWL(0 'vdd' '1n-ramp/2' 'vdd' '1n+ramp/2' 0)",
        "VD_RISE d_rise 0 PWL(0 0 '1n-ramp/2' 0 '1n+ramp/2' 'vdd')",
    ]
    for case, offset in OFFSETS.items():
        fall = f"rise+{offset:g}n"
        lines.append(f"VRDEN_{case} rden_{case} 0 PWL(0 'vdd' '{fall}-ramp/2' 'vdd' '{fall}+ramp/2' 0)")

    # place one latch per write and offset
    lines.append("* place the latches and their loads")
    for case in OFFSETS:
        for new in (0, 1):
            tag = f"w{new}_{case}"
            nets = {"STROBE": "strobe", "D": "d_rise" if new else "d_fall", "RDEN": f"rden_{case}",
                    "PGMEN": "vgnd", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr",
                    "Q": f"q_{tag}", "Q_N": f"qn_{tag}"}
            lines.append(f"X{tag} {' '.join(nets[port] for port in PORTS)} {CELL}")
            lines.append(f"Cq_{tag} q_{tag} 0 2f")
            lines.append(f"Cqn_{tag} qn_{tag} 0 2f")

    # measure outputs, enables and overlaps
    half = f"{vdd / 2:g}"
    lines += ["* run and measure", ".control", 'echo "ODCW 0 BEGIN"', f"tran 10p {end:g}n"]
    names = []
    for case in OFFSETS:
        for new in (0, 1):
            tag = f"w{new}_{case}"
            lines.append(f"meas tran q_{tag} find v(q_{tag}) at={end:g}n")
            lines.append(f"meas tran qn_{tag} find v(qn_{tag}) at={end:g}n")
            extreme = "min" if new else "max"
            lines.append(f"meas tran x_{tag} {extreme} v(x{tag}.x) from={rise - 0.5:g}n to={end:g}n")
            names += [f"q_{tag}", f"qn_{tag}", f"x_{tag}"]
        lines.append(f"meas tran overlap_{case} trig v(strobe) val={half} rise=1"
                     f" targ v(rden_{case}) val={half} fall=1")
        lines.append(f"meas tran peak_{case} max v(xw0_{case}.en_rd) from={rise - 0.5:g}n to={rise + HIGH:g}n")
        names += [f"overlap_{case}", f"peak_{case}"]
    lines.append(f"meas tran width_late trig v(xw0_late.en_rd) val={half} td=1n rise=1"
                 f" targ v(xw0_late.en_rd) val={half} td=1n fall=1")
    names.append("width_late")
    lines += [f'echo "ODCW 0 {name} $&{name}"' for name in names]
    lines += ['echo "ODCW END"', ".endc", ".end"]
    return "\n".join(lines) + "\n", names


@pytest.fixture(scope="module")
def spice_results(tmp_path_factory):
    runs = {}

    def results(name: str) -> dict[str, float]:
        if name not in runs:
            corner = built_corner(name)
            assert subckt_ports(NETLIST) == PORTS, f"{NETLIST}: port order changed"
            text, names = deck_text(corner)
            folder = tmp_path_factory.mktemp(f"runt_{name}")
            print(f"running ngspice on the runt enable deck in {folder}", flush=True)
            runs[name] = spice.run(text, folder, expect=names)[0]
            for key, value in runs[name].items():
                print(f"  {key} = {value:.6g}")
        return runs[name]

    return results


@pytest.mark.parametrize("write", WRITES)
@pytest.mark.parametrize("name", first_built_corner())
def test_spice_runt_keeps_the_old_level(name, write, spice_results):
    vdd = built_corner(name).vdd
    values = spice_results(name)
    old, new = WRITES[write]
    tag = f"w{new}_runt"
    q, q_n = values[f"q_{tag}"], values[f"qn_{tag}"]
    print(f"{write}, RDEN falling {RUNT * 1000:g} ps after STROBE rises: Q = {q:.4f} V, Q_N = {q_n:.4f} V, "
          f"storage node reaches {values[f'x_{tag}']:.4f} V")
    assert abs(q - new * vdd) > BAND * vdd, f"{write} was written through a {RUNT * 1000:g} ps overlap"
    assert abs(q_n - (1 - new) * vdd) > BAND * vdd
    assert abs(q - old * vdd) < BAND * vdd and abs(q_n - (1 - old) * vdd) < BAND * vdd, \
        f"{write}: Q = {q:.4f} V and Q_N = {q_n:.4f} V, neither level"


@pytest.mark.parametrize("write", WRITES)
@pytest.mark.parametrize("name", first_built_corner())
def test_spice_late_fall_writes(name, write, spice_results):
    vdd = built_corner(name).vdd
    values = spice_results(name)
    new = WRITES[write][1]
    tag = f"w{new}_late"
    q, q_n = values[f"q_{tag}"], values[f"qn_{tag}"]
    print(f"{write}, RDEN falling {LATE:g} ns after STROBE rises: Q = {q:.4f} V, Q_N = {q_n:.4f} V")
    assert abs(q - new * vdd) < BAND * vdd and abs(q_n - (1 - new) * vdd) < BAND * vdd, f"{write} was not written"


@pytest.mark.parametrize("name", first_built_corner())
def test_spice_runt_is_below_the_library_hold(name, spice_results):
    vdd = built_corner(name).vdd
    hold = rden_hold(committed_library(name))
    values = spice_results(name)

    # compare the overlap at the pins
    overlap = values["overlap_runt"] / NS
    print(f"STROBE-RDEN overlap: {overlap:.4f} ns (runt), {values['overlap_late'] / NS:.4f} ns (late), "
          f"hold {hold:.4f} ns")
    assert overlap == pytest.approx(RUNT, abs=2e-3)
    assert overlap < hold

    # compare the read enable inside the cell
    peak = values["peak_runt"]
    width = values["width_late"] / NS
    print(f"read enable en_rd: runt peak {peak:.4f} V of {vdd:g} V, so its 50% width is 0 ns; "
          f"late 50% width {width:.4f} ns")
    assert peak < vdd / 2, f"the runt enable reaches {peak:.4f} V"
    assert width > hold, f"the late enable ({width:.4f} ns) is narrower than the hold ({hold:.4f} ns)"
