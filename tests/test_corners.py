"""Shipped corners and corners.yaml."""
import json
import re
import shutil
from pathlib import Path

import pytest
import yaml

from odcw import cli, config, corners, kit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = "sky130_fd_sc_hd"


def kit_files():
    files = sorted(kit.liberty_dir("sky130A", LIBRARY).glob("*.lib"))
    assert files, "the kit's Liberty folder holds no file"
    return files


def fake_kit(tmp_path, monkeypatch, *cases):
    """A PDK_ROOT whose sky130A library folder holds copies of the named case files."""
    folder = tmp_path / "pdk" / "sky130A" / "libs.ref" / LIBRARY / "lib"
    folder.mkdir(parents=True)
    for name in cases:
        shutil.copy(CASES / name, folder / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder


def run(capsys, *argv):
    status = cli.main(["corners", *argv])
    out = capsys.readouterr()
    return status, out.out, out.err


def header_lines(path):
    """Second route: the header's lines by a plain text search, up to the first cell."""
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.lstrip().startswith("cell ("):
                return lines
            lines.append(line)
    raise AssertionError(f"{path}: no cell")


def plain(lines, name):
    values = [m.group(1) for line in lines if (m := re.match(rf"\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", line))]
    assert len(values) == 1, (name, values)
    return values[0].strip()


# header reader against a text search

@pytest.mark.parametrize("path", kit_files(), ids=lambda p: p.name)
def test_kit_header_against_text_search(path):
    header = corners.read_header(path)
    lines = header_lines(path)
    library = next(re.match(r'library \("([^"]+)"\)', line).group(1) for line in lines if line.startswith("library ("))
    assert header.library == library
    assert header.default_operating_conditions == plain(lines, "default_operating_conditions")
    assert header.default["voltage"] == float(plain(lines, "voltage"))
    assert header.default["temperature"] == float(plain(lines, "temperature"))
    assert header.nominal["nom_voltage"] == float(plain(lines, "nom_voltage"))
    assert header.thresholds["slew_upper_threshold_pct_fall"] == float(plain(lines, "slew_upper_threshold_pct_fall"))
    assert header.slew_derate_from_library == float(plain(lines, "slew_derate_from_library"))
    assert header.units["time_unit"] == plain(lines, "time_unit")
    cap = next(re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*\"(\w+)\"", line) for line in lines
               if "capacitive_load_unit" in line)
    assert header.units["capacitive_load_unit"] == f"{float(cap.group(1)):g}{cap.group(2)}"
    assert not [line for line in lines if line.strip().startswith("k_")] and header.derating == {}


def test_kit_lists_every_file_with_ccsnoise():
    result = corners.listing("sky130A", LIBRARY, None)
    assert result.errors == []
    names = [h.file for h in result.headers]
    assert names == [p.name for p in kit_files()]
    assert sum(name.endswith("_ccsnoise.lib") for name in names) == 2


def test_case_header_fields():
    header = corners.read_header(CASES / "liberty_header_ok.lib")
    assert header.library == "case_ss_n20C_1v50"
    assert header.process == "ss"
    assert header.operating_conditions == {
        "ss_n20C_1v50": {"process": 1.2, "voltage": 1500.0, "temperature": -20.0},
        "ss_n20C_1v40": {"process": 1.2, "voltage": 1400.0, "temperature": -20.0}}
    # the default group, not the last one, and millivolts read as volts
    assert header.voltage_v == pytest.approx(1.5)
    assert header.temperature_c == -20.0
    assert header.thresholds["input_threshold_pct_fall"] == 45
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 30
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 90
    assert header.derating == {"k_volt_cell_rise": 0.25, "k_temp_cell_fall": 0.0015}
    assert header.slew_derate_from_library == 0.6
    assert header.units == {"time_unit": "1ps", "voltage_unit": "1mV", "current_unit": "1uA",
                            "capacitive_load_unit": "1ff", "leakage_power_unit": "1pW",
                            "pulling_resistance_unit": "1ohm"}


# matching and the temperature range

def corner(temp, vdd=1.95, process="ff"):
    return config.Corner("c", process, vdd, temp)


@pytest.fixture(scope="module")
def headers():
    return [corners.read_header(p) for p in kit_files()]


def test_project_corners_on_kit(headers):
    rows = {r.corner.name: r for r in corners.corner_rows(
        list(config.load_corners(ROOT / "corners.yaml").values()), headers, "sky130A")}
    assert rows["tt_025C_1v80"].shipped == ["sky130_fd_sc_hd__tt_025C_1v80.lib"]
    assert rows["hot_low_supply"].shipped == []
    assert rows["cold_high_supply"].shipped == []
    assert not any(r.extrapolated for r in rows.values())


def test_corners_yaml_mirrors_agree(headers):
    # the `mirrors` note of corners.yaml names the library that the command finds, or none
    data = yaml.safe_load((ROOT / "corners.yaml").read_text())
    for row in data["corners"]:
        c = config.Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
        found = [h.library for h in headers if corners.matches(c, h)]
        if row["mirrors"].startswith("none"):
            assert found == [], row
        else:
            assert set(found) == {row["mirrors"]}, row


def test_voltage_matches_but_temperature_does_not(headers):
    row = corners.corner_rows([corner(25)], headers, "sky130A")[0]
    assert [h.file for h in headers if h.process == "ff" and h.voltage_v == 1.95 and h.temperature_c == -40]
    assert row.shipped == []


def test_match_takes_both_files_of_a_corner(headers):
    row = corners.corner_rows([corner(-40)], headers, "sky130A")[0]
    assert row.shipped == ["sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"]


def test_match_needs_the_process(headers):
    row = corners.corner_rows([corner(-40, 1.60, "tt")], headers, "sky130A")[0]
    assert row.shipped == []
    row = corners.corner_rows([corner(-40, 1.60, "ss")], headers, "sky130A")[0]
    assert row.shipped == ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"]


def test_voltage_just_off_does_not_match(headers):
    assert corners.corner_rows([corner(-40, 1.95 + 2 * corners.VOLTAGE_MATCH_V)], headers, "sky130A")[0].shipped == []


@pytest.mark.parametrize("temp, outside", [(-40, False), (125, False), (-40.01, True), (125.01, True), (25, False)])
def test_temperature_range_ends(temp, outside):
    assert corners.extrapolated(temp, "sky130A") is outside


def test_extrapolated_case(capsys):
    status, out, err = run(capsys, "--corners", str(CASES / "corners_extrapolated.yaml"))
    assert status == 0, err
    rows = {line.split()[0]: line for line in out.splitlines() if line.split()}
    assert rows["hot_above_range"].rstrip().endswith("extrapolated")
    assert "missing" in rows["hot_above_range"]
    assert rows["cold_at_limit"].rstrip().endswith("in range")
    assert "sky130_fd_sc_hd__ff_n40C_1v95.lib" in rows["cold_at_limit"]
    assert rows["hot_at_limit"].rstrip().endswith("in range")


# command output

def test_json_output(capsys):
    status, out, _ = run(capsys, "--json", "--corners", str(ROOT / "corners.yaml"))
    assert status == 0
    data = json.loads(out)
    assert len(data["shipped"]) == len(kit_files())
    assert data["temperature_range_c"] == [-40.0, 125.0]
    status_of = {c["name"]: c["status"] for c in data["corners"]}
    assert status_of == {"tt_025C_1v80": "shipped", "hot_low_supply": "missing", "cold_high_supply": "missing"}


def test_text_has_every_file(capsys):
    status, out, _ = run(capsys, "--corners", str(ROOT / "corners.yaml"))
    assert status == 0
    for path in kit_files():
        assert path.name in out


# bad input

def test_unknown_kit(capsys):
    status, out, err = run(capsys, "--kit", "nokit")
    assert status != 0
    assert "unknown kit 'nokit'" in err


def test_folder_without_liberty(tmp_path, monkeypatch, capsys):
    folder = fake_kit(tmp_path, monkeypatch)
    status, out, err = run(capsys, "--corners", str(ROOT / "corners.yaml"))
    assert status != 0
    assert f"{folder}: no Liberty file" in err
    # the corners are still printed, each missing
    assert re.search(r"^tt_025C_1v80 .* missing", out, re.M)


def test_missing_library_folder(tmp_path, monkeypatch, capsys):
    fake_kit(tmp_path, monkeypatch)
    status, _, err = run(capsys, "--library", "no_such_library")
    assert status != 0
    assert "no_such_library" in err and "not found" in err


@pytest.mark.parametrize("case, words", [
    ("liberty_header_truncated.lib", ["no `cell (` group", "truncated"]),
    ("liberty_header_no_operating_conditions.lib", ["missing group `operating_conditions`"]),
    ("liberty_header_garbled.lib", ["syntax error", "line"]),
])
def test_bad_header_named_and_others_printed(tmp_path, monkeypatch, capsys, case, words):
    folder = fake_kit(tmp_path, monkeypatch, "liberty_header_ok.lib", case)
    status, out, err = run(capsys, "--corners", str(ROOT / "corners.yaml"))
    assert status != 0
    assert str(folder / case) in err
    for word in words:
        assert word in err, err
    assert "liberty_header_ok.lib" in out
    assert case not in out


def test_header_missing_field(tmp_path):
    text = (CASES / "liberty_header_ok.lib").read_text().replace('    slew_upper_threshold_pct_fall : 70;\n', "")
    path = tmp_path / "case.lib"
    path.write_text(text)
    with pytest.raises(corners.CornersError, match=r"case.lib: missing field `slew_upper_threshold_pct_fall`"):
        corners.read_header(path)


def test_operating_conditions_missing_voltage(tmp_path):
    text = (CASES / "liberty_header_ok.lib").read_text().replace("        voltage : 1400;\n", "", 1)
    path = tmp_path / "case.lib"
    path.write_text(text)
    with pytest.raises(corners.CornersError, match=r"operating_conditions \(ss_n20C_1v40\): missing field `voltage`"):
        corners.read_header(path)


def test_default_names_no_group(tmp_path):
    text = (CASES / "liberty_header_ok.lib").read_text().replace(
        'default_operating_conditions : "ss_n20C_1v50"', 'default_operating_conditions : "ss_n20C_1v60"')
    path = tmp_path / "case.lib"
    path.write_text(text)
    with pytest.raises(corners.CornersError, match="default_operating_conditions"):
        corners.read_header(path)


def test_corners_yaml_missing_field(capsys):
    status, out, err = run(capsys, "--corners", str(CASES / "corners_missing_vdd.yaml"))
    assert status != 0
    assert "corners_missing_vdd.yaml: corners[1]: missing field `vdd`" in err
    # the shipped rows and the corner that read are still printed
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib" in out
    assert re.search(r"^tt_025C_1v80 .* shipped", out, re.M)


def test_corners_yaml_absent(tmp_path, capsys):
    status, out, err = run(capsys, "--corners", str(tmp_path / "corners.yaml"))
    assert status != 0
    assert "corners.yaml: file not found" in err
    assert "sky130_fd_sc_hd__tt_025C_1v80.lib" in out


def test_unknown_process_word(tmp_path, monkeypatch, capsys):
    folder = fake_kit(tmp_path, monkeypatch, "liberty_header_ok.lib")
    path = folder / "liberty_header_ok.lib"
    path.write_text(path.read_text().replace("ss_n20C_1v50", "xx_n20C_1v50"))
    status, out, err = run(capsys, "--corners", str(ROOT / "corners.yaml"))
    assert status != 0
    assert f"{path}: field `default_operating_conditions` 'xx_n20C_1v50' does not begin with a process" in err


@pytest.mark.parametrize("path", sorted((ROOT / "lib").glob("odcw__*.lib")), ids=lambda p: p.name)
def test_own_library_states_the_kit_thresholds(path):
    own = corners.read_header(path)
    shipped = corners.read_header(kit.liberty_dir("sky130A", LIBRARY) / "sky130_fd_sc_hd__tt_025C_1v80.lib")
    assert own.thresholds == shipped.thresholds
    assert own.units == shipped.units
    assert own.slew_derate_from_library == shipped.slew_derate_from_library


def test_committed_report_is_current():
    # reports/corners-sky130A.txt is `make corners` output: a generator line, then the tables
    lines = (ROOT / "reports" / "corners-sky130A.txt").read_text().splitlines(keepends=True)
    assert lines[0].startswith("# Generated by `make corners`")
    fresh = corners.render(corners.listing("sky130A", LIBRARY, ROOT / "corners.yaml"))
    assert "".join(lines[1:]) == fresh


@pytest.mark.parametrize("old, new, words", [
    ("temperature : -20;", "temperature : 25;", "the name states -20 C, field `temperature` is 25"),
    ("voltage : 1500;", "voltage : 1600;", "the name states 1.5 V, field `voltage` is 1.6 V"),
])
def test_name_against_values(tmp_path, monkeypatch, capsys, old, new, words):
    folder = fake_kit(tmp_path, monkeypatch, "liberty_header_ok.lib")
    path = folder / "liberty_header_ok.lib"
    path.write_text(path.read_text().replace(old, new, 1))
    status, out, err = run(capsys, "--corners", str(ROOT / "corners.yaml"))
    assert status != 0
    assert f"{path}: operating_conditions (ss_n20C_1v50): {words}" in err, err


def test_name_agrees_with_values(tmp_path, monkeypatch, capsys):
    fake_kit(tmp_path, monkeypatch, "liberty_header_ok.lib")
    status, out, err = run(capsys, "--corners", str(ROOT / "corners.yaml"))
    assert status == 0, err
    assert "liberty_header_ok.lib" in out
