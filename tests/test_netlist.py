"""Netlist lines in the kit's own units"""

import pytest

from annulet.kits import drawer
from annulet.kits.sky130 import micrometres, square_micrometres
from annulet.netlist import Device, subcircuit

NETS = ("outn", "inp", "tail", "vss")
JUNCTIONS = {"drain_area": 700000, "drain_perimeter": 5280, "source_area": 1325000, "source_perimeter": 10530}


def nfet(width=5000, length=150, kind="nfet", nets=NETS, **junctions):
    return Device("M1_0", kind, nets, {"width": width, "length": length, **JUNCTIONS, **junctions})


@pytest.mark.parametrize("width, length, text", [
    (5000, 150, "W=5 L=0.15"),
    (420, 150, "W=0.42 L=0.15"),
    (1005, 500, "W=1.005 L=0.5"),
    (40000, 1000, "W=40 L=1"),
])
def test_sky130_nfet_takes_um_without_a_suffix(sky130, width, length, text):
    line = drawer(sky130).instance(nfet(width, length))
    assert line == f"XM1_0 outn inp tail vss sky130_fd_pr__nfet_01v8 {text} AD=0.7 PD=5.28 AS=1.325 PS=10.53"


@pytest.mark.parametrize("junctions, text", [
    ({"drain_area": 1, "drain_perimeter": 1}, "AD=0.000001 PD=0.001"),
    ({"source_area": 280700, "source_perimeter": 2285}, "AS=0.2807 PS=2.285"),
    ({"drain_area": 12000000, "drain_perimeter": 16000}, "AD=12 PD=16"),
], ids=["least", "odd width", "whole"])
def test_sky130_junctions_take_um2_and_um(sky130, junctions, text):
    line = drawer(sky130).instance(nfet(**junctions))
    print(f"netlist: {junctions} -> {line}")
    assert text in line


def test_subcircuit_uses_the_kit_form(sky130):
    text = subcircuit("pair", ("inp", "outn", "tail", "vss"), [nfet()], "one finger", sky130)
    assert text.splitlines() == ["* one finger", ".subckt pair inp outn tail vss",
                                 "XM1_0 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 "
                                 "AD=0.7 PD=5.28 AS=1.325 PS=10.53", ".ends pair"]


NFET_SIZES = "sizes must be width, length, drain_area, drain_perimeter, source_area and source_perimeter"


@pytest.mark.parametrize("device, reason", [
    (nfet(kind="varactor"), "kind 'varactor' has no SKY130 netlist form"),
    (Device("M1_0", "nfet", NETS, {"width": 5000, **JUNCTIONS}), NFET_SIZES),
    (Device("M1_0", "nfet", NETS, {"width": 5000, "length": 150}), NFET_SIZES),
    (Device("M1_0", "nfet", NETS, {**nfet().sizes, "drain_size": 1}), NFET_SIZES),
    (nfet(nets=NETS[:3]), "needs drain, gate, source and body"),
    (nfet(width=5000.0), "not a positive whole number of nm"),
    (nfet(length=0), "not a positive whole number of nm"),
    (nfet(drain_area=0), "size 0 is not a positive whole number of nm2"),
    (nfet(source_area=-700000), "size -700000 is not a positive whole number of nm2"),
    (nfet(source_area=0.7), "size 0.7 is not a positive whole number of nm2"),
    (nfet(drain_perimeter=None), "size None is not a positive whole number of nm"),
    (nfet(source_perimeter="5280"), "size '5280' is not a positive whole number of nm"),
    (nfet(drain_perimeter=True), "size True is not a positive whole number of nm"),
], ids=["other kind", "missing length", "no junctions", "unknown size", "three nets", "float width",
        "zero length", "zero drain area", "negative source area", "source area in um2", "no drain perimeter",
        "text source perimeter", "boolean drain perimeter"])
def test_bad_device_is_refused(sky130, device, reason):
    with pytest.raises(ValueError, match=reason):
        drawer(sky130).instance(device)


def resistor(width=1410, length=13000, nets=("vdd", "outn", "vss"), sizes=None):
    return Device("R1_0", "resistor", nets, sizes or {"width": width, "length": length})


def test_sky130_resistor_gives_ends_then_body(sky130):
    line = drawer(sky130).instance(resistor())
    assert line == "XR1_0 vdd outn vss sky130_fd_pr__res_high_po W=1.41 L=13"


@pytest.mark.parametrize("device, reason", [
    (resistor(sizes={"width": 1410}), "resistor sizes must be width and length"),
    (resistor(nets=("vdd", "outn")), "needs two ends and a body"),
    (resistor(length=13000.5), "not a positive whole number of nm"),
], ids=["missing length", "two nets", "float length"])
def test_bad_resistor_is_refused(sky130, device, reason):
    with pytest.raises(ValueError, match=reason):
        drawer(sky130).instance(device)


def test_micrometres_are_exact():
    assert [micrometres(n) for n in (5, 150, 1000, 123455)] == ["0.005", "0.15", "1", "123.455"]


def test_square_micrometres_are_exact():
    assert ([square_micrometres(n) for n in (25, 700000, 1000000, 1325000, 123456789)]
            == ["0.000025", "0.7", "1", "1.325", "123.456789"])


def mim(nets=("inp", "outp"), sizes=None):
    return Device("Cx1", "mim", nets, sizes or {"width": 3000, "length": 1500})


def test_sky130_mim_gives_top_plate_first(sky130):
    line = drawer(sky130).instance(mim())
    assert line == "XCx1 inp outp sky130_fd_pr__cap_mim_m3_1 W=3 L=1.5"


@pytest.mark.parametrize("device, reason", [
    (mim(sizes={"width": 3000}), "MIM sizes must be width and length"),
    (mim(nets=("inp", "outp", "vss")), "needs a top and a bottom plate"),
    (mim(sizes={"width": 3000, "length": 1500.5}), "not a positive whole number of nm"),
], ids=["missing length", "three nets", "float length"])
def test_bad_mim_is_refused(sky130, device, reason):
    with pytest.raises(ValueError, match=reason):
        drawer(sky130).instance(device)
