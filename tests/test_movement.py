"""First entries of two libraries."""
import pytest

from odcw import movement

HEAD = '''library ("case") {
    time_unit : "%s";
    capacitive_load_unit (1, "pf");
    cell ("c") {
        pin ("D") { direction : input; capacitance : %s; }
        pin ("Q") {
            direction : output;
            timing () {
                related_pin : "D";
                timing_type : combinational;
                cell_rise ("t") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("%s, 0.5", "0.6, 0.7"); }
            }
        }
    }
}
'''


def write(tmp_path, name, delay, capacitance="0.0015", unit="1ns"):
    path = tmp_path / name
    path.write_text(HEAD % (unit, capacitance, delay))
    return path


def test_change_in_both_orders(tmp_path):
    low, high = write(tmp_path, "low.lib", "0.200"), write(tmp_path, "high.lib", "0.250", "0.0020")
    up = {r["place"][3]: r for r in movement.compare(movement.first_entries(low), movement.first_entries(high))}
    down = {r["place"][3]: r for r in movement.compare(movement.first_entries(high), movement.first_entries(low))}
    assert up["cell_rise"]["change"] == pytest.approx(0.050) and up["cell_rise"]["relative"] == pytest.approx(0.25)
    assert down["cell_rise"]["change"] == pytest.approx(-0.050) and down["cell_rise"]["relative"] == pytest.approx(-0.2)
    assert up["capacitance"]["change"] == pytest.approx(0.0005)
    assert up["cell_rise"]["index"] == (0.01, 0.001) and up["cell_rise"]["same_index"]


def test_rendered_units(tmp_path):
    low, high = write(tmp_path, "low.lib", "0.200"), write(tmp_path, "high.lib", "0.250", "0.0020")
    text = movement.render(movement.compare(movement.first_entries(low), movement.first_entries(high)), low, high)
    assert "| c | Q | D combinational | cell_rise | 0.01, 0.001 | 200.0 ps | 250.0 ps | +50.0 ps | +25.0 |" in text
    assert "| 1.500 fF | 2.000 fF | +0.500 fF | +33.3 |" in text


def test_a_table_in_one_library_only(tmp_path):
    one = write(tmp_path, "one.lib", "0.200")
    other = tmp_path / "other.lib"
    other.write_text((tmp_path / "one.lib").read_text().replace("cell_rise", "cell_fall"))
    rows = movement.compare(movement.first_entries(one), movement.first_entries(other))
    absent = {r["place"][3]: (r["before"], r["after"]) for r in rows if "change" not in r}
    assert absent == {"cell_rise": (pytest.approx(0.2), None), "cell_fall": (None, pytest.approx(0.2))}


@pytest.mark.parametrize("unit", ["1ps", "10ns"])
def test_other_time_unit_fails(tmp_path, unit, capsys):
    good, other = write(tmp_path, "good.lib", "0.2"), write(tmp_path, "other.lib", "200", unit=unit)
    assert movement.main([str(good), str(other)]) == 2
    assert "time unit" in capsys.readouterr().err


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    good = write(tmp_path, "good.lib", "0.2")
    assert movement.main([str(good), str(tmp_path / "none.lib")]) == 2
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(good.read_text()[:-40])
    assert movement.main([str(good), str(garbled)]) == 2
    assert "garbled.lib" in capsys.readouterr().err


def test_report_names_the_command(tmp_path):
    low, high = write(tmp_path, "low.lib", "0.200"), write(tmp_path, "high.lib", "0.250")
    report = tmp_path / "out" / "movement.md"
    assert movement.main([str(low), str(high), "--report", str(report)]) == 0
    text = report.read_text()
    assert text.startswith("# First entries: low.lib against high.lib\n\nMade by `python3 -m odcw.movement ")
    assert "| 200.0 ps | 250.0 ps | +50.0 ps | +25.0 |" in text
