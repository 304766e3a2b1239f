"""Crossing check test layouts"""

from pathlib import Path

import gdstk

from annulet.layout import Layout, Rect
from annulet.primitives import load_pair

# Draw the left route of a pair as an L on met1 (a run and a riser) with one via onto a met2 riser, in nm
ROUTE = (
    Rect("met1", -3000, 0, -500, 400),
    Rect("met1", -900, 0, -500, 2000),
    Rect("via", -775, 1725, -625, 1875),
    Rect("met2", -900, 1200, -500, 4000),
)

# Put the second net of each pair on the right, side 1's net (inp, outn) on the left
SIDES = {"inp": ("left", 0), "inn": ("right", 0), "outn": ("left", 5000), "outp": ("right", 5000)}

# Place a second via below the first, 190 nm apart as via.2 asks
EXTRA_VIA = Rect("via", -775, 1385, -625, 1535)


def mirrored(rect):
    """A rectangle mirrored about the vertical axis x = 0."""
    return Rect(rect.layer, -rect.x1, rect.y0, -rect.x0, rect.y1)


def placed(rect, net):
    """A shape of the left route put where the net's route stands."""
    side, dy = SIDES[net]
    rect = Rect(rect.layer, rect.x0, rect.y0 + dy, rect.x1, rect.y1 + dy)
    return rect if side == "left" else mirrored(rect)


def write(layout, netlist, tech, folder):
    """Write a cell into gds/ and spice/ of a folder, as annulet views lays them out; return the GDS path."""
    gds = Path(folder) / "gds" / f"{layout.name}.gds"
    spice = Path(folder) / "spice" / f"{layout.name}.spice"
    for path in (gds, spice):
        path.parent.mkdir(parents=True, exist_ok=True)
    layout.write_gds(tech, gds)
    spice.write_text(netlist)
    return gds


def routes(tech, folder, name="routes", change=None):
    """Two mirror-image pairs of L-shaped routes, inp and inn below, outn and outp above, each labelled on met1."""
    layout = Layout(name)
    for net in SIDES:
        for rect in ROUTE:
            layout.rects.append(placed(rect, net))
        run = placed(ROUTE[0], net)
        layout.label("met1_label", net, (run.x0 + run.x1) // 2, (run.y0 + run.y1) // 2)
    if change is not None:
        change(layout)
    netlist = f".subckt {name} inp inn outp outn\n.ends {name}\n"
    return write(layout, netlist, tech, folder)


def lengthen(layout, net, step):
    """Lengthen the met1 run of one net by step at its outer end."""
    old = placed(ROUTE[0], net)
    side, _ = SIDES[net]
    new = (Rect(old.layer, old.x0 - step, old.y0, old.x1, old.y1) if side == "left"
           else Rect(old.layer, old.x0, old.y0, old.x1 + step, old.y1))
    layout.rects = [new if rect == old else rect for rect in layout.rects]


def add_via(layout, net):
    layout.rects.append(placed(EXTRA_VIA, net))


def drop_label(layout, net):
    layout.labels = [label for label in layout.labels if label.text != net]


def short(layout):
    """Join the met2 risers of inp and inn by a met2 strap across the axis."""
    layout.add("met2", -900, 3600, 900, 4000)


def crossing(tech, folder, name="crossing"):
    """A symmetric crossing on the axes: inp along x and inn along y.

    inp runs on met1 over its outer quarters and on met2 over its middle half, and inn the
    other way round, so each net holds 2800 nm of 400 nm wide wire on each metal and two vias.
    inp's met1 is then two pieces and inn's one, which gives the two nets unequal met1 perimeters.
    """
    layout = Layout(name)
    along_x = [Rect("met1", -2400, -200, -1000, 200), Rect("met1", 1000, -200, 2400, 200),
               Rect("met2", -1400, -200, 1400, 200),
               Rect("via", -1275, -75, -1125, 75), Rect("via", 1125, -75, 1275, 75)]
    swapped = {"met1": "met2", "met2": "met1", "via": "via"}
    along_y = [Rect(swapped[r.layer], r.y0, r.x0, r.y1, r.x1) for r in along_x]
    layout.rects = along_x + along_y
    layout.label("met1_label", "inp", -2200, 0)
    layout.label("met2_label", "inn", 0, -2200)
    netlist = f".subckt {name} inp inn\n.ends {name}\n"
    return write(layout, netlist, tech, folder)


def loadpair(tech, recipe, folder, change=None):
    """The load resistor pair drawn from a recipe, its layout changed by change(layout) if given."""
    cell = load_pair(recipe.loadpair)
    layout = cell.draw(tech)
    if change is not None:
        change(layout)
    return write(layout, cell.netlist(tech), tech, folder)


def lower_stub(layout, net, step):
    """Lower the met2 stub that carries a net's label by step, past the cell's bottom edge."""
    label = next(label for label in layout.labels if label.text == net)
    old = next(r for r in layout.rects
               if r.layer == "met2" and r.x0 <= label.x <= r.x1 and r.y0 <= label.y <= r.y1)
    new = Rect(old.layer, old.x0, old.y0 - step, old.x1, old.y1)
    layout.rects = [new if rect == old else rect for rect in layout.rects]
    return old.width


def truncated(path):
    """Keep the first half of a GDS."""
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def stray_layer(path):
    """Add one rectangle on layer 99/7, which the technology does not name."""
    library = gdstk.read_gds(str(path))
    library.top_level()[0].add(gdstk.rectangle((-5, -5), (-4, -4), layer=99, datatype=7))
    library.write_gds(str(path))


def in_subcell(path):
    """Move every shape into a subcell placed once, and keep the labels in the top cell."""
    library = gdstk.read_gds(str(path))
    top = library.top_level()[0]
    inner = gdstk.Cell(f"{top.name}_shapes")
    inner.add(*top.polygons)
    top.remove(*top.polygons)
    top.add(gdstk.Reference(inner))
    library.add(inner)
    library.write_gds(str(path))


def placed_twice(path):
    """Move the left route of inp into a subcell and place it twice, once mirrored onto inn's route."""
    library = gdstk.read_gds(str(path))
    top = library.top_level()[0]
    inner = gdstk.Cell(f"{top.name}_route")
    left = [polygon for polygon in top.polygons if max(x for x, _ in polygon.points) <= 0
            and max(y for _, y in polygon.points) <= 4.0]
    right = [polygon for polygon in top.polygons if min(x for x, _ in polygon.points) >= 0
             and max(y for _, y in polygon.points) <= 4.0]
    inner.add(*[polygon.copy() for polygon in left])
    top.remove(*left, *right)
    top.add(gdstk.Reference(inner), gdstk.Reference(inner, x_reflection=True, rotation=3.141592653589793))
    library.add(inner)
    library.write_gds(str(path))
