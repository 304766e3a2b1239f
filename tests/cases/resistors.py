"""Resistor pair and tail mirror test layouts"""

from dataclasses import replace

from annulet.kits import drawer
from annulet.layout import Layout, Rect
from annulet.primitives import TailMirror, bias_pair, load_pair
from cases.centroid import drawn, write

PAIRS = {"loadpair": load_pair, "biaspair": bias_pair}

# Layers of one segment, which move with it; the row's implants and the shared metal1 bar stay
SEGMENT = ("poly", "polyres", "licon", "li", "mcon", "met1", "via")

# Layers of a ring side, its implant included
RING = ("tap", "psdm", "licon", "li", "mcon", "met1")


def pair(tech, recipe, folder, cell="loadpair", name=None, change=None):
    """A built resistor pair with its netlist, its layout changed by change(layout) if given."""
    return drawn(tech, folder, PAIRS[cell](getattr(recipe, cell)), name, change)


def roomy(tech):
    """The technology with two grid steps more between neighbouring segments.

    A segment moved by one grid step then keeps poly.2 on both sides. One step would
    leave the default row an odd number of grid steps wide, with no axis on the grid.
    """
    rules = dict(tech.rules, resistor_space=tech.rules["resistor_space"] + 2 * tech.grid)
    return replace(tech, rules=rules)


def within(rect, box):
    return rect.x0 >= box.x0 and rect.x1 <= box.x1 and rect.y0 >= box.y0 and rect.y1 <= box.y1


def overlaps(rect, box):
    return rect.x0 < box.x1 and rect.x1 > box.x0 and rect.y0 < box.y1 and rect.y1 > box.y0


def segments_of(layout):
    """The poly of every segment along the row, from the left."""
    return sorted((r for r in layout.rects if r.layer == "poly"), key=lambda r: r.x0)


def shapes_of(layout, index):
    """Every shape of one segment: its poly, marker, heads and their contacts and vias."""
    poly = segments_of(layout)[index]
    return [r for r in layout.rects if r.layer in SEGMENT and within(r, poly)]


def shifted(rect, dx=0, dy=0):
    return Rect(rect.layer, rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)


def move_segment(layout, index, dx):
    """Move one segment, with its heads, by dx along the row."""
    moved = set(shapes_of(layout, index))
    layout.rects = [shifted(r, dx=dx) if r in moved else r for r in layout.rects]


def narrow_segment(layout, index, dx):
    """Narrow one segment's poly and polyres by dx at their right edge, leaving its heads."""
    poly = segments_of(layout)[index]
    body = ("poly", "polyres")
    layout.rects = [Rect(r.layer, r.x0, r.y0, r.x1 - dx, r.y1) if r.layer in body and within(r, poly) else r
                    for r in layout.rects]


def drop_segment(layout, index):
    """Remove one segment and the li that ties a dummy's heads to the ring."""
    poly = segments_of(layout)[index]
    layout.rects = [r for r in layout.rects if not (r.layer in SEGMENT and overlaps(r, poly))]


def drop_end_dummy(layout, end):
    drop_segment(layout, 0 if end == "left" else -1)


def lengthen(layout, indexes, dy):
    """Lengthen segments at their top by dy, moving each upper head with its contacts."""
    for index in indexes:
        poly = segments_of(layout)[index]
        marker = next(r for r in layout.rects if r.layer == "polyres" and within(r, poly))

        # Take the upper head as what starts above the segment's middle
        middle = (poly.y0 + poly.y1) // 2
        head = {r for r in shapes_of(layout, index) if r.layer not in ("poly", "polyres") and r.y0 > middle}
        grown = {poly: Rect("poly", poly.x0, poly.y0, poly.x1, poly.y1 + dy),
                 marker: Rect("polyres", marker.x0, marker.y0, marker.x1, marker.y1 + dy)}
        layout.rects = [grown.get(r) or (shifted(r, dy=dy) if r in head else r) for r in layout.rects]


def whole_marker(layout):
    """Draw each segment's polyres over its whole poly, heads included."""
    markers = [r for r in layout.rects if r.layer == "polyres"]
    whole = [Rect("polyres", poly.x0, poly.y0, poly.x1, poly.y1) for poly in segments_of(layout)]
    layout.rects = [r for r in layout.rects if r not in markers] + whole


def ring_sides(layout):
    """The tap strip of each side of the ring, by its name."""
    strips = [r for r in layout.rects if r.layer == "tap"]
    upright = [r for r in strips if r.height > r.width]
    flat = [r for r in strips if r.width >= r.height]
    return {"left": min(upright, key=lambda r: r.x0), "right": max(upright, key=lambda r: r.x0),
            "bottom": min(flat, key=lambda r: r.y0), "top": max(flat, key=lambda r: r.y0)}


def drop_ring_sides(layout, sides, margin):
    """Remove the named sides of the ring on every layer, implant within margin included."""
    strips = ring_sides(layout)
    boxes = [Rect("tap", strips[side].x0 - margin, strips[side].y0 - margin,
                  strips[side].x1 + margin, strips[side].y1 + margin) for side in sides]
    layout.rects = [r for r in layout.rects if not (r.layer in RING and any(within(r, box) for box in boxes))]


class OrderedMirror(TailMirror):
    """The tail mirror with its two-finger units in a given order."""

    def __init__(self, recipe, order):
        super().__init__(recipe)
        self.order = order

    def units(self):
        return self.order


def tail_mirror(tech, recipe, folder, order=None):
    """The built tail mirror, or one whose units stand in another order."""
    cell = TailMirror(recipe.tailmirror) if order is None else OrderedMirror(recipe.tailmirror, order)
    return drawn(tech, folder, cell, f"tailmirror_{cell.units()}")


def lone_segment(tech, folder, marker="drawn"):
    """One segment with its heads labelled a (bottom) and b (top) on li.

    marker is "drawn" as the drawer draws it, "none" for no polyres, or "narrow" for a
    polyres one grid step narrower than the poly, which leaves a poly strip along the body.
    """
    kit = drawer(tech)
    layout = Layout(f"segment_{marker}")
    width, length = 1410, 4000
    bottom, top = kit.resistor_segment(layout, 0, 0, width, length, to_metal1=False)
    kit.resistor_implants(layout, 0, 0, width, kit.resistor_length(length))
    if marker == "none":
        layout.rects = [r for r in layout.rects if r.layer != "polyres"]
    if marker == "narrow":
        layout.rects = [Rect(r.layer, r.x0, r.y0, r.x1 - tech.grid, r.y1) if r.layer == "polyres" else r
                        for r in layout.rects]
    for text, head in (("a", bottom), ("b", top)):
        layout.label("li_label", text, (head.x0 + head.x1) // 2, (head.y0 + head.y1) // 2)
    netlist = f".subckt {layout.name} a b\n.ends {layout.name}\n"
    return write(layout, netlist, tech, folder, layout.name)
