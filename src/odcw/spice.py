"""ngspice batch runs and their result lines."""

from __future__ import annotations

import functools
import math
import re
import subprocess
from pathlib import Path

from odcw import kit
from odcw.cache import Cache, CacheError

NGSPICE = "ngspice"

# Result lines: `echo "ODCW <point> <name> $&name"` after expansion
_ODCW_RE = re.compile(r"^ODCW (?P<point>0|[1-9][0-9]*) (?P<name>[A-Za-z_][A-Za-z0-9_]*) (?P<value>\S+)$")
# ngspice 45 expands `$&name` with C's %G, 6 significant digits (1.87166E-10, 1E+06); a missing
# vector expands to nothing, a vector of several values comes back quoted, nan and inf as NAN and INF
_VALUE_RE = re.compile(r"^-?[0-9]+(\.[0-9]+)?(E[+-][0-9]{2,3})?$")
_NONFINITE_RE = re.compile(r"^-?(NAN|INF)$", re.IGNORECASE)
_END_LINE = "ODCW END"
_BEGIN_RE = re.compile(r"^ODCW (?P<point>0|[1-9][0-9]*) BEGIN$")
# A run stopped by "Timestep too small" fails its own point only; these lines inside that point
# are its consequences, not further errors
_TIMESTEP_RE = re.compile(r"timestep too small", re.IGNORECASE)
_CONSEQUENCE_RES = [
    re.compile(r"^\s*tran simulation\(s\) aborted\s*$"),
    re.compile(r"^Error: measure\s+\w+\s+\w+\(\w+\) : out of interval$"),
    re.compile(r"^Error: &\w+: no such variable\.$"),
    re.compile(r"^\s*meas tran \w+ .* failed!$"),
    # a measure run after the aborted tran finds no simulation
    re.compile(r"^Error: incomplete or empty netlist$"),
    re.compile(r'^\s*or no "\.plot", "\.print", or "\.fourier" lines in batch mode;$'),
    re.compile(r"^no simulations run!$"),
]
FAILED = "_failed"   # a failed point's values are {FAILED: 1.0}

# ngspice's own error lines, most anchored at the line start. The deck's title comes back in
# "Circuit: ..." and "Reset re-loads circuit ..." lines and may hold any word, so those are skipped.
_ERROR_RES = [
    re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE),
    re.compile(r"^\s*meas(ure)?\s.*\bfailed!?\s*$", re.IGNORECASE),
    re.compile(r"doAnalyses\b"),     # anywhere: ngspice may print it after a value on the same line
    re.compile(r"^\s*\w+ simulation\(s\) aborted"),
    re.compile(r"^\s*simulation interrupted", re.IGNORECASE),
    re.compile(r"^\s*no simulations run", re.IGNORECASE),
    _TIMESTEP_RE,
]
_TITLE_RE = re.compile(r"^(Circuit: |Reset re-loads circuit )")
_VERSION_RE = re.compile(r"\bngspice-\S+")


class SpiceError(Exception):
    """An ngspice run that failed or printed results that cannot be used."""

    def __init__(self, deck: Path, reason: str):
        self.deck = Path(deck)
        self.reason = reason
        super().__init__(f"{self.deck}: {reason}")


def version() -> str:
    """The version line of `ngspice -v` (e.g. `** ngspice-45 : Circuit level simulation program`)."""
    return _version(NGSPICE)


@functools.lru_cache(maxsize=None)
def _version(binary: str) -> str:
    try:
        proc = subprocess.run([binary, "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except OSError as exc:
        raise SpiceError(Path(binary), f"cannot run {binary!r} -v: {exc}") from exc
    line = next((ln.strip() for ln in proc.stdout.splitlines() if _VERSION_RE.search(ln)), None)
    if proc.returncode != 0 or line is None:
        raise SpiceError(Path(binary), f"`{binary} -v` gave no version line (exit status {proc.returncode})")
    return line


def parse_output(text: str, deck: Path, log: Path, expect: list[str] | None = None,
                 point_failures: bool = False) -> dict[int, dict[str, float]]:
    """Results {point: {name: value}} from ngspice output text; raises SpiceError on any fault.

    With point_failures, a point whose section (from its `ODCW <point> BEGIN` line) holds
    "Timestep too small" is returned as {FAILED: 1.0}; the caller runs it again. Every other fault,
    and any fault outside such a point, still raises.
    """
    result: dict[int, dict[str, float]] = {}
    end_seen = False
    current: int | None = None
    failed: set[int] = set()
    for lineno, line in enumerate(text.splitlines(), 1):
        where = f"{log}:{lineno}: {line!r}"
        if _TITLE_RE.match(line):
            continue
        begin = _BEGIN_RE.match(line)
        if begin is not None:
            current = int(begin.group("point"))
            if current in result or current in failed:
                raise SpiceError(deck, f"second BEGIN of point {current} at {where}")
            continue
        if point_failures and current is not None:
            if _TIMESTEP_RE.search(line):
                failed.add(current)
                continue
            if current in failed and (any(rx.search(line) for rx in _CONSEQUENCE_RES)
                                      or re.match(rf"^ODCW {current} \w+\s*$", line)):
                continue
        if line == _END_LINE:
            if end_seen:
                raise SpiceError(deck, f"second 'ODCW END' at {where}")
            end_seen = True
            continue
        m = _ODCW_RE.match(line)
        if m is None:
            if "ODCW" in line:
                raise SpiceError(deck, f"ODCW line does not parse at {where}")
            for rx in _ERROR_RES:
                if rx.search(line):
                    raise SpiceError(deck, f"ngspice error at {where}")
            continue
        if end_seen:
            raise SpiceError(deck, f"ODCW line after 'ODCW END' at {where}")
        value_text = m.group("value")
        if _NONFINITE_RE.match(value_text):
            raise SpiceError(deck, f"value is nan or inf at {where}")
        if not _VALUE_RE.match(value_text):
            raise SpiceError(deck, f"ODCW value is not a float at {where}")
        value = float(value_text)
        if not math.isfinite(value):
            raise SpiceError(deck, f"value is nan or inf at {where}")
        point = int(m.group("point"))
        name = m.group("name")
        values = result.setdefault(point, {})
        if name in values:
            raise SpiceError(deck, f"second value of {name!r} at point {point} at {where}")
        values[name] = value
    if not end_seen:
        raise SpiceError(deck, f"no 'ODCW END' line in {log} (run truncated)")
    for point in failed:
        result[point] = {FAILED: 1.0}
    if expect:
        if not result:
            raise SpiceError(deck, f"no ODCW result lines in {log}; expected {list(expect)}")
        for point in sorted(result):
            if point in failed:
                continue
            missing = [n for n in expect if n not in result[point]]
            if missing:
                raise SpiceError(deck, f"point {point} lacks {missing} in {log}")
    return result


def run(
    deck_text: str,
    workdir: Path,
    *,
    expect: list[str] | None = None,
    cache: Cache | None = None,
    point_failures: bool = False,
) -> dict[int, dict[str, float]]:
    """Run `ngspice -b deck.sp` in workdir and return {point: {name: value}} (see run_cached)."""
    return run_cached(deck_text, workdir, expect=expect, cache=cache, point_failures=point_failures)[0]


def run_cached(
    deck_text: str,
    workdir: Path,
    *,
    expect: list[str] | None = None,
    cache: Cache | None = None,
    point_failures: bool = False,
) -> tuple[dict[int, dict[str, float]], bool]:
    """Run `ngspice -b deck.sp` in workdir: ({point: {name: value}} from its ODCW lines, cache hit).

    Writes workdir/deck.sp, workdir/.spiceinit (kit.spiceinit_lines()) and workdir/ngspice.out
    (stdout and stderr). No time-out. With a cache, a hit returns the stored result and
    neither writes files nor runs ngspice; a parsed result is stored. A missing included
    file found while computing the cache key raises SpiceError.
    """
    workdir = Path(workdir)
    deck = workdir / "deck.sp"
    key = None
    if cache is not None:
        try:
            key = cache.key(deck_text, workdir)
        except CacheError as exc:
            raise SpiceError(deck, f"cache key: {exc}") from exc
        hit = cache.get(key)
        if hit is not None:
            return hit, True
    workdir.mkdir(parents=True, exist_ok=True)
    deck.write_text(deck_text)
    (workdir / ".spiceinit").write_text("\n".join(kit.spiceinit_lines()) + "\n")
    log = workdir / "ngspice.out"
    try:
        with open(log, "wb") as out:
            proc = subprocess.run(
                [NGSPICE, "-b", deck.name],
                cwd=workdir,
                stdin=subprocess.DEVNULL,
                stdout=out,
                stderr=subprocess.STDOUT,
            )
    except OSError as exc:
        raise SpiceError(deck, f"cannot run {NGSPICE!r}: {exc}") from exc
    text = log.read_bytes().decode("utf-8", errors="replace")
    result = None
    if proc.returncode != 0:
        # A measure after an aborted tran can end the run with status 1; that is a point to run
        # again only where every error line belongs to a point that stopped on its time step.
        if point_failures:
            try:
                result = parse_output(text, deck, log, expect, point_failures)
            except SpiceError:
                result = None
        if result is None or not any(FAILED in values for values in result.values()):
            first = next((ln for ln in text.splitlines()
                          if not _TITLE_RE.match(ln) and any(rx.search(ln) for rx in _ERROR_RES)), None)
            detail = f"; first error line: {first!r}" if first else ""
            raise SpiceError(deck, f"ngspice exit status {proc.returncode}; see {log}{detail}")
    else:
        result = parse_output(text, deck, log, expect, point_failures)
    if cache is not None and key is not None:
        cache.put(key, result)
    return result, False
