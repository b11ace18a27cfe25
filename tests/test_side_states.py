"""Side-pin states of the decks."""
import re
from pathlib import Path

import pytest

from odcw import config, measure

ROOT = Path(__file__).resolve().parents[1]
CELLS = config.load_cells(ROOT / "cellset.yaml")


def holds(expr: str, levels: dict[str, int]) -> bool:
    """A Liberty boolean of pins, ! & | and parentheses, at the given levels."""
    text = re.sub(r"[A-Za-z_][A-Za-z0-9_]*", lambda m: str(levels[m.group(0)]), expr)
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(text, {"__builtins__": {}}))


def level_at(wave: measure.Wave, t: float) -> int:
    level = wave.v0
    for e in wave.edges:
        if e.t + e.ramp / 2 <= t:
            level = e.level
        elif e.t - e.ramp / 2 < t:
            return None
    return level


REFS = {label: {"half": 0.3e-9, "rail": 0.4e-9} for label in ("take D", "write 0", "write 1")}


def _probes(arc):
    if arc.two_axes:
        return [measure.points_for(CELLS["odcw_dfsr_1"], arc, (s * 1e-9, c * 1e-9), t, REFS)
                for s in arc.slews for c in arc.constrained_slews for t in (-0.2e-9, 0.0, 0.3e-9)]
    return [measure.points_for(CELLS["odcw_dfsr_1"], arc, (s * 1e-9,), 1.0e-9 + s / 0.6 * 1e-9) for s in arc.slews]


@pytest.mark.parametrize("arc", [a for a in CELLS["odcw_dfsr_1"].arcs if a.when], ids=lambda a: a.name)
def test_when_holds_in_deck_side_levels(arc):
    for points in _probes(arc):
        for p in points:
            events = [e.t for pin in (arc.pin, arc.related) for e in p.waves[pin].edges if e.t > measure.INIT_RELEASE]
            side = [pin for pin in p.waves if pin not in (arc.pin, arc.related)]
            for t in (min(events) - 1e-12, max(events) + 1e-12):
                levels = {pin: level_at(p.waves[pin], t) for pin in side}
                assert None not in levels.values(), (p.label, levels)
                full = {pin: 0 for pin in p.waves} | levels
                assert holds(arc.when, full), f"{arc.name}: `when` {arc.when} false at {levels} ({p.label})"


def test_holds_evaluator():
    assert holds("SET_B&D", {"SET_B": 1, "D": 1}) and not holds("SET_B&D", {"SET_B": 1, "D": 0})
    assert holds("RESET_B&!D", {"RESET_B": 1, "D": 0}) and not holds("RESET_B&!D", {"RESET_B": 1, "D": 1})


@pytest.mark.parametrize("pin", ["SET_B", "RESET_B"])
def test_async_width_probes_both_clock_levels(pin):
    arc = next(a for a in CELLS["odcw_dfsr_1"].arcs if a.cls == "async_pulse" and a.pin == pin)
    points = measure.async_pulse(CELLS["odcw_dfsr_1"], arc, 0.01e-9, 0.3e-9)
    assert sorted(p.waves["CLK"].v0 for p in points) == [0, 1]
    assert all(not p.waves["CLK"].edges for p in points)
