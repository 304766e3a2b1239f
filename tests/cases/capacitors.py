"""Capacitor pair test layouts"""

from annulet.layout import Rect
from annulet.primitives import CxPair
from cases.centroid import drawn


def cxpair(tech, recipe, folder, name=None, change=None, through=None):
    """A built cxpair with its netlist, its layout changed by change(layout) if given."""
    return drawn(tech, folder, CxPair(recipe, through), name, change)


def tops(layout):
    """The two top plates, left first."""
    return sorted((r for r in layout.rects if r.layer == "capm"), key=lambda r: r.x0)


def move_top_plate(layout, side, dx):
    """Move the top plate of the left or right MIM by dx along x, leaving its cuts and bottom plate."""
    plate = tops(layout)[0 if side == "left" else 1]
    layout.rects = [Rect(r.layer, r.x0 + dx, r.y0, r.x1 + dx, r.y1) if r == plate else r for r in layout.rects]


def drop_top_plate(layout, side):
    """Remove the top plate of the left or right MIM, so its cuts land on the bottom plate."""
    plate = tops(layout)[0 if side == "left" else 1]
    layout.rects = [r for r in layout.rects if r != plate]


def channel_cuts(layout):
    """The via3 cuts of the crossing, under no top plate, from left to right and bottom to top."""
    plates = tops(layout)
    return sorted((r for r in layout.rects if r.layer == "via3"
                   and not any(p.x0 <= r.x0 and r.x1 <= p.x1 and p.y0 <= r.y0 and r.y1 <= p.y1 for p in plates)),
                  key=lambda r: (r.x0, r.y0))


def extra_cut(layout, net):
    """One more via3 beside the last cut of a pad of outp (the left end of the channel) or outn (the right end)."""
    cuts = channel_cuts(layout)
    cut = cuts[0] if net == "outp" else cuts[-1]
    step = cut.width * 2
    dx = step if net == "outn" else -step
    layout.rects = layout.rects + [Rect(cut.layer, cut.x0 + dx, cut.y0, cut.x1 + dx, cut.y1)]


def longer_wire(layout, net, step):
    """One grid step more metal3 at the outer end of outp's (left) or outn's (right) channel track."""
    wires = [r for r in layout.rects if r.layer == "met3" and r.height < r.width and r.y0 == 0]
    wire = min(wires, key=lambda r: r.x0) if net == "outp" else max(wires, key=lambda r: r.x1)
    grown = (Rect(wire.layer, wire.x0 - step, wire.y0, wire.x1, wire.y1) if net == "outp"
             else Rect(wire.layer, wire.x0, wire.y0, wire.x1 + step, wire.y1))
    layout.rects = [grown if r == wire else r for r in layout.rects]
