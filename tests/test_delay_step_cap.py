"""Step cap of the delay and capacitance decks."""
from pathlib import Path

import pytest
import yaml

from odcw import char, config, deck, spice
from odcw.errors import ConfigError
from test_pulsed_flop import cell_with

ROOT = Path(__file__).resolve().parents[1]
CELLS = config.load_cells(ROOT / "cellset.yaml")
STROBE = CELLS["odcw_strbcap_1"]
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")


def with_delay_cap(tmp_path: Path, value) -> Path:
    delays = yaml.safe_load((ROOT / "cellset.yaml").read_text())["cells"]["odcw_strbcap_1"]["delays"]
    return cell_with(tmp_path, "odcw_strbcap_1", delays={**delays, "max_step": value})


def test_strobe_cell_caps_its_delay_decks_alone():
    print(f"cell cap {STROBE.max_step}, delay cap {STROBE.delays.max_step}")
    assert STROBE.max_step is None and STROBE.delays.max_step == "2p"
    assert CELLS["odcw_dfsr_1"].delays.max_step is None


@pytest.mark.parametrize("value", ["2x", "p", 2, "-2p"])
def test_garbled_delay_cap_fails(tmp_path, value):
    with pytest.raises(ConfigError, match=r"delays: `max_step`"):
        config.load_cells(with_delay_cap(tmp_path, value))


def test_delay_decks_carry_the_cap(tmp_path, monkeypatch):
    decks = []

    # record each deck and stop after the first
    def run_cached(text, folder, cache=None, point_failures=False):
        decks.append(text)
        raise spice.SpiceError(Path(folder) / "deck.sp", "stopped by the test")

    monkeypatch.setattr(spice, "run_cached", run_cached)
    runner = char.Runner(STROBE, CORNER, tmp_path, 1, None, max_step=deck.finer_cap(STROBE.delays.max_step,
                                                                                      STROBE.max_step))
    with pytest.raises(char.CharError, match="stopped by the test"):
        char.delay_tables(runner, STROBE, CORNER)
    trans = [line for line in decks[0].splitlines() if line.startswith("tran ")]
    print(trans[:2])
    assert trans and all(line.endswith(" 0 2p") for line in trans)


def test_liberty_header_names_the_delay_cap():
    lines = char._opening(STROBE, CORNER)
    print(lines[-1])
    assert lines[-1] == "ngspice's own time step is capped at 2p in the delay and capacitance decks."
    assert not any("capped" in line for line in char._opening(CELLS["odcw_dfsr_1"], CORNER))
