"""Instances of a structural Verilog netlist."""

from __future__ import annotations

import re
from pathlib import Path

from odcw.errors import OdcwError

__all__ = ["NetlistError", "instances"]

_KEYWORDS = {"input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1", "tri", "wand",
             "wor", "parameter", "localparam", "defparam", "specify", "endspecify", "initial", "always",
             "function", "task", "generate", "endgenerate", "genvar", "integer", "real", "time", "logic"}
_NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_INSTANCE = re.compile(rf"^({_NAME})\s*(?:#\s*\(.*?\)\s*)?\s+({_NAME})\s*(\[[^\]]*\])?\s*\(", re.S)


class NetlistError(OdcwError):
    """A netlist that cannot be read; the message names the file."""


def _name(token: str) -> str:
    return token[1:] if token.startswith("\\") else token


def _modules(text: str, source: str) -> dict[str, str]:
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = {}
    for match in re.finditer(rf"\bmodule\s+({_NAME})(.*?)\bendmodule\b", text, re.S):
        name = _name(match.group(1))
        if name in modules:
            raise NetlistError(f"{source}: module {name} is defined twice")
        modules[name] = match.group(2)
    if not modules:
        raise NetlistError(f"{source}: no module")
    return modules


def _cells_of(body: str) -> list[tuple[str, str]]:
    # skip the port list up to the first ';'
    out = []
    for statement in body.split(";")[1:]:
        statement = statement.strip()
        match = _INSTANCE.match(statement)
        if match and match.group(1) not in _KEYWORDS:
            out.append((_name(match.group(1)), _name(match.group(2)) + (match.group(3) or "")))
    return out


def instances(path: str | Path, top: str | None = None) -> dict[str, str]:
    """Leaf instance path ("/" between levels) -> cell name, from the top module down.

    Modules of the file are followed into; any other cell is a leaf. Without `top`, the top is the
    one module that no other module instantiates.
    """
    path = Path(path)
    modules = _modules(path.read_text(), str(path))
    children = {name: _cells_of(body) for name, body in modules.items()}
    if top is None:
        used = {cell for kids in children.values() for cell, _ in kids}
        tops = [name for name in modules if name not in used]
        if len(tops) != 1:
            raise NetlistError(f"{path}: {len(tops)} top modules ({', '.join(tops) or 'none'}); name one")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{path}: no module {top}")

    out: dict[str, str] = {}

    def walk(module: str, prefix: str, depth: int) -> None:
        if depth > 64:
            raise NetlistError(f"{path}: module {module} instantiates itself")
        for cell, name in children[module]:
            full = f"{prefix}{name}"
            if cell in modules:
                walk(cell, full + "/", depth + 1)
            elif full in out:
                raise NetlistError(f"{path}: instance {full} appears twice")
            else:
                out[full] = cell

    walk(top, "", 0)
    return out
