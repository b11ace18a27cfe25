"""Liberty Boolean expressions."""
from __future__ import annotations

import re
from itertools import product

_TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_]*)|(?P<op>[!&|^()'*+])|(?P<const>[01]))")


class ExpressionError(ValueError):
    """An expression that does not parse."""


def _tokens(text: str) -> list[str]:
    out, pos = [], 0
    text = text.rstrip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m is None or m.end() == pos:
            raise ExpressionError(f"{text!r}: cannot read from {text[pos:]!r}")
        out.append(m.group(m.lastgroup))
        pos = m.end()
    if not out:
        raise ExpressionError("empty expression")
    return out


class _Parser:
    """Recursive descent: | or +, then ^, then & or *, then ! and a postfix '."""

    def __init__(self, text: str):
        self.text = text
        self.tokens = _tokens(text)
        self.pos = 0

    def peek(self) -> str | None:
        return self.tokens[self.pos] if self.pos < len(self.tokens) else None

    def take(self) -> str:
        token = self.peek()
        if token is None:
            raise ExpressionError(f"{self.text!r}: ends early")
        self.pos += 1
        return token

    def parse(self):
        tree = self.either()
        if self.peek() is not None:
            raise ExpressionError(f"{self.text!r}: unexpected {self.peek()!r}")
        return tree

    def either(self):
        tree = self.exclusive()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("|", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.both()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.both())
        return tree

    def both(self):
        tree = self.unary()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("&", tree, self.unary())
        return tree

    def unary(self):
        token = self.take()
        if token == "!":
            tree = ("!", self.unary())
        elif token == "(":
            tree = self.either()
            if self.take() != ")":
                raise ExpressionError(f"{self.text!r}: unclosed parenthesis")
        elif token in ("0", "1"):
            tree = ("const", int(token))
        elif re.fullmatch(r"[A-Za-z_]\w*", token):
            tree = ("pin", token)
        else:
            raise ExpressionError(f"{self.text!r}: unexpected {token!r}")
        while self.peek() == "'":
            self.take()
            tree = ("!", tree)
        return tree


def parse(text: str):
    """The expression's tree; raises ExpressionError where it does not parse."""
    if not isinstance(text, str):
        raise ExpressionError(f"expression {text!r} is not a string")
    return _Parser(text).parse()


def pins(text: str) -> list[str]:
    """Pin names of an expression, in order of first use."""
    out: list[str] = []

    def walk(tree):
        if tree[0] == "pin":
            if tree[1] not in out:
                out.append(tree[1])
        elif tree[0] != "const":
            for child in tree[1:]:
                walk(child)

    walk(parse(text))
    return out


def value(text: str, levels: dict[str, int]) -> int:
    """The expression at the given pin levels; a pin without a level raises ExpressionError."""
    def walk(tree) -> int:
        kind = tree[0]
        if kind == "const":
            return tree[1]
        if kind == "pin":
            if tree[1] not in levels:
                raise ExpressionError(f"{text!r}: no level for {tree[1]}")
            return int(bool(levels[tree[1]]))
        if kind == "!":
            return 1 - walk(tree[1])
        a, b = walk(tree[1]), walk(tree[2])
        return {"&": a & b, "|": a | b, "^": a ^ b}[kind]

    return walk(parse(text))


def literals(text: str) -> dict[str, int]:
    """Pin levels of a conjunction of pins and negated pins ("RDEN&!PGMEN" -> {RDEN: 1, PGMEN: 0});
    any other form raises ExpressionError."""
    out: dict[str, int] = {}

    def walk(tree):
        if tree[0] == "&":
            walk(tree[1])
            walk(tree[2])
        elif tree[0] == "pin":
            add(tree[1], 1)
        elif tree[0] == "!" and tree[1][0] == "pin":
            add(tree[1][1], 0)
        else:
            raise ExpressionError(f"{text!r} is not a conjunction of pin levels")

    def add(pin: str, level: int):
        if out.get(pin, level) != level:
            raise ExpressionError(f"{text!r} asks {pin} for both levels")
        out[pin] = level

    walk(parse(text))
    return out


def truth_table(text: str, names: list[str]) -> dict[tuple[int, ...], int]:
    """The expression over every combination of `names` (each pin it uses must be among them)."""
    missing = [p for p in pins(text) if p not in names]
    if missing:
        raise ExpressionError(f"{text!r} uses {', '.join(missing)}, not among {', '.join(names)}")
    return {levels: value(text, dict(zip(names, levels))) for levels in product((0, 1), repeat=len(names))}
