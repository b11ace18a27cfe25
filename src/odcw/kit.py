"""Kit paths and model decks."""

from __future__ import annotations

import os
import re
from pathlib import Path

DEFAULT_PDK_ROOT = Path("/opt/pdk")
DEFAULT_KIT = "sky130A"

# corner library of each kit, under $PDK_ROOT
_LIBS = {"sky130A": Path("sky130A/libs.tech/combined/sky130.lib.spice")}

# Liberty folders of each kit, under $PDK_ROOT, with {library} for the library name
_LIBERTY_DIRS = {"sky130A": "sky130A/libs.ref/{library}/lib"}

# temperatures the kit's models are stated for (C); outside them a corner is extrapolated
_TEMPERATURE_RANGES = {"sky130A": (-40.0, 125.0)}

# served sections (ll, hh, *_mm and mc are not used)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# FET subset besides the parameters_* includes
_SUBSET_MODELS = ("models_global.spice", "models_fet.spice")

# Run ngspice on one thread, because runs are parallel across processes.
_THREADS_LINE = "set num_threads=1"

_INCLUDE_RE = re.compile(r"^\s*\.inc\w*\s+(?P<path>\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)
_PARAM_RE = re.compile(r"^\s*\.param\b", re.IGNORECASE)


class KitError(Exception):
    """A kit, corner section or kit file that cannot be used."""


def pdk_root() -> Path:
    """$PDK_ROOT, or /opt/pdk when it is unset or empty."""
    value = os.environ.get("PDK_ROOT", "")
    return Path(value) if value else DEFAULT_PDK_ROOT


def _check_kit(kit: str) -> None:
    if kit not in _LIBS:
        raise KitError(f"unknown kit {kit!r}; known kits: {', '.join(sorted(_LIBS))}")


def _check_process(process: str) -> None:
    if process not in PROCESSES:
        raise KitError(f"unknown process {process!r}; known processes: {', '.join(PROCESSES)}")


def lib_path(kit: str = DEFAULT_KIT) -> Path:
    """Path of the kit's combined corner library (sky130.lib.spice); it must exist."""
    _check_kit(kit)
    path = pdk_root() / _LIBS[kit]
    if not path.is_file():
        raise KitError(f"kit {kit!r}: corner library {path} not found")
    return path


def liberty_dir(kit: str = DEFAULT_KIT, library: str = "sky130_fd_sc_hd") -> Path:
    """Folder of the library's shipped Liberty files; it must exist."""
    _check_kit(kit)
    path = pdk_root() / _LIBERTY_DIRS[kit].format(library=library)
    if not path.is_dir():
        raise KitError(f"kit {kit!r}: Liberty folder {path} of library {library!r} not found")
    return path


def temperature_range(kit: str = DEFAULT_KIT) -> tuple[float, float]:
    """Lowest and highest temperature (C) that the kit's models are stated for."""
    _check_kit(kit)
    return _TEMPERATURE_RANGES[kit]


def _section_lines(process: str, kit: str) -> tuple[Path, list[str]]:
    """Lines strictly between `.lib <process>` and `.endl <process>` of the library."""
    _check_kit(kit)
    _check_process(process)
    path = lib_path(kit)
    lines = path.read_text().splitlines()
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None:
            if len(words) == 2 and words[0].lower() == ".lib" and words[1] == process:
                start = i + 1
        elif words and words[0].lower() == ".endl":
            if len(words) > 1 and words[1] != process:
                raise KitError(f"{path}: section {process!r} ends with {line.strip()!r} at line {i + 1}")
            return path, lines[start:i]
    if start is None:
        raise KitError(f"{path}: no section '.lib {process}'")
    raise KitError(f"{path}: section '.lib {process}' has no '.endl'")


def _section_includes(process: str, kit: str) -> list[Path]:
    path, lines = _section_lines(process, kit)
    out = []
    for line in lines:
        m = _INCLUDE_RE.match(line)
        if m:
            out.append(Path(os.path.normpath(path.parent / m.group("path").strip("\"'"))))
    return out


def model_includes(process: str, kit: str = DEFAULT_KIT) -> list[Path]:
    """FET model files of the corner section, in section order.

    These are the section's parameters_* includes, models_global.spice and models_fet.spice.
    Raises KitError when a model file is not in the section or a file is missing on disk.
    """
    includes = _section_includes(process, kit)
    chosen = [p for p in includes if p.name.startswith("parameters_") or p.name in _SUBSET_MODELS]
    names = [p.name for p in chosen]
    for name in _SUBSET_MODELS:
        if name not in names:
            raise KitError(f"{lib_path(kit)}: section {process!r} does not include {name}")
    if not any(n.startswith("parameters_fet_") for n in names):
        raise KitError(f"{lib_path(kit)}: section {process!r} includes no parameters_fet_* file")
    for p in chosen:
        if not p.is_file():
            raise KitError(f"kit {kit!r}, section {process!r}: included file {p} not found")
    return chosen


def section_params(process: str, kit: str = DEFAULT_KIT) -> list[str]:
    """The section's own `.param` lines, with their `+` continuation lines, as written."""
    path, lines = _section_lines(process, kit)
    out: list[str] = []
    in_param = False
    for line in lines:
        if _PARAM_RE.match(line):
            out.append(line.rstrip())
            in_param = True
        elif in_param and line.lstrip().startswith("+"):
            out.append(line.rstrip())
        else:
            in_param = False
    if not out:
        raise KitError(f"{path}: section {process!r} has no .param lines")
    return out


def model_header(process: str, whole: bool = False, kit: str = DEFAULT_KIT) -> str:
    """Deck text that loads the corner's models.

    By default this is the section's .param lines followed by an `.include` of each file of
    model_includes(). With `whole` set, it is a `.lib` line that loads the whole section.
    """
    _check_kit(kit)
    _check_process(process)
    if whole:
        return f'.lib "{lib_path(kit)}" {process}\n'
    lines = [f"* {kit} {process}: FET model subset of {lib_path(kit)}"]
    lines += section_params(process, kit)
    lines += [f'.include "{p}"' for p in model_includes(process, kit)]
    return "\n".join(lines) + "\n"


def spiceinit_lines(kit: str = DEFAULT_KIT) -> list[str]:
    """Lines for .spiceinit: the `set` lines of the kit's combined/spinit, then `set num_threads=1`."""
    spinit = lib_path(kit).parent / "spinit"
    if not spinit.is_file():
        raise KitError(f"kit {kit!r}: {spinit} not found")
    lines = []
    for line in spinit.read_text().splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        lines.append(s)
    if not lines:
        raise KitError(f"{spinit}: no commands")
    lines = [s for s in lines if not s.startswith("set num_threads")]
    return lines + [_THREADS_LINE]
