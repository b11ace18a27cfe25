"""Liberty writer."""

from __future__ import annotations

import math
import os
from pathlib import Path
from typing import Any, Iterable

from liberty.types import Attribute, EscapedString, Group

__all__ = [
    "TIMING_TYPES",
    "WRITE_PIN_MIN_PULSE_WIDTH",
    "build_library",
    "format_group",
    "format_library",
    "template_name",
    "write_cell_lib",
]

#: timing_type -> number of table axes (1: related_pin_transition;
#: 2: related_pin_transition x constrained_pin_transition).
TIMING_TYPES = {
    "min_pulse_width": 1,
    "recovery_rising": 2,
    "recovery_falling": 2,
    "removal_rising": 2,
    "removal_falling": 2,
    "setup_rising": 2,
    "setup_falling": 2,
    "hold_rising": 2,
    "hold_falling": 2,
}

#: Write the pin-level `min_pulse_width () { constraint_high; constraint_low; }` group.
#: OpenSTA 3.1.0 reads it with no warning (tests/test_liberty_write.py runs `sta -no_init -exit`),
#: but does not use it: `report_check_types -min_pulse_width` takes the timing () groups only.
WRITE_PIN_MIN_PULSE_WIDTH = True

_TOP_KEYS = {"cell", "corner", "area", "pins", "pg_pins", "constraints"}
_TOP_OPTIONAL = {"comment", "delays", "ff", "latch"}
_CORNER_KEYS = {"name", "process", "vdd", "temp"}
_PIN_KEYS = {"name", "direction", "clock", "function", "capacitance", "rise_capacitance", "fall_capacitance",
             "max_capacitance"}
_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
#: delay timing_type -> timing_sense values it may carry
DELAY_TYPES = {"rising_edge": ("non_unate",), "preset": ("negative_unate", "positive_unate"),
               "clear": ("negative_unate", "positive_unate"),
               "combinational": ("positive_unate", "negative_unate")}
_DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
_DELAY_KEYS = {"pin", "related_pin", "timing_type", "timing_sense", "index_1", "index_2"}
_DELAY_OPTIONAL = {"when", "sdf_cond"}
_PG_PIN_KEYS = {"name", "pg_type", "voltage_name", "related_bias_pin", "physical_connection"}
_PG_TYPES = {"primary_power", "primary_ground", "backup_power", "backup_ground",
             "internal_power", "internal_ground", "pwell", "nwell", "deepnwell", "deeppwell"}
_FF_REQUIRED = {"names", "clocked_on", "next_state"}
_FF_OPTIONAL = {"clear", "preset", "clear_preset_var1", "clear_preset_var2"}
_LATCH_REQUIRED = {"names", "enable", "data_in"}
_CLEAR_PRESET_VARS = {"L", "H", "N", "T", "X"}
_CON_REQUIRED = {"pin", "related_pin", "timing_type", "index_1"}
_CON_OPTIONAL = {"when", "sdf_cond", "index_2", "rise_constraint", "fall_constraint",
                 "rise_edge_limited", "fall_edge_limited",
                 "rise_index_1", "rise_index_2", "fall_index_1", "fall_index_2"}
_VOLTAGE_NAMES = ("VPWR", "VPB", "VGND", "VNB")


# --------------------------------------------------------------------------- checks

def _fail(where: str, msg: str) -> None:
    raise ValueError(f"{where}: {msg}")


def _mapping(obj: Any, where: str) -> dict:
    if not isinstance(obj, dict):
        _fail(where, f"expected a mapping, got {type(obj).__name__}")
    for k, v in obj.items():
        if v is None:
            _fail(where, f"{k} is None")
    return obj


def _keys(obj: dict, required: set[str], optional: set[str], where: str) -> None:
    missing = sorted(required - obj.keys())
    if missing:
        _fail(where, f"missing key(s) {missing}")
    unknown = sorted(obj.keys() - required - optional)
    if unknown:
        _fail(where, f"unknown key(s) {unknown}")


def _string(obj: dict, key: str, where: str) -> str:
    v = obj.get(key)
    if not isinstance(v, str) or not v.strip():
        _fail(where, f"{key} must be a non-empty string, got {v!r}")
    if '"' in v or "\\" in v or "\n" in v:
        _fail(where, f"{key} holds a quote, backslash or newline: {v!r}")
    return v


def _number(v: Any, where: str, what: str) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        _fail(where, f"{what} is not a number: {v!r}")
    f = float(v)
    if not math.isfinite(f):
        _fail(where, f"{what} is not finite: {v!r}")
    return f


def _vector(v: Any, where: str, what: str) -> list[float]:
    if not isinstance(v, (list, tuple)) or not v:
        _fail(where, f"{what} must be a non-empty list, got {v!r}")
    return [_number(x, where, f"{what}[{i}]") for i, x in enumerate(v)]


def _index(v: Any, where: str, what: str) -> list[float]:
    xs = _vector(v, where, what)
    if xs[0] < 0:
        _fail(where, f"{what} holds a negative transition: {xs}")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        _fail(where, f"{what} is not strictly increasing: {xs}")
    return xs


def _matrix(v: Any, n: int, m: int, where: str, what: str) -> list[list[float]]:
    if not isinstance(v, (list, tuple)) or len(v) != n:
        _fail(where, f"{what} must have {n} rows (len index_1) of {m} values (len index_2), got {v!r}")
    rows = []
    for i, row in enumerate(v):
        if not isinstance(row, (list, tuple)) or len(row) != m:
            _fail(where, f"{what}[{i}] must have {m} values (len index_2), got {row!r}")
        rows.append([_number(x, where, f"{what}[{i}][{j}]") for j, x in enumerate(row)])
    return rows


# --------------------------------------------------------------------------- numbers

def _num(x: float) -> str:
    """A number as the kit writes it, 10 digits after the point, and more where a small value needs
    them to keep 10 significant digits (1e-12 is 0.000000000001000000000, never 0.0000000000)."""
    if x == 0:
        return f"{0.0:.10f}"
    return f"{x:.{max(10, 9 - math.floor(math.log10(abs(x))))}f}"


def _row(xs: Iterable[float]) -> EscapedString:
    return EscapedString(", ".join(_num(x) for x in xs))


def template_name(n: int, m: int | None = None) -> str:
    """lu_table_template name by shape: 1-D `constraint_<n>_0_1`, 2-D `constraint_<n>_<m>`."""
    return f"constraint_{n}_0_1" if m is None else f"constraint_{n}_{m}"


def delay_template_name(n: int, m: int) -> str:
    """lu_table_template name of an n x m delay table."""
    return f"delay_{n}_{m}"


def _delay_template(n: int, m: int) -> Group:
    attrs = [Attribute("variable_1", EscapedString("input_net_transition")),
             Attribute("variable_2", EscapedString("total_output_net_capacitance")),
             Attribute("index_1", [EscapedString(", ".join(str(i) for i in range(1, n + 1)))]),
             Attribute("index_2", [EscapedString(", ".join(str(i) for i in range(1, m + 1)))])]
    return Group("lu_table_template", [EscapedString(delay_template_name(n, m))], attrs)


def _template(n: int, m: int | None) -> Group:
    attrs = [Attribute("variable_1", EscapedString("related_pin_transition"))]
    if m is not None:
        attrs.append(Attribute("variable_2", EscapedString("constrained_pin_transition")))
    # Placeholder indices as the kit writes them ("1, 2, 3"); each table carries its own index_1/index_2.
    attrs.append(Attribute("index_1", [EscapedString(", ".join(str(i) for i in range(1, n + 1)))]))
    if m is not None:
        attrs.append(Attribute("index_2", [EscapedString(", ".join(str(i) for i in range(1, m + 1)))]))
    return Group("lu_table_template", [EscapedString(template_name(n, m))], attrs)


# --------------------------------------------------------------------------- model

def _header(corner: dict) -> tuple[list[Attribute], list[Group]]:
    name = corner["name"]
    vdd, temp = corner["vdd"], corner["temp"]
    s = EscapedString
    attrs = [
        Attribute("delay_model", s("table_lookup")),
        Attribute("time_unit", s("1ns")),
        Attribute("voltage_unit", s("1V")),
        Attribute("current_unit", s("1mA")),
        Attribute("pulling_resistance_unit", s("1kohm")),
        Attribute("leakage_power_unit", s("1nW")),
        Attribute("capacitive_load_unit", [1.0, s("pf")]),
        Attribute("default_operating_conditions", s(name)),
        Attribute("input_threshold_pct_fall", 50.0),
        Attribute("input_threshold_pct_rise", 50.0),
        Attribute("output_threshold_pct_fall", 50.0),
        Attribute("output_threshold_pct_rise", 50.0),
        Attribute("slew_lower_threshold_pct_fall", 20.0),
        Attribute("slew_lower_threshold_pct_rise", 20.0),
        Attribute("slew_upper_threshold_pct_fall", 80.0),
        Attribute("slew_upper_threshold_pct_rise", 80.0),
        Attribute("slew_derate_from_library", 1.0),
        Attribute("nom_process", 1.0),
        Attribute("nom_temperature", temp),
        Attribute("nom_voltage", vdd),
        Attribute("voltage_map", [s("VPWR"), vdd]),
        Attribute("voltage_map", [s("VPB"), vdd]),
        Attribute("voltage_map", [s("VGND"), 0.0]),
        Attribute("voltage_map", [s("VNB"), 0.0]),
    ]
    oc = Group("operating_conditions", [s(name)], [
        Attribute("process", 1.0),
        Attribute("voltage", vdd),
        Attribute("temperature", temp),
    ])
    return attrs, [oc]


def _pg_pin(pg: dict, where: str) -> Group:
    _keys(pg, {"name", "pg_type", "voltage_name"}, _PG_PIN_KEYS, where)
    name = _string(pg, "name", where)
    where = f"{where} {name}"
    attrs = []
    for k in ("pg_type", "voltage_name", "related_bias_pin", "physical_connection"):
        if k in pg:
            attrs.append(Attribute(k, EscapedString(_string(pg, k, where))))
    if pg["pg_type"] not in _PG_TYPES:
        _fail(where, f"unknown pg_type {pg['pg_type']!r}")
    if pg["voltage_name"] not in _VOLTAGE_NAMES:
        _fail(where, f"voltage_name {pg['voltage_name']!r} is not in voltage_map {list(_VOLTAGE_NAMES)}")
    return Group("pg_pin", [EscapedString(name)], attrs)


def _names(group: dict, where: str) -> list[str]:
    """The two state variables of an ff or latch group."""
    names = group["names"]
    if (not isinstance(names, (list, tuple)) or len(names) != 2
            or not all(isinstance(n, str) and n for n in names) or names[0] == names[1]):
        _fail(where, f"names must be two different variable names, got {names!r}")
    return list(names)


def _ff(ff: dict, where: str) -> Group:
    _keys(ff, _FF_REQUIRED, _FF_OPTIONAL, where)
    names = _names(ff, where)
    attrs = []
    for k in ("clocked_on", "next_state", "clear", "preset", "clear_preset_var1", "clear_preset_var2"):
        if k in ff:
            attrs.append(Attribute(k, EscapedString(_string(ff, k, where))))
    for k in ("clear_preset_var1", "clear_preset_var2"):
        if k in ff:
            if not ("clear" in ff and "preset" in ff):
                _fail(where, f"{k} needs both clear and preset")
            if ff[k] not in _CLEAR_PRESET_VARS:
                _fail(where, f"{k} must be one of {sorted(_CLEAR_PRESET_VARS)}, got {ff[k]!r}")
    return Group("ff", [EscapedString(names[0]), EscapedString(names[1])], attrs)


def _latch(latch: dict, where: str) -> Group:
    _keys(latch, _LATCH_REQUIRED, set(), where)
    names = _names(latch, where)
    attrs = [Attribute(k, EscapedString(_string(latch, k, where))) for k in ("enable", "data_in")]
    return Group("latch", [EscapedString(names[0]), EscapedString(names[1])], attrs)


def _constraint(con: dict, cell: str, pin_names: set[str], i: int
                ) -> tuple[str, Group, Group | None, list[tuple[int, int | None]]]:
    """One constraint -> (pin, timing group, pin-level min_pulse_width group or None, table shapes).

    `index_1` (and `index_2`) hold for every table of the group; `rise_index_1`, `fall_index_1` (and
    `_index_2`) give one table its own index, as a refined grid needs.
    """
    pin = con.get("pin") if isinstance(con, dict) else None
    where = (f"cell {cell}, pin {pin}, timing ({con.get('timing_type')}, "
             f"related_pin {con.get('related_pin')}, constraints[{i}])"
             if isinstance(con, dict) else f"cell {cell}, constraints[{i}]")
    _mapping(con, where)
    _keys(con, _CON_REQUIRED, _CON_OPTIONAL, where)
    pin = _string(con, "pin", where)
    related = _string(con, "related_pin", where)
    ttype = _string(con, "timing_type", where)
    for name, what in ((pin, "pin"), (related, "related_pin")):
        if name not in pin_names:
            _fail(where, f"{what} {name!r} is not a pin of the cell")
    if ttype not in TIMING_TYPES:
        _fail(where, f"unknown timing_type {ttype!r}; known: {sorted(TIMING_TYPES)}")
    dims = TIMING_TYPES[ttype]
    _index(con["index_1"], where, "index_1")
    if dims == 1:
        for k in ("index_2", "rise_index_2", "fall_index_2"):
            if k in con:
                _fail(where, f"{ttype} takes a 1-D table; {k} given")
    elif "index_2" not in con:
        _fail(where, f"{ttype} takes a 2-D table; missing key index_2")
    else:
        _index(con["index_2"], where, "index_2")
    kinds = [k for k in ("rise_constraint", "fall_constraint") if k in con]
    if not kinds:
        _fail(where, "missing key rise_constraint or fall_constraint")
    for k in ("rise", "fall"):
        if f"{k}_edge_limited" in con:
            if dims != 1:
                _fail(where, f"{k}_edge_limited is for min_pulse_width only")
            if f"{k}_constraint" not in con:
                _fail(where, f"{k}_edge_limited given without {k}_constraint")
        for axis in ("index_1", "index_2"):
            if f"{k}_{axis}" in con and f"{k}_constraint" not in con:
                _fail(where, f"{k}_{axis} given without {k}_constraint")

    attrs = [Attribute("related_pin", EscapedString(related)),
             Attribute("timing_type", EscapedString(ttype))]
    for k in ("when", "sdf_cond"):
        if k in con:
            attrs.append(Attribute(k, EscapedString(_string(con, k, where))))
    tables = []
    shapes = []
    pin_mpw: dict[str, float] = {}
    for k in kinds:
        edge = k.replace("_constraint", "")

        # this table's own index, else the group's
        idx1 = _index(con.get(f"{edge}_index_1", con["index_1"]), where, f"{edge} index_1")
        n = len(idx1)
        idx2 = None if dims == 1 else _index(con.get(f"{edge}_index_2", con["index_2"]), where, f"{edge} index_2")
        m = None if idx2 is None else len(idx2)
        tmpl = EscapedString(template_name(n, m))
        if (n, m) not in shapes:
            shapes.append((n, m))

        if dims == 1:
            vals = _vector(con[k], where, k)
            if len(vals) != n:
                _fail(where, f"{k} has {len(vals)} values, index_1 has {n}")
            rows = [_row(vals)]
            t_attrs = [Attribute("index_1", [_row(idx1)])]
        else:
            rows = [_row(r) for r in _matrix(con[k], n, m, where, k)]
            t_attrs = [Attribute("index_1", [_row(idx1)]), Attribute("index_2", [_row(idx2)])]
        t_attrs.append(Attribute("values", rows))
        tables.append(Group(k, [tmpl], t_attrs))
        if dims == 1:
            limited = f"{edge}_edge_limited"
            if limited not in con:
                _fail(where, f"missing key {limited}")
            flags = con[limited]
            if (not isinstance(flags, (list, tuple)) or len(flags) != n
                    or not all(isinstance(f, bool) for f in flags)):
                _fail(where, f"{limited} must be {n} booleans, got {flags!r}")
            # a table whose every entry is edge-limited gives no pin-level value
            free = [v for v, f in zip(vals, flags) if not f]
            if free:
                pin_mpw["constraint_high" if k.startswith("rise") else "constraint_low"] = max(free)
    timing = Group("timing", [], attrs, tables)

    mpw = None
    if dims == 1 and WRITE_PIN_MIN_PULSE_WIDTH and pin_mpw:
        m_attrs = [Attribute(k, pin_mpw[k]) for k in ("constraint_high", "constraint_low") if k in pin_mpw]
        for k in ("when", "sdf_cond"):
            if k in con:
                m_attrs.append(Attribute(k, EscapedString(con[k])))
        mpw = Group("min_pulse_width", [], m_attrs)
    return pin, timing, mpw, shapes


def _delay(group: dict, cell: str, outputs: set[str], inputs: set[str], i: int) -> tuple[str, Group, tuple[int, int]]:
    """One delay group -> (output pin, timing group, table shape)."""
    where = (f"cell {cell}, pin {group.get('pin')}, timing ({group.get('timing_type')}, related_pin "
             f"{group.get('related_pin')}, delays[{i}])" if isinstance(group, dict) else f"cell {cell}, delays[{i}]")
    _mapping(group, where)
    _keys(group, _DELAY_KEYS, set(_DELAY_TABLES) | _DELAY_OPTIONAL, where)
    if ("when" in group) != ("sdf_cond" in group):
        _fail(where, "when and sdf_cond go together")
    pin, related = _string(group, "pin", where), _string(group, "related_pin", where)
    ttype, sense = _string(group, "timing_type", where), _string(group, "timing_sense", where)
    if pin not in outputs:
        _fail(where, f"pin {pin!r} is not an output of the cell")
    if related not in inputs:
        _fail(where, f"related_pin {related!r} is not an input of the cell")
    if ttype not in DELAY_TYPES:
        _fail(where, f"unknown delay timing_type {ttype!r}; known: {sorted(DELAY_TYPES)}")
    if sense not in DELAY_TYPES[ttype]:
        _fail(where, f"timing_sense {sense!r} does not go with {ttype}")
    slews = _index(group["index_1"], where, "index_1")
    loads = _index(group["index_2"], where, "index_2")
    if loads[0] <= 0:
        _fail(where, f"index_2 holds a load that is not above 0 pF: {loads}")
    present = [k for k in _DELAY_TABLES if k in group]
    for delay_table, slew_table in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        if (delay_table in group) != (slew_table in group):
            _fail(where, f"{delay_table} and {slew_table} go together")
    if not present:
        _fail(where, "missing key cell_rise or cell_fall")
    tmpl = EscapedString(delay_template_name(len(slews), len(loads)))
    tables = []
    for k in present:
        rows = _matrix(group[k], len(slews), len(loads), where, k)
        if any(v <= 0 for row in rows for v in row):
            _fail(where, f"{k} holds a value that is not above 0 ns")
        tables.append(Group(k, [tmpl], [Attribute("index_1", [_row(slews)]), Attribute("index_2", [_row(loads)]),
                                        Attribute("values", [_row(r) for r in rows])]))
    attrs = [Attribute("related_pin", EscapedString(related)), Attribute("timing_sense", EscapedString(sense)),
             Attribute("timing_type", EscapedString(ttype))]
    attrs += [Attribute(k, EscapedString(_string(group, k, where))) for k in ("when", "sdf_cond") if k in group]
    return pin, Group("timing", [], attrs, tables), (len(slews), len(loads))


def build_library(result: dict) -> Group:
    """The library group (header + one cell) for one cell-corner result.

    `result` has the shape of tests/cases/dfsr_result_sample.json.
    """
    where = "result"
    _mapping(result, where)
    _keys(result, _TOP_KEYS, _TOP_OPTIONAL, where)
    cell = _string(result, "cell", where)
    where = f"cell {cell}"

    corner = _mapping(result["corner"], f"{where}, corner")
    _keys(corner, _CORNER_KEYS, set(), f"{where}, corner")
    cname = _string(corner, "name", f"{where}, corner")
    _string(corner, "process", f"{where}, corner")
    vdd = _number(corner["vdd"], f"{where}, corner", "vdd")
    if vdd <= 0:
        _fail(f"{where}, corner", f"vdd must be > 0 V, got {vdd}")
    temp = _number(corner["temp"], f"{where}, corner", "temp")
    corner = {"name": cname, "vdd": vdd, "temp": temp}

    area = _number(result["area"], where, "area")
    if area < 0:
        _fail(where, f"area is negative: {area}")

    # pg_pin groups
    pg_list = result["pg_pins"]
    if not isinstance(pg_list, list) or not pg_list:
        _fail(where, "pg_pins must be a non-empty list")
    pg_groups = []
    for pg in pg_list:
        pg_groups.append(_pg_pin(_mapping(pg, f"{where}, pg_pin"), f"{where}, pg_pin"))
    pg_names = [g.args[0].value for g in pg_groups]
    if len(set(pg_names)) != len(pg_names):
        _fail(where, f"pg_pin named twice: {pg_names}")
    for need in ("VPWR", "VGND"):
        if need not in pg_names:
            _fail(where, f"no pg_pin {need} (related_power_pin / related_ground_pin)")

    if ("ff" in result) == ("latch" in result):
        _fail(where, "give exactly one of ff and latch")
    if "ff" in result:
        storage = _ff(_mapping(result["ff"], f"{where}, ff"), f"{where}, ff")
    else:
        storage = _latch(_mapping(result["latch"], f"{where}, latch"), f"{where}, latch")

    # pins
    pin_list = result["pins"]
    if not isinstance(pin_list, list) or not pin_list:
        _fail(where, "pins must be a non-empty list")
    pins: dict[str, Group] = {}
    for p in pin_list:
        pw = f"{where}, pin {p.get('name') if isinstance(p, dict) else repr(p)}"
        _mapping(p, pw)
        _keys(p, {"name", "direction"}, _PIN_KEYS, pw)
        name = _string(p, "name", pw)
        if name in pins or name in pg_names:
            _fail(pw, "pin named twice")
        direction = _string(p, "direction", pw)
        if direction not in ("input", "output", "inout"):
            _fail(pw, f"direction must be input, output or inout, got {direction!r}")
        attrs = [Attribute("direction", EscapedString(direction))]
        if "clock" in p:
            if not isinstance(p["clock"], bool):
                _fail(pw, f"clock must be true or false, got {p['clock']!r}")
            attrs.append(Attribute("clock", EscapedString("true" if p["clock"] else "false")))
        if direction in ("output", "inout"):
            if "function" not in p:
                _fail(pw, "missing key function")
            attrs.append(Attribute("function", EscapedString(_string(p, "function", pw))))
        elif "function" in p:
            _fail(pw, "function on an input pin")
        given = [k for k in _CAPACITANCES if k in p]
        if given and (direction != "input" or len(given) != len(_CAPACITANCES)):
            _fail(pw, f"an input takes all of {', '.join(_CAPACITANCES)} or none")
        for k in given:
            if _number(p[k], pw, k) <= 0:
                _fail(pw, f"{k} must be above 0 pF, got {p[k]!r}")
            attrs.append(Attribute(k, float(p[k])))
        if "max_capacitance" in p:
            if direction != "output" or _number(p["max_capacitance"], pw, "max_capacitance") <= 0:
                _fail(pw, "max_capacitance is for outputs and must be above 0 pF")
            attrs.append(Attribute("max_capacitance", float(p["max_capacitance"])))
        attrs.append(Attribute("related_ground_pin", EscapedString("VGND")))
        attrs.append(Attribute("related_power_pin", EscapedString("VPWR")))
        pins[name] = Group("pin", [EscapedString(name)], attrs)

    # constraints
    cons = result["constraints"]
    if not isinstance(cons, list):
        _fail(where, "constraints must be a list")
    shapes: list[tuple[int, int | None]] = []
    seen: set[tuple] = set()
    for i, con in enumerate(cons):
        pin, timing, mpw, table_shapes = _constraint(con, cell, set(pins), i)
        key = (pin, con["related_pin"], con["timing_type"], con.get("when"))
        if key in seen:
            _fail(f"cell {cell}, pin {pin}, timing ({con['timing_type']}, related_pin {con['related_pin']})",
                  f"same pin, related_pin, timing_type and when twice (when {con.get('when')!r})")
        seen.add(key)
        if pins[pin]["direction"].value != "input":
            _fail(f"cell {cell}, pin {pin}, timing ({con['timing_type']})", "constraint on a non-input pin")
        pins[pin].groups.append(timing)
        if mpw is not None:
            pins[pin].groups.append(mpw)
        shapes += [shape for shape in table_shapes if shape not in shapes]

    # delays and transitions of the outputs
    delay_shapes: list[tuple[int, int]] = []
    seen = set()
    outputs = {name for name, g in pins.items() if g["direction"].value == "output"}
    inputs = {name for name, g in pins.items() if g["direction"].value == "input"}
    for i, group in enumerate(result.get("delays", [])):
        pin, timing, shape = _delay(group, cell, outputs, inputs, i)
        key = (pin, group["related_pin"], group["timing_type"], group.get("when"))
        if key in seen:
            _fail(f"cell {cell}, pin {pin}", f"two delay groups of related_pin {key[1]}, timing_type {key[2]} "
                                             f"and when {key[3]!r}")
        seen.add(key)
        pins[pin].groups.append(timing)
        if shape not in delay_shapes:
            delay_shapes.append(shape)

    cell_group = Group("cell", [EscapedString(cell)], [Attribute("area", area)],
                       [storage, *pg_groups, *pins.values()])
    attrs, groups = _header(corner)
    templates = [_template(n, m) for n, m in sorted(shapes, key=lambda s: (s[1] is not None, s[0], s[1] or 0))]
    templates += [_delay_template(n, m) for n, m in sorted(delay_shapes)]
    # each cell's own library takes the cell in its name, because OpenSTA warns on two libraries of
    # one name, and `make lib` names the merged one
    return Group("library", [EscapedString(f"odcw__{cname}__{cell}")], attrs, [*groups, *templates, cell_group])


# --------------------------------------------------------------------------- text

def _value(v: Any) -> str:
    if isinstance(v, bool):
        raise ValueError(f"boolean attribute value {v!r}; Liberty wants \"true\"/\"false\"")
    if isinstance(v, float):
        if not math.isfinite(v):
            raise ValueError(f"attribute value is not finite: {v!r}")
        return _num(v)
    return str(v)  # int, EscapedString (quoted), bare name, WithUnit, ArithExpression


def format_group(group: Group, indent: str = "") -> list[str]:
    """Lines of one group: defines, attributes, then sub-groups, kit layout."""
    inner = indent + "    "
    lines = [f"{indent}{group.group_name} ({', '.join(_value(a) for a in group.args)}) {{"]
    for d in group.defines:
        lines.append(f"{inner}define ({d.attribute_name}, {d.group_name}, {d.attribute_type});")
    for a in group.attributes:
        if isinstance(a.value, list):
            vals = [_value(x) for x in a.value]
            if len(vals) > 1 and all(isinstance(x, EscapedString) for x in a.value):
                cont = " " * (len(inner) + len(a.name) + 1)
                lines.append(f"{inner}{a.name}({vals[0]}, \\")
                for v in vals[1:-1]:
                    lines.append(f"{cont}{v}, \\")
                lines.append(f"{cont}{vals[-1]});")
            else:
                lines.append(f"{inner}{a.name}({', '.join(vals)});")
        else:
            lines.append(f"{inner}{a.name} : {_value(a.value)};")
    for g in group.groups:
        lines.extend(format_group(g, inner))
    lines.append(f"{indent}}}")
    return lines


def format_library(library: Group, header_comment: str | None) -> str:
    """Liberty text of a library group, with `header_comment` as a /* */ comment at the top."""
    out = []
    if header_comment is not None:
        if not isinstance(header_comment, str) or not header_comment.strip():
            raise ValueError("header_comment must be a non-empty string")
        if "*/" in header_comment:
            raise ValueError("header_comment holds '*/', which would end the /* */ comment")
        out.append("/*")
        out.extend(" " + line if line else "" for line in header_comment.strip("\n").splitlines())
        out.append("*/")
    out.extend(format_group(library))
    return "\n".join(out) + "\n"


def write_cell_lib(result: dict, path: Path, header_comment: str) -> None:
    """Write one library file (header + one cell) for one cell at one corner.

    Checks everything before writing; on error nothing is written.
    """
    if header_comment is None:
        raise ValueError("header_comment is None")
    write_atomic(Path(path), format_library(build_library(result), header_comment))


def write_atomic(path: Path, text: str) -> None:
    """Write `text` to a temp file beside `path`, then rename it: no half-written library."""
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        if tmp.exists():
            tmp.unlink()
