"""Yosys mapping onto the odcw flops."""

import os
import re
import shlex
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from odcw.liberty import read

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "dffsr_design.v"
UNSERVED = CASES / "dffsr_unserved.v"
CORNERS = ["tt_025C_1v80", "hot_low_supply", "cold_high_supply"]
LIBS = {corner: ROOT / "lib" / f"odcw__{corner}.lib" for corner in CORNERS}
CELL = "odcw_dfsr_1"
PLAT = "odcw_plat_1"
# the committed libraries also hold the strobe latch, whose enable no Yosys latch type matches
LIBRARY_CELLS = ["odcw_dfsr_1", "odcw_strbcap_1", "odcw_plat_1"]
TOP = "dffsr_design"
# q_plain, q_reset, q_set and u_both
FLOPS = 4
# the Yosys type each flop of the committed libraries matches directly
FLOP_CELLS = {CELL: "$_DFFSR_PNN_", PLAT: "$_DFF_P_"}
# the recorded yosys_stat_ logs read a library of odcw_dfsr_1 alone
DFSR_ALONE = {CELL: "$_DFFSR_PNN_"}
# q_plain becomes the pulse latch, the other three flops odcw_dfsr_1
DESIGN_CELLS = {CELL: 3, PLAT: 1}
PLAT_DESIGN = CASES / "plat_design.v"
PLAT_TOP = "plat_design"
# q_plain and u_both
PLAT_DESIGN_CELLS = {CELL: 1, PLAT: 1}

PASS = re.compile(r"^\d+(?:\.\d+)*\. (.+)$")
MESSAGE = re.compile(r"^(?:ABC: |\*\* cmd |\S+:\d+:\d+: )?(?:warning|error)\b", re.IGNORECASE)
WARNING_SUMMARY = re.compile(r"^Warnings: \d+ unique messages, \d+ total$")
IMPORTED = re.compile(r"^Imported (\d+) cell types from liberty file\.$")
DIRECT_MATCH = re.compile(r"^\s+cell (\S+) \((?:noninv|inv), pins=\d+, area=[\d.]+\) "
                          r"is a direct match for cell type (\$\S+)\.$")
MAPPED = re.compile(r"^\s+mapped (\d+) (\$\S+) cells to \\(\S+) cells\.$")
MODULE = re.compile(r"^=== (\S+) ===$")
COUNT = re.compile(r"^\s+(\d+) (wires|wire bits|public wires|public wire bits|ports|port bits"
                   r"|memories|memory bits|processes|cells)$")
CELL_COUNT = re.compile(r"^\s+(\d+)\s+(\S+)$")
FRAME = re.compile(r"^\s+(?:\+-+Local Count, excluding submodules\.|\|)\s*$")
FLOP_TYPE = re.compile(r"^\$_?[A-Z]*(?:DFF|DLATCH)", re.IGNORECASE)


class YosysOutputError(ValueError):
    """Yosys output that cannot be read or shows no clean mapping; the message names the file."""


@dataclass(frozen=True)
class Stat:
    line: int
    module: str
    cells: dict[str, int]


@dataclass(frozen=True)
class YosysLog:
    source: str
    complete: bool
    messages: list[tuple[int, str]]
    imported: list[int]
    dfflibmap: int | None
    matches: list[tuple[str, str]]
    mapped: dict[str, dict[str, int]]      # library cell -> Yosys type -> count
    stats: list[Stat]

    def before_mapping(self) -> Stat | None:
        found = [s for s in self.stats if self.dfflibmap is not None and s.line < self.dfflibmap]
        return found[-1] if found else None

    def after_mapping(self) -> Stat | None:
        found = [s for s in self.stats if self.dfflibmap is not None and s.line > self.dfflibmap]
        return found[-1] if found else None


@dataclass(frozen=True)
class Run:
    command: list[str]
    returncode: int
    text: str
    path: Path


def read_stat(lines: list[str], index: int, source: str) -> tuple[Stat, int]:
    start = index
    module = None
    total = None
    cells: dict[str, int] = {}
    in_types = False
    while index < len(lines):
        line = lines[index]
        if PASS.match(line) or line.startswith("End of script.") or WARNING_SUMMARY.match(line):
            break
        index += 1
        where = f"{source}:{index}"
        if not line.strip():
            in_types = False
            continue
        if match := MODULE.match(line):
            if module is not None:
                raise YosysOutputError(f"{where}: second module {match.group(1)} in one stat section, "
                                       "the design must be flat")
            module = match.group(1)
            continue
        if in_types and (match := CELL_COUNT.match(line)):
            if match.group(2) in cells:
                raise YosysOutputError(f"{where}: cell type {match.group(2)} counted twice")
            cells[match.group(2)] = int(match.group(1))
            continue
        if match := COUNT.match(line):
            if match.group(2) == "cells":
                if total is not None:
                    raise YosysOutputError(f"{where}: second cell count in one stat section")
                total = int(match.group(1))
                in_types = True
            continue
        if FRAME.match(line):
            continue
        raise YosysOutputError(f"{where}: unparsed line in the stat section: {line!r}")

    where = f"{source}:{start}"
    if module is None:
        raise YosysOutputError(f"{where}: stat section without a module line")
    if total is None:
        raise YosysOutputError(f"{where}: stat section of {module} without a cell count")
    if sum(cells.values()) != total:
        raise YosysOutputError(f"{where}: stat counts {total} cells in {module}, "
                               f"but its cell types add up to {sum(cells.values())}")
    return Stat(start, module, cells), index


def read_log(text: str, source: str) -> YosysLog:
    lines = text.splitlines()
    complete = False
    messages = []
    imported = []
    dfflibmap = None
    matches = []
    mapped: dict[str, dict[str, int]] = {}
    stats = []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        header = PASS.match(line)
        if header and header.group(1) == "Printing statistics.":
            stat, index = read_stat(lines, index, source)
            stats.append(stat)
        elif header and header.group(1).startswith("Executing DFFLIBMAP pass"):
            if dfflibmap is not None:
                raise YosysOutputError(f"{source}:{index}: second DFFLIBMAP pass")
            dfflibmap = index
        elif line.startswith("End of script."):
            complete = True
        elif MESSAGE.match(line):
            messages.append((index, line.strip()))
        elif match := IMPORTED.match(line):
            imported.append(int(match.group(1)))
        elif match := DIRECT_MATCH.match(line):
            matches.append((match.group(1), match.group(2)))
        elif match := MAPPED.match(line):
            types = mapped.setdefault(match.group(3), {})
            types[match.group(2)] = types.get(match.group(2), 0) + int(match.group(1))
    return YosysLog(source, complete, messages, imported, dfflibmap, matches, mapped, stats)


def describe(cells: dict[str, int]) -> str:
    return ", ".join(f"{count} {name}" for name, count in sorted(cells.items())) or "none"


def check_mapped(text: str, source: str, top: str, expected: dict[str, int],
                 library: dict[str, str] = FLOP_CELLS, cells: int = len(LIBRARY_CELLS)) -> YosysLog:
    """Raise YosysOutputError unless the flops of `top` became the library cells of `expected`, so
    many of each, and nothing else is left. dfflibmap must find the direct matches of `library`
    (cell -> Yosys type), and read_liberty must import `cells` cell types."""
    log = read_log(text, source)
    faults = []
    flops = sum(expected.values())

    # check the run and the library
    if not log.complete:
        faults.append("the log ends before 'End of script.'")
    faults += [f"line {number}: Yosys reported: {line}" for number, line in log.messages]
    if log.imported != [cells]:
        faults.append(f"read_liberty imported {log.imported} cell types, expected [{cells}]")
    if log.dfflibmap is None:
        faults.append("no DFFLIBMAP pass")
    elif sorted(log.matches) != sorted(library.items()):
        faults.append(f"dfflibmap matched {log.matches}, expected {sorted(library.items())}")
    for name in sorted(set(expected) | set(log.mapped)):
        mapped = log.mapped.get(name, {})
        if sum(mapped.values()) != expected.get(name, 0):
            faults.append(f"dfflibmap mapped {describe(mapped)} to {name}, expected {expected.get(name, 0)} flops")

    # count the flops before mapping
    before = log.before_mapping()
    if before is None:
        if log.dfflibmap is not None:
            faults.append("no stat section before DFFLIBMAP")
    else:
        flop_count = sum(count for name, count in before.cells.items() if FLOP_TYPE.match(name))
        if flop_count != flops or flop_count != sum(before.cells.values()):
            faults.append(f"line {before.line}: before mapping {describe(before.cells)}, "
                          f"expected {flops} flops alone")

    # check the cells after mapping
    if log.dfflibmap is None:
        after = log.stats[-1] if log.stats else None
    else:
        after = log.after_mapping()
    if after is None:
        faults.append("no stat section after DFFLIBMAP" if log.dfflibmap is not None else "no stat section")
    else:
        if after.module != top:
            faults.append(f"line {after.line}: stat of module {after.module}, expected {top}")
        for name, count in sorted(expected.items()):
            if name not in after.cells:
                faults.append(f"line {after.line}: no {name} line in the stat section")
            elif after.cells[name] != count:
                faults.append(f"line {after.line}: {after.cells[name]} {name} cells, expected {count}")
        left = {name: count for name, count in after.cells.items() if name not in expected}
        flops_left = {name: count for name, count in left.items() if FLOP_TYPE.match(name)}
        cells_left = {name: count for name, count in left.items() if name in LIBRARY_CELLS}
        if flops_left:
            faults.append(f"line {after.line}: flops left unmapped: {describe(flops_left)}")
        if cells_left:
            faults.append(f"line {after.line}: library cells not expected: {describe(cells_left)}")
        if len(left) > len(flops_left) + len(cells_left):
            other = {name: count for name, count in left.items() if name not in (*flops_left, *cells_left)}
            faults.append(f"line {after.line}: cells the library cannot map: {describe(other)}")

    if faults:
        raise YosysOutputError(f"{source}: " + "\n  ".join(faults))
    return log


def run_yosys(script: list[str], workdir: Path, program: str = "yosys") -> Run:
    """Run one Yosys script in `workdir`; TMPDIR points there so that ABC leaves nothing in /tmp."""
    if shutil.which(program) is None:
        raise YosysOutputError(f"{program} is not on PATH")
    for word in script:
        if "\n" in word or ";" in word:
            raise YosysOutputError(f"Yosys command {word!r} must be a single line without ';'")
    command = [program, "-p", "; ".join(script)]
    print(f"running: {shlex.join(command)}")
    workdir.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, cwd=workdir, env={**os.environ, "TMPDIR": str(workdir)},
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    path = workdir / "yosys.out"
    path.write_text(done.stdout)
    print(f"exit {done.returncode}, output in {path}")
    return Run(command, done.returncode, done.stdout, path)


def yosys_path(path: Path) -> str:
    if re.search(r"\s", str(path)):
        raise YosysOutputError(f"{path}: a path with white space cannot go into a Yosys command")
    return str(path)


def map_script(lib: Path, design: Path, top: str, mapping: tuple[str, ...] = (),
               checks: tuple[str, ...] = ()) -> list[str]:
    return [f"read_liberty -lib {yosys_path(lib)}", f"read_verilog -icells {yosys_path(design)}",
            f"synth -top {top}", f"dfflibmap -liberty {yosys_path(lib)}", *mapping, "opt_clean", *checks, "stat"]


def recorded(name: str, prefix: str = "yosys_stat") -> str:
    return (CASES / f"{prefix}_{name}.txt").read_text()


def drives(cell: str, pin: str, wire: str) -> str:
    """Select assertion that the output `pin` of a `cell` instance drives `wire`."""
    return f"select -assert-count 1 t:{cell} %co:+[{pin}] w:{wire} %i"


# committed libraries

@pytest.mark.parametrize("corner", CORNERS)
def test_library_holds_two_flops(corner):
    """dfflibmap ignores clear_preset_var1, so reset winning as in $_DFFSR_PNN_ is checked here."""
    library = read.load(LIBS[corner])
    assert list(read.cells(library)) == LIBRARY_CELLS
    assert [name for name in LIBRARY_CELLS if read.cell(library, name).get_groups("ff")] == list(FLOP_CELLS)
    groups = read.cell(library, CELL).get_groups("ff")
    assert len(groups) == 1 and [read.text(a) for a in groups[0].args] == ["IQ", "IQ_N"]
    ff = {key: read.text(groups[0][key]) for key in
          ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")}
    print(f"{corner}: ff {ff}")
    assert ff == {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": "!SET_B",
                  "clear_preset_var1": "L", "clear_preset_var2": "L"}


@pytest.mark.parametrize("corner", CORNERS)
def test_pulse_latch_is_a_plain_flop(corner):
    library = read.load(LIBS[corner])
    cell = read.cell(library, PLAT)
    groups = cell.get_groups("ff")
    assert len(groups) == 1 and [read.text(a) for a in groups[0].args] == ["IQ", "IQ_N"]
    ff = {key: read.text(groups[0][key]) for key in
          ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2")}
    print(f"{corner}: {PLAT} ff {ff}, pins {list(read.pins(cell))}")
    assert ff == {"clocked_on": "CLK", "next_state": "D", "clear": None, "preset": None,
                  "clear_preset_var1": None, "clear_preset_var2": None}
    assert list(read.pins(cell)) == ["CLK", "D", "Q"]
    assert read.text(read.pin(cell, "Q")["function"]) == "IQ"


@pytest.mark.parametrize("corner", CORNERS)
def test_every_flop_is_mapped(corner, tmp_path):
    """q_plain takes the pulse latch, the flops with a set or a reset odcw_dfsr_1."""
    checks = (drives(PLAT, "Q", "q_plain"), drives(CELL, "Q", "q_reset"), drives(CELL, "Q", "q_set"))
    run = run_yosys(map_script(LIBS[corner], DESIGN, TOP, checks=checks), tmp_path)
    assert run.returncode == 0, f"{run.path}: Yosys exited {run.returncode}"
    log = check_mapped(run.text, str(run.path), TOP, DESIGN_CELLS)
    print(f"{corner}: before dfflibmap {describe(log.before_mapping().cells)}")
    print(f"{corner}: dfflibmap matched {log.matches}, mapped {log.mapped}")
    print(f"{corner}: after mapping {describe(log.after_mapping().cells)}, no warning or error")


@pytest.mark.parametrize("corner", CORNERS)
def test_plain_flop_becomes_the_pulse_latch(corner, tmp_path):
    """Yosys stops on a select assertion if a flop went to the other cell."""
    checks = (drives(PLAT, "Q", "q_plain"), drives(CELL, "Q", "q_both"))
    run = run_yosys(map_script(LIBS[corner], PLAT_DESIGN, PLAT_TOP, checks=checks), tmp_path)
    assert run.returncode == 0, f"{run.path}: Yosys exited {run.returncode}"
    log = check_mapped(run.text, str(run.path), PLAT_TOP, PLAT_DESIGN_CELLS)
    print(f"{corner}: before dfflibmap {describe(log.before_mapping().cells)}")
    print(f"{corner}: dfflibmap matched {log.matches}, mapped {log.mapped}")
    assert log.before_mapping().cells == {"$_DFFSR_PNN_": 1, "$_DFF_P_": 1}
    assert log.mapped == {PLAT: {"$_DFF_P_": 1}, CELL: {"$_DFFSR_PNN_": 1}}
    print(f"{corner}: after mapping {describe(log.after_mapping().cells)}, q_plain on {PLAT}, q_both on {CELL}")


# forms the cell cannot serve alone, as Yosys 0.69 handles them

@dataclass(frozen=True)
class Unserved:
    before: dict[str, int]
    after: dict[str, int]
    selection: str
    messages: tuple[str, ...] = ()


def inverter_on(pin: str) -> str:
    return f"t:{CELL} %ci2:+[{pin},Y] t:$_NOT_ %i"


COMBINATIONAL = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'
UNSERVED_FORMS = {
    "dffsr_active_high_reset": Unserved({"$_DFF_PP0_": 1}, {"$_NOT_": 1, CELL: 1}, inverter_on("RESET_B")),
    "dffsr_active_high_set": Unserved({"$_DFF_PP1_": 1}, {"$_NOT_": 1, CELL: 1}, inverter_on("SET_B")),
    "dffsr_falling_clock": Unserved({"$_DFF_NN0_": 1}, {"$_NOT_": 1, CELL: 1}, inverter_on("CLK")),
    # proc builds SET = rst_n & !set_n, and SET_B becomes set_n | !rst_n
    "dffsr_both_behavioural": Unserved(
        {"$_ANDNOT_": 1, "$_DFFSR_PPN_": 1}, {"$_ANDNOT_": 1, "$_NOT_": 1, CELL: 1}, inverter_on("SET_B"),
        ("Warning: Complex async reset for dff `\\q'.", COMBINATIONAL)),
    # the inverter is absorbed into Q_N, which is low with SET_B and RESET_B both low
    "dffsr_both_inverted_output": Unserved(
        {"$_DFFSR_PNN_": 1, "$_NOT_": 1}, {CELL: 1}, f"t:{CELL} %co:+[Q_N] w:q_n %i", (COMBINATIONAL,)),
}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("top", sorted(UNSERVED_FORMS))
def test_unserved_form_as_measured(corner, top, tmp_path):
    """Yosys stops on the select assertion if the expected object is not there."""
    expected = UNSERVED_FORMS[top]
    script = map_script(LIBS[corner], UNSERVED, top, checks=(f"select -assert-count 1 {expected.selection}",))
    run = run_yosys(script, tmp_path)
    assert run.returncode == 0, f"{run.path}: Yosys exited {run.returncode}"
    log = read_log(run.text, str(run.path))
    assert log.complete and log.imported == [len(LIBRARY_CELLS)]
    print(f"{corner} {top}: before dfflibmap {describe(log.before_mapping().cells)}, "
          f"after {describe(log.after_mapping().cells)}")
    assert log.before_mapping().cells == expected.before
    assert log.after_mapping().cells == expected.after
    assert tuple(line for _, line in log.messages) == expected.messages


@pytest.mark.parametrize("corner", CORNERS)
def test_abc_finds_no_gate_for_the_inverter(corner, tmp_path):
    abc = f"abc -liberty {yosys_path(LIBS[corner])}"
    script = map_script(LIBS[corner], UNSERVED, "dffsr_falling_clock", mapping=(abc,))
    run = run_yosys(script, tmp_path)
    log = read_log(run.text, str(run.path))
    assert run.returncode == 1 and not log.complete
    skipped = len(LIBRARY_CELLS)
    assert re.search(rf'^ABC: Library "odcw__{corner}" from "\S+" has 0 cells \({skipped} skipped: {skipped} seq;',
                     run.text, re.MULTILINE)
    assert "ERROR: ABC script did not complete successfully" in [line for _, line in log.messages]


def test_read_slang_rejects_set_and_reset_in_one_block(tmp_path):
    run = run_yosys([f"read_slang --top dffsr_both_behavioural {yosys_path(UNSERVED)}"], tmp_path)
    assert run.returncode == 1
    assert re.search(r"^\S+dffsr_unserved\.v:\d+:\d+: error: multiple asynchronous loads unsupported$",
                     run.text, re.MULTILINE)


def test_dfflibmap_ignores_clear_preset_var1(tmp_path):
    """A library in which set wins still takes the reset-first $_DFFSR_PNN_, without a word."""
    text = LIBS["tt_025C_1v80"].read_text()
    assert text.count('clear_preset_var1 : "L"') == 1
    lib = tmp_path / "set_wins.lib"
    lib.write_text(text.replace('clear_preset_var1 : "L"', 'clear_preset_var1 : "H"'))
    run = run_yosys(map_script(lib, DESIGN, TOP), tmp_path / "run")
    assert run.returncode == 0
    check_mapped(run.text, str(run.path), TOP, DESIGN_CELLS)


# failed runs

def test_library_error_fails(tmp_path):
    lib = tmp_path / "nokit_direction.lib"
    lib.write_text(LIBS["tt_025C_1v80"].read_text().replace('direction : "input"', 'direction : "nokit"', 1))
    run = run_yosys(map_script(lib, DESIGN, TOP), tmp_path / "run")
    assert run.returncode == 1
    with pytest.raises(YosysOutputError, match="Missing or invalid direction for pin CLK on cell odcw_dfsr_1"):
        check_mapped(run.text, str(run.path), TOP, DESIGN_CELLS)


def test_missing_library_fails(tmp_path):
    run = run_yosys(map_script(tmp_path / "nokit.lib", DESIGN, TOP), tmp_path / "run")
    assert run.returncode == 1
    with pytest.raises(YosysOutputError, match=r"Yosys reported: ERROR: .*nokit\.lib"):
        check_mapped(run.text, str(run.path), TOP, DESIGN_CELLS)


def test_missing_yosys_fails(tmp_path):
    with pytest.raises(YosysOutputError, match="nokit-yosys is not on PATH"):
        run_yosys(["help"], tmp_path, program="nokit-yosys")


# recorded output

def test_recorded_mapping_counts():
    log = check_mapped(recorded("mapped"), "yosys_stat_mapped.txt", TOP, {CELL: FLOPS}, DFSR_ALONE, cells=1)
    assert log.before_mapping().cells == {"$_DFFSR_PNN_": 1, "$_DFF_PN0_": 1, "$_DFF_PN1_": 1, "$_DFF_P_": 1}
    assert log.mapped == {CELL: {"$_DFFSR_PNN_": 4}}
    assert log.after_mapping().cells == {CELL: 4}


@pytest.mark.parametrize("flops", [FLOPS + 1, FLOPS - 1])
def test_one_flop_more_or_less_fails(flops):
    with pytest.raises(YosysOutputError, match=rf"4 {CELL} cells, expected {flops}"):
        check_mapped(recorded("mapped"), "yosys_stat_mapped.txt", TOP, {CELL: flops}, DFSR_ALONE, cells=1)


def test_unmapped_flops_fail():
    message = (r"no DFFLIBMAP pass[\s\S]*no odcw_dfsr_1 line in the stat section[\s\S]*"
               r"flops left unmapped: 1 \$_DFFSR_PNN_, 1 \$_DFF_PN0_, 1 \$_DFF_PN1_, 1 \$_DFF_P_")
    with pytest.raises(YosysOutputError, match=message):
        check_mapped(recorded("unmapped"), "yosys_stat_unmapped.txt", TOP, {CELL: FLOPS}, DFSR_ALONE, cells=1)


def test_log_without_final_stat_fails():
    with pytest.raises(YosysOutputError, match="no stat section after DFFLIBMAP"):
        check_mapped(recorded("no_stat"), "yosys_stat_no_stat.txt", TOP, {CELL: FLOPS}, DFSR_ALONE, cells=1)


def test_gates_and_warnings_left_fail():
    message = (r"Yosys reported: Warning: Complex async reset[\s\S]*"
               r"cells the library cannot map: 1 \$_ANDNOT_, 1 \$_NOT_")
    with pytest.raises(YosysOutputError, match=message):
        check_mapped(recorded("both_behavioural"), "yosys_stat_both_behavioural.txt", "dffsr_both_behavioural",
                     {CELL: 1}, DFSR_ALONE, cells=1)


def test_garbled_stat_fails():
    with pytest.raises(YosysOutputError, match=r"yosys_stat_garbled\.txt:\d+: unparsed line"):
        check_mapped(recorded("garbled"), "yosys_stat_garbled.txt", TOP, {CELL: FLOPS}, DFSR_ALONE, cells=1)


def test_cell_types_must_add_up():
    text = recorded("mapped")
    last = text.rindex("        4 cells\n")
    with pytest.raises(YosysOutputError, match="stat counts 5 cells in dffsr_design, but its cell types add up to 4"):
        check_mapped(text[:last] + "        5 cells\n" + text[last + 16:], "edited", TOP, {CELL: FLOPS}, DFSR_ALONE,
                     cells=1)


def test_truncated_or_empty_log_fails():
    text = recorded("mapped")
    cut = text[:text.rindex(f"        4   {CELL}")]
    with pytest.raises(YosysOutputError, match="stat counts 4 cells in dffsr_design, but its cell types add up to 0"):
        check_mapped(cut, "cut", TOP, {CELL: FLOPS}, DFSR_ALONE, cells=1)
    with pytest.raises(YosysOutputError, match="log ends before 'End of script.'"):
        check_mapped(text[:text.index("End of script.")], "cut", TOP, {CELL: FLOPS}, DFSR_ALONE, cells=1)
    with pytest.raises(YosysOutputError, match="no DFFLIBMAP pass"):
        check_mapped("", "empty", TOP, {CELL: FLOPS}, DFSR_ALONE, cells=1)


# recorded output of plat_design

def test_recorded_plat_mapping():
    log = check_mapped(recorded("mapped", "yosys_plat"), "yosys_plat_mapped.txt", PLAT_TOP, PLAT_DESIGN_CELLS)
    print(f"matched {log.matches}, mapped {log.mapped}")
    assert log.before_mapping().cells == {"$_DFFSR_PNN_": 1, "$_DFF_P_": 1}
    assert log.mapped == {PLAT: {"$_DFF_P_": 1}, CELL: {"$_DFFSR_PNN_": 1}}
    assert log.after_mapping().cells == PLAT_DESIGN_CELLS


def test_plain_flop_on_the_set_reset_flop_fails():
    """Recorded at a library without the pulse latch, where dfflegalize ties SET_B and RESET_B of
    odcw_dfsr_1 high for q_plain."""
    message = (r"dfflibmap matched \[\('odcw_dfsr_1', '\$_DFFSR_PNN_'\)\], expected[\s\S]*"
               r"dfflibmap mapped 2 \$_DFFSR_PNN_ to odcw_dfsr_1, expected 1 flops[\s\S]*"
               r"dfflibmap mapped none to odcw_plat_1, expected 1 flops[\s\S]*"
               r"2 odcw_dfsr_1 cells, expected 1[\s\S]*no odcw_plat_1 line in the stat section")
    with pytest.raises(YosysOutputError, match=message):
        check_mapped(recorded("on_dfsr", "yosys_plat"), "yosys_plat_on_dfsr.txt", PLAT_TOP, PLAT_DESIGN_CELLS, cells=2)


@pytest.mark.parametrize("latches", [2, 0])
def test_one_pulse_latch_more_or_less_fails(latches):
    with pytest.raises(YosysOutputError, match=rf"1 {PLAT} cells, expected {latches}"):
        check_mapped(recorded("mapped", "yosys_plat"), "yosys_plat_mapped.txt", PLAT_TOP, {CELL: 1, PLAT: latches})
