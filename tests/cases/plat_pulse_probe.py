"""Pulse probe of odcw_plat_1 at the project corners."""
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
NETLIST = ROOT / "cells" / "odcw_plat_1.spice"
WORK = ROOT / "build" / "plat_probe"
CORNERS = ("tt_025C_1v80", "hot_low_supply", "cold_high_supply")
SLEWS = ("10p", "100p", "500p", "1.5n")
MODEL_BLOCK = re.compile(r"^\* sky130A .*?models_fet\.spice\"\n", re.MULTILINE | re.DOTALL)
RESULT = "plat_pulse_probe: "


def corner_deck(corner: config.Corner, netlist: Path) -> str:
    text = DECK.read_text()
    text = MODEL_BLOCK.sub(lambda _: kit.model_header(corner.process), text, count=1)
    text = text.replace('.include "../../cells/odcw_plat_1.spice"', f'.include "{netlist.resolve()}"')
    text = re.sub(r"^\.param vdd=\S+", f".param vdd={corner.vdd}", text, flags=re.MULTILINE)
    return re.sub(r"^\.temp \S+", f".temp {corner.temp}", text, flags=re.MULTILINE)


def results(log: str) -> dict[str, dict[str, float]]:
    """Each slew's pulse and write time (s) of the slower direction, the least pulse to write
    ratio and whether both cells ended at the written level. A line that does not parse is an error."""
    found = {}
    for line in log.splitlines():
        if not line.startswith(RESULT):
            continue
        slew, values = line[len(RESULT):].split(" = ")
        pulse_up, write_up, pulse_dn, write_dn, held = (float(value) for value in values.split())
        found[slew] = {"pulse": min(pulse_up, pulse_dn), "write": max(write_up, write_dn),
                       "ratio": min(pulse_up / write_up, pulse_dn / write_dn), "held": held == 1}
    return found


def run(corners: dict, netlist: Path, work: Path) -> dict[str, dict]:
    """Run the probe at every corner side by side; each corner's results by slew. A corner whose
    ngspice fails or that lacks a slew's line raises RuntimeError."""
    runs = {}
    for name in CORNERS:
        folder = work / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "probe.sp").write_text(corner_deck(corners[name], netlist))
        (folder / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
        with open(folder / "ngspice.out", "w") as log:
            runs[name] = subprocess.Popen(["ngspice", "-b", "probe.sp"], cwd=folder, stdout=log,
                                          stderr=subprocess.STDOUT)
    table = {}
    for name, process in runs.items():
        status = process.wait()
        table[name] = results((work / name / "ngspice.out").read_text())
        if status != 0 or sorted(table[name]) != sorted(SLEWS):
            raise RuntimeError(f"plat_pulse_probe: ngspice failed at {name}, see {work / name / 'ngspice.out'}")
    return table


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args()
    table = run(config.load_corners(ROOT / "corners.yaml"), args.netlist, args.work)

    # print the pulse, the write and their ratio in ps
    print("| corner | CLK slew (ns) | internal pulse (ps) | write of x (ps) | pulse / write | stored |")
    print("|---|---|---|---|---|---|")
    for name in CORNERS:
        for slew in SLEWS:
            row = table[name][slew]
            ns = float(slew[:-1]) * (1e-3 if slew[-1] == "p" else 1)
            print(f"| {name} | {ns:g} | {row['pulse'] * 1e12:.1f} | {row['write'] * 1e12:.1f} "
                  f"| {row['ratio']:.2f} | {'yes' if row['held'] else 'no'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
