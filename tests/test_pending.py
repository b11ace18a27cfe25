"""Pending list guard."""
from pathlib import Path

import pytest

from odcw import pending

ROOT = Path(__file__).resolve().parents[1]


def _rows(tmp_path, text):
    p = tmp_path / "pending"
    p.write_text(text)
    return pending.read(p)


def test_committed_list_passes():
    assert pending.main([str(ROOT / "signoff" / "pending")]) == 0


def test_missing_file_fails(tmp_path):
    assert pending.main([str(tmp_path / "nothing")]) == 1


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="without a reason"):
        _rows(tmp_path, "odcw:liberty:x/present\n")


def test_garbled_key_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="not NAME:CHECK"):
        _rows(tmp_path, "odcw_no_colon  a reason\n")


@pytest.mark.parametrize("key", ["odcw:arcs", "odcw:arcs:recovery/RESET_B/rise", "calib:reference",
                                 "odcw:verify:odcw_dfsr_1", "odcw:timed-path", "sample:arcs:pulse/CLK/rise",
                                 "calib-sample:reference:tt_025C_1v80", "*:arcs", "nokit-sample:reference"])
def test_accuracy_checks_fail(tmp_path, key):
    assert pending.problems(_rows(tmp_path, f"{key}  measured 7% off\n"))


@pytest.mark.parametrize("key", ["odcw:liberty:cold_high_supply/present", "odcw:liberty:odcw_dfsr_1/hot_low_supply/present"])
def test_left_out_parts_pass(tmp_path, key):
    assert pending.problems(_rows(tmp_path, f"{key}  left out: 7% off\n")) == []


def test_plan_row_must_say_not_built(tmp_path):
    assert pending.problems(_rows(tmp_path, "plan:cell/x  half done\n"))
    assert pending.problems(_rows(tmp_path, "plan:cell/x  not built yet: the cell\n")) == []


def test_duplicate_row_fails(tmp_path):
    assert pending.problems(_rows(tmp_path, "plan:a/b  not built yet: x\nplan:a/b  not built yet: y\n"))
