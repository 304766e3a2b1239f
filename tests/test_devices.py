"""Device count tests, netlist against layout"""

from collections import Counter
from pathlib import Path

import pytest

from annulet.checks import devices
from annulet.checks.gds import CheckError, Drawing
from cases import centroid as cases

NFET = "sky130_fd_pr__nfet_01v8"
RES = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def netlist(folder, text, name="cell.spice"):
    path = Path(folder) / name
    path.write_text(text)
    return path


def count(tech, folder, text, cell="cell"):
    found = devices.netlist_devices(netlist(folder, text), cell, tech)
    print(f"devices: {cell}: {dict(found)}")
    return found


def test_built_diffpair_counts_18_gates(sky130, default_recipe, tmp_path):
    gds, spice = cases.diffpair(sky130, default_recipe.diffpair, tmp_path)
    assert devices.compare(Drawing(gds, sky130), spice, "diffpair") == Counter(nfet=18)


def test_instances_lines_and_multipliers_count(sky130, tmp_path):
    text = f"""* a cell
.subckt unit a b vss
XR1 a b vss {RES} W=1.41
+ L=13
.ends unit
.subckt cell a b g vss
XM1 a g b vss {NFET} W=5 L=0.15 nf=2 m=3
XM2 a g b vss {NFET.upper()} W=5 L=0.15
XU1 a b vss unit
XU2 a b vss unit m=2
.ends cell
.end
"""
    assert count(sky130, tmp_path, text) == Counter(nfet=7, resistor=3)


FAILING = [
    pytest.param(".subckt cell a vss\nR1 a vss 1k\n.ends cell\n", "line 2 is no subcircuit instance: R1 a vss 1k",
                 id="ideal resistor"),
    pytest.param(f".subckt cell a vss\nXM1 a {NFET}\n.ends cell\n", f"XM1: {NFET} takes 4 terminals, not 1",
                 id="too few words"),
    pytest.param(f".subckt cell a vss\nXM1 a a a vss {NFET} W=\n.ends cell\n", "line 2 cannot be read",
                 id="empty parameter"),
    pytest.param(f".subckt cell a vss\nXM1 a a a vss {NFET} m=0\n.ends cell\n", "XM1 has m=0, not a positive",
                 id="zero multiplier"),
    pytest.param(f".subckt cell a vss\nXM1 a a a vss {NFET} nf=two\n.ends cell\n", "XM1 has nf=two",
                 id="garbled multiplier"),
    pytest.param(".subckt cell a vss\nXM1 a a a vss nokit_nfet\n.ends cell\n",
                 "XM1 instantiates nokit_nfet, which is neither a device of sky130.toml nor a .subckt of cell.spice",
                 id="unknown model"),
    pytest.param(".subckt unit a b\n.ends unit\n.subckt cell a vss\nX1 a unit\n.ends cell\n",
                 "X1: unit takes 2 terminals, not 1", id="short subcircuit instance"),
    pytest.param(".subckt cell a vss\nX1 a vss cell\n.ends cell\n", ".subckt cell instantiates itself",
                 id="self instance"),
    pytest.param(f".subckt cell a vss\nXM1 a a a vss {NFET}\n", ".subckt cell has no .ends", id="no ends"),
    pytest.param(f".subckt other a vss\n.ends other\n", "cell.spice holds no .subckt cell", id="no such cell"),
    pytest.param(f".param w=5\n.subckt cell a vss\n.ends cell\n", "line 1 is outside every .subckt: .param w=5",
                 id="stray line"),
    pytest.param(f"+ W=5\n.subckt cell a vss\n.ends cell\n", "line 1 continues no line", id="lone continuation"),
    pytest.param(f".subckt cell a vss\n.subckt inner a\n.ends inner\n.ends cell\n",
                 "line 2 opens a .subckt inside cell", id="nested definition"),
    pytest.param(f".ends cell\n", "line 1 closes no .subckt", id="stray ends"),
]


@pytest.mark.parametrize("text, message", FAILING)
def test_unreadable_netlist_stops_the_count(sky130, tmp_path, text, message):
    with pytest.raises(CheckError) as error:
        count(sky130, tmp_path, text)
    print(f"devices: {error.value}")
    assert message in str(error.value)


def test_missing_netlist_stops_the_count(sky130, tmp_path):
    with pytest.raises(CheckError, match="nothing.spice not found"):
        devices.netlist_devices(tmp_path / "nothing.spice", "cell", sky130)


def test_gates_counted_as_resistors_fail(sky130, default_recipe, tmp_path):
    gds, _ = cases.diffpair(sky130, default_recipe.diffpair, tmp_path)
    lines = [f"XR{i} outn tail vss {RES} W=1 L=1" for i in range(18)]
    text = "\n".join([".subckt diffpair inp inn outp outn tail vss", *lines, ".ends diffpair"]) + "\n"
    with pytest.raises(CheckError) as error:
        devices.compare(Drawing(gds, sky130), netlist(tmp_path, text, "swapped.spice"), "diffpair")
    assert str(error.value) == (f"diffpair: the GDS holds 18 MOS gates where swapped.spice holds 0 {NFET} "
                                f"and 0 resistor bodies where swapped.spice holds 18 {RES}")


def test_mim_in_the_netlist_alone_fails(sky130, default_recipe, tmp_path):
    gds, spice = cases.diffpair(sky130, default_recipe.diffpair, tmp_path)
    mim = "XC1 inp outp sky130_fd_pr__cap_mim_m3_1 W=2 L=2"
    text = spice.read_text().replace(".ends diffpair", f"{mim}\n.ends diffpair")
    with pytest.raises(CheckError) as error:
        devices.compare(Drawing(gds, sky130), netlist(tmp_path, text, "withcap.spice"), "diffpair")
    print(f"devices: {error.value}")
    assert str(error.value) == f"diffpair: the GDS holds 0 MIM top plates where withcap.spice holds 1 {MIM}"


def test_kind_with_no_drawn_form_fails(sky130, default_recipe, tmp_path, monkeypatch):
    # Take the MIM's drawn form away, as for a kind the checks cannot yet find in a GDS
    monkeypatch.setattr(devices, "DRAWN", {kind: words for kind, words in devices.DRAWN.items() if kind != "mim"})
    gds, spice = cases.diffpair(sky130, default_recipe.diffpair, tmp_path)
    mim = "XC1 inp outp sky130_fd_pr__cap_mim_m3_1 W=2 L=2"
    text = spice.read_text().replace(".ends diffpair", f"{mim}\n.ends diffpair")
    with pytest.raises(CheckError, match="holds mim devices, which the geometry checks cannot find in a GDS"):
        devices.compare(Drawing(gds, sky130), netlist(tmp_path, text, "withcap.spice"), "diffpair")


COMPOSED = f"""* a block of one unit
.subckt unit a b vss
XR1 a b vss {RES} W=1.41 L=13
.ends unit
.subckt block a b vss
XU1 a b vss unit m=2
.ends block
.subckt flat a b vss
XR1 a b vss {RES} W=1.41 L=13
.ends flat
"""


def test_composed_cells_are_told_from_flat_ones(tmp_path):
    path = netlist(tmp_path, COMPOSED)
    assert devices.composed(path, "block")
    assert not devices.composed(path, "flat")
    assert not devices.composed(path, "unit")


def test_composed_of_a_missing_file_or_subcircuit_fails(tmp_path):
    with pytest.raises(CheckError, match="none.spice not found"):
        devices.composed(tmp_path / "none.spice", "block")
    with pytest.raises(CheckError, match="cell.spice holds no .subckt other"):
        devices.composed(netlist(tmp_path, COMPOSED), "other")
