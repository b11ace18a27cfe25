"""odcw lint-lib: conditions, wires, deck levels, pin-level widths and step_ns."""
import json
from pathlib import Path

import pytest

from odcw import char, cli, config, lint, refine
from odcw.liberty.write import write_cell_lib

ROOT = Path(__file__).resolve().parents[1]
# the strobe cell's widths, its setup and hold tables left out
CELL = config.leave_out(config.load_cells(ROOT / "cellset.yaml")["odcw_strbcap_1"], ["setup", "hold"])
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
READ, PROGRAM = "RDEN&!PGMEN", "!RDEN&PGMEN"
RDEN_OPEN, PGMEN_OPEN = "STROBE&!PGMEN", "STROBE&!RDEN"
MODE_WIRES = "  wire rden_open = STROBE & !PGMEN;\n  wire pgmen_open = STROBE & !RDEN;"


def result() -> dict:
    """The strobe cell's widths: read 0.2 ns, program 4 ns and more at slow slews, low widths at the floor."""
    grids = {}
    for arc in CELL.arcs:
        axis = char.axes(arc)[0]
        low = arc.sense == "low"
        values = {(x,): refine.Value(x / 0.6 if low else (4.0 if arc.when == PROGRAM else 0.2) + 0.1 * i,
                                     edge_limited=low) for i, x in enumerate(axis)}
        grids[arc.name] = refine.Grid([axis], values)
        grids[arc.name].status = "met"
    return char.result_dict(CELL, CORNER, grids)


def write(tmp_path: Path, res: dict, text_change=None) -> Path:
    path = tmp_path / "odcw_strbcap_1.lib"
    write_cell_lib(res, path, "lint test")
    if text_change:
        path.write_text(text_change(path.read_text()))
    return path


def found(path: Path, **kwargs) -> list[str]:
    findings, _ = lint.lint([path], **kwargs)
    print("\n".join(findings) or "no finding")
    return findings


def with_whens(first: str, second: str):
    def change(res):
        groups = [c for c in res["constraints"] if c["pin"] == "STROBE"]
        groups[0]["when"], groups[1]["when"] = first, second
    return change


@pytest.mark.parametrize("first, second", [("RDEN", READ), (READ, "RDEN")])
def test_overlapping_when_is_reported_in_both_orders(tmp_path, first, second):
    res = result()
    with_whens(first, second)(res)
    findings = found(write(tmp_path, res))
    # the timing groups and the pin-level groups of STROBE both overlap
    assert len(findings) == 2 and all("overlaps" in f and "RDEN=1 PGMEN=0" in f for f in findings)


@pytest.mark.parametrize("first, second", [(READ, PROGRAM), (PROGRAM, READ)])
def test_exclusive_modes_pass_in_both_orders(tmp_path, first, second):
    res = result()
    with_whens(first, second)(res)
    assert found(write(tmp_path, res)) == []


def test_garbled_when_is_an_error(tmp_path):
    res = result()
    with_whens("RDEN&&", PROGRAM)(res)
    with pytest.raises(lint.LintError, match=r"RDEN&&"):
        found(write(tmp_path, res))


def models(tmp_path: Path, body: str) -> Path:
    path = tmp_path / "model.v"
    path.write_text(f"module odcw_strbcap_1 (STROBE, D, RDEN, PGMEN, Q, Q_N);\n{body}\nendmodule\n")
    return path


def test_sdf_cond_against_the_wires(tmp_path):
    lib = write(tmp_path, result())
    assert found(lib, verilog=[ROOT / "cells"]) == []

    # a wire one row of the truth table off (RDEN=0 PGMEN=0), and a missing wire
    model = models(tmp_path, f"  wire strobe_rd = RDEN & !PGMEN;\n  wire strobe_pgm = ~RDEN;\n{MODE_WIRES}")
    findings = found(lib, verilog=[model])
    assert len(findings) == 2 and all("wire strobe_pgm = !RDEN differs from its when !RDEN&PGMEN at RDEN=0 PGMEN=0"
                                      in f for f in findings)
    model = models(tmp_path, f"  wire strobe_rd = RDEN && !PGMEN;\n{MODE_WIRES}")
    findings = found(lib, verilog=[model])
    assert len(findings) == 2 and all("sdf_cond strobe_pgm names no wire" in f for f in findings)

    # the mode pin widths against their own wires, one of them a row off (STROBE=1 RDEN=1)
    model = models(tmp_path, "  wire strobe_rd = RDEN & !PGMEN;\n  wire strobe_pgm = !RDEN & PGMEN;\n"
                             "  wire rden_open = STROBE & !PGMEN;\n  wire pgmen_open = STROBE;")
    findings = found(lib, verilog=[model])
    assert len(findings) == 2 and all("PGMEN" in f and "wire pgmen_open = STROBE differs from its when STROBE&!RDEN"
                                      in f for f in findings)


def test_swapped_sdf_cond_is_found(tmp_path):
    res = result()
    groups = [c for c in res["constraints"] if c["pin"] == "STROBE"]
    groups[0]["sdf_cond"], groups[1]["sdf_cond"] = groups[1]["sdf_cond"], groups[0]["sdf_cond"]
    findings = found(write(tmp_path, res), verilog=[ROOT / "cells"])
    assert len(findings) == 4 and all("differs from its when" in f for f in findings)


@pytest.mark.parametrize("step_ps, reported", [(0.0, False), (1.0, True)])
def test_pin_level_one_step_below_the_table(tmp_path, step_ps, reported):
    def lower(text):
        line = next(x for x in text.splitlines() if "constraint_high" in x)
        value = float(line.split(":")[1].strip(" ;"))
        return text.replace(line, line.split(":")[0] + f": {value - step_ps / 1000:.10f};", 1)

    findings = found(write(tmp_path, result(), lower))
    assert bool(findings) == reported
    if reported:
        assert "constraint_high" in findings[0] and "not edge-limited" in findings[0]


def test_deck_levels(tmp_path):
    lib = write(tmp_path, result())
    # a width's deck levels leave out its own pin
    levels = {READ: {"RDEN": 1, "PGMEN": 0, "D": 0}, PROGRAM: {"RDEN": 0, "PGMEN": 1, "D": 1},
              RDEN_OPEN: {"STROBE": 1, "PGMEN": 0, "D": 0}, PGMEN_OPEN: {"STROBE": 1, "RDEN": 0, "D": 1}}
    rows = [{"pin": a.pin, "related_pin": a.related, "timing_type": a.timing_type, "when": a.when,
             "levels": [levels[a.when]]} for a in CELL.arcs]
    folder = tmp_path / "records"
    folder.mkdir()
    (folder / "odcw_strbcap_1.json").write_text(json.dumps({"deck_levels": {"constraints": rows, "delays": []}}))
    assert found(lib, records=[folder]) == []

    # the program arcs' decks held read-mode levels
    for row in rows:
        if row["when"] == PROGRAM:
            row["levels"] = [levels[READ]]
    (folder / "odcw_strbcap_1.json").write_text(json.dumps({"deck_levels": {"constraints": rows, "delays": []}}))
    findings = found(lib, records=[folder])
    assert len(findings) == 2 and all("false at the levels the deck held (D=0 PGMEN=0 RDEN=1)" in f for f in findings)

    # the PGMEN widths' decks held RDEN's levels, which leave RDEN out
    for row in rows:
        row["levels"] = [levels[RDEN_OPEN] if row["when"] == PGMEN_OPEN else levels[row["when"]]]
    (folder / "odcw_strbcap_1.json").write_text(json.dumps({"deck_levels": {"constraints": rows, "delays": []}}))
    findings = found(lib, records=[folder])
    assert len(findings) == 2 and all("PGMEN" in f and "(D=0 PGMEN=0 STROBE=1)" in f for f in findings)

    # no record is an error, not a pass
    with pytest.raises(lint.LintError, match="no record odcw_strbcap_1.json"):
        found(lib, records=[tmp_path / "none"])


@pytest.mark.parametrize("step_ns, reported", [(4.4001, False), (4.3999, True)])
def test_step_ns_just_past_the_slowest_write(tmp_path, step_ns, reported):
    # the largest program width is 4.0 + 0.1 * 4 ns, and the cell has no delay table here
    signoff = tmp_path / "odcw.toml"
    signoff.write_text(f'[[cell]]\nname = "odcw_strbcap_1"\nstep_ns = {step_ns}\n')
    findings = found(write(tmp_path, result()), signoff=signoff)
    assert bool(findings) == reported


def test_command_exit_codes(tmp_path, capsys):
    lib = write(tmp_path, result())
    assert cli.main(["lint-lib", str(lib), "--verilog", str(ROOT / "cells")]) == 0
    res = result()
    with_whens("RDEN", READ)(res)
    (tmp_path / "bad").mkdir()
    bad = write(tmp_path / "bad", res)
    assert cli.main(["lint-lib", str(bad)]) == 1
    assert cli.main(["lint-lib", str(tmp_path / "none.lib")]) == 2
    out = capsys.readouterr().out
    assert "odcw lint-lib: odcw_strbcap_1 STROBE timing (min_pulse_width, related_pin STROBE, when RDEN)" in out
