"""Bench counts and run limit."""

import json
from pathlib import Path

import pytest

from odcw import bench, config

ROOT = Path(__file__).resolve().parents[1]
CELLS = {"odcw_dfsr_1": config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]}
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")

DELAYS = {"entries": 392, "transient_runs": 500, "transient_runs_cached": 4, "decks": 32, "cpu_seconds": 75.0,
          "simulated_ns": 3000.0, "simulated_ns_cached": 20.0}
CHAR = {"entries": 56, "rounds": 19, "transient_runs": 4000, "transient_runs_cached": 300, "decks": 60,
        "model_loads": 50, "cpu_seconds": 900.0, "tran_seconds": 700.0, "probes": 1500,
        "retried_points": 3, "references": 70, "check_runs": 1200, "simulated_ns": 20000.0,
        "simulated_ns_cached": 1500.0, "delays": DELAYS}
VERIFY = {"entries": 0, "rounds": 0, "transient_runs": 180, "transient_runs_cached": 20, "decks": 4,
          "model_loads": 3, "cpu_seconds": 100.0, "tran_seconds": 50.0, "probes": 100,
          "retried_points": 1, "simulated_ns": 2000.0, "simulated_ns_cached": 100.0}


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
    # 6480 + 300 + 200 + 20 = 7000 = run_limit
    assert CELLS["odcw_dfsr_1"].run_limit == 7000
    write(tmp_path, 6480, 200)
    assert status(tmp_path) == 0


def test_one_run_over_limit(tmp_path, capsys):
    write(tmp_path, 6480, 201)
    assert status(tmp_path) == 1
    # 6480 + 300 + 201 + 20 = 7001: the table row is flagged
    assert "6681 + 320 / 7000 **over**" in capsys.readouterr().out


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
