"""The two runs of the flow: make all and CI's sample."""
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from odcw import config

ROOT = Path(__file__).resolve().parents[1]
CORNERS = list(config.load_corners(ROOT / "corners.yaml"))
SAMPLE = ["hot_low_supply"]
FAULTS = tomllib.loads((ROOT / "signoff" / "sample.toml").read_text())["fault"]


def dry_run(*words: str, jobs: int = 2) -> str:
    """The commands of a make run, every target remade (-B), none run (-n)."""
    done = subprocess.run(["make", "-n", "-B", f"JOBS={jobs}", *words], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    print(done.stdout)
    return done.stdout


def named_corners(text: str) -> set[str]:
    return {c for c in CORNERS if re.search(rf"\b{c}\b", text)}


def test_ci_names_the_sample_corner_only():
    out = dry_run("ci")
    assert named_corners(out) == set(SAMPLE)
    assert "signoff run signoff/sample.toml" in out and "signoff/odcw.toml" not in out


def test_full_build_names_every_corner_and_signs_off_whole():
    out = dry_run("all")
    assert named_corners(out) == set(CORNERS)
    assert "signoff run signoff/odcw.toml" in out


@pytest.mark.parametrize("fault", FAULTS, ids=[f.get("name", Path(f["patch"]).stem) for f in FAULTS])
def test_sample_faults_pass_the_sample(fault):
    for key in ("build", "command"):
        if key in fault:
            assert fault[key].startswith("make ") and "RUN=sample" in fault[key].split()
            assert named_corners(dry_run(*fault[key].split()[1:])) <= set(SAMPLE)


def test_sample_has_every_fault_of_the_full_build():
    full = tomllib.loads((ROOT / "signoff" / "odcw.toml").read_text())["fault"]
    assert [f["patch"] for f in FAULTS] == [f["patch"] for f in full]


@pytest.mark.parametrize("run, jobs", [("all", 8), ("all", 2), ("ci", 2)])
def test_each_target_is_capped_at_the_cores(run, jobs):
    # a target takes more workers than its own slot only from make's jobserver (tests/test_jobserver.py)
    out = dry_run(run, jobs=jobs)
    caps = re.findall(r"odcw\.cli (?:char|verify) .*-j (\d+)", out)
    assert caps and set(caps) == {str(jobs)}


def test_longest_cell_corner_starts_first():
    out = dry_run("all")
    first = re.search(r"odcw\.cli char --corner (\S+) --cell (\S+)", out)
    assert first.groups() == ("hot_low_supply", "odcw_dfsr_1")


def test_make_cells_are_the_cellset():
    text = (ROOT / "Makefile").read_text()
    listed = re.search(r"^CELLS \?= (.+)$", text, re.M).group(1).split()
    assert sorted(listed) == sorted(config.load_cells(ROOT / "cellset.yaml"))


def test_sample_leaves_out_the_strobe_and_plat_setup_and_hold_only():
    out = dry_run("ci")
    flagged = [line for line in out.splitlines() if re.search(r"odcw\.cli (?:char|verify) ", line) and "--leave-out" in line]
    cells = {re.search(r"--cell (\S+)", line).group(1) for line in flagged}
    assert cells == {"odcw_strbcap_1", "odcw_plat_1"}
    assert all(line.split().count("--leave-out") == 2 and "setup" in line and "hold" in line for line in flagged)
    assert "--leave-out" not in dry_run("all")


def test_samples_writes_the_sample_library_with_the_same_leave_out():
    out = dry_run("samples")
    assert "lib-subset" in out and "--sample build/lib/sample/odcw__hot_low_supply.lib" in out
    assert 'make lib RUN=sample' in out and 'make lib RUN=sample' in dry_run("lib", "RUN=sample")
