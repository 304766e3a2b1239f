"""LEF abstracts"""

from decimal import Decimal

import klayout.db as kdb
import pytest

from annulet.layout import Label, Layout
from annulet.lef import abstract
from annulet.primitives import DiffPair

PORTS = ("a", "b")
DIRECTIONS = {"a": "INPUT", "b": "OUTPUT"}


def nm(text):
    """Read a length in um as whole nm."""
    value = Decimal(text) * 1000
    assert value == int(value), text
    return int(value)


def read_lef(text):
    """SIZE in nm and the shapes of each PIN and of OBS, as regions by LEF layer."""
    size, owner, layer, shapes = None, None, None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] == "#":
            continue
        if words[0] == "SIZE":
            size = (nm(words[1]), nm(words[3]))
        elif words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            assert words[-1] == ";", line
            values = [nm(word) for word in words[1:-1]]
            if words[0] == "RECT":
                polygon = kdb.Polygon(kdb.Box(*values))
            else:
                polygon = kdb.Polygon([kdb.Point(x, y) for x, y in zip(values[::2], values[1::2])])
            shapes.setdefault(owner, {}).setdefault(layer, kdb.Region()).insert(polygon)
    return size, shapes


def metal(rects, layer):
    region = kdb.Region()
    for rect in rects:
        if rect.layer == layer:
            region.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return region.merged()


def two_nets():
    """Net a on one met1 strip, net b on an L of met1 above it, li under both."""
    layout = Layout("pair")
    layout.add("li", 0, 0, 2000, 1000)
    layout.add("met1", 0, 0, 2000, 300)
    layout.add("met1", 0, 600, 2000, 1000)
    layout.add("met1", 1500, 300 + 150, 2000, 600)
    layout.label("met1_label", "a", 1000, 150)
    layout.label("met1_label", "b", 1000, 800)
    return layout


def test_each_pin_sits_on_its_own_net(sky130):
    layout = two_nets()
    _, shapes = read_lef(abstract(layout, sky130, PORTS, DIRECTIONS))
    strip = kdb.Region(kdb.Box(0, 0, 2000, 300))
    bend = metal(layout.rects, "met1") - strip
    for port, own, other in (("a", strip, bend), ("b", bend, strip)):
        print(f"lef: pin {port}")
        pin = shapes[port]["met1"]
        assert (pin ^ own).is_empty(), port
        assert (pin & other).is_empty(), port
    assert (shapes["OBS"]["li1"] ^ metal(layout.rects, "li")).is_empty()
    assert "met1" not in shapes["OBS"]


def test_diffpair_size_is_its_extent(sky130, default_recipe):
    # Across the fingers the outermost shape is the npc of a gate bar. Beyond the diffusion:
    # bar offset 130 + 210 (poly.8, poly.2), poly enclosure 50 (licon.8), licon 170 (licon.1)
    # and npc enclosure 100 (licon.15), 660 nm in all.
    # Along the row the outermost shape is the nsdm, 125 nm beyond the 8530 nm row of 180 nm gates (nsd.5a).
    # Then the drawer's 300 nm ring clearance, the ring of 170 + 2 x 60 = 290 nm (licon.1, m1.5)
    # and its psdm of 125 nm (psd.5a), each on both sides.
    r = sky130.rules
    pair = default_recipe.diffpair
    beyond = (r["poly_gate_extension"] + r["poly_space"] + r["poly_licon_enclosure"] + r["licon_size"]
              + r["npc_licon_enclosure"])
    ring = 300 + r["licon_size"] + 2 * r["met1_mcon_enclosure_end"] + r["implant_enclosure"]
    width = pair.finger_width + 2 * (beyond + ring)
    height = 8530 + 2 * (r["implant_enclosure"] + ring)
    assert (width, height) == (7750, 10210)

    layout = DiffPair(pair).draw(sky130)
    size, _ = read_lef(abstract(layout, sky130, DiffPair.ports, DiffPair.directions))
    print(f"lef: diffpair size {size} nm")
    assert size == (width, height) == layout.bbox()[2:]


def test_same_layout_gives_the_same_text(sky130, default_recipe):
    layout = DiffPair(default_recipe.diffpair).draw(sky130)
    first = abstract(layout, sky130, DiffPair.ports, DiffPair.directions)
    assert abstract(layout, sky130, DiffPair.ports, DiffPair.directions) == first
    layout.rects.reverse()
    layout.labels.reverse()
    assert abstract(layout, sky130, DiffPair.ports, DiffPair.directions) == first


def test_pins_follow_the_port_order(sky130):
    text = abstract(two_nets(), sky130, ("b", "a"), DIRECTIONS)
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == ["b", "a"]


@pytest.mark.parametrize("x, y", [(1000, 300), (0, 150), (2000, 0)], ids=["top edge", "left edge", "corner"])
def test_label_on_the_edge_of_its_metal_is_taken(sky130, x, y):
    layout = two_nets()
    layout.labels[0] = Label("met1_label", "a", x, y)
    _, shapes = read_lef(abstract(layout, sky130, PORTS, DIRECTIONS))
    assert shapes["a"]["met1"].area() == 2000 * 300


def fails(layout, tech, match, ports=PORTS, directions=DIRECTIONS):
    with pytest.raises(ValueError, match=match) as error:
        abstract(layout, tech, ports, directions)
    print(f"lef: refused: {error.value}")


def test_port_with_no_label_fails(sky130):
    layout = two_nets()
    layout.labels.pop()
    fails(layout, sky130, r"^pair: port b has no label$")


def test_label_one_step_off_metal_fails(sky130):
    layout = two_nets()
    layout.label("met1_label", "b", 1000, 300 + sky130.grid)
    fails(layout, sky130, r"pair: port b: label at \(1\.000, 0\.305\) um lies on no met1")


def test_label_on_a_layer_the_technology_does_not_name_fails(sky130):
    layout = two_nets()
    layout.label("met1", "a", 1000, 150)
    fails(layout, sky130, r"pair: label a at \(1\.000, 0\.150\) um is on met1, which the technology names")


def test_two_ports_on_one_piece_fail(sky130):
    layout = two_nets()
    layout.add("met1", 100, 300, 200, 600)
    message = r"pair: ports a and b are shorted: their labels at \(1\.000, 0\.150\) um and \(1\.000, 0\.800\) um"
    fails(layout, sky130, message)
    layout.labels.reverse()
    fails(layout, sky130, message)


def test_shorted_diffpair_fails(sky130, default_recipe):
    layout = DiffPair(default_recipe.diffpair).draw(sky130)
    inp = next(label for label in layout.labels if label.text == "inp")
    outn = next(label for label in layout.labels if label.text == "outn")
    layout.add("met2", inp.x, inp.y, outn.x, outn.y)
    fails(layout, sky130, r"diffpair: ports inp and outn are shorted", DiffPair.ports, DiffPair.directions)


def test_label_that_is_no_port_fails(sky130):
    layout = two_nets()
    layout.label("met1_label", "c", 1000, 150)
    fails(layout, sky130, r"pair: label c at \(1\.000, 0\.150\) um is no port of the cell \(ports: a b\)")


@pytest.mark.parametrize("dx, dy, where", [(5, 0, r"\(0\.005, 0\.000\)"), (0, -5, r"\(0\.000, -0\.005\)")],
                         ids=["right", "down"])
def test_cell_one_step_off_the_origin_fails(sky130, dx, dy, where):
    layout = two_nets()
    layout.move(dx, dy)
    fails(layout, sky130, rf"pair: the lower left of everything drawn is at {where} um, not at the origin")


def test_port_with_no_direction_fails(sky130):
    fails(two_nets(), sky130, r"pair: directions are given for \['a'\], ports are \['a', 'b'\]",
          directions={"a": "INPUT"})


def test_garbled_direction_fails(sky130):
    fails(two_nets(), sky130, r"pair: port b: direction 'OUT' is not one of INPUT, OUTPUT, INOUT",
          directions={"a": "INPUT", "b": "OUT"})
