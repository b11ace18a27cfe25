"""SDF reader."""

from __future__ import annotations

import re
import threading
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from functools import cache, lru_cache
from pathlib import Path

from lark import Lark, Token, Transformer, Tree
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from odcw.errors import OdcwError

__all__ = [
    "SdfReadError",
    "Value",
    "Port",
    "Check",
    "Cell",
    "SdfFile",
    "parse",
    "load",
    "escape",
    "escape_path",
]

#: Header entries in the order SDF 3.0 gives them; SDFVERSION is the only one required.
HEADER_ORDER = ("SDFVERSION", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DIVIDER",
                "VOLTAGE", "PROCESS", "TEMPERATURE", "TIMESCALE")

#: Ports and values of each timing check.
CHECK_FORMS = {
    "SETUP": (2, 1), "HOLD": (2, 1), "RECOVERY": (2, 1), "REMOVAL": (2, 1), "SKEW": (2, 1),
    "SETUPHOLD": (2, 2), "RECREM": (2, 2), "NOCHANGE": (2, 2),
    "WIDTH": (1, 1), "PERIOD": (1, 1),
}

#: Checks that may carry SCOND and CCOND.
STAMP_CONDITION_CHECKS = ("SETUPHOLD", "RECREM")

#: TIMESCALE units of SDF 3.0, in ns.
TIMESCALE_UNITS = {"us": Decimal(1000), "ns": Decimal(1), "ps": Decimal("0.001")}

#: SDF 3.0 constructs that this reader does not read.
UNSUPPORTED = frozenset({
    "PATHPULSE", "PATHPULSEPERCENT", "NETDELAY", "RETAIN", "TIMINGENV", "PATHCONSTRAINT",
    "PERIODCONSTRAINT", "SUM", "DIFF", "SKEWCONSTRAINT", "ARRIVAL", "DEPARTURE", "SLACK",
    "WAVEFORM", "NAME", "EXCEPTION", "INCLUDE",
})

#: Keywords that the reader does read.
KEYWORDS = frozenset(HEADER_ORDER) | frozenset(CHECK_FORMS) | frozenset({
    "DELAYFILE", "CELL", "CELLTYPE", "INSTANCE", "DELAY", "ABSOLUTE", "INCREMENT", "IOPATH", "COND",
    "CONDELSE", "PORT", "INTERCONNECT", "DEVICE", "TIMINGCHECK", "SCOND", "CCOND",
})

#: Most delay values that one IOPATH, PORT, INTERCONNECT or DEVICE may hold.
MAX_DELVALS = 6

_NUMBER = re.compile(r"[+-]?(?:[0-9]+(?:\.[0-9]+)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
_WORD = re.compile(r"[^\s()]+")
_FIELD = re.compile(r":|[^\s:]+")
_VERSION_3_0 = re.compile(r"(?<![0-9.])3\.0(?![0-9.])")
_TIMESCALE = re.compile(r"([0-9][0-9.]*)[ \t]*([A-Za-z]*)")
_PLAIN = re.compile(r"[A-Za-z0-9_]*")


class SdfReadError(OdcwError):
    """An SDF file or text that odcw cannot read; the message gives file, line and column."""


@dataclass(frozen=True)
class Value:
    """One (min:typ:max) value in ns, with one unit of each number's last written digit."""

    numbers: tuple[float | None, float | None, float | None]
    steps: tuple[float | None, float | None, float | None]
    text: str


@dataclass(frozen=True)
class Port:
    """One port of a timing check, with its edge and COND."""

    name: str
    edge: str | None
    cond: str | None
    label: str | None


@dataclass(frozen=True)
class Check:
    """One timing check line."""

    kind: str
    ports: tuple[Port, ...]
    values: tuple[Value, ...]
    line: int
    scond: str | None = None
    ccond: str | None = None


@dataclass
class Cell:
    """One (CELL ...) entry with its timing checks and the places of its blocks in the text."""

    celltype: str
    instance: str
    line: int
    checks: list[Check]
    span: tuple[int, int]
    delay_spans: list[tuple[int, int]]
    timingcheck_spans: list[tuple[int, int]]


@dataclass
class SdfFile:
    """A whole SDF file as read."""

    source: str
    text: str
    header: dict[str, str]
    timescale_ns: float
    cells: list[Cell]


def escape(name: str) -> str:
    """One level's name as SDF writes it: a backslash before every character but [A-Za-z0-9_]."""
    if _PLAIN.fullmatch(name):
        return name
    return "".join(c if c.isascii() and (c.isalnum() or c == "_") else "\\" + c for c in name)


def escape_path(path: str, divider: str = "/") -> str:
    """A "/"-separated instance path as SDF writes it with the given DIVIDER."""
    if divider not in ("/", "."):
        raise ValueError(f"SDF DIVIDER is '/' or '.', not {divider!r}")
    return divider.join(escape(level) for level in path.split("/"))


@lru_cache(maxsize=65536)
def _number(text: str, scale: Decimal) -> tuple[float, float]:
    """A number and one unit of its last written digit, both scaled to ns."""
    value = Decimal(text)
    step = Decimal(1).scaleb(value.as_tuple().exponent)
    return float(value * scale), float(step * scale)


def _condition(item: Token | Tree) -> str:
    """A condition as its tokens, so without whitespace or comments."""
    if isinstance(item, Token):
        return str(item)
    return "".join(item.scan_values(lambda value: isinstance(value, Token)))


class _Reader:
    """Builds the records of one text while the parser reduces its rules.

    Records are built rule by rule rather than from a finished parse tree, so the tokens of a
    check are dropped once its Check is made; a whole tree of a large file would take tens of
    bytes of memory per byte of text.
    """

    def __init__(self, text: str, source: str):
        self.text = text
        self.source = source
        self.header: dict[str, str] = {}
        self.divider = "."
        self.scale = Decimal(1)
        self.values: dict[str, Value] = {}
        self.ports: dict[tuple, Port] = {}

    def place(self, position: int) -> tuple[int, int]:
        line = self.text.count("\n", 0, position) + 1
        return line, position - self.text.rfind("\n", 0, position)

    def fail(self, where: Token | Tree | int, message: str):
        if isinstance(where, Token):
            line, column = where.line, where.column
        elif isinstance(where, Tree):
            line, column = where.meta.line, where.meta.column
        else:
            line, column = self.place(where)
        raise SdfReadError(f"{self.source}:{line}:{column}: {message}")

    # header

    def header_entry(self, children: list) -> None:
        keyword, *rest = children
        name = keyword.upper()
        rank = HEADER_ORDER.index(name)
        if name in self.header:
            self.fail(keyword, f"a second {name} in the header")
        later = [other for other in self.header if HEADER_ORDER.index(other) > rank]
        if later:
            self.fail(keyword, f"{name} after {later[-1]}; SDF 3.0 gives the header "
                               f"in the order {' '.join(HEADER_ORDER)}")

        # value as written, then its meaning
        if name in ("VOLTAGE", "TEMPERATURE"):
            if not rest:
                self.fail(keyword, f"{name} without a value")
            self.triple(rest, keyword)
            value = self.text[keyword.end_pos:rest[-1].end_pos].strip()
        elif rest[0].type == "QSTRING":
            value = rest[0][1:-1]
        else:
            value = str(rest[0])
        if name == "SDFVERSION" and not _VERSION_3_0.search(value):
            self.fail(keyword, f'SDFVERSION "{value}" is not 3.0; odcw reads SDF 3.0')
        if name == "DIVIDER":
            self.divider = value
        if name == "TIMESCALE":
            self.scale = self.timescale(rest[0])
        self.header[name] = value

    def timescale(self, token: Token) -> Decimal:
        number, unit = _TIMESCALE.fullmatch(token).groups()
        try:
            multiple = Decimal(number)
        except InvalidOperation:
            multiple = None
        if multiple not in (1, 10, 100):
            self.fail(token, f"TIMESCALE number {number!r} is not 1, 10 or 100")
        if unit not in TIMESCALE_UNITS:
            self.fail(token, f"unknown TIMESCALE unit {unit!r}; SDF 3.0 allows us, ns and ps")
        return multiple * TIMESCALE_UNITS[unit]

    # names and ports

    def name(self, token: Token, raw: str | None = None, kept: bool = True) -> str:
        """A hierarchical name unescaped, its levels joined by "/" (the token's text unless raw is given).

        A kept name (an instance or a check's port) must not hold an escaped "/", which the joined
        name could not tell from a divider.
        """
        raw = str(token) if raw is None else raw
        if "\\" not in raw and "/" not in raw and "." not in raw:
            return raw
        levels, level, index = [], [], 0
        while index < len(raw):
            char = raw[index]
            if char == "\\":
                if raw[index + 1] == "/" and kept:
                    self.fail(token, f"{raw} holds an escaped '/', which odcw's '/'-joined names cannot carry")
                level.append(raw[index + 1])
                index += 2
                continue
            if char in "./":
                if char != self.divider:
                    self.fail(token, f"'{char}' in {raw} is not the DIVIDER '{self.divider}' "
                                     f"(a name character must be escaped as '\\{char}')")
                levels.append("".join(level))
                level = []
            else:
                level.append(char)
            index += 1
        levels.append("".join(level))
        return "/".join(levels)

    def port_spec(self, item: Token | Tree, kept: bool = True) -> tuple[str, str | None]:
        """Name and edge of a port: a name, an EDGE_PORT token or an edge_port tree."""
        if isinstance(item, Tree):
            edge, name = item.children
            if edge.type == "NUMBER" and edge not in ("01", "10"):
                self.fail(edge, f"{edge} is not an edge (posedge, negedge, 01, 10, 0z, z1, 1z or z0)")
            name = self.name(name, kept=kept)
        elif item.type == "EDGE_PORT":
            edge, name = item[1:-1].split()
            name = self.name(item, name, kept)
        else:
            return self.name(item, kept=kept), None
        return name, edge.lower() if edge.lower() in ("posedge", "negedge") else str(edge)

    def port(self, item: Token | Tree, cond: str | None = None, label: str | None = None) -> Port:
        """One port of a check, shared with every equal port written alike."""
        if isinstance(item, Tree):
            return self.single(Port(*self.port_spec(item), cond, label), item)
        key = (item.value, cond, label)
        port = self.ports.get(key)
        if port is None:
            port = self.ports[key] = self.single(Port(*self.port_spec(item), cond, label), item)
        return port

    def single(self, port: Port, where: Token | Tree) -> Port:
        if port.name.endswith("]") and ":" in port.name[port.name.rfind("["):]:
            self.fail(where, f"bus range {port.name} in a timing check; odcw reads checks of single pins")
        return port

    def cond_port(self, children: list) -> Port:
        label = children[1][1:-1] if len(children) == 4 else None
        return self.port(children[-1], _condition(children[-2]), label)

    # values

    def value(self, item: Token | Value) -> Value:
        if isinstance(item, Value):
            return item

        # reuse a value already read, as most values of a file repeat
        value = self.values.get(item.value)
        if value is None:
            value = self.values[item.value] = Value(*self.triple(self.fields(item), item), item.value)
        return value

    def long_value(self, children: list) -> Value:
        """A value written with a comment inside, so as several tokens."""
        opening, *fields, closing = children
        return Value(*self.triple(fields, opening), self.text[opening.start_pos:closing.end_pos])

    def fields(self, token: Token) -> list[Token]:
        """The NUMBER and COLON tokens inside one VALUE token."""
        fields = []
        for match in _FIELD.finditer(token, 1, len(token) - 1):
            start = token.start_pos + match.start()
            text = match.group()
            if text == ":":
                kind = "COLON"
            elif _NUMBER.fullmatch(text):
                kind = "NUMBER"
            else:
                self.fail(start, f"bad number {text!r}")
            fields.append(Token(kind, text, start, *self.place(start)))
        return fields

    def triple(self, fields: list[Token], where: Token) -> tuple[tuple, tuple]:
        """Numbers and steps of one value: empty, one number or a min:typ:max triple."""
        if not fields:
            return (None, None, None), (None, None, None)
        if len(fields) == 1 and fields[0].type == "NUMBER":
            number, step = _number(str(fields[0]), self.scale)
            return (number, number, number), (step, step, step)
        slots: list[Token | None] = [None, None, None]
        slot = 0
        for field in fields:
            if field.type == "COLON":
                slot += 1
                if slot > 2:
                    self.fail(field, "a value triple with more than three fields")
            elif slots[slot] is not None:
                self.fail(field, f"{slots[slot]} and {field} without ':' between them")
            else:
                slots[slot] = field
        if slot != 2:
            self.fail(where, "a value with two fields; SDF takes one number or min:typ:max")
        if slots == [None, None, None]:
            self.fail(where, "a value triple without a number")
        pairs = [_number(str(field), self.scale) if field is not None else (None, None) for field in slots]
        return tuple(pair[0] for pair in pairs), tuple(pair[1] for pair in pairs)

    # delays, checked for form only

    def delay_definition(self, children: list) -> None:
        keyword, *items = children
        count = 0
        for item in items:
            if isinstance(item, Tree) or (isinstance(item, Token) and item.type in ("PATH", "EDGE_PORT")):
                self.port_spec(item, kept=False)
                continue
            count += 1
            for value in item if isinstance(item, list) else [item]:
                self.value(value)
        if count > MAX_DELVALS:
            self.fail(keyword, f"{keyword.upper()} with {count} delay values; odcw reads one to six")

    # timing checks

    def check(self, children: list) -> Tree:
        """Ports, values and stamp conditions of one check, in a tree so that its line is set."""
        keyword, *items = children
        kind = keyword.upper()
        ports, values, conds = [], [], {}
        for item in items:
            if isinstance(item, Value) or (isinstance(item, Token) and item.type == "VALUE"):
                if conds:
                    self.fail(keyword, f"a value after SCOND or CCOND in {kind}")
                values.append(self.value(item))
            elif isinstance(item, tuple):
                which, text, where = item
                if which in conds:
                    self.fail(where, f"a second {which} in {kind}")
                if which == "SCOND" and "CCOND" in conds:
                    self.fail(where, f"SCOND after CCOND in {kind}")
                conds[which] = text
            else:
                if values or conds:
                    self.fail(keyword, f"a port after the values of {kind}")
                ports.append(item if isinstance(item, Port) else self.port(item))

        # counts and stamp conditions
        port_count, value_count = CHECK_FORMS[kind]
        if len(ports) != port_count or len(values) != value_count:
            self.fail(keyword, f"{kind} takes {port_count} port{'s' * (port_count > 1)} and {value_count} "
                               f"value{'s' * (value_count > 1)}, not {len(ports)} and {len(values)}")
        if conds and kind not in STAMP_CONDITION_CHECKS:
            self.fail(keyword, f"{kind} cannot carry SCOND or CCOND")
        if conds and any(port.cond is not None for port in ports):
            self.fail(keyword, f"{kind} with COND on a port cannot also carry SCOND or CCOND")
        return Tree("check", [kind, tuple(ports), tuple(values), conds.get("SCOND"), conds.get("CCOND")])

    def timingcheck(self, children: list) -> Tree:
        checks = [Check(*check.children[:3], check.meta.line, *check.children[3:]) for check in children[1:]]
        return Tree("timingcheck", checks)

    # cells and the file

    def instance(self, children: list) -> str:
        if len(children) == 1:
            return ""
        token = children[1]
        if token.type == "STAR":
            return "*"
        name = self.name(token)
        if name == "*":
            self.fail(token, "an instance named '*' cannot be told from the wildcard (INSTANCE *)")
        return name

    def cell(self, children: list) -> Tree:
        _, celltype, instance, *specs = children
        cell = Cell(celltype, instance, 0, [], (0, 0), [], [])
        for spec in specs:
            span = (spec.meta.start_pos, spec.meta.end_pos)
            if spec.data == "delay":
                cell.delay_spans.append(span)
            else:
                cell.checks.extend(spec.children)
                cell.timingcheck_spans.append(span)
        return Tree("cell", [cell])

    def delayfile(self, children: list) -> SdfFile:
        cells = []
        for tree in children:
            if isinstance(tree, Tree) and tree.data == "cell":
                cell = tree.children[0]
                cell.line = tree.meta.line
                cell.span = (tree.meta.start_pos, tree.meta.end_pos)
                cells.append(cell)
        return SdfFile(self.source, self.text, self.header, float(self.scale), cells)


_active = threading.local()


class _Callbacks(Transformer):
    """Rule callbacks of the parser, handed to the reader of the text being parsed."""

    def sdf_version(self, children):
        _active.reader.header_entry(children)

    header_string = divider = header_number = timescale = sdf_version

    def celltype(self, children):
        return children[1][1:-1]

    def instance(self, children):
        return _active.reader.instance(children)

    def cell(self, children):
        return _active.reader.cell(children)

    def delayfile(self, children):
        return _active.reader.delayfile(children)

    def iopath(self, children):
        _active.reader.delay_definition(children)

    port_delay = interconnect = device = iopath

    def deltype(self, children):
        return None

    cond_iopath = condelse = deltype

    def delval_group(self, children):
        return children

    def long_value(self, children):
        return _active.reader.long_value(children)

    def cond_port(self, children):
        return _active.reader.cond_port(children)

    def check_cond(self, children):
        return children[0].upper(), _condition(children[-1]), children[0]

    def check(self, children):
        return _active.reader.check(children)

    def timingcheck(self, children):
        return _active.reader.timingcheck(children)


@cache
def _parser() -> Lark:
    grammar = Path(__file__).with_name("sdf.lark").read_text()
    return Lark(grammar, parser="lalr", propagate_positions=True, maybe_placeholders=False,
                transformer=_Callbacks())


def _position(text: str, error: UnexpectedInput) -> int:
    """Offset of a parse error in the text; the end of the last token for an early end."""
    token = getattr(error, "token", None)
    if isinstance(error, UnexpectedEOF) or (token is not None and token.type == "$END"):
        return len(text.rstrip())
    if token is not None:
        return token.start_pos
    return error.pos_in_stream


def _line(text: str, position: int) -> int:
    return text.count("\n", 0, position) + 1


def _syntax_message(text: str, position: int, error: UnexpectedInput) -> str:
    """What is wrong at a parse error, in words."""
    end = len(text.rstrip())
    if position >= end:
        if "(" not in text:
            return "no DELAYFILE in the file"
        return "the file ends inside an open '(' (unbalanced parentheses or a truncated file)"
    expected = getattr(error, "expected", None) or getattr(error, "allowed", None) or set()
    after_end = bool(expected & {"$END", "<END-OF-FILE>"})
    before = text[:position].rstrip()
    word = _WORD.match(text, position)

    # parentheses, strings and comments
    if text[position] == ")":
        if after_end:
            return "')' after the end of DELAYFILE (unbalanced parentheses)"
        return "unexpected ')' (unbalanced parentheses, an empty block, or a missing port or value)"
    if text[position] == "(" and after_end:
        after = _WORD.match(text, position + 1)
        if after and after.group().upper() == "DELAYFILE":
            return "a second DELAYFILE"
        return "text after the end of DELAYFILE"
    if text.startswith("/*", position):
        return "a comment without its closing '*/'"
    if text[position] == '"':
        return "a string without its closing '\"' on its line"
    if word is None:
        return f"unexpected {text[position]!r}"
    word = word.group()
    if position + len(word) >= end:
        return f"the file ends in {word!r} (a truncated file)"

    # keywords
    keyword = word.upper()
    if "SDFVERSION" in expected:
        return "the header must begin with (SDFVERSION ...)"
    if before.endswith("(") and keyword in UNSUPPORTED:
        return f"({keyword} ...) is SDF 3.0 that odcw does not read"
    if before.endswith("(") and re.fullmatch(r"[A-Za-z_]\w*", word):
        if keyword not in KEYWORDS:
            return f"unknown keyword {word!r}"
        message = f"{keyword} is not allowed here"
        closing = before[:-1].rstrip()
        if closing.endswith(")"):
            message += f" (is a ')' missing or one too many on line {_line(text, len(closing) - 1)}?)"
        return message

    # numbers and operators
    number = word.split(":")[0]
    if re.match(r"[+-]?[0-9.]", number) and not _NUMBER.fullmatch(number):
        return f"bad number {number!r}"
    if "BINARY" in expected or "NOT" in expected:
        return (f"unexpected {word!r} in a condition; odcw reads names, 0, 1, 1'b0, 1'b1, 'b0, 'b1, "
                f"parentheses and the operators ! ~ == != === !== & | ^ && ||")
    return f"unexpected {word!r}"


def parse(text: str, source: str = "<text>") -> SdfFile:
    """Read SDF text; any error raises SdfReadError naming source, line and column."""
    if not text.strip():
        raise SdfReadError(f"{source}:1:1: empty file")
    _active.reader = _Reader(text, source)
    try:
        return _parser().parse(text).children[0]
    except (UnexpectedCharacters, UnexpectedToken, UnexpectedEOF) as error:
        position = _position(text, error)
        message = _syntax_message(text, position, error)
        column = position - text.rfind("\n", 0, position)
        raise SdfReadError(f"{source}:{_line(text, position)}:{column}: {message}") from None
    finally:
        _active.reader = None


def load(path) -> SdfFile:
    """Read one SDF file; FileNotFoundError if it is missing."""
    path = Path(path)
    data = path.read_bytes()
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        column = error.start - data.rfind(b"\n", 0, error.start)
        raise SdfReadError(f"{path}:{line}:{column}: byte 0x{data[error.start]:02x} is not UTF-8 text") from None
    return parse(text, str(path))
