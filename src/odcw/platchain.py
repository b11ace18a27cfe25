"""Back-to-back pulse latches in OpenSTA."""
from __future__ import annotations

import argparse
import datetime
import math
import re
import shlex
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from . import sta as sta_tools
from .config import Corner, corner as load_corner
from .errors import OdcwError
from .liberty import read

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "plat_chain.tcl"
CASES = ROOT / "tests" / "cases"
VERILOG = CASES / "plat_chain.v"
SDC = CASES / "plat_chain.sdc"
CORNERS = ROOT / "corners.yaml"
CELL = "odcw_plat_1"
CHECKS = ("hold", "setup")
EDGES = ("rise", "fall")
FIELDS = ("slack", "requirement", "clk_to_q", "arrival")
# OpenSTA's slacks must agree with the arithmetic below within this (ns)
TOLERANCE = 0.001

PREFIX = "plat_chain: "
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][+-]?\d+)?"
STA_LINES = {
    "library": re.compile(r"^library (\S.*)$"),
    "verilog": re.compile(r"^verilog (\S.*)$"),
    "sdc": re.compile(r"^sdc (\S.*)$"),
    "clock": re.compile(rf"^clock (\S+) ({NUMBER}) ({NUMBER}) ({NUMBER}) (ideal|propagated)$"),
    **{f"{check}_{edge}_{field}": re.compile(rf"^{check}_{edge}_{field} ({NUMBER})$")
       for check in CHECKS for edge in EDGES for field in FIELDS},
    **{f"{check}_{edge}_none": re.compile(rf"^{check}_{edge}_none$") for check in CHECKS for edge in EDGES},
    "end": re.compile(r"^end$"),
}
# constraint table of plat2/D that each check and edge needs
TABLES = {("hold", "rise"): ("hold_rising", "rise_constraint"), ("hold", "fall"): ("hold_rising", "fall_constraint"),
          ("setup", "rise"): ("setup_rising", "rise_constraint"), ("setup", "fall"): ("setup_rising", "fall_constraint")}


class PlatChainError(OdcwError):
    """A failed run, or OpenSTA output that cannot be read; the message names the file."""


@dataclass(frozen=True)
class Clock:
    name: str
    period: float          # ns, as are all times below
    slew_rise: float
    slew_fall: float
    ideal: bool


@dataclass(frozen=True)
class Check:
    """The plat1 -> plat2 path of one check and one edge of plat2/D, as OpenSTA reports it."""
    edge: str
    slack: float
    requirement: float     # library hold or setup time of plat2
    clk_to_q: float        # arrival at plat1/Q
    arrival: float         # arrival at plat2/D

    @property
    def wire(self) -> float:
        return self.arrival - self.clk_to_q


@dataclass(frozen=True)
class Chain:
    library: str
    verilog: str
    sdc: str
    clock: Clock
    holds: dict[str, Check]       # by edge of plat2/D; an edge whose table the library lacks is absent
    setups: dict[str, Check]

    @property
    def untimed(self) -> list[tuple[str, str]]:
        """(check, edge) of each path OpenSTA found no constraint for."""
        return [(check, edge) for check, found in (("hold", self.holds), ("setup", self.setups))
                for edge in EDGES if edge not in found]

    @property
    def hold(self) -> Check | None:
        """The hold check of least slack, or None where the library holds no hold table of D."""
        return worst(self.holds) if self.holds else None

    @property
    def setup(self) -> Check:
        return worst(self.setups)

    @property
    def ratio(self) -> float | None:
        return None if self.hold is None else hold_ratio(self.hold.requirement, self.hold.clk_to_q)


def worst(checks: dict[str, Check]) -> Check:
    """The check of least slack; rise where both edges have the same."""
    timed = [checks[edge] for edge in EDGES if edge in checks]
    if not timed:
        raise PlatChainError("no edge of plat2/D was timed")
    return min(timed, key=lambda check: check.slack)


# slack arithmetic

def hold_slack(clk_to_q: float, wire: float, requirement: float) -> float:
    """Both latches are clocked by the same ideal edge at 0 ns."""
    return clk_to_q + wire - requirement


def setup_slack(period: float, arrival: float, requirement: float) -> float:
    return period - requirement - arrival


def hold_ratio(requirement: float, clk_to_q: float) -> float:
    if clk_to_q <= 0:
        raise PlatChainError(f"CLK->Q arrival {clk_to_q:g} ns is not above 0, so no hold ratio can be formed")
    return requirement / clk_to_q


def check_slacks(chain: Chain, source: str) -> None:
    """Raise PlatChainError unless each slack OpenSTA reports adds up from its own figures."""
    for edge in EDGES:
        hold, setup = chain.holds.get(edge), chain.setups.get(edge)
        expected = {}
        if hold is not None:
            expected["hold"] = (hold.slack, hold_slack(hold.clk_to_q, hold.wire, hold.requirement))
        if setup is not None:
            expected["setup"] = (setup.slack, setup_slack(chain.clock.period, setup.arrival, setup.requirement))
        for check, (reported, value) in expected.items():
            if abs(reported - value) > TOLERANCE:
                raise PlatChainError(f"{source}: OpenSTA's {check} slack {reported:.6f} ns of D {edge} differs "
                                     f"from {value:.6f} ns, the sum of its own figures, by more than "
                                     f"{TOLERANCE * 1000:g} ps")



def check_wires(chain: Chain, source: str) -> None:
    """Raise PlatChainError where D's arrival differs from plat1's CLK->Q by more than 1 ps.

    tests/cases/plat_chain.sdc sets no wire load, so D arrives as plat1's Q changes, and a CLK->Q
    read off the wrong pin would show as a wire delay.
    """
    for check, found in (("hold", chain.holds), ("setup", chain.setups)):
        for edge, path in found.items():
            if abs(path.wire) > TOLERANCE:
                raise PlatChainError(f"{source}: the {check} path of D {edge} arrives {path.arrival:.6f} ns, "
                                     f"{path.wire * 1000:.1f} ps from plat1's CLK->Q {path.clk_to_q:.6f} ns, "
                                     "where the design has no wire delay")


# OpenSTA output

def parse_sta(text: str, source: str) -> Chain:
    """Read the output of sta/plat_chain.tcl. Every line must come exactly once; an Error or
    Warning line or a garbled line is an error."""
    found: dict[str, tuple[str, ...]] = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source}:{number}"
        if line.startswith(("Error", "Warning")):
            raise PlatChainError(f"{where}: OpenSTA reported: {line}")
        if not line.startswith(PREFIX):
            continue
        if ended:
            raise PlatChainError(f"{where}: line after 'end': {line!r}")
        body = line[len(PREFIX):]
        kind, match = next(((kind, rx.match(body)) for kind, rx in STA_LINES.items() if rx.match(body)), (None, None))
        if match is None:
            raise PlatChainError(f"{where}: garbled plat_chain line: {line!r}")
        if kind in found:
            raise PlatChainError(f"{where}: second '{PREFIX}{kind}' line")
        found[kind] = match.groups()
        ended = kind == "end"

    # check that every line came: each check and edge has its figures or says it found no path
    untimed = {(check, edge) for check in CHECKS for edge in EDGES if f"{check}_{edge}_none" in found}
    for check, edge in untimed:
        extra = [field for field in FIELDS if f"{check}_{edge}_{field}" in found]
        if extra:
            raise PlatChainError(f"{source}: '{PREFIX}{check}_{edge}_none' and '{PREFIX}{check}_{edge}_{extra[0]}'")
    missing = [kind for kind in STA_LINES if kind not in found and not kind.endswith("_none")
               and not any(kind.startswith(f"{check}_{edge}_") for check, edge in untimed)]
    if missing:
        raise PlatChainError(f"{source}: no '{PREFIX}{missing[0]}' line"
                             + (" (OpenSTA stopped early?)" if "end" in missing else ""))

    # read the clock and the two checks
    name, period, slew_rise, slew_fall, kind = found["clock"]
    clock = Clock(name, *(_finite(value, source) for value in (period, slew_rise, slew_fall)), ideal=kind == "ideal")
    if not clock.ideal:
        raise PlatChainError(f"{source}: clock {clock.name} must be ideal")
    checks = {check: {edge: Check(edge, *(_finite(found[f"{check}_{edge}_{field}"][0], source) for field in FIELDS))
                      for edge in EDGES if (check, edge) not in untimed}
              for check in CHECKS}
    if not checks["setup"]:
        raise PlatChainError(f"{source}: OpenSTA timed no edge of plat2/D for setup")
    chain = Chain(found["library"][0], found["verilog"][0], found["sdc"][0], clock, checks["hold"], checks["setup"])
    check_slacks(chain, source)
    check_wires(chain, source)
    return chain


def _finite(text: str, where: str) -> float:
    value = float(text)
    if not math.isfinite(value):
        raise PlatChainError(f"{where}: {text} is not a finite number")
    return value


def run_sta(lib: Path, folder: Path, sta: str = "sta", verilog: Path = VERILOG, sdc: Path = SDC) -> Chain:
    """One OpenSTA run of sta/plat_chain.tcl in `folder`, parsed."""
    if shutil.which(sta) is None:
        raise PlatChainError(f"OpenSTA `{sta}` is not on PATH")
    for path in (lib, verilog, sdc, SCRIPT):
        if not Path(path).is_file():
            raise PlatChainError(f"{path}: file not found")
    settings = {"plat_chain_lib": Path(lib).resolve(), "plat_chain_verilog": Path(verilog).resolve(),
                "plat_chain_sdc": Path(sdc).resolve()}
    text = sta_tools.run(SCRIPT.name, settings, folder, sta, PlatChainError)
    chain = parse_sta(text, str(folder / "sta.out"))
    check_untimed(chain, lib)
    return chain


def missing_tables(lib: Path) -> set[tuple[str, str]]:
    """(check, edge) of each constraint table of odcw_plat_1's D against CLK that the library lacks."""
    try:
        library = read.load(lib, only_cells=[CELL])
        pin = read.pin(read.cell(library, CELL), "D")
    except (read.LibertyReadError, KeyError, OSError) as exc:
        raise PlatChainError(f"{lib}: {exc}") from exc
    found = set()
    for group in read.timing_groups(pin, library, related_pin="CLK"):
        for (check, edge), (kind, table) in TABLES.items():
            if group.timing_type == kind and table in group.tables:
                found.add((check, edge))
    return set(TABLES) - found


def check_untimed(chain: Chain, lib: Path) -> None:
    """Raise PlatChainError where OpenSTA found no path of an edge whose table the library holds."""
    lacking = missing_tables(lib)
    wrong = [f"{check} of D {edge}" for check, edge in chain.untimed if (check, edge) not in lacking]
    if wrong:
        raise PlatChainError(f"{lib}: OpenSTA found no {', '.join(wrong)} path, but the library holds its table")


def library_corner(lib: Path) -> Corner:
    """The corner that a library's file name odcw__<corner>.lib names."""
    match = re.fullmatch(r"odcw__(\w+)\.lib", Path(lib).name)
    if match is None:
        raise PlatChainError(f"{lib}: the file name must be odcw__<corner>.lib")
    try:
        return load_corner(CORNERS, match.group(1))
    except OdcwError as exc:
        raise PlatChainError(f"{lib}: {exc}") from exc


# report

@dataclass(frozen=True)
class Result:
    corner: Corner
    lib: str
    chain: Chain


@dataclass(frozen=True)
class Failure:
    corner: Corner
    lib: str
    message: str


def _ns(value: float) -> str:
    return f"{value:.3f}"


def render(results: list[Result], failures: list[Failure], command: str, date: str, version: str) -> str:
    """The markdown report; `results` must hold at least one corner."""
    clock = results[0].chain.clock
    rows = []
    for result in results:
        chain = result.chain
        if chain.hold is None:
            rows.append(f"| {result.corner.name} | {result.lib} | none | not timed | {_ns(chain.setup.slack)} | "
                        "no table | - | - |")
            continue
        rows.append(f"| {result.corner.name} | {result.lib} | {chain.hold.edge} | {_ns(chain.hold.slack)} | "
                    f"{_ns(chain.setup.slack)} | {_ns(chain.hold.requirement)} | {_ns(chain.hold.clk_to_q)} | "
                    f"{_ns(chain.ratio)} |")
    wires = [_ns((result.chain.hold or result.chain.setup).wire) for result in results]
    if all(float(value) == 0 for value in wires):
        wire = "The wire delay is 0 at every corner here."
    else:
        wire = "The wire delay is " + ", ".join(f"{value} ns at {result.corner.name}"
                                                for value, result in zip(wires, results)) + "."
    partial = [result for result in results if result.chain.untimed]
    gaps = []
    if partial:
        gaps = ["", "Some libraries lack constraint tables of plat2/D, and OpenSTA times no path of those edges:", ""]
        gaps += [f"- {result.corner.name}: no {', '.join(f'{check} of D {edge}' for check, edge in result.chain.untimed)}"
                 for result in partial]
        gaps += ["", "Each such table is left out of that library after it missed its bound, and stands in",
                 "signoff/pending by name with its measured error."]
    failing = [result for result in results if result.chain.hold is not None and result.chain.hold.slack < 0]
    if failing:
        names = ", ".join(f"{result.corner.name} ({_ns(result.chain.hold.slack)} ns)" for result in failing)
        finding = [f"The hold check fails at {names}. There plat2 needs D held for longer than plat1 takes to",
                   "change Q, so two of these latches cannot be placed back to back without delay between them."]
    else:
        finding = ["The hold check is met at every corner in the table that holds a hold table, so two of",
                   "these latches can be placed back to back there with no delay between them."]
    if failures:
        finding += ["", "## Corners not timed", "",
                    "OpenSTA could not time these libraries, so the command exits 2 and their rows are missing:", ""]
        finding += [f"- {failure.corner.name} ({failure.lib}): {failure.message}" for failure in failures]
    text = [
        "# Back-to-back pulse latches",
        "",
        "A pulse latch (odcw_plat_1) stays open while its internal pulse lasts after CLK rises, so D must",
        "be held until the pulse has ended. When one latch drives the next with no logic between,",
        "the new Q of the first reaches the second after one CLK->Q delay, while the second may still be",
        "open. The hold check between them is therefore the one a pulse latch finds hardest, and the ratio",
        "of the hold requirement to the CLK->Q delay shows how close a chain comes to failing it.",
        "",
        f"Made by `{command}` on {date} with OpenSTA {version}.",
        "",
        "## Design and constraints",
        "",
        "The design is tests/cases/plat_chain.v. plat1 takes port d, plat2 takes plat1/Q and drives port q,",
        "and both are clocked by port clk. tests/cases/plat_chain.sdc sets the clock below. Its input and",
        "output settings do not reach the path from plat1 to plat2.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| clock | {clock.name}, ideal, period {clock.period:g} ns, rising at 0 ns |",
        f"| clock transition | {clock.slew_rise:g} ns rise, {clock.slew_fall:g} ns fall |",
        "",
        "## Running the study",
        "",
        "You time each corner's library with one command, one `--lib` a library:",
        "",
        "```",
        "python3 -m odcw.platchain --lib lib/odcw__tt_025C_1v80.lib --lib lib/odcw__hot_low_supply.lib \\",
        "    --lib lib/odcw__cold_high_supply.lib --report reports/plat-chain.md",
        "```",
        "",
        "sta/plat_chain.tcl reads one library under `sta -no_init -exit` and prints the min path (hold)",
        "and the max path (setup) from plat1/CLK to plat2/D, once for D rising and once for D falling. Each",
        "slack must equal the sum of the figures printed with it within 1 ps. The table below gives the",
        "edge of least slack. OpenSTA's output is kept in build/run/plat_chain/<corner>/sta.out. The",
        "command exits 0 when every library was timed and 2 when a run or its output cannot be used. An",
        "edge of D whose table the library lacks is not timed, and the report names it. OpenSTA finding no",
        "path for an edge whose table the library holds is an error. A negative slack is a result, not an",
        "error.",
        "",
        "## Results",
        "",
        "Both latches are clocked by the same edge at 0 ns, so the hold slack is plat1's CLK->Q arrival",
        "plus the wire delay less plat2's hold requirement.",
        wire,
        "The hold edge is the edge of plat2/D with the least hold slack, and the hold requirement, the",
        "CLK->Q arrival and their ratio in the last column are those of that edge. The setup slack is the",
        "least of both edges. Every time is in ns.",
        "",
        "| corner | library | hold edge | hold slack | setup slack | hold requirement | CLK->Q | hold / CLK->Q |",
        "|---|---|---|---|---|---|---|---|",
        *rows,
        *gaps,
        "",
        *finding,
    ]
    return "\n".join(text) + "\n"


# command line

def study(libs: list[Path], work: Path, sta: str = "sta") -> tuple[list[Result], list[Failure]]:
    """Time each library; a library that OpenSTA cannot time becomes a Failure."""
    corners = [library_corner(lib) for lib in libs]
    for index, (lib, corner) in enumerate(zip(libs, corners)):
        if corner in corners[:index]:
            raise PlatChainError(f"{lib}: a second library of corner {corner.name}")

    # run OpenSTA on each library
    results, failures = [], []
    for lib, corner in zip(libs, corners):
        print(f"odcw platchain: {corner.name}: OpenSTA on {lib}", flush=True)
        try:
            chain = run_sta(lib, work / corner.name, sta)
        except PlatChainError as exc:
            print(f"odcw platchain: {corner.name}: error: {exc}", file=sys.stderr, flush=True)
            failures.append(Failure(corner, str(lib), str(exc)))
            continue
        hold = ("no hold table" if chain.hold is None else
                f"hold slack {chain.hold.slack:.3f} ns ({chain.hold.edge}), hold {chain.hold.requirement:.3f} ns, "
                f"CLK->Q {chain.hold.clk_to_q:.3f} ns, ratio {chain.ratio:.3f}")
        print(f"odcw platchain: {corner.name}: {hold}, setup slack {chain.setup.slack:.3f} ns", flush=True)
        results.append(Result(corner, str(lib), chain))
    return results, failures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m odcw.platchain",
                                     description="hold and setup of two odcw_plat_1 back to back in OpenSTA")
    parser.add_argument("--lib", required=True, action="append",
                        help="odcw library lib/odcw__<corner>.lib; give one --lib a corner")
    parser.add_argument("--report", required=True, help="markdown report to write")
    parser.add_argument("--work", help="run folder (default: build/run/plat_chain)")
    parser.add_argument("--sta", default="sta", help="OpenSTA binary (default: sta)")
    args = parser.parse_args(argv)
    words = sys.argv[1:] if argv is None else argv
    command = "python3 -m odcw.platchain " + " ".join(shlex.quote(word) for word in words)
    work = Path(args.work) if args.work else ROOT / "build" / "run" / "plat_chain"

    try:
        results, failures = study([Path(lib) for lib in args.lib], work.resolve(), args.sta)
        if not results:
            raise PlatChainError("no library could be timed, so no report is written")
        version = sta_tools.version(args.sta, PlatChainError)
        date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        text = render(results, failures, command, date, version)
    except (OdcwError, OSError) as exc:
        print(f"odcw platchain: error: {exc}", file=sys.stderr)
        return 2

    # write the report, which names any corner not timed
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"odcw platchain: {len(results)} of {len(args.lib)} corners timed, {path}")
    return 2 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
