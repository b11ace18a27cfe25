"""Merge per-cell Liberty files of one corner into one library.

`python -m odcw.merge OUT.lib IN1.lib IN2.lib ... [--library-name NAME]`

- The header (library attributes and groups other than cells and templates) is
  written once; it must be the same in every input (one corner), else ValueError.
- lu_table_template (and power_lut_template) groups: the union by name; two
  templates of one name with different variable_*/index_* raise ValueError.
- A cell present in two inputs raises ValueError.
- A missing input raises FileNotFoundError; an unreadable one LibertyReadError.
- The leading /* */ comment of each input (how each constraint was measured) is
  kept in the output's top comment, once per distinct text.
"""

from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path
from typing import Sequence

from liberty.types import EscapedString, Group

from odcw.liberty import read
from odcw.liberty.write import format_group, format_library, write_atomic

__all__ = ["merge", "main"]

_TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")
_TEMPLATE_KEYS = ("variable_1", "variable_2", "variable_3", "index_1", "index_2", "index_3")
_LEADING_COMMENT = re.compile(r"\A\s*/\*(.*?)\*/", re.S)


def _lines(g: Group) -> list[str]:
    return [line.strip() for line in format_group(g)]


def _header_lines(lib: Group) -> list[str]:
    """Header of a library as text lines: defines, attributes, non-cell, non-template groups."""
    head = Group("library", [], list(lib.attributes),
                 [g for g in lib.groups if g.group_name != "cell" and g.group_name not in _TEMPLATE_KINDS],
                 list(lib.defines))
    return _lines(head)[1:-1]


def _template_key(t: Group) -> list[str]:
    """variable_* and index_* lines of a template, e.g. ['variable_1 : "related_pin_transition";', ...]."""
    return [line for line in _lines(Group("x", [], [a for a in t.attributes if a.name in _TEMPLATE_KEYS]))[1:-1]]


def merge(paths: Sequence[str | Path], out: str | Path, library_name: str) -> None:
    """Merge per-cell library files of one corner into the library `library_name` at `out`."""
    if not isinstance(library_name, str) or not library_name.strip() or '"' in library_name:
        raise ValueError(f"library_name must be a non-empty string without quotes, got {library_name!r}")
    paths = [Path(p) for p in paths]
    if not paths:
        raise ValueError("no input files")
    for p in paths:
        if not p.is_file():
            raise FileNotFoundError(f"{p}: input Liberty file not found")
    if len(set(map(os.path.realpath, paths))) != len(paths):
        raise ValueError(f"an input file is given twice: {[str(p) for p in paths]}")

    texts = [p.read_text() for p in paths]
    libs = [read.parse(t, str(p)) for t, p in zip(texts, paths)]

    base_header = _header_lines(libs[0])
    templates: dict[tuple[str, str], tuple[Group, Path]] = {}
    cells: dict[str, tuple[Group, Path]] = {}
    for lib, p in zip(libs, paths):
        header = _header_lines(lib)
        if header != base_header:
            diff = next((f"{a!r} vs {b!r}" for a, b in zip(base_header, header) if a != b),
                        f"{len(base_header)} vs {len(header)} header lines")
            raise ValueError(f"{p}: library header differs from {paths[0]} (not one corner?): {diff}")
        for kind in _TEMPLATE_KINDS:
            for name, t in read.templates(lib, kind).items():
                known = templates.get((kind, name))
                if known is None:
                    templates[(kind, name)] = (t, p)
                elif _template_key(known[0]) != _template_key(t):
                    raise ValueError(
                        f"{kind} {name!r}: {known[1]} has {_template_key(known[0])}, "
                        f"{p} has {_template_key(t)}")
        lib_cells = read.cells(lib)
        if not lib_cells:
            raise ValueError(f"{p}: no cell")
        for name, c in lib_cells.items():
            if name in cells:
                raise ValueError(f"cell {name!r} is in both {cells[name][1]} and {p}")
            cells[name] = (c, p)

    first = libs[0]
    others = [g for g in first.groups if g.group_name != "cell" and g.group_name not in _TEMPLATE_KINDS]
    merged = Group("library", [EscapedString(library_name)], list(first.attributes),
                   [*others, *(t for t, _ in templates.values()), *(c for c, _ in cells.values())],
                   list(first.defines))

    comments: dict[str, list[str]] = {}
    for t, p in zip(texts, paths):
        m = _LEADING_COMMENT.match(t)
        if m:
            comments.setdefault(m.group(1).strip("\n"), []).append(p.name)
    head = [f"Merged by odcw.merge from {len(paths)} per-cell files: {', '.join(p.name for p in paths)}."]
    for body, names in comments.items():
        head += ["", f"Comment of {', '.join(names)}:", *(line.strip() for line in body.splitlines())]

    out = Path(out)
    text = format_library(merged, "\n".join(head))
    read.parse(text, f"{out} (merged text)")  # the merged text must read back
    write_atomic(out, text)


def main(argv: Sequence[str] | None = None) -> int:
    """`python -m odcw.merge OUT.lib IN1.lib IN2.lib ... [--library-name NAME]`; returns the exit code."""
    ap = argparse.ArgumentParser(prog="python -m odcw.merge",
                                 description="Merge per-cell Liberty files of one corner into one library.")
    ap.add_argument("out", type=Path, help="output Liberty file")
    ap.add_argument("inputs", type=Path, nargs="+", help="per-cell Liberty files of one corner")
    ap.add_argument("--library-name", help="library name; default: the one name all inputs share")
    args = ap.parse_args(argv)
    try:
        name = args.library_name
        if name is None:
            names = {read.text(read.load(p).args[0]) for p in args.inputs}
            if len(names) != 1:
                raise ValueError(f"inputs have different library names {sorted(names)}; give --library-name")
            name = names.pop()
        merge(args.inputs, args.out, name)
    except (OSError, ValueError) as e:
        print(f"odcw.merge: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
