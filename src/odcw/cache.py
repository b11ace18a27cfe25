"""Result cache of ngspice runs."""

from __future__ import annotations

import hashlib
import json
import os
import re
import tempfile
from pathlib import Path

from odcw import kit

_INC_RE = re.compile(r"^\s*\.inc\w*\s+(?P<path>\"[^\"]*\"|'[^']*'|\S+)", re.IGNORECASE)
_LIB_RE = re.compile(r"^\s*\.lib\s+(?P<path>\"[^\"]*\"|'[^']*'|\S+)\s+(?P<section>\S+)", re.IGNORECASE)
_SECTION_RE = re.compile(r"^\s*\.lib\s+(?P<section>\S+)\s*$", re.IGNORECASE)
_ENDL_RE = re.compile(r"^\s*\.endl\b", re.IGNORECASE)


class CacheError(Exception):
    """An included file that is missing or a .lib section that is not in its file."""


def _unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == text[-1] and text[0] in "\"'":
        return text[1:-1]
    return text


def _resolve(raw: str, base: Path) -> Path:
    path = Path(os.path.expanduser(_unquote(raw)))
    if not path.is_absolute():
        path = base / path
    return Path(os.path.normpath(path))


def _section(lines: list[str], section: str, path: Path) -> list[str]:
    """Lines of `.lib <section>` ... `.endl` in a library file (section name in any case)."""
    start = None
    for i, line in enumerate(lines):
        if start is None:
            m = _SECTION_RE.match(line)
            if m and m.group("section").lower() == section.lower():
                start = i + 1
        elif _ENDL_RE.match(line):
            return lines[start:i]
    if start is None:
        raise CacheError(f"{path}: no section '.lib {section}'")
    raise CacheError(f"{path}: section '.lib {section}' has no '.endl'")


def _refs(lines: list[str], base: Path) -> list[tuple[Path, str | None]]:
    """(file, section or None) for each include line, in order."""
    out: list[tuple[Path, str | None]] = []
    for line in lines:
        m = _LIB_RE.match(line)
        if m:
            out.append((_resolve(m.group("path"), base), m.group("section")))
            continue
        m = _INC_RE.match(line)
        if m:
            out.append((_resolve(m.group("path"), base), None))
    return out


def included(deck_text: str, base: Path):
    """(file, section or None, bytes) of every file a deck includes, recursively, in ngspice's order.

    A relative include is resolved against the folder of the file that names it (the deck's is
    `base`). Of `.lib <file> <section>` only that section's includes are followed. Raises CacheError
    on a missing include.
    """
    seen: set[tuple[Path, str | None]] = set()
    pending = _refs(deck_text.splitlines(), base)
    pending.reverse()
    while pending:
        path, section = pending.pop()
        if (path, section) in seen:
            continue
        seen.add((path, section))
        if not path.is_file():
            raise CacheError(f"included file {path} not found")
        data = path.read_bytes()
        yield path, section, data
        lines = data.decode("utf-8", errors="replace").splitlines()
        if section is not None:
            lines = _section(lines, section, path)
        pending.extend(reversed(_refs(lines, path.parent)))


class Cache:
    """JSON results at <root>/<key>.json, for the simulator whose version line is `simulator`."""

    def __init__(self, root: Path, simulator: str):
        if not isinstance(simulator, str) or not simulator.strip():
            raise ValueError(f"simulator version must be a non-empty string, got {simulator!r}")
        self.root = Path(root)
        self.simulator = simulator

    def key(self, deck_text: str, workdir: Path | None = None) -> str:
        """sha256 over the simulator, .spiceinit, the deck text and every file it includes, recursively.

        A relative include is resolved against the folder of the file that names it (the deck's is
        `workdir`). Of `.lib <file> <section>` the whole file is hashed and only that section's
        includes are followed, as ngspice reads. Raises CacheError on a missing include.
        """
        h = hashlib.sha256()
        h.update(b"odcw-cache-2\0simulator\0")
        h.update(self.simulator.encode())
        h.update(b"\0spiceinit\0")
        h.update("\n".join(kit.spiceinit_lines()).encode())
        h.update(b"\0deck\0")
        h.update(deck_text.encode())
        base = Path(workdir) if workdir is not None else Path.cwd()
        for path, section, data in included(deck_text, base):
            # the path as written, normalised: a relative include names the same file in any copy of the project
            h.update(f"\0file\0{os.path.normpath(path)}\0{section or ''}\0".encode())
            h.update(hashlib.sha256(data).digest())
        return h.hexdigest()

    def path(self, key: str) -> Path:
        return self.root / f"{key}.json"

    def get(self, key: str) -> dict | None:
        """The stored result {point: {name: value}}, or None when there is none."""
        path = self.path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            return None
        data = json.loads(text)
        return {int(point): {name: float(v) for name, v in values.items()} for point, values in data.items()}

    def put(self, key: str, result: dict) -> None:
        """Store a result; the JSON file is written to a temp file in the same folder, then renamed."""
        self.root.mkdir(parents=True, exist_ok=True)
        text = json.dumps({str(p): v for p, v in sorted(result.items())}, indent=1, sort_keys=True)
        fd, tmp = tempfile.mkstemp(prefix=f".{key}.", suffix=".tmp", dir=self.root)
        try:
            with os.fdopen(fd, "w") as f:
                f.write(text)
                f.flush()
                os.fsync(f.fileno())
            os.replace(tmp, self.path(key))
        except BaseException:
            try:
                os.unlink(tmp)
            except FileNotFoundError:
                pass
            raise
