"""Deck rendering."""
from __future__ import annotations

import re
from importlib import resources
from pathlib import Path

from .config import MAX_STEP, Cell, Corner
from .measure import Edge, Point, Wave, measures, node

TRAN_STEP = "10p"
RETRY_STEPS = ("5p", "2p")   # steps of the retries after "Timestep too small"
RETRY_CAP_SHARES = (0.96, 0.88)   # a capped deck's retries also shrink the cap by these shares
PAD_RAMP = 10e-12
FLAT_TOP = 1e-15       # least time between two ramps of one PWL (s)
DIGITS = ".9e"         # times to 1e-18 s near 1 ns, so no rounding reverses two breakpoints


def _femto(max_step: str) -> float:
    if not re.fullmatch(MAX_STEP, max_step):
        raise ValueError(f"largest time step {max_step!r} is not a time in ps or fs such as 3p")
    return float(max_step[:-1]) * (1000 if max_step.endswith("p") else 1)


def finer_cap(first: str | None, second: str | None) -> str | None:
    """The finer of two step caps, either of which may be None (no cap)."""
    if first is None or second is None:
        return first or second
    return first if _femto(first) <= _femto(second) else second


def retry_cap(max_step: str | None, retry: int) -> str | None:
    """The step cap of a retry, in fs: the deck's cap times its share, or None for an uncapped deck.

    ngspice stops on "Timestep too small" where a PWL corner falls just past a time point, and which
    corners do depends on the cap, so a capped deck's retry moves its cap as well as its step.
    """
    if max_step is None:
        return None
    return f"{_femto(max_step) * RETRY_CAP_SHARES[retry]:.0f}f"


def template_name(arc_class: str) -> str:
    """The template of an arc class: pulse.sp, recrem.sp or setuphold.sp."""
    return {"clock_pulse": "pulse", "async_pulse": "pulse", "enable_pulse": "pulse", "recovery": "recrem", "removal": "recrem",
            "setup": "setuphold", "hold": "setuphold"}[arc_class]


def template(name: str) -> str:
    path = resources.files("odcw") / "decks" / f"{name}.sp"
    return path.read_text()


def _params(pin: str, wave: Wave, edges: int, stop: float) -> dict[str, float]:
    p = node(pin)
    values = {f"{p}_v0": float(wave.v0)}
    level = wave.v0
    all_edges = list(wave.edges)
    # Pad with zero-height ramps past the stop time, because every point of a deck must give each
    # source the same number of edges, and the PWL must stay monotonic in time.
    for k in range(len(all_edges), edges):
        all_edges.append(Edge(stop + 1e-9 * (k + 1), PAD_RAMP, None))
    for k, e in enumerate(all_edges, 1):
        level = level if e.level is None else e.level
        values[f"{p}_t{k}"] = e.t
        values[f"{p}_r{k}"] = e.ramp
        values[f"{p}_v{k}"] = float(level)
    return values


def _source(pin: str, edges: int) -> str:
    p = node(pin)
    parts = ["0", f"'{p}_v0*vdd'"]
    for k in range(1, edges + 1):
        before = f"'{p}_v{k - 1}*vdd'"
        start = f"{p}_t{k}-{p}_r{k}/2"
        if k > 1:
            # A pulse at its floor (50% width equal to the ramp) is a triangle. Its top gets 1 fs so
            # that the PWL times rise strictly.
            start = f"max({start}, {p}_t{k - 1}+{p}_r{k - 1}/2+{FLAT_TOP:g})"
        parts += [f"'{start}'", before, f"'{p}_t{k}+{p}_r{k}/2'", f"'{p}_v{k}*vdd'"]
    return f"V{pin} {p} 0 PWL(" + " ".join(parts) + ")"


def render(cell: Cell, corner: Corner, kind: str, points: list[Point], models: str,
           netlist: str | None = None, step: str = TRAN_STEP, max_step: str | None = None) -> str:
    """Deck text for `points`, with ODCW lines numbered 0..len(points)-1.

    `netlist` is the include path of the cell netlist as the deck names it, absolute by default.
    A path relative to the run folder keeps the deck text and its cache key the same in any copy of
    the project. `step` is the tran step, and `max_step` caps ngspice's own step where it is given.
    Raises ValueError for a bad or missing stimulus.
    """
    if max_step is not None and not re.fullmatch(MAX_STEP, max_step):
        raise ValueError(f"largest time step {max_step!r} is not a time in ps or fs such as 3p")
    # check the stimuli
    if not points:
        raise ValueError("a deck needs at least one point")
    for point in points:
        for pin, wave in point.waves.items():
            wave.check(pin)
        missing = set(cell.inputs) - set(point.waves)
        if missing:
            raise ValueError(f"point {point.label}: no stimulus for {', '.join(sorted(missing))}")

    # set the parameters of every point
    edges = {pin: max(len(p.waves[pin].edges) for p in points) for pin in cell.inputs}
    per_point = []
    names = set(points[0].params)
    for point in points:
        if set(point.params) != names:
            raise ValueError(f"point {point.label}: deck parameters {sorted(point.params)} differ from {sorted(names)}")
        values = {}
        for pin in cell.inputs:
            values.update(_params(pin, point.waves[pin], edges[pin], point.stop()))
        values.update(point.params)
        per_point.append(values)

    # write sources, ports and loads
    first = per_point[0]
    params = "\n".join(f".param {name}={value:{DIGITS}}" for name, value in first.items())
    sources = "\n".join(_source(pin, edges[pin]) for pin in cell.inputs)
    nets = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    ports = " ".join(nets.get(port, node(port)) for port in cell.ports)
    # a point may set its own output load (cload, in F)
    load = "'cload'" if "cload" in names else f"{cell.load_pf}p"
    loads = "\n".join(f"C{pin} {node(pin)} 0 {load}" for pin in cell.outputs)

    # run each point in the .control block
    body = []
    for i, (point, values) in enumerate(zip(points, per_point)):
        body.append(f"* point {i}: {point.entry} {point.label}".replace("  ", " "))
        body.append(f'echo "ODCW {i} BEGIN"')
        body += [f"alterparam {name} = {value:{DIGITS}}" for name, value in values.items()]
        body.append("reset")
        body.append(f"tran {step} {point.stop():.6e}" + (f" 0 {max_step}" if max_step else ""))
        body.append("rusage trantime")
        body += measures(i, point)

    # fill the template
    text = template(kind).format(
        cell=cell.name, corner=corner.name, process=corner.process, vdd=f"{corner.vdd:g}",
        temp=f"{corner.temp:g}", settle_ns=f"{cell.settle_ns:g}", models=models.rstrip("\n"),
        netlist=netlist or Path(cell.netlist).resolve(), params=params, sources=sources, ports=ports,
        loads=loads, points="\n".join(body))
    return text
