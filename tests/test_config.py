"""Corners and cell set input."""

import shutil
from pathlib import Path

import pytest
import yaml

from odcw import config
from odcw.errors import ConfigError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = "cells/odcw_dfsr_1.spice"


def cellset(tmp_path, change) -> Path:
    """A tmp_path copy of cellset.yaml and the netlist, with `change(data)` applied to the YAML."""
    (tmp_path / "cells").mkdir()
    for netlist in sorted((ROOT / "cells").glob("*.spice")):
        shutil.copy(netlist, tmp_path / "cells" / netlist.name)
    data = yaml.safe_load((ROOT / "cellset.yaml").read_text())
    change(data)
    path = tmp_path / "cellset.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def raises(path, *words, load=config.load_cells):
    with pytest.raises(ConfigError) as info:
        load(path)
    msg = str(info.value)
    assert str(path) in msg, msg
    for word in words:
        assert word in msg, msg
    return msg


def cell(data):
    return data["cells"]["odcw_dfsr_1"]


def test_real_files_load():
    cells = config.load_cells(ROOT / "cellset.yaml")
    assert len(cells["odcw_dfsr_1"].arcs) == 12
    assert set(config.load_corners(ROOT / "corners.yaml")) == {"tt_025C_1v80", "hot_low_supply", "cold_high_supply"}


def test_unchanged_copy_loads(tmp_path):
    assert "odcw_dfsr_1" in config.load_cells(cellset(tmp_path, lambda d: None))


def test_missing_cellset(tmp_path):
    raises(tmp_path / "cellset.yaml", "file not found")


def test_not_yaml():
    raises(CASES / "cellset_not_yaml.yaml", "not YAML")


def test_cell_without_netlist(tmp_path):
    raises(cellset(tmp_path, lambda d: cell(d).pop("netlist")), "cells.odcw_dfsr_1", "`netlist`")


def test_netlist_not_found(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d).update(netlist="cells/no_such_cell.spice"))
    raises(path, "netlist", "no_such_cell.spice", "not found")


def test_netlist_port_order(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d).update(netlist=str(CASES / "netlist_port_order.spice")))
    raises(path, "netlist_port_order.spice", "ports", "D CLK RESET_B")


def test_netlist_without_subckt(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d).update(netlist=str(CASES / "netlist_no_subckt.spice")))
    raises(path, "netlist_no_subckt.spice", ".subckt odcw_dfsr_1")


def test_unknown_arc_class(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d)["arcs"][2].update({"class": "min_period"}))
    raises(path, "arcs[2]", "class", "min_period")


def test_slews_not_rising(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d)["arcs"][0].update(slews=[0.01, 0.5, 0.1, 1.5]))
    raises(path, "arcs[0]", "`slews`", "rise")


def test_negative_slew(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d)["arcs"][4].update(constrained_slews=[-0.01, 0.5, 1.5]))
    raises(path, "arcs[4]", "`constrained_slews`", "-0.01")


def test_when_without_sdf_cond(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d)["arcs"][4].pop("sdf_cond"))
    raises(path, "arcs[4]", "`when`", "`sdf_cond`")


def test_bracket_without_a_class(tmp_path):
    # char.new_entry reads bracket_ns of every search class; a missing one must stop here
    path = cellset(tmp_path, lambda d: d["defaults"]["bracket_ns"].pop("removal"))
    raises(path, "bracket_ns", "removal")


def test_corner_missing_vdd():
    path = CASES / "corners_missing_vdd.yaml"
    raises(path, "corners[1]", "`vdd`", load=config.load_corners)


def test_corner_vdd_zero():
    path = CASES / "corners_vdd_zero.yaml"
    raises(path, "corners[0]", "`vdd`", load=config.load_corners)


def test_unknown_corner():
    path = ROOT / "corners.yaml"
    msg = raises(path, "no_such_corner", load=lambda p: config.corner(p, "no_such_corner"))
    assert "tt_025C_1v80" in msg


def test_subckt_indented(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d).update(netlist=str(CASES / "netlist_indented.spice")))
    assert config.load_cells(path)["odcw_dfsr_1"].ports[-2:] == ("Q", "Q_N")


def test_subckt_ports_continued(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d).update(netlist=str(CASES / "netlist_continued.spice")))
    assert config.load_cells(path)["odcw_dfsr_1"].ports[4:8] == ("VGND", "VNB", "VPB", "VPWR")


def test_subckt_ports_continued_wrong_order(tmp_path):
    path = cellset(tmp_path, lambda d: cell(d).update(netlist=str(CASES / "netlist_continued_port_order.spice")))
    raises(path, "netlist_continued_port_order.spice", "ports", "D CLK RESET_B SET_B VGND VNB VPB VPWR Q Q_N")


@pytest.mark.parametrize("text, ports", [
    (".subckt c A B params: w=1\n+ l=2\n", ("A", "B")),
    (".SUBCKT c A\n\n* a comment between\n+ B w=1\n", ("A", "B")),
    (".subckt cc A B\n.ends\n", None),
])
def test_subckt_ports_forms(text, ports):
    assert config.subckt_ports(text, "c") == ports


@pytest.mark.parametrize("refine, words", [
    (None, ("missing field `refine`",)),
    ({"bracket_ps": 32}, ("`passes`",)),
    ({"passes": -1, "bracket_ps": 32}, ("`passes`", "-1")),
    ({"passes": 4}, ("missing field `bracket_ps`",)),
    ({"passes": 4, "bracket_ps": 0}, ("`bracket_ps` must be above 0 ps",)),
])
def test_garbled_refine(tmp_path, refine, words):
    def change(data):
        if refine is None:
            del data["defaults"]["refine"]
        else:
            data["defaults"]["refine"] = refine
    raises(cellset(tmp_path, change), *words)


def test_refine_passes_zero_loads(tmp_path):
    path = cellset(tmp_path, lambda data: data["defaults"].update(refine={"passes": 0, "bracket_ps": 32}))
    assert config.load_cells(path)["odcw_dfsr_1"].refine_passes == 0
