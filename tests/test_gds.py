"""Shared GDS reader of the geometry checks"""

import gdstk
import pytest

from annulet.checks.gds import CheckError, Drawing, Nets, ports_of
from annulet.primitives import DiffPair
from cases import drawings, resistors


def refused(reason, read):
    with pytest.raises(CheckError) as caught:
        read()
    assert reason in str(caught.value)


def test_missing_gds_fails(tmp_path, sky130):
    refused("nowhere.gds not found", lambda: Drawing(tmp_path / "nowhere.gds", sky130))


def test_folder_for_gds_fails(tmp_path, sky130):
    (tmp_path / "cell.gds").mkdir()
    refused("cell.gds is not a file", lambda: Drawing(tmp_path / "cell.gds", sky130))


def test_garbled_gds_fails(tmp_path, sky130):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    refused("garbled.gds cannot be read by klayout", lambda: Drawing(path, sky130))


def test_cut_off_gds_fails(tmp_path, sky130):
    path = drawings.write(drawings.wires(), sky130, tmp_path)
    path.write_bytes(path.read_bytes()[:100])
    refused("wires.gds cannot be read by klayout", lambda: Drawing(path, sky130))


def test_empty_library_fails(tmp_path, sky130):
    path = drawings.write_cells([], tmp_path, "empty")
    refused("empty.gds holds no top cell", lambda: Drawing(path, sky130))


def test_two_top_cells_fail(tmp_path, sky130):
    path = drawings.write_cells([gdstk.Cell("one"), gdstk.Cell("two")], tmp_path, "two")
    refused("two.gds holds 2 top cells (one, two)", lambda: Drawing(path, sky130))


def test_unnamed_layer_fails(tmp_path, sky130):
    cell = drawings.wires().to_gdstk(sky130)
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=99, datatype=7))
    path = drawings.write_cells([cell], tmp_path, "stray")
    refused("stray.gds: layer 99/7 is not in sky130.toml", lambda: Drawing(path, sky130))


def test_database_unit_other_than_1_nm_fails(tmp_path, sky130):
    path = drawings.write_cells([drawings.wires().to_gdstk(sky130)], tmp_path, "coarse", precision=5e-9)
    refused("database unit of 0.005 um", lambda: Drawing(path, sky130))


def test_region_of_unnamed_layer_fails(tmp_path, sky130):
    drawing = Drawing(drawings.write(drawings.wires(), sky130, tmp_path), sky130)
    refused("layer 'met9' is not in sky130.toml", lambda: drawing.region("met9"))


def test_labels_name_separate_nets(tmp_path, sky130):
    drawing = Drawing(drawings.write(drawings.wires(), sky130, tmp_path), sky130)
    nets = Nets(drawing, ["a", "b"])
    assert nets.net_at("met1", 1900, 150) == "a"
    assert nets.net_at("met1", 1900, 1150) == "b"
    assert nets.net_at("met1", 1900, 700) is None


def test_two_ports_on_one_net_fail(tmp_path, sky130):
    drawing = Drawing(drawings.write(drawings.wires(stacked=True), sky130, tmp_path), sky130)
    refused("wires: ports a, b are one net", lambda: Nets(drawing, ["a", "b"]))


def test_missing_port_label_fails(tmp_path, sky130):
    drawing = Drawing(drawings.write(drawings.wires(), sky130, tmp_path), sky130)
    refused("wires: no label for port c", lambda: Nets(drawing, ["a", "b", "c"]))


def test_label_of_no_port_fails(tmp_path, sky130):
    drawing = Drawing(drawings.write(drawings.wires(), sky130, tmp_path), sky130)
    refused("label 'b' at (0.100, 1.150) um is no port", lambda: Nets(drawing, ["a"]))


def test_label_off_metal_fails(tmp_path, sky130):
    layout = drawings.wires()
    layout.label("met1_label", "c", 100, 700)
    drawing = Drawing(drawings.write(layout, sky130, tmp_path), sky130)
    refused("label c at (0.100, 0.700) um is on no met1", lambda: Nets(drawing, ["a", "b", "c"]))


def test_label_on_a_layer_of_no_conductor_fails(tmp_path, sky130):
    layout = drawings.wires()
    layout.label("boundary", "c", 100, 150)
    drawing = Drawing(drawings.write(layout, sky130, tmp_path), sky130)
    refused("label 'c' on boundary, which names no conductor", lambda: Nets(drawing, ["a", "b", "c"]))


def test_diffusion_is_cut_at_each_gate(tmp_path, sky130, default_recipe):
    """The built pair's first M1 finger has tail on one side and outn on the other."""
    cell = DiffPair(default_recipe.diffpair)
    drawing = Drawing(drawings.write(cell.draw(sky130), sky130, tmp_path), sky130)
    nets = Nets(drawing, list(cell.ports))
    gates = sorted(drawing.gates(), key=lambda gate: gate.bbox().center().y)
    assert len(gates) == 2 * default_recipe.diffpair.fingers + 2 * default_recipe.diffpair.dummies
    box = gates[1].bbox()
    sides = {nets.net_at("diff", box.center().x, box.bottom - 5), nets.net_at("diff", box.center().x, box.top + 5)}
    assert nets.net_at("poly", box.center().x, box.center().y) == "inp"
    assert sides == {"tail", "outn"}


def test_ports_of_reads_the_subckt_line(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* title\n.subckt other x y\n.ends\n.SUBCKT cell a b vss w=1\n.ends\n")
    assert ports_of(path, "cell") == ["a", "b", "vss"]


def test_ports_of_missing_netlist_fails(tmp_path):
    refused("cell.spice not found", lambda: ports_of(tmp_path / "cell.spice", "cell"))


def test_ports_of_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other a b\n.ends\n")
    refused("cell.spice holds no .subckt cell", lambda: ports_of(path, "cell"))


def segment_nets(tech, folder, marker):
    """Trace the nets of one labelled resistor segment, and name the net at each head and in the body."""
    gds, spice = resistors.lone_segment(tech, folder, marker)
    print(f"nets: {gds.stem}")
    drawing = Drawing(gds, tech)
    nets = Nets(drawing, ports_of(spice, drawing.name))
    poly = next(r for r in drawing.region("poly").each())
    box = poly.bbox()
    found = [nets.net_at("poly", box.center().x, y) for y in (box.bottom + 100, box.center().y, box.top - 100)]
    print(f"  poly at the bottom head, body and top head: {found}")
    return found


def test_resistor_marker_cuts_poly_into_two_heads(tmp_path, sky130):
    assert segment_nets(sky130, tmp_path, "drawn") == ["a", None, "b"]


def test_resistor_without_marker_joins_its_heads(tmp_path, sky130):
    refused("segment_none: ports a, b are one net", lambda: segment_nets(sky130, tmp_path, "none"))


def test_marker_one_grid_step_narrower_than_the_poly_joins_the_heads(tmp_path, sky130):
    refused("segment_narrow: ports a, b are one net", lambda: segment_nets(sky130, tmp_path, "narrow"))
