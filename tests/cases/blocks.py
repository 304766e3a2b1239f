"""Driver block test layouts"""

from annulet.layout import Rect
from annulet.primitives import DiffPair, Driver
from cases.centroid import drawn

# Layers of a guard ring's strips and their cuts and implant
RING = ("tap", "psdm", "li", "met1", "licon", "mcon")


def driver(tech, recipe, folder, name=None, change=None, with_cx=True):
    """A built driver (or driver_nocx) with its netlist, its layout changed by change(layout) if given."""
    return drawn(tech, folder, Driver(recipe, with_cx, 1670), name, change)


def inside(rect, box):
    return box.x0 <= rect.x0 and rect.x1 <= box.x1 and box.y0 <= rect.y0 and rect.y1 <= box.y1


def pair_ring(tech, recipe):
    """The shapes of diffpair's guard ring as the cell draws them: its tap strips and all that lies on them."""
    layout = DiffPair(recipe.diffpair).draw(tech)
    grow = tech.rules["implant_enclosure"]
    strips = [r for r in layout.rects if r.layer == "tap"]
    grown = [Rect("tap", s.x0 - grow, s.y0 - grow, s.x1 + grow, s.y1 + grow) for s in strips]
    ring = [r for r in layout.rects if r.layer in RING and any(inside(r, box) for box in grown)]
    diff = next(r for r in layout.rects if r.layer == "diff")
    return ring, diff


def placed_diff(layout, tech, recipe):
    """diffpair's diffusion in a built block and in the cell alone."""
    _, diff = pair_ring(tech, recipe)
    placed = next(r for r in layout.rects if r.layer == "diff" and (r.width, r.height) == (diff.width, diff.height))
    return placed, diff


def drop_pair_ring(layout, tech, recipe):
    """Remove diffpair's guard ring from a built block, found by the place of its diffusion there."""
    ring, _ = pair_ring(tech, recipe)
    placed, diff = placed_diff(layout, tech, recipe)
    dx, dy = placed.x0 - diff.x0, placed.y0 - diff.y0
    moved = {Rect(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy) for r in ring}
    kept = [r for r in layout.rects if r not in moved]
    assert len(layout.rects) - len(kept) == len(ring)
    layout.rects = kept


def move_pair_finger(layout, tech, recipe, dy):
    """Move the first active poly finger from the bottom of diffpair's upright row by dy, leaving its contacts."""
    diff, _ = placed_diff(layout, tech, recipe)
    fingers = sorted((r for r in layout.rects if r.layer == "poly" and r.x0 < diff.x1 and r.x1 > diff.x0
                      and r.y0 > diff.y0 and r.y1 < diff.y1), key=lambda r: r.y0)
    finger = fingers[recipe.diffpair.dummies]
    layout.rects = [Rect(r.layer, r.x0, r.y0 + dy, r.x1, r.y1 + dy) if r == finger else r for r in layout.rects]
