"""Liberty writer."""

import copy
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from odcw.liberty import read
from odcw.liberty.write import WRITE_PIN_MIN_PULSE_WIDTH, write_cell_lib

SAMPLE = Path(__file__).parent / "cases" / "dfsr_result_sample.json"
COMMENT = "Test library.\nmin_pulse_width, recovery_rising, removal_rising: invented numbers."


def sample() -> dict:
    return json.loads(SAMPLE.read_text())


def write(result: dict, tmp_path: Path, name: str = "cell.lib") -> Path:
    path = tmp_path / name
    write_cell_lib(result, path, COMMENT)
    return path


def run_sta(tmp_path: Path, lib: Path) -> str:
    sta = shutil.which("sta")
    assert sta, "OpenSTA `sta` is not on PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs \"cells: [lmap c [get_lib_cells */*] {{get_name $c}}]\"\n")
    p = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    return out


def test_reads_back_with_equal_values(tmp_path):
    res = sample()
    lib = read.load(write(res, tmp_path))
    assert read.text(lib.args[0]) == "odcw__tt_025C_1v80__odcw_dfsr_1"
    assert read.text(lib["delay_model"]) == "table_lookup"
    assert read.text(lib["time_unit"]) == "1ns"
    assert lib["nom_voltage"] == 1.8 and lib["nom_temperature"] == 25.0 and lib["nom_process"] == 1.0
    assert [(read.text(n), v) for n, v in lib.get_attributes("voltage_map")] == [
        ("VPWR", 1.8), ("VPB", 1.8), ("VGND", 0.0), ("VNB", 0.0)]
    oc = lib.get_group("operating_conditions", "tt_025C_1v80")
    assert (oc["process"], oc["voltage"], oc["temperature"]) == (1.0, 1.8, 25.0)
    assert read.text(lib["default_operating_conditions"]) == "tt_025C_1v80"
    tmpl = read.templates(lib)
    assert sorted(tmpl) == ["constraint_3_0_1", "constraint_3_3"]
    assert read.text(tmpl["constraint_3_3"]["variable_2"]) == "constrained_pin_transition"

    cell = read.cell(lib, "odcw_dfsr_1")
    assert cell["area"] == 0.0
    ff = cell.get_group("ff")
    assert [read.text(a) for a in ff.args] == res["ff"]["names"]
    for k in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        assert read.text(ff[k]) == res["ff"][k]
    pg = {read.text(g.args[0]): g for g in cell.get_groups("pg_pin")}
    for p in res["pg_pins"]:
        assert {a.name: read.text(a.value) for a in pg[p["name"]].attributes} == \
            {k: v for k, v in p.items() if k != "name"}
    pins = read.pins(cell)
    assert list(pins) == [p["name"] for p in res["pins"]]
    for p in res["pins"]:
        g = pins[p["name"]]
        assert read.text(g["direction"]) == p["direction"]
        assert read.text(g["related_power_pin"]) == "VPWR" and read.text(g["related_ground_pin"]) == "VGND"
        assert read.text(g.get("clock")) == ("true" if p.get("clock") else None)
        assert read.text(g.get("function")) == p.get("function")

    n_groups = 0
    for con in res["constraints"]:
        tgs = [t for t in read.timing_groups(pins[con["pin"]], lib, related_pin=con["related_pin"],
                                             timing_type=con["timing_type"]) if t.when == con.get("when")]
        assert len(tgs) == 1
        tg = tgs[0]
        assert tg.sdf_cond == con.get("sdf_cond")
        kinds = [k for k in ("rise_constraint", "fall_constraint") if k in con]
        assert sorted(tg.tables) == sorted(kinds)
        for k in kinds:
            t = tg.tables[k]
            assert np.array_equal(t.index_1, con["index_1"])
            assert np.array_equal(t.values, con[k])
            if "index_2" in con:
                assert t.template == "constraint_3_3"
                assert np.array_equal(t.index_2, con["index_2"])
            else:
                assert t.template == "constraint_3_0_1" and t.index_2 is None
        n_groups += 1
    assert sum(len(read.timing_groups(p)) for p in pins.values()) == n_groups


def test_header_comment_at_top(tmp_path):
    text = write(sample(), tmp_path).read_text()
    assert text.startswith("/*\n Test library.\n min_pulse_width, recovery_rising")
    assert text.count("lu_table_template") == 2
    assert '"0.2110000000, 0.8333333000, 2.5000000000"' in text


def test_opensta_reads_with_no_warning(tmp_path):
    out = run_sta(tmp_path, write(sample(), tmp_path))
    assert "cells: odcw_dfsr_1" in out
    bad = [line for line in out.splitlines() if "Warning" in line or "Error" in line]
    assert bad == []


def test_opensta_check_sees_warnings(tmp_path):
    """Negative control: the same check catches OpenSTA's warning on an unknown timing_type."""
    lib = write(sample(), tmp_path)
    lib.write_text(lib.read_text().replace('"removal_rising"', '"nokit_rising"'))
    out = run_sta(tmp_path, lib)
    assert any("Warning" in line and "unknown timing_type" in line for line in out.splitlines())


def test_yosys_reads(tmp_path):
    yosys = shutil.which("yosys")
    assert yosys, "`yosys` is not on PATH"
    lib = write(sample(), tmp_path)
    p = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr


def test_pin_level_min_pulse_width_sample(tmp_path):
    assert WRITE_PIN_MIN_PULSE_WIDTH
    cell = read.cell(read.load(write(sample(), tmp_path)), "odcw_dfsr_1")
    clk = read.min_pulse_width_groups(read.pin(cell, "CLK"))
    assert clk == [read.MinPulseWidth(0.211, 0.274, "SET_B&RESET_B", "sr_idle")]
    rst = read.min_pulse_width_groups(read.pin(cell, "RESET_B"))
    assert rst == [read.MinPulseWidth(None, 0.181, None, None)]
    assert read.min_pulse_width_groups(read.pin(cell, "D")) == []


@pytest.mark.parametrize("rise, rise_flags, high, fall, fall_flags, low", [
    # largest non-edge-limited entry first
    ([0.30, 0.25, 2.5], [False, False, True], 0.30, [0.41, 0.37, 2.5], [False, False, True], 0.41),
    # largest non-edge-limited entry last; the edge-limited first entry is larger still
    ([0.9, 0.25, 0.30], [True, False, False], 0.30, [3.0, 0.37, 0.41], [True, False, False], 0.41),
])
def test_pin_level_value_is_largest_not_edge_limited(tmp_path, rise, rise_flags, high, fall, fall_flags, low):
    res = sample()
    con = res["constraints"][0]
    con.update(rise_constraint=rise, rise_edge_limited=rise_flags,
               fall_constraint=fall, fall_edge_limited=fall_flags)
    cell = read.cell(read.load(write(res, tmp_path)), "odcw_dfsr_1")
    (mpw,) = read.min_pulse_width_groups(read.pin(cell, "CLK"))
    assert (mpw.constraint_high, mpw.constraint_low) == (high, low)


@pytest.mark.parametrize("first, second", [("rise", "fall"), ("fall", "rise")])
def test_edge_limited_table_gives_no_pin_level_value(tmp_path, first, second):
    res = sample()
    con = res["constraints"][0]
    con[f"{first}_edge_limited"] = [True] * len(con[f"{first}_constraint"])
    cell = read.cell(read.load(write(res, tmp_path)), "odcw_dfsr_1")
    (mpw,) = read.min_pulse_width_groups(read.pin(cell, "CLK"))
    values = {"rise": mpw.constraint_high, "fall": mpw.constraint_low}
    assert values[first] is None
    assert values[second] == max(v for v, f in zip(con[f"{second}_constraint"], con[f"{second}_edge_limited"]) if not f)


def test_both_tables_edge_limited_give_no_pin_level_group(tmp_path):
    res = sample()
    con = res["constraints"][0]
    for edge in ("rise", "fall"):
        con[f"{edge}_edge_limited"] = [True] * len(con[f"{edge}_constraint"])
    cell = read.cell(read.load(write(res, tmp_path)), "odcw_dfsr_1")
    assert read.min_pulse_width_groups(read.pin(cell, "CLK")) == []


def _garble(fn):
    res = sample()
    fn(res)
    return res


@pytest.mark.parametrize("garble, match", [
    (lambda r: r["constraints"][2]["rise_constraint"][1].__setitem__(2, math.nan),
     r"cell odcw_dfsr_1, pin RESET_B, timing \(recovery_rising, related_pin CLK.*not finite"),
    (lambda r: r["constraints"][0]["rise_constraint"].__setitem__(1, None),
     r"pin CLK, timing \(min_pulse_width.*rise_constraint\[1\] is not a number"),
    (lambda r: r["constraints"][3]["rise_constraint"][0].pop(),
     r"pin RESET_B, timing \(removal_rising.*rise_constraint\[0\] must have 3 values"),
    (lambda r: r["constraints"][3]["rise_constraint"].pop(),
     r"pin RESET_B, timing \(removal_rising.*must have 3 rows"),
    (lambda r: r["constraints"][1]["fall_constraint"].append(0.3),
     r"pin RESET_B, timing \(min_pulse_width.*fall_constraint has 4 values, index_1 has 3"),
    (lambda r: r["constraints"][2].pop("timing_type"),
     r"cell odcw_dfsr_1, pin RESET_B, timing \(None, related_pin CLK.*missing key.*timing_type"),
    (lambda r: r["constraints"][2].update(timing_type="nokit_check"),
     r"pin RESET_B.*unknown timing_type 'nokit_check'"),
    (lambda r: r["constraints"][2].pop("index_2"),
     r"pin RESET_B, timing \(recovery_rising.*missing key index_2"),
    (lambda r: r["constraints"][0].pop("fall_edge_limited"),
     r"pin CLK, timing \(min_pulse_width.*missing key fall_edge_limited"),
    (lambda r: r["constraints"][0].update(when=None),
     r"pin CLK, timing \(min_pulse_width.*when is None"),
    (lambda r: r["corner"].pop("vdd"), r"cell odcw_dfsr_1, corner: missing key"),
    (lambda r: r.update(area=math.nan), r"cell odcw_dfsr_1: area is not finite"),
    (lambda r: r["pins"][4].pop("function"), r"cell odcw_dfsr_1, pin Q: missing key function"),
])
def test_garbled_input_raises(tmp_path, garble, match):
    path = tmp_path / "bad.lib"
    with pytest.raises(ValueError, match=match):
        write_cell_lib(_garble(garble), path, COMMENT)
    assert not path.exists()


def test_comment_closing_raises(tmp_path):
    with pytest.raises(ValueError, match=r"\*/"):
        write_cell_lib(sample(), tmp_path / "x.lib", "a */ b")


def test_result_is_not_modified(tmp_path):
    res = sample()
    before = copy.deepcopy(res)
    write(res, tmp_path)
    assert res == before


def test_tiny_values_keep_their_digits(tmp_path):
    res = sample()
    rec = res["constraints"][2]["rise_constraint"]
    rec[0][0], rec[2][2] = 1e-12, -1e-12
    lib_path = write(res, tmp_path)
    cell = read.cell(read.load(lib_path), "odcw_dfsr_1")
    (tg,) = read.timing_groups(read.pin(cell, "RESET_B"), timing_type="recovery_rising")
    values = tg.tables["rise_constraint"].values
    assert values[0][0] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert values[2][2] == pytest.approx(-1e-12, rel=1e-9, abs=0)
    assert values[1][1] == 0.117
    out = run_sta(tmp_path, lib_path)
    assert [line for line in out.splitlines() if "Warning" in line or "Error" in line] == []


def refined_sample() -> dict:
    """The sample with CLK high refined to 5 slews and the RESET_B recovery table to 4 x 2."""
    res = sample()
    clk, _, recovery, _ = res["constraints"]
    clk["rise_index_1"] = [0.01, 0.1, 0.3, 0.5, 1.5]
    clk["rise_constraint"] = [0.211, 0.215, 0.5, 0.8333333, 2.5]
    clk["rise_edge_limited"] = [False, False, True, True, True]
    recovery["index_1"] = recovery["rise_index_1"] = [0.01, 0.255, 0.5, 1.5]
    recovery["index_2"] = recovery["rise_index_2"] = [0.01, 1.5]
    recovery["rise_constraint"] = [[0.101, 0.243], [0.08, 0.22], [0.061, 0.205], [0.013, 0.169]]
    return res


def test_each_table_keeps_its_own_index(tmp_path):
    lib = read.load(write(refined_sample(), tmp_path))
    cell = read.cell(lib, "odcw_dfsr_1")
    (clk,) = read.timing_groups(read.pin(cell, "CLK"), lib, timing_type="min_pulse_width")
    assert clk.tables["rise_constraint"].index_1.tolist() == [0.01, 0.1, 0.3, 0.5, 1.5]
    assert clk.tables["fall_constraint"].index_1.tolist() == [0.01, 0.5, 1.5]
    (rec,) = read.timing_groups(read.pin(cell, "RESET_B"), lib, timing_type="recovery_rising")
    table = rec.tables["rise_constraint"].lookup()
    assert table.index_1.tolist() == [0.01, 0.255, 0.5, 1.5] and table.index_2.tolist() == [0.01, 1.5]
    # off the grid in both axes, at the centre of the last cell: the mean of its four corners
    assert table.at(1.0, 0.755) == pytest.approx(0.5 * 0.5 * (0.061 + 0.013 + 0.205 + 0.169))
    assert sorted(read.templates(lib)) == ["constraint_3_0_1", "constraint_3_3", "constraint_4_2", "constraint_5_0_1"]


def test_opensta_reads_refined_tables_with_no_warning(tmp_path):
    out = run_sta(tmp_path, write(refined_sample(), tmp_path))
    assert "cells: odcw_dfsr_1" in out
    assert [line for line in out.splitlines() if "Warning" in line or "Error" in line] == []


def test_index_of_a_missing_table_is_refused(tmp_path):
    res = sample()
    res["constraints"][1]["rise_index_1"] = [0.01, 0.5, 1.5]
    with pytest.raises(ValueError, match="rise_index_1 given without rise_constraint"):
        write(res, tmp_path)


def test_garbled_group_index_fails_beside_table_indexes(tmp_path):
    res = refined_sample()
    res["constraints"][2]["index_1"] = [0.5, 0.01]
    with pytest.raises(ValueError, match="index_1 is not strictly increasing"):
        write(res, tmp_path)


# delay groups of the outputs

DELAY = {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
         "index_1": [0.01, 0.1], "index_2": [0.001, 0.01],
         "cell_rise": [[0.20, 0.26], [0.23, 0.30]], "rise_transition": [[0.02, 0.05], [0.03, 0.06]],
         "cell_fall": [[0.21, 0.27], [0.24, 0.31]], "fall_transition": [[0.02, 0.04], [0.03, 0.05]]}


def with_delays(*groups, caps=True):
    res = sample()
    res["delays"] = [dict(g) for g in groups]
    if caps:
        for pin in res["pins"]:
            if pin["direction"] == "input":
                pin |= {"capacitance": 0.0015, "rise_capacitance": 0.0015, "fall_capacitance": 0.0014}
            else:
                pin["max_capacitance"] = 0.01
    return res


def test_delays_read_back(tmp_path):
    res = with_delays(DELAY, dict(DELAY, pin="Q_N", related_pin="SET_B", timing_type="clear",
                                  timing_sense="positive_unate", cell_rise=None, rise_transition=None))
    del res["delays"][1]["cell_rise"], res["delays"][1]["rise_transition"]
    lib = read.load(write(res, tmp_path))
    cell = read.cell(lib, "odcw_dfsr_1")
    clock = read.timing_groups(read.pin(cell, "Q"), lib)[0]
    assert (clock.related_pin, clock.timing_type) == ("CLK", "rising_edge")
    assert clock.tables["cell_fall"].values.tolist() == [[0.21, 0.27], [0.24, 0.31]]
    assert read.text(read.templates(lib)["delay_2_2"]["variable_2"]) == "total_output_net_capacitance"
    assert read.pin(cell, "CLK")["rise_capacitance"] == 0.0015
    assert read.pin(cell, "Q")["max_capacitance"] == 0.01
    assert "Warning" not in run_sta(tmp_path, tmp_path / "cell.lib")


@pytest.mark.parametrize("change, message", [
    ({"pin": "D"}, "not an output"),
    ({"related_pin": "Q_N"}, "not an input"),
    ({"timing_sense": "positive_unate"}, "does not go with rising_edge"),
    ({"timing_type": "falling_edge"}, "unknown delay timing_type"),
    ({"rise_transition": None}, "cell_rise and rise_transition go together"),
    ({"cell_rise": [[0.20, 0.0], [0.23, 0.30]]}, "not above 0 ns"),
    ({"index_2": [0.0, 0.01]}, "not above 0 pF"),
    ({"cell_rise": [[0.20, 0.26]]}, "must have 2 rows"),
])
def test_bad_delay_group(tmp_path, change, message):
    group = dict(DELAY, **change)
    for key in [k for k, v in group.items() if v is None]:
        del group[key]
    with pytest.raises(ValueError, match=message):
        write(with_delays(group), tmp_path)
    assert not (tmp_path / "cell.lib").exists()


def test_capacitance_needs_all_three(tmp_path):
    res = with_delays(DELAY)
    del res["pins"][0]["fall_capacitance"]
    with pytest.raises(ValueError, match="all of capacitance"):
        write(res, tmp_path)


def test_same_delay_group_twice(tmp_path):
    with pytest.raises(ValueError, match="two delay groups"):
        write(with_delays(DELAY, DELAY), tmp_path)
