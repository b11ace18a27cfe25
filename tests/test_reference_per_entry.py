"""Recovery at a slow release, against the committed library."""
from pathlib import Path

import pytest

from odcw import config
from odcw.liberty import read
from test_built_figures import _recovery_takes

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"


@pytest.mark.spice
def test_recovery_at_a_slow_release_against_the_written_table(tmp_path):
    # read the committed table off its grid: CLK 0.242 ns, RESET_B 1.375 ns
    corner = config.corner(ROOT / "corners.yaml", CORNER)
    library = read.load(ROOT / "lib" / f"odcw__{CORNER}.lib")
    pin = read.pin(read.cell(library, "odcw_dfsr_1"), "RESET_B")
    (group,) = read.timing_groups(pin, library, related_pin="CLK", timing_type="recovery_rising")
    clk, reset = 0.242, 1.375
    v = group.tables["rise_constraint"].lookup().at(clk, reset)
    print(f"{CORNER}: CLK {clk} ns, RESET_B {reset} ns, V {v * 1000:.1f} ps")

    # d_ref from this point's own transitions, the release 3 ns before the edge
    takes = _recovery_takes(corner.process, corner.vdd, corner.temp, tmp_path,
                            {"plus": v + 0.006, "minus": v - 0.006}, clk, reset)
    assert takes == {"plus": True, "minus": False}, (v, takes)
