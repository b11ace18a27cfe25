"""FET model subset against the whole section."""

from pathlib import Path

import pytest

from odcw import kit, spice
from odcw.kit import KitError

CELL = Path(__file__).resolve().parents[1] / "cells" / "odcw_dfsr_1.spice"
STOP = 3e-9  # s, end of the transient and time of the Q sample

CORNERS = [  # process, vdd (V), temp (C)
    ("tt", 1.8, 25),
    ("ss", 1.6, 125),
    ("ff", 1.98, -40),
]


def dfsr_deck(process: str, vdd: float, temp: float, whole: bool) -> str:
    """D=1, SET_B=RESET_B=1, CLK rises at 1 ns (100 ps ramp); Q starts at 0 (.ic on the slave latch)."""
    half = vdd / 2
    return f"""* odcw_dfsr_1 clk to q, {process} {vdd} V {temp} C
.option seed=1
{kit.model_header(process, whole=whole)}.include "{CELL}"
.temp {temp}
Vvpwr vpwr 0 {vdd}
Vvgnd vgnd 0 0
Vd d 0 PWL(0 {vdd} {STOP} {vdd})
Vsetb setb 0 PWL(0 {vdd} {STOP} {vdd})
Vrstb rstb 0 PWL(0 {vdd} {STOP} {vdd})
Vclk clk 0 PWL(0 0 1n 0 1.1n {vdd} {STOP} {vdd})
X1 clk d rstb setb vgnd vgnd vpwr vpwr q qn odcw_dfsr_1
Cq q 0 2f
.ic v(x1.sa)={vdd}
.control
tran 1p {STOP}
meas tran tdq trig v(clk) val={half} rise=1 targ v(q) val={half} rise=1
meas tran qend find v(q) at={STOP}
echo "ODCW 0 tdq $&tdq"
echo "ODCW 0 qend $&qend"
echo "ODCW END"
.endc
.end
"""


@pytest.mark.spice
@pytest.mark.parametrize("process, vdd, temp", CORNERS, ids=[c[0] for c in CORNERS])
def test_subset_equals_whole(tmp_path, process, vdd, temp):
    sub = spice.run(dfsr_deck(process, vdd, temp, whole=False), tmp_path / "subset", expect=["tdq", "qend"])
    whole = spice.run(dfsr_deck(process, vdd, temp, whole=True), tmp_path / "whole", expect=["tdq", "qend"])
    assert set(sub) == set(whole) == {0}
    # The flop captured D=1 with a delay between 10 ps and 1 ns.
    assert 1e-11 < sub[0]["tdq"] < 1e-9
    assert abs(sub[0]["qend"] - vdd) < 0.01 * vdd
    assert abs(sub[0]["tdq"] - whole[0]["tdq"]) <= 1e-15  # s
    assert abs(sub[0]["qend"] - whole[0]["qend"]) <= 1e-5  # V, one unit of the 6th printed digit


@pytest.mark.spice
def test_two_workdirs_same_numbers(tmp_path):
    deck = dfsr_deck("tt", 1.8, 25, whole=False)
    a = spice.run(deck, tmp_path / "a", expect=["tdq", "qend"])
    b = spice.run(deck, tmp_path / "b", expect=["tdq", "qend"])
    assert a == b


def test_subset_header_tt():
    text = kit.model_header("tt")
    lines = [ln for ln in text.splitlines() if not ln.startswith("*")]
    assert lines[:5] == [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    combined = kit.lib_path().parent
    names = [
        "parameters_fet_tt.spice",
        "parameters_res_nom.spice",
        "parameters_cap_nom.spice",
        "models_global.spice",
        "models_fet.spice",
    ]
    assert lines[5:] == [f'.include "{combined / "continuous" / n}"' for n in names]
    assert kit.model_includes("tt") == [combined / "continuous" / n for n in names]


@pytest.mark.parametrize("process", ["ss", "ff", "sf", "fs"])
def test_subset_fet_parameters_per_corner(process):
    files = kit.model_includes(process)
    assert files[0].name == f"parameters_fet_{process}.spice"
    assert [f.name for f in files[1:]] == [
        "parameters_res_nom.spice",
        "parameters_cap_nom.spice",
        "models_global.spice",
        "models_fet.spice",
    ]


def test_whole_header():
    assert kit.model_header("ss", whole=True) == f'.lib "{kit.lib_path()}" ss\n'


def test_spiceinit_lines():
    assert kit.spiceinit_lines() == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


def test_unknown_kit():
    for call in (
        lambda: kit.model_header("tt", kit="nokit"),
        lambda: kit.model_header("tt", whole=True, kit="nokit"),
        lambda: kit.model_includes("tt", kit="nokit"),
        lambda: kit.spiceinit_lines(kit="nokit"),
    ):
        with pytest.raises(KitError, match="nokit"):
            call()


def test_unknown_process():
    with pytest.raises(KitError, match="'xx'"):
        kit.model_header("xx")
    with pytest.raises(KitError, match="'xx'"):
        kit.model_header("xx", whole=True)


def _fake_kit(root: Path, lib_text: str, files: list[str]) -> Path:
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(lib_text)
    for name in files:
        (combined / "continuous" / name).write_text("* stub\n")
    return combined


FAKE_TT = """.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt
"""


def test_missing_section(tmp_path, monkeypatch):
    _fake_kit(tmp_path, FAKE_TT, ["parameters_fet_tt.spice", "models_global.spice", "models_fet.spice"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert [p.name for p in kit.model_includes("tt")] == [
        "parameters_fet_tt.spice",
        "models_global.spice",
        "models_fet.spice",
    ]
    with pytest.raises(KitError, match="no section '.lib ss'"):
        kit.model_header("ss")


def test_missing_file(tmp_path, monkeypatch):
    _fake_kit(tmp_path, FAKE_TT, ["parameters_fet_tt.spice", "models_global.spice"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="models_fet.spice"):
        kit.model_header("tt")


def test_section_without_fet_models(tmp_path, monkeypatch):
    lib = FAKE_TT.replace(".include continuous/models_fet.spice\n", "")
    _fake_kit(tmp_path, lib, ["parameters_fet_tt.spice", "models_global.spice", "models_fet.spice"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="does not include models_fet.spice"):
        kit.model_includes("tt")


def test_missing_library(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sky130.lib.spice"):
        kit.model_header("tt", whole=True)
