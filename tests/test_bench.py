"""Bench counts and run limit."""

import json
from pathlib import Path

import pytest

from odcw import bench, config

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"odcw_dfsr_1": config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]}
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
HOT = config.corner(ROOT / "corners.yaml", "hot_low_supply")
# an epoch second, whole so that the spans below subtract exactly
EPOCH = 1_767_225_600.0

DELAYS = {"entries": 392, "transient_runs": 500, "transient_runs_cached": 4, "decks": 32, "cpu_seconds": 75.0,
          "simulated_ns": 3000.0, "simulated_ns_cached": 20.0}
CHAR = {"entries": 56, "rounds": 19, "transient_runs": 4000, "transient_runs_cached": 300, "decks": 60,
        "model_loads": 50, "cpu_seconds": 900.0, "tran_seconds": 700.0, "probes": 1500,
        "retried_points": 3, "references": 70, "check_runs": 1200, "simulated_ns": 20000.0,
        "simulated_ns_cached": 1500.0, "delays": DELAYS, "wall_start": EPOCH, "wall_end": EPOCH + 400.0}
VERIFY = {"entries": 0, "rounds": 0, "transient_runs": 180, "transient_runs_cached": 20, "decks": 4,
          "model_loads": 3, "cpu_seconds": 100.0, "tran_seconds": 50.0, "probes": 100,
          "retried_points": 1, "simulated_ns": 2000.0, "simulated_ns_cached": 100.0, "wall_start": EPOCH + 400.0,
          "wall_end": EPOCH + 430.0}


def test_combine_sums_by_hand():
    out = bench.combine(CHAR, VERIFY)
    # 4000 + 180 = 4180 simulated, 300 + 20 = 320 cached, 4180 + 320 = 4500 needed
    assert (out["transient_runs"], out["transient_runs_cached"], out["runs_needed"]) == (4180, 320, 4500)
    # decks 60 + 4, model loads 50 + 3, CPU 900 + 100 s, tran 700 + 50 s: share 750 / 1000
    assert (out["decks"], out["model_loads"]) == (64, 53)
    assert (out["cpu_seconds"], out["tran_seconds"], out["tran_share"]) == (1000.0, 750.0, 0.75)
    # rounds and entries are the search's, not summed; retried points 3 + 1
    assert (out["rounds"], out["entries"], out["retried_points"]) == (19, 56, 4)
    # 4500 runs over 56 entries
    assert out["runs_per_entry"] == pytest.approx(4500 / 56)
    # the char's references and checks, the verify's 180 + 20 gate runs, 1000 CPU-s over 56 entries
    assert (out["references"], out["check_runs"], out["gate_runs"]) == (70, 1200, 200)
    assert out["cpu_per_entry"] == pytest.approx(1000 / 56)
    # 20000 + 1500 + 2000 + 100 ns of transient time
    assert out["ns_needed"] == pytest.approx(23600.0)


@pytest.mark.parametrize("key", ["references", "check_runs"])
def test_missing_char_breakdown_is_an_error(key):
    partial = dict(CHAR)
    del partial[key]
    with pytest.raises(KeyError, match=key):
        bench.combine(partial, VERIFY)


def test_missing_count_is_an_error():
    partial = dict(CHAR)
    del partial["model_loads"]
    with pytest.raises(KeyError, match="model_loads"):
        bench.combine(partial, VERIFY)


def test_tran_share_none_without_cpu():
    zero = dict(CHAR, cpu_seconds=0.0, tran_seconds=0.0)
    assert bench.combine(zero, dict(VERIFY, cpu_seconds=0.0, tran_seconds=0.0))["tran_share"] is None


def write(tmp_path, char_runs, verify_runs, verify=True, delays=DELAYS):
    folder = tmp_path / "lib" / CORNER.name
    folder.mkdir(parents=True)
    char = dict(CHAR, transient_runs=char_runs, delays=delays)
    if delays is None:
        del char["delays"]
    (folder / "odcw_dfsr_1.stats.json").write_text(json.dumps(char))
    if verify:
        (folder / "odcw_dfsr_1.verify.stats.json").write_text(json.dumps(dict(VERIFY, transient_runs=verify_runs)))


def status(tmp_path):
    return bench.bench(CELLS, [CORNER], tmp_path)


def test_limit_exactly_met(tmp_path):
    # 7980 + 300 + 200 + 20 = 8500 = run_limit
    assert CELLS["odcw_dfsr_1"].run_limit == 8500
    write(tmp_path, 7980, 200)
    assert status(tmp_path) == 0


def test_one_run_over_limit(tmp_path, capsys):
    write(tmp_path, 7980, 201)
    assert status(tmp_path) == 1
    # 7980 + 300 + 201 + 20 = 8501: the table row is flagged
    assert "8181 + 320 / 8500 **over**" in capsys.readouterr().out


def test_simulated_ns_exactly_at_and_one_over_limit(tmp_path, capsys):
    limit = CELLS["odcw_dfsr_1"].simulated_ns_limit
    folder = tmp_path / "lib" / CORNER.name
    folder.mkdir(parents=True)
    (folder / "odcw_dfsr_1.verify.stats.json").write_text(json.dumps(VERIFY))
    # char ns + 1500 cached + 2000 + 100 of verify = the limit, then 1 ns more
    for extra, code in ((0, 0), (1, 1)):
        char = dict(CHAR, transient_runs=100, simulated_ns=limit - 3600.0 + extra)
        (folder / "odcw_dfsr_1.stats.json").write_text(json.dumps(char))
        assert status(tmp_path) == code
    assert f"{limit + 1} / {limit}" in capsys.readouterr().out


def test_delay_ns_over_limit(tmp_path, capsys):
    limit = CELLS["odcw_dfsr_1"].delays.simulated_ns_limit
    write(tmp_path, 100, 10, delays=dict(DELAYS, simulated_ns=limit - 20.0 + 1))
    assert status(tmp_path) == 1
    assert f"{limit + 1} / {limit}" in capsys.readouterr().out


def test_missing_verify_stats(tmp_path, capsys):
    write(tmp_path, 100, 10, verify=False)
    assert status(tmp_path) == 1
    assert "odcw_dfsr_1.verify.stats.json" in capsys.readouterr().err


def test_missing_build(tmp_path):
    assert status(tmp_path) == 1


def test_delay_runs_exactly_at_their_limit(tmp_path, capsys):
    # 596 + 4 = 600 = delays.run_limit
    assert CELLS["odcw_dfsr_1"].delays.run_limit == 600
    write(tmp_path, 100, 10, delays=dict(DELAYS, transient_runs=596))
    assert status(tmp_path) == 0
    # CPU-s of the cell-corner: 900 + 100 + 75
    limit = CELLS["odcw_dfsr_1"].delays.simulated_ns_limit
    assert f"| 600 / 600 | 3020 / {limit} | 32 | 75.0 | 1075.0 |" in capsys.readouterr().out


def test_one_delay_run_over_its_limit(tmp_path, capsys):
    write(tmp_path, 100, 10, delays=dict(DELAYS, transient_runs=597))
    assert status(tmp_path) == 1
    assert "601 / 600 **over**" in capsys.readouterr().out


def test_missing_delay_counts(tmp_path, capsys):
    write(tmp_path, 100, 10, delays=None)
    assert status(tmp_path) == 1
    assert "odcw_dfsr_1 at tt_025C_1v80: 'delays'" in capsys.readouterr().err


def write_run(tmp_path, corner, char_cpu, char_span, verify_span, char_extra=None, verify_extra=None):
    """Stats of one cell-corner with its CPU-s and the spans of char and verify, in seconds after EPOCH."""
    folder = tmp_path / "lib" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    char = dict(CHAR, transient_runs=100, cpu_seconds=char_cpu, wall_start=EPOCH + char_span[0],
                wall_end=EPOCH + char_span[1]) | (char_extra or {})
    verify = dict(VERIFY, transient_runs=10, wall_start=EPOCH + verify_span[0],
                  wall_end=EPOCH + verify_span[1]) | (verify_extra or {})
    for key in [k for k, v in char.items() if v is None]:
        del char[key]
    for key in [k for k, v in verify.items() if v is None]:
        del verify[key]
    (folder / "odcw_dfsr_1.stats.json").write_text(json.dumps(char))
    (folder / "odcw_dfsr_1.verify.stats.json").write_text(json.dumps(verify))


def two_runs(tmp_path):
    # tt: 900 + 75 + 100 = 1075 CPU-s over char 0..400 s and verify 400..430 s, 430 wall s
    write_run(tmp_path, CORNER, 900.0, (0.0, 400.0), (400.0, 430.0))
    # hot: 1225 + 75 + 100 = 1400 CPU-s over char 200..700 s and verify 700..900 s, 700 wall s
    write_run(tmp_path, HOT, 1225.0, (200.0, 700.0), (700.0, 900.0))


def test_busy_workers_by_hand(tmp_path, capsys):
    two_runs(tmp_path)
    assert bench.bench(CELLS, [CORNER, HOT], tmp_path, as_json=True) == 0
    out = json.loads(capsys.readouterr().out)
    rows = {r["corner"]: r for r in out["cell_corners"]}

    # 1075 / 430 = 2.5 and 1400 / 700 = 2.0 busy workers
    tt, hot = rows["tt_025C_1v80"], rows["hot_low_supply"]
    assert (tt["total_cpu_seconds"], tt["wall_seconds"], tt["busy_workers"]) == (1075.0, 430.0, 2.5)
    assert (hot["total_cpu_seconds"], hot["wall_seconds"], hot["busy_workers"]) == (1400.0, 700.0, 2.0)

    # 2475 CPU-s from 0 to 900 s, 2475 / 900 = 2.75, less than the 4.5 of the summed spans
    run = out["run"]
    assert run == {"cell_corner_count": 2, "total_cpu_seconds": 2475.0, "wall_start": EPOCH,
                   "wall_end": EPOCH + 900.0, "wall_seconds": 900.0, "busy_workers": 2.75}

    # the same figures in the tables
    assert bench.bench(CELLS, [CORNER, HOT], tmp_path) == 0
    text = capsys.readouterr().out
    assert "| odcw_dfsr_1 | tt_025C_1v80 | 1075.0 | 430.0 | 2.50 |" in text
    assert "| odcw_dfsr_1 | hot_low_supply | 1400.0 | 700.0 | 2.00 |" in text
    assert ("Whole run (2 cell-corners): 2475.0 CPU-s over 900.0 wall s from the earliest start to the latest end, "
            "2.75 busy workers on average.") in text


@pytest.mark.parametrize("order", ["earlier first", "earlier last"])
def test_whole_run_wall_in_either_order(tmp_path, capsys, order):
    two_runs(tmp_path)
    corners = [CORNER, HOT] if order == "earlier first" else [HOT, CORNER]
    assert bench.bench(CELLS, corners, tmp_path, as_json=True) == 0
    out = json.loads(capsys.readouterr().out)
    assert [r["corner"] for r in out["cell_corners"]] == [c.name for c in corners]
    assert (out["run"]["wall_seconds"], out["run"]["busy_workers"]) == (900.0, 2.75)


@pytest.mark.parametrize("part", ["char", "verify"])
@pytest.mark.parametrize("key", ["wall_start", "wall_end"])
def test_missing_wall_field_names_the_cell_corner(tmp_path, capsys, part, key):
    two_runs(tmp_path)
    write_run(tmp_path, HOT, 1225.0, (200.0, 700.0), (700.0, 900.0), **{f"{part}_extra": {key: None}})
    assert bench.bench(CELLS, [CORNER, HOT], tmp_path) == 1
    captured = capsys.readouterr()
    file = "odcw_dfsr_1.stats.json" if part == "char" else "odcw_dfsr_1.verify.stats.json"
    assert f"odcw bench: error: odcw_dfsr_1 at hot_low_supply: '{file} lacks {key}'" in captured.err

    # no row and no whole run over a zero
    assert "| odcw_dfsr_1 | hot_low_supply |" not in captured.out
    assert "Whole run: not summed, as 1 cell-corner could not be read." in captured.out


@pytest.mark.parametrize("part", ["char", "verify"])
def test_end_before_start_fails(tmp_path, capsys, part):
    two_runs(tmp_path)
    # the run of `part` ends at 400 s, 30 s before it starts
    spans = {"char": ((430.0, 400.0), (430.0, 460.0)), "verify": ((0.0, 400.0), (430.0, 400.0))}[part]
    write_run(tmp_path, CORNER, 900.0, *spans)
    assert bench.bench(CELLS, [CORNER, HOT], tmp_path, as_json=True) == 1
    captured = capsys.readouterr()
    file = "odcw_dfsr_1.stats.json" if part == "char" else "odcw_dfsr_1.verify.stats.json"
    assert (f"odcw bench: error: odcw_dfsr_1 at tt_025C_1v80: {file}: "
            "wall_end 1767226000.0 is before wall_start 1767226030.0") in captured.err
    out = json.loads(captured.out)
    assert [r["corner"] for r in out["cell_corners"]] == ["hot_low_supply"] and out["run"] is None


def test_wall_field_not_a_number(tmp_path, capsys):
    write_run(tmp_path, CORNER, 900.0, (0.0, 400.0), (400.0, 430.0), verify_extra={"wall_end": "soon"})
    assert bench.bench(CELLS, [CORNER], tmp_path) == 1
    assert "odcw_dfsr_1.verify.stats.json: wall_end is 'soon', not a time" in capsys.readouterr().err


def test_zero_wall_time_has_no_ratio(tmp_path, capsys):
    write_run(tmp_path, CORNER, 900.0, (0.0, 0.0), (0.0, 0.0))
    assert bench.bench(CELLS, [CORNER], tmp_path, as_json=True) == 0
    out = json.loads(capsys.readouterr().out)
    assert out["cell_corners"][0]["busy_workers"] is None and out["run"]["busy_workers"] is None
