"""Netlist lines in the kit's own units"""

import pytest

from annulet.kits import drawer
from annulet.kits.sky130 import micrometres
from annulet.netlist import Device, subcircuit

NETS = ("outn", "inp", "tail", "vss")


def nfet(width=5000, length=150, kind="nfet", nets=NETS):
    return Device("M1_0", kind, nets, {"width": width, "length": length})


@pytest.mark.parametrize("width, length, text", [
    (5000, 150, "W=5 L=0.15"),
    (420, 150, "W=0.42 L=0.15"),
    (1005, 500, "W=1.005 L=0.5"),
    (40000, 1000, "W=40 L=1"),
])
def test_sky130_nfet_takes_um_without_a_suffix(sky130, width, length, text):
    line = drawer(sky130).instance(nfet(width, length))
    assert line == f"XM1_0 outn inp tail vss sky130_fd_pr__nfet_01v8 {text}"


def test_subcircuit_uses_the_kit_form(sky130):
    text = subcircuit("pair", ("inp", "outn", "tail", "vss"), [nfet()], "one finger", sky130)
    assert text.splitlines() == ["* one finger", ".subckt pair inp outn tail vss",
                                 "XM1_0 outn inp tail vss sky130_fd_pr__nfet_01v8 W=5 L=0.15", ".ends pair"]


@pytest.mark.parametrize("device, reason", [
    (nfet(kind="varactor"), "kind 'varactor' has no SKY130 netlist form"),
    (Device("M1_0", "nfet", NETS, {"width": 5000}), "sizes must be width and length"),
    (nfet(nets=NETS[:3]), "needs drain, gate, source and body"),
    (nfet(width=5000.0), "not a positive whole number of nm"),
    (nfet(length=0), "not a positive whole number of nm"),
], ids=["other kind", "missing length", "three nets", "float width", "zero length"])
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
