"""CLK->Q at the written width."""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

from joblib import Parallel, delayed

from . import deck, jobserver, kit, measure, spice
from .config import Arc, Cell, Corner
from .errors import CharError
from .measure import Edge, Point

NS = 1e-9
PS = 1e-12
LONG_EXTRA = 2e-9        # the long pulse is the written width + 2 ns
HALF = "q_half"          # name of Q's 50% crossing in the deck
RAW_FILE = "q.txt"       # Q's samples, written by wrdata after the tran


@dataclass
class Run:
    """One one-point deck: a width table's point at the written width or after the long pulse."""
    table: str
    label: str           # the width point's label ("write 1", "CLK=0")
    long: bool
    width: float         # s
    point: Point
    launch: Edge         # the pulsed pin's edge that launches Q's change
    q_edge: str          # "rise" or "fall"

    @property
    def folder(self) -> str:
        """Run folder under the cell's push-out folder."""
        label = self.label.replace(" ", "_").replace("=", "")
        return f"{self.table.replace('/', '-')}/{'long' if self.long else 'written'}-{label}"

    def where(self) -> str:
        return f"{self.table} ({self.label}, {'long' if self.long else 'written'} pulse of {self.width / PS:.3f} ps)"


@dataclass
class Row:
    """The slower point of one width table, at the written width and after the long pulse."""
    table: str
    slew: float          # s
    written: float       # s
    delay: float         # s, at the written width
    settled: float       # s, the same point after the long pulse
    launched_by: str

    @property
    def ratio(self) -> float:
        return self.delay / self.settled


def covered(arc: Arc) -> bool:
    """Width tables whose pulse moves Q: CLK and SET_B, RESET_B pulses and a latch's high enable pulse."""
    return arc.cls in ("clock_pulse", "async_pulse") or (arc.cls == "enable_pulse" and arc.sense == "high")


def written_widths(lib_path: Path, cell: Cell, names) -> list[tuple[Arc, float, float]]:
    """(arc, first slew s, written width s) of every covered table of `names` in a written library."""
    from .liberty import read

    try:
        library = read.load(lib_path)
        group = read.cell(library, cell.name)
        pins = {arc.pin: read.pin(group, arc.pin) for arc in cell.arcs if arc.name in names and covered(arc)}
    except (read.LibertyReadError, KeyError, OSError) as exc:
        raise CharError(f"{lib_path}: {cell.name}: {exc}") from exc

    # read the entry at each covered table's first slew
    out = []
    for arc in cell.arcs:
        if arc.name not in names or not covered(arc):
            continue
        groups = [g for g in read.timing_groups(pins[arc.pin], library, related_pin=arc.related,
                                                timing_type=arc.timing_type) if g.when == arc.when]
        table = groups[0].tables.get(f"{arc.edge}_constraint") if len(groups) == 1 else None
        if table is None:
            raise CharError(f"{lib_path}: {cell.name} {arc.name}: no {arc.edge}_constraint")
        out.append((arc, float(table.index_1[0]) * NS, float(table.values.ravel()[0]) * NS))
    return out


def launching_edge(arc: Arc, point: Point) -> Edge:
    """The rise that starts a high pulse or ends a low one, or the fall that starts a SET_B or
    RESET_B pulse: one of the last two edges of the pulsed pin."""
    level = 0 if arc.cls == "async_pulse" else 1
    edge = next((e for e in point.waves[arc.pin].edges[-2:] if e.level == level), None)
    if edge is None:
        raise CharError(f"{arc.name} ({point.label}): the pulse of {arc.pin} has no edge to level {level}")
    return edge


def runs_for(cell: Cell, arc: Arc, slew: float, written: float, vdd: float, lows: dict | None = None) -> list[Run]:
    """Every point of the table's stimulus at the written width, then after the long pulse, each with
    Q's 50% crossing searched from the start of the launching ramp. An `after_low` table's points
    follow a close by each pin of `lows` by its written low width (s)."""
    q = measure._q(cell)
    refs = None if lows is None else {"after close": lows}
    out = []
    for long, width in ((False, written), (True, written + LONG_EXTRA)):
        for point in measure.points_for(cell, arc, (slew,), width, refs):
            launch = launching_edge(arc, point)
            level = next(c.level for c in point.checks if c.node == q)
            edge = "rise" if level == 1 else "fall"
            point.extra.append(measure.crossing(HALF, q, 0.5 * vdd, edge, launch.t - launch.ramp / 2))
            point.entry = f"{arc.name}[{slew / NS:g}] at {width / PS:.3f} ps"
            out.append(Run(arc.name, point.label, long, width, point, launch, edge))
    return out


def deck_text(cell: Cell, corner: Corner, run: Run, models: str, folder: Path, step: str = deck.TRAN_STEP,
              max_step: str | None = None) -> str:
    """The pulse deck of one run, with Q's samples written to RAW_FILE right after its tran."""
    text = deck.render(cell, corner, "pulse", [run.point], models, netlist=os.path.relpath(cell.netlist, folder),
                       step=step, max_step=max_step)
    lines = text.splitlines()
    trans = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(trans) != 1:
        raise CharError(f"{run.where()}: the deck holds {len(trans)} tran lines, not one")
    lines.insert(trans[0] + 1, f"wrdata {RAW_FILE} v({measure._q(cell)})")
    return "\n".join(lines) + "\n"


def delay(run: Run, values: dict[str, float], vdd: float) -> float:
    """Launching edge to Q's 50% crossing (s). A point that does not end at its rails is an error."""
    if not measure.passes(run.point, values, vdd):
        ends = ", ".join(f"{c.node} {values[f'e{j}']:.4g} V" for j, c in enumerate(run.point.checks))
        raise CharError(f"{run.where()} does not end at its rails ({ends})")
    got = values[HALF] - run.launch.t
    if got <= 0:
        raise CharError(f"{run.where()}: Q crosses 50% {got / PS:.1f} ps from the launching edge")
    return got


def read_output(text: str, run: Run, vdd: float, log: Path) -> float:
    """The delay (s) of one run from its ngspice output; a failed run, a missing crossing or an
    unparsed ODCW line is an error."""
    try:
        result = spice.parse_output(text, log.with_name("deck.sp"), log, expect=measure.expected_names(run.point))
    except spice.SpiceError as exc:
        raise CharError(f"{run.where()}: {exc}") from exc
    if set(result) != {0}:
        raise CharError(f"{run.where()}: {log} holds points {sorted(result)}, not point 0 alone")
    return delay(run, result[0], vdd)


def _run_one(cell: Cell, corner: Corner, run: Run, folder: Path, models: str, cache, max_step) -> float:
    """Run one deck at the cell's step cap (or `max_step`), again at the retry steps and caps after
    "Timestep too small" as the characterisation does, and return its delay."""
    folder.mkdir(parents=True, exist_ok=True)
    names = measure.expected_names(run.point)
    cap = deck.finer_cap(max_step, cell.max_step)
    steps = [(deck.TRAN_STEP, cap)] + [(step, deck.retry_cap(cap, k)) for k, step in enumerate(deck.RETRY_STEPS)]
    for step, step_cap in steps:
        # remove the last samples, so a file present always belongs to the run just made
        (folder / RAW_FILE).unlink(missing_ok=True)
        text = deck_text(cell, corner, run, models, folder, step, step_cap)
        try:
            result = spice.run(text, folder, expect=names, cache=cache, point_failures=True)
        except spice.SpiceError as exc:
            raise CharError(f"{run.where()}: ngspice failed: {exc}") from exc
        if set(result) != {0}:
            raise CharError(f"{folder / 'deck.sp'}: points {sorted(result)}, not point 0 alone")
        if spice.FAILED not in result[0]:
            return delay(run, result[0], corner.vdd)
    tried = ", ".join(step + (f" (cap {step_cap})" if step_cap else "") for step, step_cap in steps)
    raise CharError(f"{run.where()}: Timestep too small at tran steps {tried}")


def run(cell: Cell, corner: Corner, runs: list[Run], folder: Path, jobs: int, cache,
        max_step: str | None = None) -> list[float]:
    """The delay (s) of every run, each deck in folder/<run folder>, at most `jobs` at once."""
    models = kit.model_header(corner.process)
    with jobserver.workers(jobserver.shared(), min(jobs, len(runs))) as busy:
        return Parallel(n_jobs=busy, backend="threading")(
            delayed(_run_one)(cell, corner, r, folder / r.folder, models, cache, max_step) for r in runs)


def raw_crossing(path: Path, run: Run, vdd: float) -> float:
    """Q's first 50% crossing (s) in the run's direction after the start of the launching ramp,
    interpolated linearly between the samples that wrdata saved."""
    if not path.is_file():
        raise CharError(f"{path}: no saved samples of {run.where()}")

    # read the time and voltage columns
    samples = []
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            samples.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise CharError(f"{path}:{lineno}: not a time and a voltage: {line!r}") from None

    # find the first crossing past the start of the launching ramp
    half, start = 0.5 * vdd, run.launch.t - run.launch.ramp / 2
    sign = 1 if run.q_edge == "rise" else -1
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if t1 < start or t1 <= t0:
            continue
        if sign * (v0 - half) < 0 <= sign * (v1 - half):
            t = t0 + (half - v0) * (t1 - t0) / (v1 - v0)
            if t >= start:
                return t
    raise CharError(f"{path}: Q never crosses {half:g} V ({run.q_edge}) after {start / NS:.4f} ns")


def slowest(delays: dict[str, tuple[float, float]]) -> str:
    """The label whose delay at the written width is the largest of {label: (written, long)}."""
    if not delays:
        raise CharError("no point to compare")
    return max(delays, key=lambda label: delays[label][0])


def _launched_by(cell: Cell, arc: Arc, label: str, q_edge: str) -> str:
    q = next(pin for pin, function in cell.outputs.items() if function == "IQ")
    if arc.cls == "async_pulse":
        edge = f"{arc.pin} fall"
    else:
        edge = f"{arc.pin} rise " + ("starting the pulse" if arc.sense == "high" else "ending the pulse")
    return f"{edge}, {label}, {q} {q_edge}"


def written_lows(lib_path: Path, cell: Cell, tables: list[tuple[Arc, float, float]]) -> dict[str, dict[str, float]]:
    """The written low widths (s) that each `after_low` table of (arc, slew s, width s) waits for, at
    that slew, by the pin that closes the write before."""
    from .draw import written_tables

    wanted = [(arc, slew) for arc, slew, _ in tables if arc.after_low]
    try:
        written = written_tables(cell, lib_path) if wanted else {}
    except CharError as exc:
        names = ", ".join(dict.fromkeys(name for arc, _ in wanted for name in arc.after_low))
        raise CharError(f"{lib_path}: {cell.name}: no written {names}: {exc}") from exc
    pins = {arc.name: arc.pin for arc in cell.arcs}
    out = {}
    for arc, slew in wanted:
        missing = [name for name in arc.after_low if written.get(name) is None]
        if missing:
            raise CharError(f"{lib_path}: {cell.name} {arc.name}: no written {', '.join(missing)}")
        out[arc.name] = {pins[name]: written[name].at(slew / NS) * NS for name in arc.after_low}
    return out


def table_rows(cell: Cell, corner: Corner, tables: list[tuple[Arc, float, float]], folder: Path, jobs: int,
               cache, max_step: str | None = None, lows: dict[str, float] | None = None) -> list[Row]:
    """One row a table of (arc, slew s, written width s), all decks in one batch; `lows` holds the
    low widths (s) of each `after_low` table, by closing pin."""
    lows = lows or {}
    batches = [runs_for(cell, arc, slew, written, corner.vdd, lows.get(arc.name)) for arc, slew, written in tables]
    got = iter(run(cell, corner, [r for batch in batches for r in batch], folder, jobs, cache, max_step))

    # keep the slower point of each table
    rows = []
    for (arc, slew, written), batch in zip(tables, batches):
        delays = {(r.label, r.long): next(got) for r in batch}
        labels = dict.fromkeys(r.label for r in batch)
        label = slowest({k: (delays[(k, False)], delays[(k, True)]) for k in labels})
        q_edge = next(r.q_edge for r in batch if r.label == label)
        rows.append(Row(arc.name, slew, written, delays[(label, False)], delays[(label, True)],
                        _launched_by(cell, arc, label, q_edge)))
    return rows


def cell_rows(cell: Cell, corner: Corner, lib_path: Path, names, folder: Path, jobs: int, cache,
              max_step: str | None = None) -> list[Row]:
    """The rows of every covered table of `names` that the cell's library writes."""
    tables = written_widths(lib_path, cell, names)
    lows = written_lows(lib_path, cell, tables)
    return table_rows(cell, corner, tables, folder, jobs, cache, max_step, lows) if tables else []


def section(rows: list[Row]) -> str:
    """The report's section of one cell."""
    lines = ["### CLK->Q at the written width", "",
             "Each width table's written value at its first slew is run again, beside the same point with",
             f"the pulse {LONG_EXTRA / NS:g} ns longer. The delay runs from 50% of the edge that launches Q's change",
             "(the CLK or latch enable rise that starts a high pulse or ends a low one, the SET_B or RESET_B",
             "fall that starts its pulse) to 50% of Q. A row holds the slower of the table's points (writing 0",
             "and writing 1, or CLK low and CLK high), and the push-out ratio is its delay at the written width",
             "over its delay after the long pulse. A latch's low enable pulse writes nothing, so it has no row.",
             "The figure is reported and gates nothing.", ""]
    if not rows:
        return "\n".join(lines + ["The library writes no CLK, SET_B, RESET_B or high enable width table of the cell."])
    lines += ["| table | slew (ns) | written width (ps) | delay at the written width (ps) | "
              "delay after the long pulse (ps) | push-out ratio | launched by |",
              "|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r.table} | {r.slew / NS:g} | {r.written / PS:.1f} | {r.delay / PS:.1f} | "
                     f"{r.settled / PS:.1f} | {r.ratio:.3f} | {r.launched_by} |")
    return "\n".join(lines)
