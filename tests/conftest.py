"""Test set-up."""
import os
import sys
from pathlib import Path

import pytest

# Import odcw from this tree, also in subprocesses, because an editable install may point at
# another clone of the project.
ROOT = Path(__file__).resolve().parents[1]
SRC = str(ROOT / "src")
sys.path.insert(0, SRC)
os.environ["PYTHONPATH"] = os.pathsep.join(p for p in (SRC, os.environ.get("PYTHONPATH")) if p)

from odcw import config  # noqa: E402
from odcw.errors import ConfigError  # noqa: E402

CORNERS = ROOT / "corners.yaml"
BUILT_LIB = ROOT / "build" / "lib"
BUILT_LIST = BUILT_LIB / "corners"

# A test over the built corners gets this one parameter when the list does not read, so that it
# fails by name rather than vanishing from the run.
UNBUILT = "unbuilt"


class BuildMissing(Exception):
    pass


def read_built_corners(path: Path, table: Path = CORNERS) -> list[str]:
    """The corner names of a list that `make lib` writes, checked against corners.yaml."""
    if not path.is_file():
        raise BuildMissing(f"{path} is missing: run `make lib` (or `make all`) first")
    names = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not names:
        raise BuildMissing(f"{path} names no corner: run `make lib` (or `make all`) again")

    # check each name against corners.yaml
    try:
        known = config.load_corners(table)
    except ConfigError as exc:
        raise BuildMissing(f"{path}: {exc}") from exc
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BuildMissing(f"{path} names {', '.join(unknown)}, which {table} lacks "
                           f"(known: {', '.join(known)}): run `make lib` (or `make all`) again")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise BuildMissing(f"{path} names {', '.join(twice)} more than once: run `make lib` (or `make all`) again")
    return names


def _read_list() -> tuple[list[str], str]:
    try:
        return read_built_corners(BUILT_LIST), ""
    except BuildMissing as exc:
        return [], str(exc)


BUILT, BUILD_PROBLEM = _read_list()


def built_corners() -> list[str]:
    """Every built corner in the order of the list, for parametrize."""
    return BUILT or [UNBUILT]


def first_built_corner() -> list[str]:
    """The first built corner alone, for tests that run a long deck."""
    return built_corners()[:1]


def built_corner(name: str) -> config.Corner:
    """The corner of one parameter. The placeholder fails the test with the reason."""
    if name == UNBUILT:
        pytest.fail(BUILD_PROBLEM, pytrace=False)
    corner = config.corner(CORNERS, name)
    print(f"{name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C) of the built corners {', '.join(BUILT)}")
    return corner


def built_file(*parts: str) -> Path:
    """A file under build/lib, which must exist."""
    path = BUILT_LIB.joinpath(*parts)
    assert path.is_file(), f"{path} is missing: run `make all` first"
    return path


def committed_library(corner: str) -> Path:
    """lib/odcw__<corner>.lib, the full build's library, which must exist. CI's sample builds the
    strobe cell without its setup and hold tables, so tests of those read this file, which `make
    sources` checks against lib/SOURCES."""
    path = ROOT / "lib" / f"odcw__{corner}.lib"
    assert path.is_file(), f"{path} is missing: run `make all` and `make samples` first"
    return path


def pytest_report_header():
    if BUILD_PROBLEM:
        return f"built corners: none, {BUILD_PROBLEM}"
    return f"built corners ({BUILT_LIST.relative_to(ROOT)}): {' '.join(BUILT)}"
