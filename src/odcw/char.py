"""Constraint characterisation of one cell."""
from __future__ import annotations

import json
import os
import re
import resource
import time
from dataclasses import dataclass, field
from pathlib import Path

from joblib import Parallel, delayed

from . import deck, delay, jobserver, kit, measure, refine, spice
from .cache import Cache
from .config import Arc, Cell, Corner
from .errors import CharError, OdcwError
from .search import Entry, Stats, Verdict, bisect, by_neighbours

CHUNK = 16
NS = 1e-9
PS = 1e-12
MARGIN_PS = 5.0       # the bound is resolution + 5 ps, at grid entries and between them


def _opening(cell: Cell, corner: Corner) -> list[str]:
    """The first lines of a cell's Liberty header comment: cell, corner, source, models and stimuli."""
    return [
        f"odcw {cell.name} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C),",
        "written by `odcw char` from its own ngspice runs; no value is taken from a shipped library.",
        "Models: the FET files of the corner's section of sky130A libs.tech/combined/sky130.lib.spice.",
        "Stimuli: PWL ramps rail to rail in slew/0.6 (slew = 20-80%), edge times at 50% of vdd.",
        f"Outputs loaded with {cell.load_pf:g} pF; end state read {cell.settle_ns:g} ns after the last event.",
    ] + ([f"ngspice's own time step is capped at {cell.max_step} in every deck of the cell."] if cell.max_step else []) + (
        [f"ngspice's own time step is capped at {cell.delays.max_step} in the delay and capacitance decks."]
        if cell.delays and cell.delays.max_step else [])


def latch_header(cell: Cell, corner: Corner) -> str:
    """The Liberty header comment of a latch cell."""
    enable, data = cell.clock, cell.data
    pulsed = ", ".join(dict.fromkeys(arc.pin for arc in cell.arcs if arc.cls == "enable_pulse"))
    lines = _opening(cell, corner) + [
        "Each point stores a level through the open latch from t = 0 (the operating point), closes it",
        f"at 0.2 ns with {enable} (with the pulsed pin in a width of another pin of the enable), sets the",
        f"side pins that the arc's `when` names and waits {measure.LATCH_SETTLE * 1e9:g} ns for the storage node",
        "to settle before the first event.",
        "Pass: Q, Q_N and the storage node end within 10% of their rails. Each value is the least",
        "passing one found by bisection (res below).",
        f"min_pulse_width of {pulsed}, one group a pin and `when`, the other pins at the levels of the",
        "`when`: high (rise_constraint) writes the other level through the path the mode selects, writing",
        "0 and writing 1 must both pass. Low (fall_constraint): the pin high before and after the pulse,",
        f"{data} at the stored level, and Q and Q_N never cross half the swing. Nothing in the cell disturbs",
        "the stored level there, so a low width with no further check below is the edge-limited floor,",
        "and its pin-level group states no constraint_low.",
        "A width equal to slew/0.6 is the narrowest full-swing pulse (edge-limited), not a cell limit.",
    ]
    for low in (arc for arc in cell.arcs if arc.settles):
        pin = low.pin
        lines += [
            f"The low width of {pin} when {low.when} also closes the latch over each level and holds it closed.",
            "The close kicks the storage node past its rail, and the node must stay within 10% of the rail,",
            "on either side, from the end of the pulse. In place of the wait above, these tables follow that",
            "low width:",
            *(f"  {arc.name}" for arc in cell.arcs if low.name in arc.after_low),
            f"In their points the latch is open over the other level from t = 0 and {pin} closes it. The",
            f"opening edge comes the written low width at {pin}'s transition later, either {pin} rising or",
            f"the other pin rising once {pin} is high again after the other pin fell. {data} reaches its new",
            f"level {measure.EDGE_GAP * 1e12:g} ps before the first ramp of the write starts, and ramps of different",
            f"pins that follow each other stand {measure.EDGE_GAP * 1e12:g} ps apart. The {pin} index of these tables",
            "also holds every point of the low width's index, whose kinks they share.",
        ]
    if any(len(arc.after_low) > 1 for arc in cell.arcs):
        lines.append("A table that follows two low widths holds the points after each close, and all must pass.")
    if any(arc.cls in ("setup", "hold") for arc in cell.arcs):
        lines += [
            f"setup_falling and hold_falling of {data}, one group a closing pin and `when`: the latch is open",
            f"from the operating point at t = 0 with {data} at one level, {data} moves t before (setup) or after",
            f"(hold) the closing pin's 50% fall, and the side pins hold the `when`. Setup (rise_constraint:",
            f"{data} rises): Q is past 50% by the {data} edge + 1.1 d_ref and ends within 10% of its rail;",
            f"d_ref is {data}->Q from the {data} edge with the close two bracket widths later, at the",
            f"entry's own transitions. Hold (rise_constraint: {data} rises after the close, so Q",
            "holds 0): Q and Q_N never move more than 10% of the swing from the start of the first ramp.",
            f"hold_rising and setup_falling of a mode pin against {enable} (fall_constraint: the pin falls",
            f"t after {enable} rises; rise_constraint: it rises t before {enable} falls): the latch stores",
            "one level and D holds the other; the short enable the two edges make must write D, writing 0",
            "and writing 1, with the outputs and the stored node within 10% of their rails at the end. The",
            f"other direction of each mode pin has no limit, since {enable} and the pin in either order",
            "store the same level.",
        ]
    lines += [
        "Resolution (ps): " + ", ".join(f"{k} {v:g}" for k, v in cell.resolution_ps.items()) + ".",
        "Index: each table starts on the cellset.yaml grid and gains points where its interpolation, as",
        "OpenSTA does it, is off by more than res + 5 ps at an interval midpoint or a pulse table's kink",
        f"(at most {cell.refine_passes} passes), so every table carries its own index.",
    ]
    if cell.delays:
        lines += [
            "cell_rise, cell_fall: 50% of the related pin's edge to 50% of the output; rise_transition,",
            "fall_transition: its 20-80% time; outputs loaded with the index_2 load. rising_edge: the",
            "related pin opens the latch over the other stored level, at the side levels of the `when`,",
            f"the slower of {data} high and {data} low. combinational: {data} moves while the latch is open.",
            f"capacitance: charge drawn from the driving source over the swing of a {cell.delays.capacitance_slew_ns:g} ns",
            "ramp, every other input low and the latch closed; capacitance is the larger of",
            "rise_capacitance and fall_capacitance.",
        ]
    return "\n".join(lines)


def _flop_grid_lines(cell: Cell) -> list[str]:
    """The resolution and index lines of a flop's Liberty header comment."""
    return [
        "Resolution (ps): " + ", ".join(f"{k} {v:g}" for k, v in cell.resolution_ps.items()) + ".",
        "Index: each table starts on the cellset.yaml grid and gains points where its interpolation, as",
        "OpenSTA does it, is off by more than res + 5 ps at an interval midpoint, a cell centre or a pulse",
        f"table's kink (at most {cell.refine_passes} passes), so every table carries its own index_1 and index_2.",
    ]


def pulsed_header(cell: Cell, corner: Corner) -> str:
    """The Liberty header comment of a flop without set and reset (a pulse latch)."""
    clock, data = cell.clock, cell.data
    lines = _opening(cell, corner) + [
        f"Each point stores a level with a {clock} rise at 0.2 ns over {data} at that level. {clock} falls",
        f"{measure.CLOCK_STORE_HIGH * 1e9:g} ns later, or stays high where the event starts with {clock} high. {data} moves",
        f"to the event's first level at {measure.CLOCK_STORE_DATA * 1e9:g} ns, and the first event's ramp starts at",
        f"{measure._start(cell) * 1e9:.3g} ns.",
        "Pass: Q and the storage node end within 10% of their rails. Each value is the least passing one",
        "found by bisection (res below).",
        f"min_pulse_width: 50% width of a full-swing trapezoid. {clock} high (rise_constraint): {clock} low, a high",
        f"pulse that must write the new {data}. {clock} low (fall_constraint): {clock} high, a low pulse, then the rise",
        f"that must capture the new {data}. Writing 0 and writing 1 must both pass. A width equal to slew/0.6",
        "is the narrowest full-swing pulse (edge-limited), not a cell limit.",
        f"d_ref: {clock}->Q from the 50% {clock} edge, measured with {data} two bracket widths away, at the",
        "entry's own related and constrained transitions. Push-out bound 10%, glitch bound 10% of the swing.",
        f"setup_rising of {data} (rise_constraint: {data} rises, fall_constraint: {data} falls): {data} changes t before",
        f"{clock} rises, over the other stored level, and Q is past 50% by the edge + 1.1 d_ref. t may be",
        f"negative, because the internal pulse still writes a {data} that comes after the edge.",
        f"hold_rising of {data} (rise_constraint: {data} rises after the edge, so Q holds 0): Q takes the level",
        f"{data} held at the edge as for setup, and stays within 10% of its rail from 1.1 times the",
        "reference's time to reach it.",
    ] + _flop_grid_lines(cell)
    if cell.delays:
        lines += [
            "cell_rise, cell_fall: 50% of the related pin's edge to 50% of the output; rise_transition,",
            "fall_transition: its 20-80% time; outputs loaded with the index_2 load; the slower of",
            f"{data} high and {data} low.",
            f"capacitance: charge drawn from the driving source over the swing of a {cell.delays.capacitance_slew_ns:g} ns",
            "ramp, the other input still at 0 and the flop storing 0; capacitance is the larger of",
            "rise_capacitance and fall_capacitance.",
        ]
    return "\n".join(lines)


def header_comment(cell: Cell, corner: Corner) -> str:
    if cell.storage == "latch":
        return latch_header(cell, corner)
    if cell.set_pin is None:
        return pulsed_header(cell, corner)
    lines = _opening(cell, corner) + [
        "Pass: Q, Q_N and the slave node end within 10% of their rails. Each value is the least",
        "passing one found by bisection (res below).",
        "min_pulse_width: 50% width of a full-swing trapezoid. CLK high (rise_constraint) and low",
        "(fall_constraint): writing 0 and writing 1 must both pass. SET_B, RESET_B low (fall_constraint):",
        "with CLK low and CLK high, D at the other level, both must pass. A width equal to slew/0.6 is",
        "the narrowest full-swing pulse (edge-limited), not a cell limit.",
        "d_ref: CLK->Q from the 50% CLK edge, measured with the constrained event two bracket widths",
        "away, at the entry's own related and constrained transitions. Push-out bound 10%, glitch bound",
        "10% of the swing.",
        "recovery_rising: SET_B (RESET_B) released t before CLK rises, D at the other level: Q takes D,",
        "past 50% by the edge + 1.1 d_ref, and ends within 10% of its rail.",
        "removal_rising: released t after CLK rises: Q and Q_N never move more than 10% of the swing.",
        "setup_rising of D (rise_constraint: D rises, fall_constraint: D falls): D changes t before CLK",
        "rises, over the other stored level, and Q is past 50% by the edge + 1.1 d_ref.",
        "hold_rising of D (rise_constraint: D rises after the edge, so Q holds 0): Q takes the level D held",
        "at the edge as for setup, and stays within 10% of its rail from 1.1 times the reference's time",
        "to reach it.",
    ] + _flop_grid_lines(cell)
    if cell.delays:
        lines += [
            "cell_rise, cell_fall: 50% of the related pin's edge to 50% of the output; rise_transition,",
            "fall_transition: its 20-80% time; outputs loaded with the index_2 load. Each entry is the",
            "slowest side state its arc allows (preset, clear: CLK and D at either level).",
            f"capacitance: charge drawn from the driving source over the swing of a {cell.delays.capacitance_slew_ns:g} ns",
            "ramp, the other inputs still (CLK and D low, SET_B and RESET_B high); capacitance is the",
            "larger of rise_capacitance and fall_capacitance.",
        ]
    return "\n".join(lines)


@dataclass
class RunStats:
    decks: int = 0
    decks_cached: int = 0
    model_loads: int = 0
    transient_runs: int = 0
    transient_runs_cached: int = 0
    tran_seconds: float = 0.0
    cpu_seconds: float = 0.0
    rounds: int = 0
    probes: int = 0
    entries: int = 0
    midpoints: int = 0
    retried_points: int = 0
    references: int = 0
    check_runs: int = 0         # runs of refinement points that stayed checks, not entries
    simulated_ns: float = 0.0   # transient time of the simulated runs, retries included
    simulated_ns_cached: float = 0.0

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def _class_of(arc: Arc) -> str:
    return "pulse" if arc.cls.endswith("pulse") else arc.cls


def axes(arc: Arc) -> list[list[float]]:
    """The starting index of an arc's table in ns: [related] or [related, constrained]."""
    if arc.two_axes:
        return [list(arc.slews), list(arc.constrained_slews)]
    return [list(arc.slews)]


def phases(cell: Cell) -> list[list[Arc]]:
    """The cell's arcs in the order they are measured: the low widths that `after_low` tables name,
    then the rest."""
    first = {name for arc in cell.arcs for name in arc.after_low}
    out = [[arc for arc in cell.arcs if arc.name in first], [arc for arc in cell.arcs if arc.name not in first]]
    return [phase for phase in out if phase]


def start_axes(cell: Cell, arc: Arc, low_axes: dict[str, list[float]]) -> list[list[float]]:
    """The starting index of an arc's table; each axis that holds the transition of an `after_low`
    table's pin also holds every point of that low width's index within its range (`low_axes`:
    table name -> first axis, ns).

    Such a table follows the low width, which is interpolated between its own points, so a kink of
    the low width, where the settling time meets the edge floor, is a kink of the table too.
    """
    start = axes(arc)
    for name in arc.after_low:
        if name not in low_axes:
            raise CharError(f"{arc.name}: no index of {name} yet")
        axis = low_axis(arc, next(a for a in cell.arcs if a.name == name))
        own = start[axis]
        shared = {refine.key(x) for x in low_axes[name] if own[0] <= x <= own[-1]}
        start[axis] = sorted(set(own) | shared)
    return start


def floor_ns(arc: Arc):
    """The edge-limited floor of a pulse table as a function of its slew (ns), or None."""
    return (lambda s: measure.ramp(s)) if arc.cls.endswith("pulse") else None


@dataclass
class Runner:
    """Runs batches of points: one deck per template kind, split over at most `jobs` workers (under
    make, the recipe's own job slot and the free ones it can take)."""
    cell: Cell
    corner: Corner
    workdir: Path
    jobs: int
    cache: Cache | None
    stats: RunStats = field(default_factory=RunStats)
    refs: dict = field(default_factory=dict)      # entry key -> {point label: {"half", "rail"} (s)}
    low_widths: dict = field(default_factory=dict)  # `settles` table name -> its low width (ns) at a slew (ns)
    max_step: str | None = None                   # a cap of ngspice's own time step, e.g. "3p"

    def __post_init__(self):
        self.models = kit.model_header(self.corner.process)

    def _run_one(self, kind: str, worker: int, points: list[measure.Point]) -> dict:
        folder = self.workdir / f"{kind}-w{worker}"
        out = self._run_deck(kind, folder, points, deck.TRAN_STEP)

        # retry points stopped by "Timestep too small"
        for retry, step in enumerate(deck.RETRY_STEPS):
            failed = [i for i, values in out["result"].items() if spice.FAILED in values]
            if not failed:
                break
            again = self._run_deck(kind, folder.with_name(f"{folder.name}-retry{retry}"), [points[i] for i in failed], step,
                                   deck.retry_cap(self.max_step, retry))
            self.stats.retried_points += len(failed)
            out["tran"] += again["tran"]
            out["extra_decks"].append(again)
            for j, i in enumerate(failed):
                out["result"][i] = again["result"][j]

        # fail on points still stopped
        failed = [i for i, values in out["result"].items() if spice.FAILED in values]
        if failed:
            labels = ", ".join(f"{i} ({points[i].label})" for i in failed)
            caps = f" and step caps {', '.join(deck.retry_cap(self.max_step, k) for k in range(len(deck.RETRY_STEPS)))}" if self.max_step else ""
            raise CharError(f"{out['deck']}: points {labels}: Timestep too small after {len(deck.RETRY_STEPS)} retries "
                            f"with tran steps {', '.join(deck.RETRY_STEPS)}{caps}")
        return out

    def _run_deck(self, kind: str, folder: Path, points: list[measure.Point], step: str,
                  cap: str | None = None) -> dict:
        folder.mkdir(parents=True, exist_ok=True)
        text = deck.render(self.cell, self.corner, kind, points, self.models,
                           netlist=os.path.relpath(self.cell.netlist, folder), step=step, max_step=cap or self.max_step)
        try:
            result, cached = spice.run_cached(text, folder, cache=self.cache, point_failures=True)
        except spice.SpiceError as exc:
            entries = sorted({p.entry.split(" at ")[0] for p in points})
            raise CharError(f"ngspice failed: {exc}; the deck held entries {', '.join(entries)}") from exc
        tran = 0.0
        if not cached:
            out = folder / "ngspice.out"
            if out.is_file():
                tran = sum(float(m) for m in re.findall(r"Transient analysis time = ([0-9.eE+-]+)", out.read_text()))
        result = {int(key): val for key, val in result.items()}
        return {"result": result, "cached": cached, "tran": tran, "deck": str(folder / "deck.sp"),
                "points": len(points), "ns": sum(p.stop() for p in points) / NS, "extra_decks": []}

    def run(self, kind: str, points: list[measure.Point]) -> list[dict[str, float]]:
        if not points:
            return []
        # Split into decks of at most CHUNK points whatever -j is, because a deck's text and its cache
        # key must not depend on the number of workers. Each deck loads the models once (about 0.3 s).
        workers = -(-len(points) // CHUNK)
        chunks = [(k, points[k::workers]) for k in range(workers)]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with jobserver.workers(jobserver.shared(), min(self.jobs, len(chunks))) as busy:
            outs = Parallel(n_jobs=busy, backend="threading")(delayed(self._run_one)(kind, k, c) for k, c in chunks)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.stats.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        # count decks and collect values in point order
        values: list[dict[str, float] | None] = [None] * len(points)
        for (k, chunk), out in zip(chunks, outs):
            for one in (out, *out["extra_decks"]):
                self.stats.decks += 1
                if one["cached"]:
                    self.stats.decks_cached += 1
                    self.stats.transient_runs_cached += one["points"]
                    self.stats.simulated_ns_cached += one["ns"]
                else:
                    self.stats.model_loads += 1
                    self.stats.transient_runs += one["points"]
                    self.stats.simulated_ns += one["ns"]
            self.stats.tran_seconds += out["tran"]
            result = out["result"]
            for i, point in enumerate(chunk):
                got = result.get(i)
                names = measure.expected_names(point)
                if got is None or any(n not in got for n in names):
                    raise CharError(f"{out['deck']}: point {i} ({point.label}) lacks a measure of {names}")
                values[k + i * workers] = got
        return values  # type: ignore[return-value]


def slews(key: tuple) -> tuple[float, ...]:
    """Transitions in s of an entry key (arc name, related slew ns[, constrained slew ns])."""
    return tuple(x * NS for x in key[1:])


def reference_key(key: tuple, arc: Arc) -> tuple:
    """The d_ref of an entry is measured at the entry's own pair of transitions, so the key is the
    entry key itself."""
    return tuple(key)


def reference_index(ref: tuple, arc: Arc) -> tuple[float, float]:
    """Transitions (s) of a reference point: the entry's related and constrained transitions."""
    return ref[1] * NS, ref[2] * NS


def low_axis(arc: Arc, low: Arc) -> int:
    """The axis of an `after_low` table's index that holds the transition of its low width's pin."""
    return 0 if low.pin == arc.related else 1


def after_close(cell: Cell, arc: Arc, index: tuple[float, ...], widths: dict) -> dict:
    """The refs of an `after_low` entry at `index` (ns): each closing pin's low width (s), from
    `widths` (table name -> low width in ns at a transition in ns)."""
    lows = {}
    for name in arc.after_low:
        if name not in widths:
            raise CharError(f"{cell.name} {arc.name}: no low width of {name} yet")
        low = next(a for a in cell.arcs if a.name == name)
        lows[low.pin] = widths[name](index[low_axis(arc, low)]) * NS
    return {"after close": lows}


def references(runner: Runner, arcs: dict[str, Arc], keys) -> None:
    """Measure d_ref for every entry key that needs one and has none yet, in one batch a template.

    The constrained event of a reference point stands two bracket widths from the edge, at the
    entry's own transitions. A flip-flop's CLK->Q still moves a few ps with the transition of an
    event that far away, so no entry borrows another's reference.
    """
    wanted = []
    for ref in dict.fromkeys(reference_key(key, arcs[key[0]]) for key in keys):
        arc = arcs[ref[0]]

        # an `after_low` entry takes each low width from its written table at the closing pin's transition
        if arc.after_low and ref not in runner.refs:
            runner.refs[ref] = after_close(runner.cell, arc, ref[1:], runner.low_widths)
        if ref in runner.refs or not arc.two_axes:
            continue
        index = reference_index(ref, arc)
        points = measure.reference_points(runner.cell, arc, index, runner.corner.vdd)
        if not points:
            continue
        for p in points:
            p.entry = f"{ref[0]}{list(ref[1:])}, reference"
        wanted.append((ref, arc, points))
    by_kind: dict[str, list] = {}
    for ref, arc, points in wanted:
        by_kind.setdefault(deck.template_name(arc.cls), []).extend(points)
    values = {kind: iter(runner.run(kind, points)) for kind, points in by_kind.items()}
    for ref, arc, points in wanted:
        got = [next(values[deck.template_name(arc.cls)]) for _ in points]
        try:
            runner.refs[ref] = measure.reference_delays(points, got, runner.corner.vdd, f"{runner.cell.name} {ref}")
        except ValueError as exc:
            raise CharError(f"{exc} at {runner.corner.name}") from exc
    runner.stats.references += sum(len(points) for _, _, points in wanted)


def evaluate_probes(runner: Runner, arcs: dict[str, Arc], batch, scores: bool = False) -> list:
    """Pass/fail of each (entry key, value) probe: every point of the probe must pass. With `scores`,
    each is a search.Verdict that also holds the least margin of its points (None where one has none).

    An entry that needs d_ref gets its reference points first, in a batch of their own.
    """
    references(runner, arcs, [key for key, _ in batch])
    by_kind: dict[str, list] = {}
    spans = []
    for key, value in batch:
        arc = arcs[key[0]]
        points = measure.points_for(runner.cell, arc, slews(key), value, runner.refs.get(reference_key(key, arc)))
        for p in points:
            p.entry = f"{key[0]}{list(key[1:])} at {value / PS:.3f} ps"
        kind = deck.template_name(arc.cls)
        start = len(by_kind.setdefault(kind, []))
        by_kind[kind] += points
        spans.append((kind, start, points))
    values = {kind: runner.run(kind, pts) for kind, pts in by_kind.items()}
    runner.stats.probes += len(batch)
    out = []
    vdd = runner.corner.vdd
    for kind, start, points in spans:
        got = [values[kind][start + n] for n in range(len(points))]
        ok = all(measure.passes(p, v, vdd) for p, v in zip(points, got))
        if not scores:
            out.append(ok)
            continue
        margins = [measure.margin(p, v, vdd) for p, v in zip(points, got)]
        out.append(Verdict(ok, None if None in margins else min(margins)))
    return out


def arc_map(cell: Cell) -> dict[str, Arc]:
    arcs = {arc.name: arc for arc in cell.arcs}
    if len(arcs) != len(cell.arcs):
        raise CharError(f"{cell.name}: two arcs share one name")
    return arcs


def new_entry(cell: Cell, arc: Arc, key: tuple, guess_ns: float | None = None) -> Entry:
    """An entry whose bracket is its arc's or class's bracket, or `refine.bracket_ps` wide about a guess."""
    cls = _class_of(arc)
    if guess_ns is None:
        lo, hi = (float(v) * NS for v in (arc.bracket_ns or cell.bracket_ns[cls]))
    else:
        half = cell.refine_bracket_ps * PS / 2
        lo, hi = guess_ns * NS - half, guess_ns * NS + half
    return Entry(key=key, lo=lo, hi=hi, resolution=cell.resolution_ps[cls] * PS, floor=measure.floor(arc, slews(key)),
                 grow=guess_ns is not None)


def delay_tables(runner: Runner, cell: Cell, corner: Corner) -> tuple[list[dict], dict[str, dict]]:
    """Delay groups of the outputs and the capacitance of every input, from one batch each."""
    runs = [run for arc in cell.delays.arcs for slew in cell.delays.slews for load in cell.delays.loads_pf
            for run in delay.delay_runs(cell, corner, arc, slew, load)]
    values = runner.run("delay", [run.point for run in runs])
    points = delay.capacitance_points(cell)
    charges = runner.run("pincap", [point for _, _, point in points])
    return delay.tables(cell, runs, values, corner.vdd), delay.capacitances(points, charges, corner.vdd)


def result_dict(cell: Cell, corner: Corner, grids: dict[str, refine.Grid], delays: list[dict] | None = None,
                capacitances: dict[str, dict] | None = None) -> dict:
    """The cell-corner result in the shape liberty/write.py takes (times in ns); a table that is not met
    (missed by the refinement, or left out after a gate miss) is left out."""
    constraints = []
    for arc in cell.arcs:
        grid = grids[arc.name]
        if grid.status != "met":
            continue
        group = {"pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type}
        if arc.when:
            group["when"], group["sdf_cond"] = arc.when, arc.sdf_cond
        edge = arc.edge
        group[f"{edge}_constraint"] = grid.table().values.tolist()
        if not arc.two_axes:
            group[f"{edge}_edge_limited"] = [grid.values[(x,)].edge_limited for x in grid.axes[0]]
        for axis, values in enumerate(grid.axes, 1):
            group[f"index_{axis}"] = list(values)
            group[f"{edge}_index_{axis}"] = list(values)

        # join a clock pin's high and low pulse, or D's rise and fall, in one timing group
        twin = next((c for c in constraints if c["pin"] == group["pin"] and c["timing_type"] == group["timing_type"]
                     and c.get("when") == group.get("when") and c["related_pin"] == group["related_pin"]), None)
        if twin is not None:
            for key in (f"{edge}_constraint", f"{edge}_edge_limited", f"{edge}_index_1", f"{edge}_index_2"):
                if key not in group:
                    continue
                if key in twin:
                    raise CharError(f"{cell.name}: two arcs write {key} of {arc.pin} {arc.timing_type}")
                twin[key] = group[key]
        else:
            constraints.append(group)

    # list pins, power pins and the flip-flop
    pins = []
    for pin in cell.inputs:
        row = {"name": pin, "direction": "input"}
        if pin == cell.clock:
            row["clock"] = True
        if capacitances:
            caps = capacitances[pin]
            row |= {"capacitance": caps["capacitance"], "rise_capacitance": caps["rise"],
                    "fall_capacitance": caps["fall"]}
        pins.append(row)
    for pin, function in cell.outputs.items():
        row = {"name": pin, "direction": "output", "function": function}
        if delays:
            row["max_capacitance"] = cell.delays.loads_pf[-1]
        pins.append(row)
    pg = [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND", "related_bias_pin": "VNB"},
          {"name": "VNB", "pg_type": "pwell", "voltage_name": "VNB", "physical_connection": "device_layer"},
          {"name": "VPB", "pg_type": "nwell", "voltage_name": "VPB", "physical_connection": "device_layer"},
          {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR", "related_bias_pin": "VPB"}]
    storage = cell.ff if cell.storage == "ff" else cell.latch
    result = {"cell": cell.name, "corner": corner.as_dict(), "area": cell.area, "pins": pins, "pg_pins": pg,
              cell.storage: {"names": ["IQ", "IQ_N"], **{k: str(v) for k, v in storage.items()}},
              "constraints": constraints}
    if delays:
        result["delays"] = [{k: v for k, v in group.items() if k != "states"} for group in delays]
    return result


def deck_levels(cell: Cell, corner: Corner, searched: dict, refs: dict) -> dict:
    """The side-pin levels that the decks hold at each arc's event, one set a point of the arc's
    first entry, for the `when` check of odcw lint-lib."""
    out = {"constraints": [], "delays": []}
    for arc in cell.arcs:
        key = next((k for k, e in searched.items() if k[0] == arc.name and e.value is not None), None)
        if key is None:
            continue
        points = measure.points_for(cell, arc, slews(key), searched[key].value, refs.get(reference_key(key, arc)))
        out["constraints"].append({"pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type,
                                   "when": arc.when, "levels": [measure.levels_at(p, p.t_watch, (arc.pin, arc.related))
                                                                for p in points]})
    for arc in cell.delays.arcs if cell.delays else ():
        runs = delay.delay_runs(cell, corner, arc, cell.delays.slews[0], cell.delays.loads_pf[0])
        out["delays"].append({"related_pin": arc.related, "timing_type": arc.timing_type, "when": arc.when,
                              "levels": [measure.levels_at(r.point, r.t_in, (arc.related,)) for r in runs]})
    return out


def check_windows(runner: Runner, cell: Cell, arcs: dict[str, Arc], requests: list, searched: dict,
                  stats: Stats) -> list:
    """Probe the two ends of each request's window in one round.

    Returns refine.Value(None, lo, hi) where the limit lies in the window, and None where it does
    not: that entry, in `searched`, then holds a bracket of `refine.bracket_ps` beyond the failing
    end, to be searched. A window end below a pulse's floor is not probed, as the limit is never
    below the floor.
    """
    width = cell.refine_bracket_ps * PS
    batch, entries = [], []
    for r in requests:
        key = (r.name, *r.point)

        # a point checked again keeps its probe log
        e = searched.get(key) or new_entry(cell, arcs[r.name], key, r.guess)
        e.lo, e.hi, e.proven, e.widened = r.window[0] * NS, r.window[1] * NS, False, 0
        searched[key] = e
        entries.append(e)
        batch.append((key, e.hi))
        if e.floor is None or e.lo >= e.floor:
            batch.append((key, e.lo))
    try:
        results = iter(evaluate_probes(runner, arcs, batch, scores=True))
    except spice.SpiceError as exc:
        raise CharError(f"{cell.name} at {runner.corner.name}: ngspice failed: {exc}") from exc
    stats.rounds += 1
    stats.probes += len(batch)

    def log(e: Entry, value: float) -> bool:
        got = next(results)
        e.probes.append((value, got.ok))
        if got.score is not None:
            e.scores[value] = got.score
        return got.ok

    out = []
    for e in entries:
        hi_ok = log(e, e.hi)
        lo_ok = False
        if e.floor is None or e.lo >= e.floor:
            lo_ok = log(e, e.lo)
        else:
            e.lo = e.floor
        if hi_ok and not lo_ok:
            e.proven = True
            out.append(refine.Value(None, lo=e.lo / NS, hi=e.hi / NS))
        elif hi_ok == lo_ok:
            out.append(None)
            e.lo, e.hi = (e.hi, e.hi + width) if not hi_ok else (e.lo - width, e.lo)
        else:
            # the limit is not a single crossing here, so the table cannot be refined
            out.append(refine.Value(None, note=f"{e.lo / PS:.1f} ps passes and {e.hi / PS:.1f} ps fails"))
    return out


def measure_requests(runner: Runner, cell: Cell, arcs: dict[str, Arc], requests: list, searched: dict,
                     stats: Stats, search) -> list:
    """refine.Values of refine.Requests: windows in one round, then one search of every point whose
    value is needed, going on from a window shown before where there is one."""
    out = [None] * len(requests)
    windows = [(k, r) for k, r in enumerate(requests) if r.window is not None]
    full = []
    if windows:
        shown = check_windows(runner, cell, arcs, [r for _, r in windows], searched, stats)
        for (k, r), value in zip(windows, shown):
            if value is not None:
                out[k] = value
            else:
                full.append(searched[(r.name, *r.point)])
    for r in requests:
        if r.window is not None:
            continue
        key = (r.name, *r.point)
        if r.known is None:
            full.append(new_entry(cell, arcs[r.name], key, r.guess))
            continue

        # go on from a window shown before; a window at the floor first tries the floor
        e = searched[key]
        e.lo, e.hi, e.widened = r.known[0] * NS, r.known[1] * NS, 0
        e.proven = e.floor is None or e.lo > e.floor
        full.append(e)
    search(full)
    for k, r in enumerate(requests):
        if out[k] is None:
            e = searched[(r.name, *r.point)]
            out[k] = refine.Value(e.value / NS, e.edge_limited)
    return out


def entry_record(e: Entry) -> dict:
    value = None if e.value is None else e.value / NS
    window = None if e.value is not None else [e.lo / NS, e.hi / NS]
    return {"key": list(e.key), "index_ns": list(e.key[1:]), "value_ns": value, "window_ns": window,
            "edge_limited": e.edge_limited, "resolution_ps": e.resolution / PS,
            "probes_ns": [[v / NS, ok] for v, ok in e.probes]}


def table_record(grid: refine.Grid, bound_ns: float, resolution_ns: float) -> dict:
    """A table's refinement: status, passes, bound, index, added points, and the checks of every pass
    as [point, kind, measured or None (within the window), interpolated] in ns."""
    worst = grid.worst()
    return {"status": grid.status, "note": grid.note, "passes": grid.passes, "bound_ps": bound_ns * 1000,
            "resolution_ps": resolution_ns * 1000, "axes_ns": grid.axes,
            "added": [[axis, x, why] for axis, x, why in grid.added],
            "worst_error_ps": None if worst is None else worst.error / (PS / NS),
            "worst_at_ns": None if worst is None else list(worst.point),
            "checks": [[[list(c.point), c.kind, c.measured, c.interpolated] for c in checks]
                       for checks in grid.history]}


def characterise(cell: Cell, corner: Corner, out_dir: Path, run_dir: Path, jobs: int,
                 cache: Cache | None) -> dict:
    """Characterise one cell at one corner and write its .lib, .json and .stats.json.

    Raises CharError, and then no .lib or .json of the cell is left in `out_dir`.
    """
    from .liberty import write as lib_write

    # Remove the last results first, its verify counts included: a failed run must leave no earlier
    # file behind, or `odcw bench` would read counts of another run.
    out_dir.mkdir(parents=True, exist_ok=True)
    lib_path = out_dir / f"{cell.name}.lib"
    for stale in (lib_path, *(out_dir / f"{cell.name}{end}" for end in (".json", ".stats.json", ".verify.stats.json"))):
        if stale.exists():
            stale.unlink()

    # search every entry of the starting grids
    runner = Runner(cell, corner, run_dir / corner.name / cell.name, jobs, cache, max_step=cell.max_step)
    arcs = arc_map(cell)
    searched: dict[tuple, Entry] = {}
    search_stats = Stats()
    start, wall_start = time.monotonic(), time.time()

    def search(batch: list[Entry]) -> None:
        try:
            bisect(batch, lambda probes: evaluate_probes(runner, arcs, probes, scores=True), cell.max_rounds,
                   cell.widenings, search_stats)
        except OdcwError as exc:
            raise CharError(f"{cell.name} at {corner.name}: {exc}") from exc
        except spice.SpiceError as exc:
            raise CharError(f"{cell.name} at {corner.name}: ngspice failed: {exc}") from exc
        searched.update((e.key, e) for e in batch)

    def measure_points(requests: list[refine.Request]) -> list[refine.Value]:
        return measure_requests(runner, cell, arcs, requests, searched, search_stats, search)

    bound = {arc.name: (cell.resolution_ps[_class_of(arc)] + MARGIN_PS) * PS / NS for arc in cell.arcs}
    resolution = {arc.name: cell.resolution_ps[_class_of(arc)] * PS / NS for arc in cell.arcs}
    grids = {}

    # the low widths that other tables wait for come first
    for phase in phases(cell):
        # each table's first entry from its class bracket, the others about a finished neighbour
        starts = {arc.name: start_axes(cell, arc, {name: grid.axes[0] for name, grid in grids.items()}) for arc in phase}
        by_neighbours(starts,
                      lambda name, point, guess: new_entry(cell, arcs[name], (name, *point),
                                                           None if guess is None else guess / NS),
                      search)

        # refine each table until its interval midpoints hold res + 5 ps
        now = {}
        for arc in phase:
            values = {key[1:]: refine.Value(e.value / NS, e.edge_limited) for key, e in searched.items()
                      if key[0] == arc.name}
            now[arc.name] = refine.Grid(starts[arc.name], values, floor_ns(arc))
        try:
            refine.refine(now, measure_points, cell.refine_passes, bound, resolution)
        except ValueError as exc:
            raise CharError(f"{cell.name} at {corner.name}: {exc}") from exc
        grids |= now

        # hand each settled low width to the tables after it
        for arc in phase:
            if arc.settles:
                if now[arc.name].status != "met":
                    raise CharError(f"{cell.name} at {corner.name}: {arc.name} is {now[arc.name].status}, and "
                                    f"{', '.join(a.name for a in cell.arcs if arc.name in a.after_low)} wait for it")
                runner.low_widths[arc.name] = now[arc.name].table().at
    grids = {arc.name: grids[arc.name] for arc in cell.arcs}
    runner.stats.rounds = search_stats.rounds
    runner.stats.entries = sum(len(g.points()) for g in grids.values())

    # leave out the tables that missed the unseen-point gate at this corner
    for name in cell.left_out.get(corner.name, ()):
        if grids[name].status == "met":
            grids[name].status = "left out"
    runner.stats.midpoints = len(searched) - runner.stats.entries

    # delays, transitions and input capacitances, counted apart from the constraints
    delays = capacitances = delay_stats = None
    if cell.delays:
        delay_runner = Runner(cell, corner, run_dir / corner.name / cell.name / "delay", jobs, cache,
                              max_step=deck.finer_cap(cell.delays.max_step, cell.max_step))
        delays, capacitances = delay_tables(delay_runner, cell, corner)
        delay_stats = delay_runner.stats.as_dict() | {
            "entries": sum(len(g["index_1"]) * len(g["index_2"]) * sum(k.startswith("cell_") for k in g) for g in delays),
            "run_limit": cell.delays.run_limit, "simulated_ns_limit": cell.delays.simulated_ns_limit}

    # write the library, the record and the counts
    result = result_dict(cell, corner, grids, delays, capacitances)
    on_grid = {(name, *p) for name, g in grids.items() for p in g.points()}
    per_probe = {name: 2 if arc.cls.endswith("pulse") else 1 for name, arc in arcs.items()}
    runner.stats.check_runs = sum(len(e.probes) * per_probe[key[0]] for key, e in searched.items() if key not in on_grid)
    def logged(e: Entry) -> dict:
        refs = runner.refs.get(reference_key(e.key, arcs[e.key[0]]))
        return entry_record(e) | ({"reference_ps": {label: {k: v / PS for k, v in times.items()}
                                                      for label, times in refs.items()}} if refs else {})

    record = {"result": result,
              "entries": [logged(e) for key, e in searched.items() if key in on_grid],
              "midpoints": [logged(e) for key, e in searched.items() if key not in on_grid],
              "tables": {name: table_record(g, bound[name], resolution[name]) for name, g in grids.items()},
              "deck_levels": deck_levels(cell, corner, searched, runner.refs)}
    if delays:
        record["delay_states"] = [{"pin": g["pin"], "related_pin": g["related_pin"], "timing_type": g["timing_type"],
                                   "slowest": g["states"]} for g in delays]
    stats = runner.stats.as_dict() | {"wall_seconds": time.monotonic() - start, "wall_start": wall_start,
                                      "wall_end": time.time(), "run_limit": cell.run_limit,
                                      "simulated_ns_limit": cell.simulated_ns_limit}
    if delay_stats:
        stats["delays"] = delay_stats
    lib_write.write_cell_lib(result, lib_path, header_comment(cell, corner))
    (out_dir / f"{cell.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    (out_dir / f"{cell.name}.stats.json").write_text(json.dumps(stats, indent=1) + "\n")
    return {"lib": lib_path, "stats": stats, "record": record}


def write_subset(cell: Cell, corner: Corner, record_path: Path, lib_path: Path) -> None:
    """Write a cell's library from its char record, keeping the constraint groups of `cell`'s arcs
    only: the library that `odcw char` writes for that cell, without simulating again.

    Raises CharError for a missing record or a record that lacks a kept table.
    """
    from .liberty import write as lib_write

    if not record_path.is_file():
        raise CharError(f"{record_path}: no characterisation record of {cell.name} at {corner.name}")
    result = json.loads(record_path.read_text())["result"]

    # keep the groups of the kept arcs
    kept = {(arc.pin, arc.related, arc.timing_type, arc.when) for arc in cell.arcs}
    groups = [g for g in result["constraints"]
              if (g["pin"], g["related_pin"], g["timing_type"], g.get("when")) in kept]
    missing = kept - {(g["pin"], g["related_pin"], g["timing_type"], g.get("when")) for g in groups}
    if missing:
        raise CharError(f"{record_path}: no group of {sorted(missing, key=str)}")
    lib_path.parent.mkdir(parents=True, exist_ok=True)
    lib_write.write_cell_lib(result | {"constraints": groups}, lib_path, header_comment(cell, corner))
