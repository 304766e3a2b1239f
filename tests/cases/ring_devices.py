"""Gates and guard rings for the ring check"""

from pathlib import Path

from annulet.kits import drawer
from annulet.layout import Layout, Rect
from annulet.primitives import DiffPair, TapRow
from cases.rings import left_side, replace, split

# Draw every ring round a 5 um square hole at the origin, with its gate in the middle
SIZE = 5000
GATE_WIDTH = 1000
GATE_LENGTH = 150
MIDDLE = (SIZE // 2 - GATE_LENGTH // 2, SIZE // 2 - GATE_WIDTH // 2)


def write(layout, tech, folder):
    path = Path(folder) / f"{layout.name}.gds"
    layout.write_gds(tech, path)
    return path


def gate(layout, x, y, width=GATE_WIDTH, length=GATE_LENGTH):
    """A channel whose lower left corner is at (x, y): poly across diffusion."""
    layout.add("diff", x - 300, y, x + length + 300, y + width)
    layout.add("poly", x, y - 130, x + length, y + width + 130)


def ring(tech, layout, x0=0, y0=0, x1=SIZE, y1=SIZE, centred=True):
    """The drawer's ring round a hole, with a gate in the hole's middle unless told otherwise."""
    drawer(tech).tap_ring(layout, x0, y0, x1, y1)
    if centred:
        gate(layout, (x0 + x1) // 2 - GATE_LENGTH // 2, (y0 + y1) // 2 - GATE_WIDTH // 2)


def side_box(tech, side):
    """The strip of one side of the ring round the hole at the origin."""
    w = drawer(tech).tap_width()
    return {"left": (-w, 0, 0, SIZE), "right": (SIZE, 0, SIZE + w, SIZE),
            "bottom": (-w, -w, SIZE + w, 0), "top": (-w, SIZE, SIZE + w, SIZE + w)}[side]


def within(rect, box, margin):
    x0, y0, x1, y1 = box
    return (rect.x0 >= x0 - margin and rect.y0 >= y0 - margin
            and rect.x1 <= x1 + margin and rect.y1 <= y1 + margin)


def swap(layout, old, new):
    """Take every rect in old out of a layout and add the rects in new."""
    layout.rects = [r for r in layout.rects if r not in old] + list(new)


def side_shapes(tech, layout, side):
    """Every shape of one side, its implant and cuts included."""
    box = side_box(tech, side)
    return [r for r in layout.rects if within(r, box, tech.rules["implant_enclosure"])]


def closed(tech, folder):
    layout = Layout("closed")
    ring(tech, layout)
    return write(layout, tech, folder)


def tap_row(tech, folder):
    return write(TapRow().draw(tech), tech, folder)


def no_ring(tech, folder):
    layout = Layout("no_ring")
    gate(layout, *MIDDLE)
    return write(layout, tech, folder)


def beside_row(tech, folder):
    """A gate with a tap row under it and nothing else."""
    layout = Layout("beside_row")
    gate(layout, *MIDDLE)
    drawer(tech).tap_row(layout, 0, -500, SIZE)
    return write(layout, tech, folder)


def deleted_side(tech, folder, side):
    """A ring with one whole side left out on every layer."""
    layout = Layout(f"deleted_{side}")
    ring(tech, layout)
    swap(layout, side_shapes(tech, layout, side), [])
    return write(layout, tech, folder)


def gap(tech, folder, layer, size=None):
    """A ring with its left side cut on one layer, by one grid step unless told; 0 abuts the two pieces."""
    size = tech.grid if size is None else size
    layout = Layout(f"gap_{layer}_{size}")
    ring(tech, layout)
    side = left_side(layout, layer)
    replace(layout, side, split(layout, side, size, tech.grid))
    return write(layout, tech, folder)


def moved_side(tech, folder, shift):
    """A ring with its left side moved out by shift; by the ring's width it meets its neighbours only at corners."""
    layout = Layout(f"moved_{shift}")
    ring(tech, layout)
    shapes = side_shapes(tech, layout, "left")
    swap(layout, shapes, [Rect(r.layer, r.x0 - shift, r.y0, r.x1 - shift, r.y1) for r in shapes])
    return write(layout, tech, folder)


def straddle(tech, folder, overlap):
    """A gate whose left edge lies overlap nm over the ring's left side; 0 touches the hole's edge."""
    layout = Layout(f"straddle_{overlap}")
    ring(tech, layout, centred=False)
    gate(layout, -overlap, MIDDLE[1])
    return write(layout, tech, folder)


def shared_side(tech, folder, left_out=None):
    """Two rings side by side sharing one side, a gate in each; left_out drops the shared side on one layer."""
    layout = Layout("shared" if left_out is None else f"shared_without_{left_out}")
    w = drawer(tech).tap_width()
    ring(tech, layout)
    ring(tech, layout, SIZE + w, 0, 2 * SIZE + w, SIZE)
    if left_out is not None:
        shared = Rect(left_out, *side_box(tech, "right"))
        swap(layout, [shared], [])
    return write(layout, tech, folder)


def nested(tech, folder):
    """A ring round a gate, inside the hole of a second ring."""
    layout = Layout("nested")
    ring(tech, layout)
    ring(tech, layout, -3000, -3000, SIZE + 3000, SIZE + 3000, centred=False)
    return write(layout, tech, folder)


def two_gates(tech, folder, order):
    """Two gates with no ring, drawn left first or right first."""
    layout = Layout(f"two_gates_{order}_first")
    spots = [(1000, 1000), (4000, 3000)]
    for x, y in spots if order == "left" else reversed(spots):
        gate(layout, x, y)
    return write(layout, tech, folder)


def mixed(tech, folder, opened, dropped):
    """A ring whose left side is left out on one layer and which has no shape at all on another."""
    layout = Layout(f"{opened}_open_{dropped}_dropped")
    ring(tech, layout)
    side = Rect(opened, *side_box(tech, "left"))
    swap(layout, [r for r in layout.rects if r == side or r.layer == dropped], [])
    return write(layout, tech, folder)


def stack(tech, folder, strap):
    """Three cells stacked, the middle one's ring removed; strap joins the other two rings' met1 on the left."""
    layout = Layout("stack_strapped" if strap else "stack")
    w = drawer(tech).tap_width()
    ring(tech, layout)
    gate(layout, MIDDLE[0], MIDDLE[1] + SIZE + w)
    ring(tech, layout, 0, 2 * (SIZE + w), SIZE, 3 * SIZE + 2 * w)
    if strap:
        layout.add("met1", -w - 500, -w, -w, 3 * SIZE + 3 * w)
    return write(layout, tech, folder)


def pocket(tech, folder, walls):
    """A cell whose ring was removed, its neighbours' rings on its left, below, and right for 3 walls, sharing sides."""
    layout = Layout(f"pocket_{walls}")
    w = drawer(tech).tap_width()
    ring(tech, layout)
    gate(layout, MIDDLE[0] + SIZE + w, MIDDLE[1])
    if walls == 3:
        ring(tech, layout, 2 * (SIZE + w), 0, 3 * SIZE + 2 * w, SIZE)
    ring(tech, layout, 0, -SIZE - w, walls * SIZE + (walls - 1) * w, -w)
    return write(layout, tech, folder)


def strap_over_gate(tech, folder):
    """A closed ring with a met1 strap from side to side, across its gate."""
    layout = Layout("strap_over_gate")
    ring(tech, layout)
    layout.add("met1", 0, SIZE // 2 - 100, SIZE, SIZE // 2 + 100)
    return write(layout, tech, folder)


def diffpair(tech, recipe, folder):
    return write(DiffPair(recipe.diffpair).draw(tech), tech, folder)
