"""Input pin capacitance against other routes."""
import math
import re
from pathlib import Path

import pytest

from odcw.errors import CharError
from odcw import char, config, delay, kit, measure, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = config.load_cells(ROOT / "cellset.yaml")["odcw_dfsr_1"]
CORNER = config.corner(ROOT / "corners.yaml", "tt_025C_1v80")
RECORDED = ROOT / "tests" / "cases" / "pincap_tt_025C_1v80.txt"
PF, FF = 1e-12, 1e-15

FREQUENCY = 1e6       # Hz
BIASES = 73           # DC levels of the pin from 0 to vdd, 25 mV apart

# Measured at tt_025C_1v80 with ngspice-45 (fF):
#   pin  odcw rise  odcw fall  ac sweep  (rise, fall against the sweep)
#   D    1.3326     1.3214     1.3311    (+0.11%, -0.72%)
#   CLK  1.3394     1.3321     1.3311    (+0.63%, +0.08%)
# Both routes find the same charge, because the gate charge at the two ends of the swing does not
# depend on the path between them. The bound leaves room for the transient's settling window.
AGREEMENT = 0.03

# Use 73 biases rather than 9, because the inverter's Miller peak (4.1 fF at 0.8 V) is about
# 0.1 V wide. Nine biases gave 1.210 fF, 9% low; 37 gave 1.3227 fF and 73 gave 1.3311 fF.
RESOLUTION = 0.02


# small-signal deck

NODES = ("q", "q_n", "xdut.sa", "xdut.sb", "xdut.ma", "xdut.mb")


def held_levels(pin: str, bias: float) -> dict[str, int]:
    """Levels the transient holds at the nodes of NODES while `pin` sits at `bias` (V).

    The transient stores 0 from its RESET_B pulse with D low, so the slave holds sa high. The master
    holds the D=0 it saw while CLK is high, and follows D through its open gate while CLK is low, so
    its levels under a D sweep are known only at the two ends.
    """
    levels = {"q": 0, "q_n": 1, "xdut.sa": 1, "xdut.sb": 0}
    if pin == CELL.clock:
        levels |= {"xdut.ma": 1, "xdut.mb": 0}
    elif math.isclose(bias, 0.0, abs_tol=1e-9):
        levels |= {"xdut.ma": 1, "xdut.mb": 0}
    elif math.isclose(bias, CORNER.vdd, abs_tol=1e-9):
        levels |= {"xdut.ma": 0, "xdut.mb": 1}
    return levels


def bias_grid() -> list[float]:
    return [CORNER.vdd * k / (BIASES - 1) for k in range(BIASES)]


def test_d_sweep_checks_master_at_both_ends():
    biases = bias_grid()
    assert held_levels("D", biases[0])["xdut.ma"] == 1
    assert held_levels("D", biases[-1])["xdut.ma"] == 0
    assert "xdut.ma" not in held_levels("D", biases[BIASES // 2])


def ac_deck(pin: str, biases: list[float]) -> str:
    vdd = CORNER.vdd
    still = {CELL.clock: 0, CELL.data: 0, CELL.set_pin: 1, CELL.reset_pin: 1}
    sources = [f"V{name} {name.lower()} 0 DC {level * vdd:g} AC {1 if name == pin else 0}"
               for name, level in still.items()]
    nets = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    ports = " ".join(nets.get(port, port.lower()) for port in CELL.ports)
    loads = [f"C{name} {name.lower()} 0 {CELL.load_pf:g}p" for name in CELL.outputs]

    # Steer every operating point into the transient's held state with .nodeset, because the
    # latches are bistable at DC. The master latch holds only under a CLK sweep.
    latched = ["xdut.sa", "xdut.sb"] + (["xdut.ma", "xdut.mb"] if pin == CELL.clock else [])
    levels = held_levels(pin, 0.0)
    nodeset = " ".join(f"v({name})={levels[name] * vdd:g}" for name in latched)

    # read the held nodes at each bias, then C from the ac current
    source = f"v{pin.lower()}"
    body = []
    for k, bias in enumerate(biases):
        body += [f"alter {source} dc = {bias:.6g}", "op"]
        for j, name in enumerate(NODES):
            body += [f"let n{j} = v({name})", f'echo "ODCW {k} n{j} $&n{j}"']
        body += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                 f"let c = -imag(i({source}))/(2*pi*{FREQUENCY:g})",
                 f"let cref = -imag(i(vref))/(2*pi*{FREQUENCY:g})",
                 f'echo "ODCW {k} c $&c"', f'echo "ODCW {k} cref $&cref"']

    return "\n".join([
        f"* {CELL.name} {pin} capacitance from ac at {FREQUENCY:g} Hz over the pin's DC bias",
        ".option seed=1",
        kit.model_header(CORNER.process).rstrip("\n"),
        f'.include "{CELL.netlist}"',
        f".temp {CORNER.temp:g}",
        f"VVPWR vpwr 0 {vdd:g}",
        "VVGND vgnd 0 0",
        *sources,
        f"XDUT {ports} {CELL.name}",
        *loads,
        "VREF ref 0 DC 0 AC 1",
        "CREF ref 0 1f",
        f".nodeset {nodeset}",
        ".control",
        *body,
        'echo "ODCW END"',
        ".endc",
        ".end",
        "",
    ])


def trapezoid(x: list[float], y: list[float]) -> float:
    return sum((y[k] + y[k + 1]) / 2 * (x[k + 1] - x[k]) for k in range(len(x) - 1))


def ac_capacitance(pin: str, folder: Path) -> dict[str, float]:
    """Charge over the swing of `pin` from C(V), over vdd, in pF; the held state is checked at every bias."""
    vdd = CORNER.vdd
    biases = bias_grid()
    names = [f"n{j}" for j in range(len(NODES))] + ["c", "cref"]
    print(f"ac sweep of {pin}: {BIASES} biases at {FREQUENCY:g} Hz in {folder}")
    got = spice.run(ac_deck(pin, biases), folder, expect=names)
    assert sorted(got) == list(range(BIASES)), f"{folder}/ngspice.out: points {sorted(got)}"

    # check the method and the held state
    for k, bias in enumerate(biases):
        values = got[k]
        where = f"{folder}/ngspice.out, {pin} at {bias:.4f} V"
        assert values["cref"] == pytest.approx(FF, rel=1e-4), f"{where}: 1 fF reads {values['cref']:.5g} F"
        assert values["c"] > 0, f"{where}: C = {values['c']:.4g} F"
        for name, level in held_levels(pin, bias).items():
            volts = values[f"n{NODES.index(name)}"]
            high = volts >= (1 - measure.END_BAND) * vdd
            low = volts <= measure.END_BAND * vdd
            assert high if level else low, f"{where}: {name} = {volts:.4g} V, expected {'high' if level else 'low'}"

    # integrate C(V) over the swing
    curve = [got[k]["c"] for k in range(BIASES)]
    fine = trapezoid(biases, curve) / vdd / PF
    coarse = trapezoid(biases[::2], curve[::2]) / vdd / PF
    peak = max(range(BIASES), key=lambda k: curve[k])
    print(f"{pin}: {fine * 1e3:.4f} fF on {BIASES} biases, {coarse * 1e3:.4f} fF on every other one, "
          f"peak {curve[peak] / FF:.3f} fF at {biases[peak]:.3f} V")
    return {"capacitance": fine, "coarse": coarse}


@pytest.fixture(scope="module")
def odcw_values(tmp_path_factory):
    """odcw's own rise and fall capacitances (pF) of every input at tt_025C_1v80."""
    points = delay.capacitance_points(CELL)
    folder = tmp_path_factory.mktemp("odcw_pincap")
    print(f"odcw pincap deck: {len(points)} points in {folder}")
    runner = char.Runner(CELL, CORNER, folder, 1, None)
    values = runner.run("pincap", [point for _, _, point in points])
    caps = delay.capacitances(points, values, CORNER.vdd)
    for pin, c in caps.items():
        print(f"odcw {pin}: rise {c['rise'] * 1e3:.4f} fF, fall {c['fall'] * 1e3:.4f} fF")
    return caps


@pytest.mark.spice
@pytest.mark.parametrize("pin", ["D", "CLK"])
def test_transient_charge_matches_ac_sweep(pin, odcw_values, tmp_path):
    sweep = ac_capacitance(pin, tmp_path / f"ac_{pin}")
    assert abs(sweep["coarse"] / sweep["capacitance"] - 1) <= RESOLUTION, \
        f"{pin}: the bias grid does not resolve C(V) ({sweep['coarse']:.5g} against {sweep['capacitance']:.5g} pF)"
    for edge in ("rise", "fall"):
        ratio = odcw_values[pin][edge] / sweep["capacitance"]
        print(f"{pin} {edge}: odcw {odcw_values[pin][edge] * 1e3:.4f} fF, ac {sweep['capacitance'] * 1e3:.4f} fF, "
              f"{(ratio - 1) * 100:+.2f}%")
        assert agrees(odcw_values[pin][edge], sweep["capacitance"]), f"{pin} {edge}: odcw is {ratio:.3f} times the ac sweep"


def agrees(odcw: float, sweep: float) -> bool:
    return abs(odcw / sweep - 1) <= AGREEMENT


@pytest.mark.parametrize("odcw, ok", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False),
                                      (2.0, False), (0.5, False)])
def test_agreement_bound(odcw, ok):
    assert agrees(odcw, 1.0) is ok


# gate areas of D

# Gate oxide and overlaps of the bins that hold the input inverter's FETs, from models_fet.spice
# of kit.model_includes("tt"):
#   nshort_model.48 (line 15247): epsrox 3.9, toxe 4.148E-9 (line 15255), cgso = cgdo
#     {2.449068E-10/sw_func_tox_lv_ratio} (line 15331)
#   phighvt_model.40 (line 26208): epsrox 3.9, toxe 4.23E-9 (line 26216), cgso = cgdo
#     {5.932020000000001E-11/sw_func_tox_lv_ratio} (line 26290)
# At tt, sw_func_tox_lv_ratio = sw_tox_lv / sw_tox_lv_nom = 4.148e-9 / 4.148e-9 = 1
# (parameters_fet_tt.spice line 17, models_global.spice lines 30, 40, 42 and 106).
EPS0 = 8.854e-12                       # F/m
GATES = {   # instance: (subckt, model bin, w, l (m), epsrox, toxe (m), cgso = cgdo (F/m))
    "XDI1": ("sky130_fd_pr__nfet_01v8", "nshort_model.48", 0.42e-6, 0.15e-6, 3.9, 4.148e-9, 2.449068e-10),
    "XDI2": ("sky130_fd_pr__pfet_01v8_hvt", "phighvt_model.40", 0.64e-6, 0.15e-6, 3.9, 4.23e-9, 5.93202e-11),
}

# Cox W L + (cgso + cgdo) W of each FET:
#   XDI1  3.9 * 8.854e-12 / 4.148e-9 = 8.3246e-3 F/m2;  * 0.42e-6 * 0.15e-6 = 0.5245 fF
#         2 * 2.449068e-10 * 0.42e-6                                         = 0.2057 fF
#   XDI2  3.9 * 8.854e-12 / 4.23e-9  = 8.1633e-3 F/m2;  * 0.64e-6 * 0.15e-6 = 0.7837 fF
#         2 * 5.93202e-11 * 0.64e-6                                          = 0.0759 fF
#   total                                                                     1.5898 fF
# The figure leaves out the Miller charge of the overlap to db, which swings against D (about
# +0.14 fF), and the channel that forms only above threshold (the intrinsic part counts for less
# than Cox W L over a rail-to-rail swing). It also leaves out dlc, cf, cgsl, cgdl and cgbo. D
# drives gates only, so no junction loads it. Against odcw's D (1.3326 fF) it stood at 1.193 times.
AREA_D_FF = 1.5898
AREA_FACTOR = 1.5


def gate_capacitance(instance: str) -> float:
    _, _, w, l, epsrox, toxe, overlap = GATES[instance]
    return epsrox * EPS0 / toxe * w * l + 2 * overlap * w


def model_bin(model: str) -> tuple[Path, str]:
    """The file and text of `.model <model>` among the tt model includes."""
    for path in kit.model_includes("tt"):
        text = path.read_text()
        m = re.search(rf"^\.model {re.escape(model)} \w+\n((?:\+.*\n)+)", text, re.M)
        if m:
            return path, m.group(1)
    raise AssertionError(f".model {model} is in none of {kit.model_includes('tt')}")


def model_value(path: Path, block: str, name: str) -> str:
    m = re.search(rf"\b{name} = (\{{[^}}]*\}}|\S+)", block)
    assert m, f"{path}: no {name} in the model block"
    return m.group(1)


def test_gate_area_arithmetic():
    total = sum(gate_capacitance(name) for name in GATES) / FF
    print(f"D from gate areas: {total:.4f} fF")
    assert total == pytest.approx(AREA_D_FF, abs=1e-4)


@pytest.mark.parametrize("instance", list(GATES))
def test_gate_area_inputs_match_kit_and_cell(instance):
    subckt, model, w, l, epsrox, toxe, overlap = GATES[instance]

    # check the instance in the cell netlist
    netlist = Path(CELL.netlist).read_text()
    m = re.search(rf"^{instance} db D \S+ \S+ {subckt} w=(\S+) l=(\S+)(?: |$)", netlist, re.M)
    assert m, f"{CELL.netlist}: no {instance} gated by D"
    assert (float(m.group(1)) * 1e-6, float(m.group(2)) * 1e-6) == pytest.approx((w, l))

    # check the bin holds the size, and its oxide and overlaps
    path, block = model_bin(model)
    size = {name: float(model_value(path, block, name)) for name in ("lmin", "lmax", "wmin", "wmax")}
    assert size["lmin"] <= l < size["lmax"] and size["wmin"] <= w < size["wmax"], f"{path}: {model} is {size}"
    assert float(model_value(path, block, "epsrox")) == epsrox
    assert float(model_value(path, block, "toxe")) == toxe
    for name in ("cgso", "cgdo"):
        m = re.fullmatch(r"\{(\S+)/sw_func_tox_lv_ratio\}", model_value(path, block, name))
        assert m and float(m.group(1)) == pytest.approx(overlap, rel=1e-9), f"{path}: {model} {name}"
    assert re.search(rf"^M{subckt}\s+d g s b {model.split('.')[0]} ", path.read_text(), re.M), \
        f"{path}: {subckt} does not use {model.split('.')[0]}"


def test_tox_ratio_is_one_at_tt():
    files = {p.name: p.read_text() for p in kit.model_includes("tt")}
    assert re.search(r"sw_tox_lv_corner = \{4\.148e-09\+corner_factor\*0\.0\}", files["parameters_fet_tt.spice"])
    assert re.search(r"sw_tox_lv_nom = 4\.148E-09", files["models_global.spice"])
    assert re.search(r"sw_tox_lv_mc = 0\b", files["models_global.spice"])
    assert re.search(r"sw_func_tox_lv_ratio = \{sw_tox_lv/sw_tox_lv_nom\}", files["models_global.spice"])


@pytest.mark.spice
def test_d_within_factor_of_gate_areas(odcw_values):
    ratio = AREA_D_FF * FF / (odcw_values["D"]["capacitance"] * PF)
    print(f"D: gate areas {AREA_D_FF:.4f} fF, odcw {odcw_values['D']['capacitance'] * 1e3:.4f} fF, ratio {ratio:.3f}")
    assert within_factor(ratio)


def within_factor(ratio: float) -> bool:
    return 1 / AREA_FACTOR <= ratio <= AREA_FACTOR


@pytest.mark.parametrize("ratio, ok", [(1.499, True), (1.501, False), (1 / 1.499, True), (1 / 1.501, False),
                                       (2.0, False), (0.5, False)])
def test_gate_area_factor_bound(ratio, ok):
    assert within_factor(ratio) is ok


# capacitances() on recorded charges

def recorded() -> list[dict[str, float]]:
    got = spice.parse_output(RECORDED.read_text(), RECORDED, RECORDED, expect=["e0", "e1", "charge"])
    return [got[k] for k in range(len(got))]


def test_recorded_charge_over_vdd_in_pf():
    points = delay.capacitance_points(CELL)
    values = recorded()
    assert len(values) == len(points) == 8
    caps = delay.capacitances(points, values, CORNER.vdd)

    # D rise drew -2.3986e-15 C: 2.3986e-15 / 1.8 = 1.332556e-15 F = 1.332556e-3 pF
    assert caps["D"]["rise"] == pytest.approx(1.332556e-3, rel=1e-6)
    for (pin, edge, _), got in zip(points, values):
        assert caps[pin][edge] == pytest.approx(abs(got["charge"]) / CORNER.vdd / PF, rel=1e-12)


def test_recorded_charge_signs():
    # A rise draws current out of the source, so its integral of i(v) is negative.
    points = delay.capacitance_points(CELL)
    for (pin, edge, _), got in zip(points, recorded()):
        assert (got["charge"] < 0) == (edge == "rise"), f"{pin} {edge}: {got['charge']:.5g} C"


def synthetic(rise_charge: float, fall_charge: float, fall_first: bool = False):
    # the D points of odcw, with Q low and Q_N high at the end as they must be
    points = [p for p in delay.capacitance_points(CELL) if p[0] == "D"]
    values = [{"e0": 0.0, "e1": 2.0, "charge": rise_charge}, {"e0": 0.0, "e1": 2.0, "charge": fall_charge}]
    if fall_first:
        points, values = points[::-1], values[::-1]
    return delay.capacitances(points, values, 2.0)


@pytest.mark.parametrize("fall_first", [False, True])
@pytest.mark.parametrize("rise_charge, fall_charge, larger", [(-3e-15, 2e-15, "rise"), (-2e-15, 3e-15, "fall")])
def test_larger_edge_taken(rise_charge, fall_charge, larger, fall_first):
    caps = synthetic(rise_charge, fall_charge, fall_first)["D"]
    assert caps["rise"] == pytest.approx(abs(rise_charge) / 2.0 / PF)
    assert caps["fall"] == pytest.approx(abs(fall_charge) / 2.0 / PF)
    assert caps["capacitance"] == caps[larger] == pytest.approx(1.5e-3)


@pytest.mark.parametrize("rise_charge", [-2e-15, 2e-15])
def test_charge_sign_ignored(rise_charge):
    assert synthetic(rise_charge, 1e-15)["D"]["rise"] == pytest.approx(1e-3)


def test_missing_charge_raises():
    values = recorded()
    del values[3]["charge"]
    with pytest.raises(CharError, match="capacitance of D, fall: no charge"):
        delay.capacitances(delay.capacitance_points(CELL), values, CORNER.vdd)


def test_wrong_end_state_raises():
    values = recorded()

    # RESET_B fall must leave Q low
    values[5]["e0"] = CORNER.vdd
    with pytest.raises(CharError, match="capacitance of RESET_B, fall"):
        delay.capacitances(delay.capacitance_points(CELL), values, CORNER.vdd)


def test_missing_edge_raises():
    values = recorded()[:-1]
    with pytest.raises(CharError, match="8 capacitance points but 7 results"):
        delay.capacitances(delay.capacitance_points(CELL), values, CORNER.vdd)


def test_missing_pin_raises():
    values = recorded()[:-2]
    with pytest.raises(CharError, match="8 capacitance points but 6 results"):
        delay.capacitances(delay.capacitance_points(CELL), values, CORNER.vdd)


def test_garbled_recorded_line_fails():
    text = RECORDED.read_text().replace("charge -2.3986E-15", "charge -2.3986E-1S")
    with pytest.raises(spice.SpiceError, match="does not parse|not a float"):
        spice.parse_output(text, RECORDED, RECORDED, expect=["e0", "e1", "charge"])
