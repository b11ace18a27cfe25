"""OpenSTA runs of the project's Tcl scripts."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from .errors import OdcwError

__all__ = ["SCRIPTS", "StaError", "run", "version"]

SCRIPTS = Path(__file__).resolve().parents[2] / "sta"


class StaError(OdcwError):
    """OpenSTA missing, or a run that exited with an error; the message names the wrapper."""


def _tcl(value) -> str:
    if isinstance(value, (list, tuple)):
        return "[list " + " ".join("{" + str(item) + "}" for item in value) + "]"
    return "{" + str(value) + "}"


def run(script: str, settings: dict, folder: Path, sta: str = "sta", error: type[OdcwError] = StaError) -> str:
    """Source sta/<script> under `sta -no_init -exit` with the Tcl variables of `settings` set first.

    Returns what OpenSTA printed, which is also kept in folder/sta.out beside the wrapper
    folder/run.tcl. A missing `sta` or a non-zero exit raises `error`. No time-out is set.
    """
    binary = shutil.which(sta)
    if binary is None:
        raise error(f"OpenSTA `{sta}` is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)

    # write the wrapper
    wrapper = folder / "run.tcl"
    wrapper.write_text("".join(f"set {name} {_tcl(value)}\n" for name, value in settings.items())
                       + f"source {{{SCRIPTS / script}}}\n")

    # run OpenSTA
    done = subprocess.run([binary, "-no_init", "-exit", str(wrapper)], capture_output=True, text=True)
    text = done.stdout + done.stderr
    output = folder / "sta.out"
    output.write_text(text)
    if done.returncode != 0:
        last = text.strip().splitlines()[-1:] or ["no output"]
        raise error(f"{output}: `{sta} -no_init -exit {wrapper}` exited {done.returncode}: {last[0]}")
    return text


def version(sta: str = "sta", error: type[OdcwError] = StaError) -> str:
    """The first line of `sta -version`."""
    binary = shutil.which(sta)
    if binary is None:
        raise error(f"OpenSTA `{sta}` is not on PATH")
    done = subprocess.run([binary, "-version"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise error(f"`{sta} -version` failed (exit {done.returncode}): {done.stderr.strip()}")
    return done.stdout.strip().splitlines()[0]
