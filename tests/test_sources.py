"""lib/SOURCES: written after a full sign-off, checked against the tree."""
import hashlib
import json
import shutil
from pathlib import Path

import pytest

from odcw import sources

ROOT = Path(__file__).resolve().parents[1]
LIB = "build/lib/odcw__hot_low_supply.lib"


def project(tmp_path: Path, verdict: str | None = "PASS", judged: bytes | None = None) -> Path:
    """A small project: sources, corners, one built library and, unless `verdict` is None, its report."""
    root = tmp_path / "project"
    (root / "src" / "odcw").mkdir(parents=True)
    (root / "src" / "odcw" / "char.py").write_text("# characterise\n")
    (root / "cells").mkdir()
    (root / "cells" / "odcw_dfsr_1.spice").write_text(".subckt odcw_dfsr_1 a\n.ends\n")
    (root / "cellset.yaml").write_text("cells: {}\n")
    shutil.copy(ROOT / "corners.yaml", root / "corners.yaml")
    (root / "signoff").mkdir()
    (root / "signoff" / "odcw.toml").write_text('name = "odcw"\n')
    lib = root / LIB
    lib.parent.mkdir(parents=True)
    lib.write_text("library (odcw__hot_low_supply) { }\n")
    if verdict is not None:
        report = root / "build" / "signoff" / "odcw" / "report.json"
        report.parent.mkdir(parents=True)
        digest = hashlib.sha256(judged if judged is not None else lib.read_bytes()).hexdigest()
        report.write_text(json.dumps({"name": "odcw", "verdict": verdict, "inputs": {LIB: digest}}))
    return root


def write(root: Path) -> None:
    sources.write(root / "lib" / "SOURCES", [Path("signoff/odcw.toml")], [root / LIB], root)


def check(root: Path) -> list[str]:
    return sources.check(root / "lib" / "SOURCES", [Path("signoff/odcw.toml")], root)


def test_unchanged_tree_matches(tmp_path):
    root = project(tmp_path)
    write(root)
    print((root / "lib" / "SOURCES").read_text())
    assert (root / "lib" / "odcw__hot_low_supply.lib").read_text() == (root / LIB).read_text()
    assert check(root) == []


@pytest.mark.parametrize("verdict", ["FAIL", "OPEN"])
def test_samples_refused_without_pass(tmp_path, verdict):
    root = project(tmp_path, verdict)
    with pytest.raises(sources.SourcesError, match=f"SIGNOFF {verdict} odcw"):
        write(root)
    assert not (root / "lib").exists()


def test_samples_refused_without_report(tmp_path):
    root = project(tmp_path, verdict=None)
    with pytest.raises(sources.SourcesError, match="report.json: missing"):
        write(root)


def test_samples_refused_when_report_judged_another_library(tmp_path):
    root = project(tmp_path, judged=b"library (older) { }\n")
    with pytest.raises(sources.SourcesError, match="not the library this sign-off judged"):
        write(root)


def test_garbled_report_is_refused(tmp_path):
    root = project(tmp_path)
    (root / "build" / "signoff" / "odcw" / "report.json").write_text("{ verdict")
    with pytest.raises(sources.SourcesError, match="not a signoff report"):
        write(root)


def test_changed_source_is_named(tmp_path):
    root = project(tmp_path)
    write(root)
    (root / "src" / "odcw" / "char.py").write_text("# characterise, changed\n")
    assert check(root) == ["src/odcw/char.py: differs from SOURCES"]


def test_new_and_removed_files_are_named(tmp_path):
    root = project(tmp_path)
    write(root)
    (root / "src" / "odcw" / "new.py").write_text("\n")
    (root / "cells" / "odcw_dfsr_1.spice").unlink()
    (root / "lib" / "odcw__tt_025C_1v80.lib").write_text("library (x) { }\n")
    assert set(check(root)) == {"src/odcw/new.py: not in SOURCES",
                                "cells/odcw_dfsr_1.spice: in SOURCES, missing from the tree",
                                "lib/odcw__tt_025C_1v80.lib: not in SOURCES"}


def test_edited_sample_library_is_named(tmp_path):
    root = project(tmp_path)
    write(root)
    (root / "lib" / "odcw__hot_low_supply.lib").write_text("library (odcw__hot_low_supply) { edited }\n")
    assert check(root) == ["lib/odcw__hot_low_supply.lib: differs from SOURCES"]


def test_model_files_and_simulator_are_listed(tmp_path):
    root = project(tmp_path)
    write(root)
    text = (root / "lib" / "SOURCES").read_text()
    assert "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice" in text
    assert "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in text
    assert "\nsimulator " in text and "\nverdict signoff/odcw.toml SIGNOFF PASS odcw\n" in text


def test_verdict_other_than_pass_in_sources_fails(tmp_path):
    root = project(tmp_path)
    write(root)
    path = root / "lib" / "SOURCES"
    path.write_text(path.read_text().replace("SIGNOFF PASS odcw", "SIGNOFF OPEN odcw"))
    assert check(root) == ["signoff/odcw.toml: SOURCES holds SIGNOFF OPEN odcw, not SIGNOFF PASS"]


def test_missing_and_garbled_sources_fail(tmp_path):
    root = project(tmp_path)
    assert check(root) == ["lib/SOURCES: missing: run make all and make samples"]
    (root / "lib").mkdir()
    (root / "lib" / "SOURCES").write_text("simulator x\nsha256 only-a-digest\n")
    with pytest.raises(sources.SourcesError, match="unreadable line"):
        check(root)


def test_committed_sources_match_the_tree():
    problems = sources.check(ROOT / "lib" / "SOURCES", [Path("signoff/odcw.toml")], ROOT)
    assert problems == [], "\n".join(problems) + "\nrun make all and make samples"


def test_sample_library_is_copied_and_checked(tmp_path):
    root = project(tmp_path)
    sample = root / "build" / "lib" / "sample" / "odcw__hot_low_supply.lib"
    sample.parent.mkdir(parents=True)
    sample.write_text("library (odcw__hot_low_supply) { sample }\n")
    sources.write(root / "lib" / "SOURCES", [Path("signoff/odcw.toml")], [root / LIB], root, samples=[sample])
    assert (root / "lib" / "sample" / "odcw__hot_low_supply.lib").read_text() == sample.read_text()
    assert check(root) == []

    # an edited or a stray sample library is named
    (root / "lib" / "sample" / "odcw__hot_low_supply.lib").write_text("edited\n")
    (root / "lib" / "sample" / "odcw__tt_025C_1v80.lib").write_text("stray\n")
    assert check(root) == ["lib/sample/odcw__hot_low_supply.lib: differs from SOURCES",
                           "lib/sample/odcw__tt_025C_1v80.lib: not in SOURCES"]
