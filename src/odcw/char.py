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

from . import deck, kit, measure, spice
from .cache import Cache
from .config import Arc, Cell, Corner
from .errors import CharError, OdcwError
from .search import Entry, Stats, bisect

CHUNK = 16
NS = 1e-9
PS = 1e-12


def header_comment(cell: Cell, corner: Corner) -> str:
    return "\n".join([
        f"odcw {cell.name} at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C),",
        "written by `odcw char` from its own ngspice runs; no value is taken from a shipped library.",
        "Models: the FET files of the corner's section of sky130A libs.tech/combined/sky130.lib.spice.",
        "Stimuli: PWL ramps rail to rail in slew/0.6 (slew = 20-80%), edge times at 50% of vdd.",
        f"Outputs loaded with {cell.load_pf:g} pF; end state read {cell.settle_ns:g} ns after the last event.",
        "Pass: Q, Q_N and the slave node end within 10% of their rails; where Q must stand, it never",
        "crosses 50% of the swing. Each value is the least passing one found by bisection (res below).",
        "min_pulse_width: 50% width of a full-swing trapezoid. CLK high (rise_constraint) and low",
        "(fall_constraint): writing 0 and writing 1 must both pass. SET_B, RESET_B low (fall_constraint):",
        "with CLK low and CLK high, D at the other level, both must pass. A width equal to slew/0.6 is",
        "the narrowest full-swing pulse (edge-limited), not a cell limit.",
        "recovery_rising: SET_B (RESET_B) released t before CLK rises, D at the other level: Q takes D.",
        "removal_rising: released t after CLK rises: Q stays set (reset) and never crosses 50%.",
        f"Resolution: pulse {cell.resolution_ps['pulse']:g} ps, recovery {cell.resolution_ps['recovery']:g} ps, "
        f"removal {cell.resolution_ps['removal']:g} ps.",
    ])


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
    retried_points: int = 0

    def as_dict(self) -> dict:
        return dict(self.__dict__)


def _class_of(arc: Arc) -> str:
    return "pulse" if arc.cls.endswith("pulse") else arc.cls


def entry_index(arc: Arc) -> list[tuple[tuple[int, ...], tuple[float, ...]]]:
    """[(table position, transitions in s)] of every entry of an arc's table."""
    if arc.cls in ("recovery", "removal"):
        return [((i, j), (r * NS, c * NS)) for i, r in enumerate(arc.slews) for j, c in enumerate(arc.constrained_slews)]
    return [((i,), (s * NS,)) for i, s in enumerate(arc.slews)]


@dataclass
class Runner:
    """Runs batches of points: one deck per template kind, split over `jobs` workers."""
    cell: Cell
    corner: Corner
    workdir: Path
    jobs: int
    cache: Cache | None
    stats: RunStats = field(default_factory=RunStats)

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
            again = self._run_deck(kind, folder.with_name(f"{folder.name}-retry{retry}"), [points[i] for i in failed], step)
            self.stats.retried_points += len(failed)
            out["tran"] += again["tran"]
            out["extra_decks"].append(again)
            for j, i in enumerate(failed):
                out["result"][i] = again["result"][j]

        # fail on points still stopped
        failed = [i for i, values in out["result"].items() if spice.FAILED in values]
        if failed:
            labels = ", ".join(f"{i} ({points[i].label})" for i in failed)
            raise CharError(f"{out['deck']}: points {labels}: Timestep too small after {len(deck.RETRY_STEPS)} retries "
                            f"with tran steps {', '.join(deck.RETRY_STEPS)}")
        return out

    def _run_deck(self, kind: str, folder: Path, points: list[measure.Point], step: str) -> dict:
        folder.mkdir(parents=True, exist_ok=True)
        text = deck.render(self.cell, self.corner, kind, points, self.models,
                           netlist=os.path.relpath(self.cell.netlist, folder), step=step)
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
                "points": len(points), "extra_decks": []}

    def run(self, kind: str, points: list[measure.Point]) -> list[dict[str, float]]:
        if not points:
            return []
        # Split into decks of at most CHUNK points whatever -j is, because a deck's text and its cache
        # key must not depend on the number of workers. Each deck loads the models once (about 0.3 s).
        workers = -(-len(points) // CHUNK)
        chunks = [(k, points[k::workers]) for k in range(workers)]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        outs = Parallel(n_jobs=min(self.jobs, len(chunks)), backend="threading")(
            delayed(self._run_one)(kind, k, c) for k, c in chunks)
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
                else:
                    self.stats.model_loads += 1
                    self.stats.transient_runs += one["points"]
            self.stats.tran_seconds += out["tran"]
            result = out["result"]
            for i, point in enumerate(chunk):
                got = result.get(i)
                names = measure.expected_names(point)
                if got is None or any(n not in got for n in names):
                    raise CharError(f"{out['deck']}: point {i} ({point.label}) lacks a measure of {names}")
                values[k + i * workers] = got
        return values  # type: ignore[return-value]


def evaluate_probes(runner: Runner, arcs: dict[str, Arc], index: dict, batch) -> list[bool]:
    """Pass/fail of each (entry key, value) probe: every point of the probe must pass."""
    by_kind: dict[str, list] = {}
    spans = []
    for key, value in batch:
        arc = arcs[key[0]]
        points = measure.points_for(runner.cell, arc, index[key], value)
        for p in points:
            p.entry = f"{key[0]}{list(key[1:])} at {value / PS:.3f} ps"
        kind = deck.template_name(arc.cls)
        start = len(by_kind.setdefault(kind, []))
        by_kind[kind] += points
        spans.append((kind, start, points))
    values = {kind: runner.run(kind, pts) for kind, pts in by_kind.items()}
    runner.stats.probes += len(batch)
    out = []
    for kind, start, points in spans:
        out.append(all(measure.passes(p, values[kind][start + n], runner.corner.vdd) for n, p in enumerate(points)))
    return out


def build_entries(cell: Cell) -> tuple[list[Entry], dict[str, Arc], dict]:
    arcs = {arc.name: arc for arc in cell.arcs}
    if len(arcs) != len(cell.arcs):
        raise CharError(f"{cell.name}: two arcs share one name")
    entries, index = [], {}
    for arc in cell.arcs:
        cls = _class_of(arc)
        lo, hi = (float(v) * NS for v in cell.bracket_ns[cls])
        for pos, slews in entry_index(arc):
            key = (arc.name, *pos)
            index[key] = slews
            entries.append(Entry(key=key, lo=lo, hi=hi, resolution=cell.resolution_ps[cls] * PS,
                                 floor=measure.floor(arc, slews)))
    return entries, arcs, index


def result_dict(cell: Cell, corner: Corner, arcs: dict[str, Arc], entries: list[Entry]) -> dict:
    """The cell-corner result in the shape liberty/write.py takes (times in ns)."""
    got = {e.key: e for e in entries}
    constraints = []
    for arc in cell.arcs:
        group = {"pin": arc.pin, "related_pin": arc.related, "timing_type": arc.timing_type}
        if arc.when:
            group["when"], group["sdf_cond"] = arc.when, arc.sdf_cond
        group["index_1"] = list(arc.slews)
        if arc.cls in ("recovery", "removal"):
            group["index_2"] = list(arc.constrained_slews)
            table = [[got[(arc.name, i, j)].value / NS for j in range(len(arc.constrained_slews))]
                     for i in range(len(arc.slews))]
            edge = "rise"   # SET_B and RESET_B are released by a rising edge
            group[f"{edge}_constraint"] = table
        else:
            edge = "rise" if arc.sense == "high" else "fall"
            group[f"{edge}_constraint"] = [got[(arc.name, i)].value / NS for i in range(len(arc.slews))]
            group[f"{edge}_edge_limited"] = [got[(arc.name, i)].edge_limited for i in range(len(arc.slews))]
        # join a clock pin's high and low pulse in one timing group
        twin = next((c for c in constraints if c["pin"] == group["pin"] and c["timing_type"] == group["timing_type"]
                     and c.get("when") == group.get("when") and c["related_pin"] == group["related_pin"]
                     and arc.cls.endswith("pulse")), None)
        if twin is not None:
            for key in (f"{edge}_constraint", f"{edge}_edge_limited"):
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
        pins.append(row)
    for pin, function in cell.outputs.items():
        pins.append({"name": pin, "direction": "output", "function": function})
    pg = [{"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND", "related_bias_pin": "VNB"},
          {"name": "VNB", "pg_type": "pwell", "voltage_name": "VNB", "physical_connection": "device_layer"},
          {"name": "VPB", "pg_type": "nwell", "voltage_name": "VPB", "physical_connection": "device_layer"},
          {"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR", "related_bias_pin": "VPB"}]
    ff = {"names": ["IQ", "IQ_N"], **{k: str(v) for k, v in cell.ff.items()}}
    return {"cell": cell.name, "corner": corner.as_dict(), "area": cell.area, "pins": pins, "pg_pins": pg,
            "ff": ff, "constraints": constraints}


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

    # search every entry
    runner = Runner(cell, corner, run_dir / corner.name / cell.name, jobs, cache)
    entries, arcs, index = build_entries(cell)
    runner.stats.entries = len(entries)
    search_stats = Stats()
    start = time.monotonic()
    try:
        bisect(entries, lambda batch: evaluate_probes(runner, arcs, index, batch),
               cell.max_rounds, cell.widenings, search_stats)
    except OdcwError as exc:
        raise CharError(f"{cell.name} at {corner.name}: {exc}") from exc
    except spice.SpiceError as exc:
        raise CharError(f"{cell.name} at {corner.name}: ngspice failed: {exc}") from exc
    runner.stats.rounds = search_stats.rounds

    # write the library, the record and the counts
    result = result_dict(cell, corner, arcs, entries)
    record = {"result": result, "entries": [
        {"key": list(e.key), "index_ns": [s / NS for s in index[e.key]], "value_ns": e.value / NS,
         "edge_limited": e.edge_limited, "resolution_ps": e.resolution / PS,
         "probes_ns": [[v / NS, ok] for v, ok in e.probes]} for e in entries]}
    stats = runner.stats.as_dict() | {"wall_seconds": time.monotonic() - start, "run_limit": cell.run_limit}
    lib_write.write_cell_lib(result, lib_path, header_comment(cell, corner))
    (out_dir / f"{cell.name}.json").write_text(json.dumps(record, indent=1) + "\n")
    (out_dir / f"{cell.name}.stats.json").write_text(json.dumps(stats, indent=1) + "\n")
    return {"lib": lib_path, "stats": stats, "record": record}
