"""Recorded CLK high pulses of odcw_plat_1."""
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from odcw import config, kit  # noqa: E402

CELL = "odcw_plat_1"
CORNER = "hot_low_supply"
SLEW = 10e-12                 # CLK and D, 20-80%
RAMP = SLEW / 0.6
T_RISE = 5e-9                 # 50% time of the measured CLK rise
T_RECORD = 4.8e-9             # first recorded time
GENERATOR = "tests/cases/make_plat_waveforms.py"

# The cell stops writing x between these two widths at this corner and slew.
WIDTHS_PS = {"short": 208, "long": 209}


def settle() -> float:
    return config.load_cells(ROOT / "cellset.yaml")[CELL].settle_ns * 1e-9


def step_cap() -> str:
    """The cell's own cap of ngspice's step, as its decks run."""
    return config.load_cells(ROOT / "cellset.yaml")[CELL].max_step


def end_time(width: float) -> float:
    """The end-state read of a width point: the CLK fall's ramp, then the cell's settle window."""
    return T_RISE + width + RAMP / 2 + settle()


def deck(width: float) -> str:
    corner = config.corner(ROOT / "corners.yaml", CORNER)
    stop = end_time(width) + 0.1e-9
    return "\n".join([
        f"* {CELL}: a CLK high pulse of {width * 1e12:g} ps writes x high at {CORNER}",
        kit.model_header(corner.process).rstrip("\n"),
        f'.include "{ROOT / "cells" / f"{CELL}.spice"}"',
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g} ramp={RAMP:.6e} rise={T_RISE:.6e} width={width:.6e}",
        "",
        "* store x low with a CLK pulse over D high, then drop D at 2 ns",
        "Vvpwr vpwr 0 'vdd'",
        "Vvgnd vgnd 0 0",
        "Vclk clk 0 PWL(0 0 '0.3n-ramp/2' 0 '0.3n+ramp/2' 'vdd' '1.3n-ramp/2' 'vdd' '1.3n+ramp/2' 0",
        "+ 'rise-ramp/2' 0 'rise+ramp/2' 'vdd' 'rise+width-ramp/2' 'vdd' 'rise+width+ramp/2' 0)",
        "Vd d 0 PWL(0 'vdd' '2n-ramp/2' 'vdd' '2n+ramp/2' 0)",
        f"Xdut clk d vgnd vgnd vpwr vpwr q {CELL}",
        "Cq q 0 2f",
        "",
        ".control",
        f"tran 10p {stop:.6e} {T_RECORD:.6e} {step_cap()}",
        "wrdata x.txt v(xdut.x)",
        ".endc",
        ".end",
        ""])


def record(width: float) -> list[tuple[float, float]]:
    """v(xdut.x) from T_RECORD to past the end-state read, as ngspice writes it."""
    with tempfile.TemporaryDirectory() as folder:
        run = Path(folder)
        (run / "deck.sp").write_text(deck(width))
        (run / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                              timeout=600)
        if done.returncode != 0 or not (run / "x.txt").is_file():
            raise RuntimeError(f"ngspice failed at {width * 1e12:g} ps:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        rows = []
        for line in (run / "x.txt").read_text().splitlines():
            t, v = (float(word) for word in line.split())
            rows.append((t, v))
    return rows


def header(width_ps: int) -> str:
    corner = config.corner(ROOT / "corners.yaml", CORNER)
    return (f"# CLK high for {width_ps} ps, 10 ps slews, x written from low to high\n"
            f"# written by {GENERATOR}; time (s), v(xdut.x) (V); {CELL} at {CORNER}, vdd {corner.vdd:g} V, "
            f"CLK rises at {T_RISE * 1e9:g} ns (50%), end-state read at {end_time(width_ps * 1e-12) * 1e9:.6f} ns\n")


def text(width_ps: int, rows: list[tuple[float, float]]) -> str:
    return header(width_ps) + "".join(f"{t:.6e} {v:.6f}\n" for t, v in rows)


def file_name(kind: str) -> str:
    return f"plat_width_{kind}.txt"


def write(folder: Path) -> list[Path]:
    """Run ngspice at each width and write the waveforms into `folder`."""
    written = []
    for kind, width_ps in WIDTHS_PS.items():
        print(f"{CELL} at {CORNER}: CLK high {width_ps} ps", flush=True)
        path = folder / file_name(kind)
        path.write_text(text(width_ps, record(width_ps * 1e-12)))
        written.append(path)
    return written


if __name__ == "__main__":
    for path in write(Path(__file__).parent):
        print(path.name)
