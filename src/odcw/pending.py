"""Guard of the pending list."""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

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
    """Rows of the list. Raises PendingError for a missing file or a garbled row."""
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
    """One message for each rule that a row breaks, or an empty list."""
    out = []
    seen = set()
    for row in rows:
        name, check, *_ = row.key.split(":")
        if row.key in seen:
            out.append(f"line {row.line}: {row.key} stands twice")
        seen.add(row.key)
        words = re.split(r"[:/]", row.key.lower())
        # an accuracy check never stands on the list, whatever the configuration's name
        if check in ACCURACY_CHECKS:
            out.append(f"line {row.line}: {row.key}: an accuracy check ({check}) never stands on the list")
        if name != "plan" and any(g in words for g in GATES):
            out.append(f"line {row.line}: {row.key}: a gate ({', '.join(g for g in GATES if g in words)}) never stands on the list")
        # a `plan:` row is a part not built yet
        if name == "plan" and not row.reason.startswith("not built yet:"):
            out.append(f"line {row.line}: {row.key}: the reason of a `plan:` row must start with `not built yet:`")
    return out


def main(argv: list[str] | None = None) -> int:
    """Print the list and return 1 when it is missing, garbled or breaks a rule, else 0."""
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
