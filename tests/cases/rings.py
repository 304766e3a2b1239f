"""Ring and tap row test layouts"""

import random
from pathlib import Path

import gdstk

from annulet.layout import Label, Rect
from annulet.primitives import GuardRing, TapRow

CUTS = ("licon", "mcon")


def write(layout, tech, folder, name):
    path = Path(folder) / f"{name}.gds"
    layout.write_gds(tech, path)
    return path


def write_library(cells, folder, name):
    path = Path(folder) / f"{name}.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


def left_side(layout, layer):
    """The ring's left side on one layer, which runs between the hole's two left corners."""
    return next(r for r in layout.rects if r.layer == layer and r.x1 == 0 and r.y0 == 0)


def top_side(layout, layer):
    """The ring's top side on one layer, which spans the whole width."""
    return max((r for r in layout.rects if r.layer == layer), key=lambda r: r.y1)


def clear_span(layout, strip, gap, grid):
    """The start and end of a gap along a strip, clear of every cut and label."""
    vertical = strip.height > strip.width
    start, end = (strip.y0, strip.y1) if vertical else (strip.x0, strip.x1)

    # Collect what the gap must not cross
    blocked = [(r.y0, r.y1) if vertical else (r.x0, r.x1) for r in layout.rects
               if r.layer in CUTS and r.x0 < strip.x1 and r.x1 > strip.x0
               and r.y0 < strip.y1 and r.y1 > strip.y0]
    blocked += [(label.y, label.y) if vertical else (label.x, label.x) for label in layout.labels]

    # Search outward from the middle on the grid
    middle = (start + end) // 2 // grid * grid
    for offset in range(0, end - start, grid):
        for low in (middle + offset, middle - offset):
            high = low + gap
            if start < low and high < end and all(high <= a or low >= b for a, b in blocked):
                return low, high
    raise ValueError(f"no gap of {gap} nm on {strip.layer} clears the cuts")


def split(layout, strip, gap, grid):
    """Two pieces of a strip with a gap across it, clear of every cut and label."""
    low, high = clear_span(layout, strip, gap, grid)
    if strip.height > strip.width:
        return [Rect(strip.layer, strip.x0, strip.y0, strip.x1, low),
                Rect(strip.layer, strip.x0, high, strip.x1, strip.y1)]
    return [Rect(strip.layer, strip.x0, strip.y0, low, strip.y1),
            Rect(strip.layer, high, strip.y0, strip.x1, strip.y1)]


def slot(layout, strip, length, grid):
    """Four pieces of a strip round a slot in its middle third, clear of every cut and label."""
    low, high = clear_span(layout, strip, length, grid)
    layer, x0, y0, x1, y1 = strip.layer, strip.x0, strip.y0, strip.x1, strip.y1
    if strip.height > strip.width:
        margin = strip.width // 3 // grid * grid
        return [Rect(layer, x0, y0, x1, low), Rect(layer, x0, high, x1, y1),
                Rect(layer, x0, low, x0 + margin, high), Rect(layer, x1 - margin, low, x1, high)]
    margin = strip.height // 3 // grid * grid
    return [Rect(layer, x0, y0, low, y1), Rect(layer, high, y0, x1, y1),
            Rect(layer, low, y0, high, y0 + margin), Rect(layer, low, y1 - margin, high, y1)]


def replace(layout, old, new):
    layout.rects = [r for r in layout.rects if r != old] + list(new)


def good_ring(tech, folder, width=5000, height=5000):
    return write(GuardRing(width, height).draw(tech), tech, folder, f"ring_{width}_{height}")


def good_row(tech, folder, length=10000):
    return write(TapRow(length).draw(tech), tech, folder, f"row_{length}")


def changed_side(tech, folder, layer, change, size, name):
    """A ring whose left side on one layer is replaced by the pieces that change gives."""
    layout = GuardRing().draw(tech)
    side = left_side(layout, layer)
    replace(layout, side, change(layout, side, size, tech.grid))
    return write(layout, tech, folder, name)


def changed_row(tech, folder, layer, change, size, name):
    """A tap row whose strip on one layer is replaced by the pieces that change gives."""
    layout = TapRow().draw(tech)
    strip = next(r for r in layout.rects if r.layer == layer)
    replace(layout, strip, change(layout, strip, size, tech.grid))
    return write(layout, tech, folder, name)


def cut_ring(tech, folder, layer, gap=None):
    """A ring with its left side cut on one layer, by one grid step unless told; 0 abuts, below 0 overlaps."""
    gap = tech.grid if gap is None else gap
    return changed_side(tech, folder, layer, split, gap, f"ring_cut_{layer}_{gap}")


def cut_row(tech, folder, layer, gap=None):
    gap = tech.grid if gap is None else gap
    return changed_row(tech, folder, layer, split, gap, f"row_cut_{layer}_{gap}")


def slot_ring(tech, folder, layer, length=None):
    """A ring with a slot of one grid step, unless told, punched through its left side on one layer."""
    length = tech.grid if length is None else length
    return changed_side(tech, folder, layer, slot, length, f"ring_slot_{layer}_{length}")


def slot_row(tech, folder, layer, length=None):
    length = tech.grid if length is None else length
    return changed_row(tech, folder, layer, slot, length, f"row_slot_{layer}_{length}")


def cut_and_slot_ring(tech, folder, layer):
    """A ring cut on its left side and slotted on its top side on one layer, so the hole count stays 1."""
    layout = GuardRing().draw(tech)
    side = left_side(layout, layer)
    replace(layout, side, split(layout, side, tech.grid, tech.grid))
    top = top_side(layout, layer)
    replace(layout, top, slot(layout, top, tech.grid, tech.grid))
    return write(layout, tech, folder, f"ring_cut_and_slot_{layer}")


def corner_ring(tech, folder, corners):
    """A ring whose met1 left side meets the bottom, and for two corners the top, only at a corner."""
    layout = GuardRing().draw(tech)
    side = left_side(layout, "met1")
    squares = [(side.y0 - side.width, side.y0), (side.y1, side.y1 + side.width)][:corners]
    for y0, y1 in squares:
        # Shorten the horizontal side to start at the hole's corner
        strip = next(r for r in layout.rects
                     if r.layer == "met1" and r.x0 == side.x0 and r.y0 == y0 and r.y1 == y1)
        replace(layout, strip, [Rect("met1", side.x1, y0, strip.x1, y1)])

        # Drop the mcons that lost their met1
        layout.rects = [r for r in layout.rects
                        if not (r.layer == "mcon" and r.x0 < side.x1 and r.x1 > side.x0
                                and r.y0 < y1 and r.y1 > y0)]
    return write(layout, tech, folder, f"ring_corner_{corners}")


def unlabelled_ring(tech, folder):
    layout = GuardRing().draw(tech)
    layout.labels = []
    return write(layout, tech, folder, "ring_unlabelled")


def label_off_metal(tech, folder):
    """A ring whose vss label sits in the middle of the hole."""
    ring = GuardRing()
    layout = ring.draw(tech)
    layout.labels = [Label(label.layer, label.text, ring.inner_width // 2, ring.inner_height // 2)
                     for label in layout.labels]
    return write(layout, tech, folder, "ring_label_off_metal")


def stray_label(tech, folder):
    layout = GuardRing().draw(tech)
    vss = layout.labels[0]
    layout.labels.append(Label(vss.layer, "vdd", vss.x + 1000, vss.y))
    return write(layout, tech, folder, "ring_stray_label")


def stray_licon(tech, folder):
    """A ring with one licon in its hole, off tap and li."""
    layout = GuardRing().draw(tech)
    size = tech.rules["licon_size"]
    layout.add("licon", 2000, 2000, 2000 + size, 2000 + size)
    return write(layout, tech, folder, "ring_stray_licon")


def unnamed_layer(tech, folder):
    cell = GuardRing().draw(tech).to_gdstk(tech)
    cell.add(gdstk.rectangle((1, 1), (2, 2), layer=1, datatype=0))
    return write_library([cell], folder, "ring_unnamed_layer")


def two_top_cells(tech, folder):
    cells = [GuardRing().draw(tech).to_gdstk(tech), TapRow().draw(tech).to_gdstk(tech)]
    return write_library(cells, folder, "two_top_cells")


def no_top_cell(tech, folder):
    return write_library([], folder, "no_top_cell")


def missing(tech, folder):
    return Path(folder) / "missing.gds"


def random_bytes(tech, folder):
    path = Path(folder) / "random_bytes.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    return path


def truncated(tech, folder):
    """The first half of a good ring's GDS."""
    data = good_ring(tech, folder).read_bytes()
    path = Path(folder) / "truncated.gds"
    path.write_bytes(data[:len(data) // 2])
    return path


def cut_everywhere(tech, folder, gap=None):
    """A ring with its left side cut at one place on tap, li and met1 alike: a tap row bent round."""
    gap = tech.grid if gap is None else gap
    layout = GuardRing().draw(tech)
    for layer in ("tap", "li", "met1"):
        side = left_side(layout, layer)
        replace(layout, side, split(layout, side, gap, tech.grid))
    return write(layout, tech, folder, f"ring_cut_everywhere_{gap}")
