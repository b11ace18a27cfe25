"""signoff/pending: the one list of unmet figures and of every part of the specification not built yet.

`python3 -m odcw.pending signoff/pending` prints the list and fails (exit 1) when:
  - a row has no key or no reason, or a key that is not NAME:CHECK[:ITEM];
  - a row of a signoff configuration (NAME odcw or calib) names an accuracy check: arcs (delay, slew
    and constraints against ngspice) or reference (kit median); or any row names the verify gate or
    the timed-path gate as a miss: these gates fail CI when missed and never stand on the list;
  - a `plan:` row (a part not built yet) has a reason that does not start with "not built yet:".
A missing file fails too: the list is empty only when it exists and holds no row.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

SIGNOFF_NAMES = ("odcw", "calib")
ACCURACY_CHECKS = ("arcs", "reference")
GATES = ("verify", "timed-path", "timed_path")
KEY = re.compile(r"^[A-Za-z0-9_*.-]+:[A-Za-z0-9_*./-]+(:\S+)?$")


@dataclass(frozen=True)
class Row:
    line: int
    key: str
    reason: str


class PendingError(Exception):
    pass


def read(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: missing")
    rows = []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{n}: row without a reason: {line!r}")
        if not KEY.match(parts[0]):
            raise PendingError(f"{path}:{n}: key {parts[0]!r} is not NAME:CHECK[:ITEM]")
        rows.append(Row(n, parts[0], parts[1].strip()))
    return rows


def problems(rows: list[Row]) -> list[str]:
    out = []
    seen = set()
    for row in rows:
        name, check, *_ = row.key.split(":")
        if row.key in seen:
            out.append(f"line {row.line}: {row.key} stands twice")
        seen.add(row.key)
        words = re.split(r"[:/]", row.key.lower())
        if name in SIGNOFF_NAMES and check in ACCURACY_CHECKS:
            out.append(f"line {row.line}: {row.key}: an accuracy check ({check}) never stands on the list")
        if name != "plan" and any(g in words for g in GATES):
            out.append(f"line {row.line}: {row.key}: a gate ({', '.join(g for g in GATES if g in words)}) never stands on the list")
        if name == "plan" and not row.reason.startswith("not built yet:"):
            out.append(f"line {row.line}: {row.key}: a plan row says `not built yet:` first")
    return out


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    path = Path(args[0] if args else "signoff/pending")
    try:
        rows = read(path)
    except PendingError as exc:
        print(f"odcw pending: error: {exc}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    bad = problems(rows)
    for p in bad:
        print(f"odcw pending: error: {path}: {p}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
