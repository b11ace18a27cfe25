"""Recovery at a slow release, against the committed library."""
from pathlib import Path

import pytest

from odcw import config
from test_built_figures import recovery_table, recovery_takes_around

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"


@pytest.mark.spice
def test_recovery_at_a_slow_release_against_the_written_table(tmp_path):
    # the committed table off its grid, CLK 0.242 ns and RESET_B 1.375 ns, d_ref at that point
    table = recovery_table(ROOT / "lib" / f"odcw__{CORNER}.lib")
    conditions = config.corner(ROOT / "corners.yaml", CORNER)
    v, takes = recovery_takes_around(conditions, tmp_path, table, 0.242, 1.375)
    assert takes == {"plus": True, "minus": False}, (v, takes)
