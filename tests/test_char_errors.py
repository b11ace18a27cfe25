"""Bad input to odcw char."""
from pathlib import Path

import pytest
import yaml

from odcw import cli

ROOT = Path(__file__).resolve().parents[1]
STALE = ("odcw_dfsr_1.lib", "odcw_dfsr_1.json", "odcw_dfsr_1.stats.json", "odcw_dfsr_1.verify.stats.json")


def _cellset(tmp_path, netlist_text, **overrides):
    data = yaml.safe_load((ROOT / "cellset.yaml").read_text())
    cell = data["cells"]["odcw_dfsr_1"]
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "odcw_dfsr_1.spice").write_text(netlist_text)
    cell["netlist"] = "cells/odcw_dfsr_1.spice"
    cell["arcs"] = [{"class": "async_pulse", "pin": "SET_B", "slews": [0.01]}]
    data["cells"] = {"odcw_dfsr_1": cell}
    data["defaults"].update(overrides)
    (tmp_path / "cellset.yaml").write_text(yaml.safe_dump(data))
    (tmp_path / "corners.yaml").write_text((ROOT / "corners.yaml").read_text())
    other = tmp_path / "build" / "lib" / "tt_025C_1v80"
    other.mkdir(parents=True)
    (other / "odcw_other_1.lib").write_text("library (kept) { }\n")
    for stale in STALE:
        (other / stale).write_text("from an earlier run\n")
    cache = tmp_path / "build" / "cache"
    cache.mkdir()
    (cache / "kept.json").write_text("{}\n")
    return tmp_path


def _char(root, capsys):
    status = cli.main(["--build", str(root / "build"), "char", "--cells", str(root / "cellset.yaml"),
                       "--corners", str(root / "corners.yaml"), "--corner", "tt_025C_1v80", "-j", "2"])
    return status, capsys.readouterr().err


def _nothing_else_lost(root):
    # no file of the failed cell, another cell's library and the cache kept
    lib = root / "build" / "lib" / "tt_025C_1v80"
    assert [name for name in STALE if (lib / name).exists()] == []
    assert (lib / "odcw_other_1.lib").read_text() == "library (kept) { }\n"
    assert (root / "build" / "cache" / "kept.json").is_file()


@pytest.mark.spice
def test_failed_ngspice_run(tmp_path, capsys):
    text = (ROOT / "cells" / "odcw_dfsr_1.spice").read_text().replace("sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                                                                       "nokit_nfet w=0.42 l=0.15", 1)
    root = _cellset(tmp_path, text)
    status, err = _char(root, capsys)
    assert status == 1
    assert "odcw_dfsr_1 at tt_025C_1v80" in err and "ngspice" in err
    assert "the deck held entries async_pulse/SET_B[0.01]" in err
    _nothing_else_lost(root)


@pytest.mark.spice
def test_bracket_that_does_not_bracket(tmp_path, capsys):
    # SET_B width at 10 ps slew is about 120 ps; a bracket of 1 ps above the 16.7 ps floor, moved once, stays below it
    root = _cellset(tmp_path, (ROOT / "cells" / "odcw_dfsr_1.spice").read_text(),
                    widenings=1, bracket_ns={"pulse": [0.0, 0.001], "recovery": [-0.5, 1.0], "removal": [-0.5, 1.0],
                                   "setup": [-0.5, 1.0], "hold": [-0.5, 1.0]})
    status, err = _char(root, capsys)
    assert status == 1
    assert "('async_pulse/SET_B', 0.01)" in err and "does not bracket" in err and "after 1 widenings" in err
    _nothing_else_lost(root)


def test_unknown_corner(tmp_path, capsys):
    root = _cellset(tmp_path, (ROOT / "cells" / "odcw_dfsr_1.spice").read_text())
    status = cli.main(["--build", str(root / "build"), "char", "--cells", str(root / "cellset.yaml"),
                       "--corners", str(root / "corners.yaml"), "--corner", "nokit_corner"])
    assert status == 2
    assert "unknown corner 'nokit_corner'" in capsys.readouterr().err
