"""Write probe of odcw_strbcap_1 at the project corners."""
from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from odcw import config, kit  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
NETLIST = ROOT / "cells" / "odcw_strbcap_1.spice"
WORK = ROOT / "build" / "strbcap_probe"
CORNERS = ("tt_025C_1v80", "hot_low_supply", "cold_high_supply")
SLEWS = ("10p", "1.5n")
MODEL_BLOCK = re.compile(r"^\* sky130A .*?models_fet\.spice\"\n", re.MULTILINE | re.DOTALL)
RESULT = "strbcap_write_probe: "
RESULT_LINES = 3 * len(SLEWS) + 3    # a low width and two high widths per slew, hold, two delays
RESOLUTION = 2e-12     # s, a width this close to the floor is the floor


def corner_deck(corner: config.Corner, netlist: Path) -> str:
    text = DECK.read_text()
    text = MODEL_BLOCK.sub(lambda _: kit.model_header(corner.process), text, count=1)
    text = text.replace('.include "../../cells/odcw_strbcap_1.spice"', f'.include "{netlist.resolve()}"')
    text = re.sub(r"^\.param vdd=\S+", f".param vdd={corner.vdd}", text, flags=re.MULTILINE)
    return re.sub(r"^\.temp \S+", f".temp {corner.temp}", text, flags=re.MULTILINE)


def results(log: str) -> dict[str, list[float]]:
    found = {}
    for line in log.splitlines():
        if line.startswith(RESULT) and " = " in line:
            key, values = line[len(RESULT):].split(" = ")
            found[key] = [float(value) for value in values.split()]
    return found


def width(values: list[float]) -> str:
    found, floor, bound = values
    if found > bound - RESOLUTION:
        return f"> {bound * 1e9:.3f}"
    if found < floor + RESOLUTION:
        return f"{floor * 1e9:.3f} (floor)"
    return f"{found * 1e9:.3f}"


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args()
    corners = config.load_corners(ROOT / "corners.yaml")

    # start one ngspice per corner
    runs = {}
    for name in CORNERS:
        folder = args.work / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "probe.sp").write_text(corner_deck(corners[name], args.netlist))
        (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
        with open(folder / "ngspice.out", "w") as log:
            runs[name] = subprocess.Popen(["ngspice", "-b", "probe.sp"], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT)
        print(f"started {name} in {folder}", flush=True)

    # collect the result lines
    table = {}
    for name, process in runs.items():
        status = process.wait()
        table[name] = results((args.work / name / "ngspice.out").read_text())
        print(f"finished {name} (exit {status})", flush=True)
    failed = [name for name in CORNERS if runs[name].returncode != 0 or len(table[name]) != RESULT_LINES]
    for name in failed:
        print(f"ngspice failed at {name}, see {args.work / name / 'ngspice.out'}")
    if failed:
        return 1

    # print widths in ns
    print()
    print("| corner | STROBE slew (ns) | program low (ns) | read width (ns) | program width (ns) | program/read |")
    print("|---|---|---|---|---|---|")
    for name in CORNERS:
        for slew in SLEWS:
            low = table[name][f"low program {slew}"]
            read = table[name][f"width read {slew}"]
            program = table[name][f"width program {slew}"]
            print(f"| {name} | {float(slew[:-1]) * (1e-3 if slew[-1] == 'p' else 1):g} | {width(low)} "
                  f"| {width(read)} | {width(program)} | {program[0] / read[0]:.1f} |")

    # print hold and program-mode delays in ns
    print()
    print("| corner | hold | largest x bump (V) | STROBE->Q rise, fall (ns) | D->Q rise, fall (ns) | D->Q settled |")
    print("|---|---|---|---|---|---|")
    for name in CORNERS:
        held, bump = table[name]["hold"]
        strobe_rise, strobe_fall = table[name]["delay strobe_q"]
        d_rise, d_fall, settled = table[name]["delay d_q"]
        print(f"| {name} | {'pass' if held == 1 else 'FAIL'} | {bump:.3f} "
              f"| {strobe_rise * 1e9:.3f}, {strobe_fall * 1e9:.3f} | {d_rise * 1e9:.3f}, {d_fall * 1e9:.3f} "
              f"| {'yes' if settled == 1 else 'no'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
