"""Junction geometry and wiring."""

import re
from pathlib import Path

import pytest

from odcw import geometry
from odcw.geometry import GeometryError

ROOT = Path(__file__).resolve().parents[1]
# Magic's C-only extraction of the kit cell, as `signoff extract signoff/kitgeometry.toml
# sky130_fd_sc_hd__dfrtp_1` writes it to build/extracted, with one comment line added on top
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.extracted.spice"
OWN = ROOT / "cells" / "schematic" / "odcw_dfsr_1.spice"

NAND2 = """\
* nand2 for the junction rule
.subckt nand2 A B VGND VNB VPB VPWR Y
XN1 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends nand2
"""


def write(folder: Path, text: str, name: str = "cell.spice") -> Path:
    path = folder / name
    path.write_text(text)
    return path


def geometry_of(text: str) -> dict[str, dict[str, float]]:
    """Device -> its ad, as, pd, ps in an applied netlist."""
    out = {}
    for line in text.splitlines():
        if line.startswith("X"):
            pairs = dict(word.split("=") for word in line.split() if "=" in word)
            out[line.split()[0]] = {key: float(pairs[key]) for key in ("ad", "as", "pd", "ps")}
    return out


# the rule

def test_series_stack(tmp_path):
    text = geometry.apply(write(tmp_path, NAND2), "test")
    found = geometry_of(text)
    print("nand2:", found)

    # Y and VGND are the only n diffusions on their nets, so each ends a strip: L 0.26, pd = 2(W + L)
    end = {"area": 0.42 * 0.26, "perimeter": 2 * (0.42 + 0.26)}          # 0.1092, 1.36
    # mid lies between XN1 and XN2 and nothing else: L 0.1525, pd = W + 2L
    shared = {"area": 0.42 * 0.1525, "perimeter": 0.42 + 2 * 0.1525}     # 0.06405, 0.725
    # Y and VPWR each hold two p diffusions, a contact shared between two gates: L 0.1833, pd = W + 2L
    contacted = {"area": 0.42 * 0.1833, "perimeter": 0.42 + 2 * 0.1833}  # 0.076986, 0.7866

    assert found["XN1"] == pytest.approx({"ad": end["area"], "as": shared["area"],
                                          "pd": end["perimeter"], "ps": shared["perimeter"]})
    assert found["XN2"] == pytest.approx({"ad": shared["area"], "as": end["area"],
                                          "pd": shared["perimeter"], "ps": end["perimeter"]})
    for name in ("XP1", "XP2"):
        assert found[name] == pytest.approx({"ad": contacted["area"], "as": contacted["area"],
                                             "pd": contacted["perimeter"], "ps": contacted["perimeter"]})


def test_single_contacted_device(tmp_path):
    netlist = write(tmp_path, ".subckt pull A VGND VNB Y\n"
                              "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    found = geometry_of(geometry.apply(netlist, "test"))["XN1"]

    # both sides end a strip: ad = as = 1 * 0.26, pd = ps = 2 * (1 + 0.26)
    assert found == pytest.approx({"ad": 0.26, "as": 0.26, "pd": 2.52, "ps": 2.52})


def test_continuation_line_and_scaled_width(tmp_path):
    netlist = write(tmp_path, ".subckt pull A VGND VNB Y\n"
                              "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=1e+06u l=150000u $ kit style\n.ends\n")
    lines = geometry.apply(netlist, "test").splitlines()
    second = next(line for line in lines if line.startswith("+"))
    print("continued line:", second)

    # 1e+06u is 1, so the geometry is that of the single device; the inline comment stays last
    assert second.startswith("+ w=1e+06u l=150000u ad=0.26 as=0.26 pd=2.52 ps=2.52")
    assert second.endswith("$ kit style")


# wiring

def test_one_wiring_capacitor_per_internal_net(tmp_path):
    text = geometry.apply(OWN, "test")
    ports = set(next(line for line in text.splitlines() if line.lower().startswith(".subckt")).split()[2:])
    nets = set()
    for line in text.splitlines():
        if line.startswith("X"):
            nets.update(line.split()[1:4])
    internal = nets - ports
    capacitors = {line.split()[1]: line for line in text.splitlines() if line.startswith("Cwire_")}
    print(f"odcw_dfsr_1: {len(internal)} internal nets, {len(capacitors)} wiring capacitors")
    assert set(capacitors) == internal
    assert all(line.split()[2] == "VGND" for line in capacitors.values())


def test_wiring_of_a_stack(tmp_path):
    text = geometry.apply(write(tmp_path, NAND2), "test")
    capacitors = [line.split() for line in text.splitlines() if line.startswith("Cwire_")]

    # mid is a shared net and gets the median of the kit cell's shared nets; Y is a port
    assert capacitors == [["Cwire_mid", "mid", "VGND", "0.011f"]]


def test_header_names_the_command(tmp_path):
    text = geometry.apply(write(tmp_path, NAND2), "python3 -m odcw.geometry apply cell.spice")
    lines = text.splitlines()
    assert lines[0] == "* nand2 for the junction rule"
    assert "applied by `python3 -m odcw.geometry apply cell.spice`" in lines[1]


# refusals

@pytest.mark.parametrize("line, says", [
    ("XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1", "already has ad"),
    ("XN1 Y A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15", "needs drain, gate, source, bulk"),
    ("XN1", "too few fields"),
    ("XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15", "w=wide is not a positive number"),
    ("XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42", "has no l="),
    ("XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=2", "nf=2"),
    ("MN1 Y A VGND VNB nmos w=0.42 l=0.15", "is not read here"),
    (".include other.spice", "the rule sees only this file"),
])
def test_refused_line(tmp_path, line, says):
    netlist = write(tmp_path, f"* refused\n.subckt pull A VGND VNB Y\n{line}\n.ends\n")
    with pytest.raises(GeometryError) as caught:
        geometry.apply(netlist, "test")
    print(caught.value)
    assert f"{netlist}:3:" in str(caught.value) and says in str(caught.value)


def test_second_device_of_one_name(tmp_path):
    netlist = write(tmp_path, ".subckt pull A VGND VNB Y\n"
                              "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                              "XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(GeometryError, match=re.escape(f"{netlist}:3: second element named XN1")):
        geometry.apply(netlist, "test")


def test_missing_file(tmp_path):
    with pytest.raises(GeometryError, match=re.escape(f"{tmp_path / 'none.spice'}: file not found")):
        geometry.apply(tmp_path / "none.spice", "test")


def test_no_subckt(tmp_path):
    netlist = write(tmp_path, "* only a title\n.end\n")
    with pytest.raises(GeometryError, match=re.escape(f"{netlist}:2: end of file and no .subckt")):
        geometry.apply(netlist, "test")


def test_no_ends(tmp_path):
    netlist = write(tmp_path, ".subckt pull A VGND VNB Y\nXN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(GeometryError, match=re.escape(f"{netlist}:2: .subckt pull of line 1 has no .ends")):
        geometry.apply(netlist, "test")


def test_second_apply_is_refused(tmp_path, capsys):
    first = tmp_path / "first.spice"
    assert geometry.main(["apply", str(write(tmp_path, NAND2)), "--out", str(first)]) == 0

    # the applied netlist carries ad on XN1 (its line 4, under the note), so a second pass stops there
    assert geometry.main(["apply", str(first)]) == 2
    error = capsys.readouterr().err
    print(error)
    assert f"{first}:4: XN1 already has ad, as, pd, ps" in error


def test_kit_netlist_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(GeometryError, match="kit netlist not found"):
        geometry.kit_subckt()


def test_check_needs_the_extraction(tmp_path):
    with pytest.raises(GeometryError, match="extracted netlist not found"):
        geometry.run_check(tmp_path / "none.spice", tmp_path / "work")


# derivation

def test_derive_gives_the_constants():
    derived = geometry.derive(FIXTURE)
    print(derived.text)
    assert derived.constants() == {name: getattr(geometry, name) for name in derived.constants()}


def test_derive_needs_an_extraction(tmp_path):
    with pytest.raises(GeometryError, match=r"cell\.spice:3: XN1 lacks ad, as, pd, ps"):
        geometry.derive(write(tmp_path, NAND2))


@pytest.mark.spice
def test_check_one_point(tmp_path):
    point = geometry.CheckPoint(0.1225, 0.00922, "rise")
    delays = geometry.run_check(FIXTURE, tmp_path, [point])
    print("CLK->Q rise at 0.1225 ns, 0.00922 pF (ps):", {label: round(d[0], 1) for label, d in delays.items()})

    # bare w and l are faster than the extraction, and the rule closes most of the gap
    plain, ruled, extracted = delays["plain"][0], delays["rule"][0], delays["extracted"][0]
    assert plain < extracted
    assert abs(ruled - extracted) < abs(plain - extracted)


def test_committed_netlists_are_the_generators():
    # every cell netlist is its schematic with the rule applied by `make netlists`
    schematics = sorted((ROOT / "cells" / "schematic").glob("*.spice"))
    assert schematics
    for schematic in schematics:
        out = f"cells/{schematic.name}"
        command = f"python3 -m odcw.geometry apply cells/schematic/{schematic.name} --out {out}"
        assert geometry.apply(schematic, command) == (ROOT / out).read_text(), schematic.name
