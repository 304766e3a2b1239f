"""Guard ring check"""

import klayout.db as kdb

from annulet.checks.gds import pieces_of, where

CLOSED, NESTED, OPEN, MISSING = "closed", "nested", "open", "missing"


def devices_of(drawing):
    """Every device that a guard ring must hold, MOS gates and resistor bodies, each as its own polygon."""
    return drawing.gates() + drawing.bodies()


def counted(gates, bodies):
    """The devices in words, gates first."""
    parts = []
    if gates:
        parts.append("1 gate" if gates == 1 else f"{gates} gates")
    if bodies:
        parts.append("1 resistor body" if bodies == 1 else f"{bodies} resistor bodies")
    return " and ".join(parts)


def holes_of(piece):
    """Each hole of a merged piece as a polygon of its own."""
    return [kdb.Polygon(list(piece.each_point_hole(n))) for n in range(piece.holes())]


def holds(outline, device):
    """Whether a device lies wholly inside an outline, its edges included."""
    if not device.bbox().inside(outline.bbox()):
        return False
    return (kdb.Region(device) - kdb.Region(outline)).is_empty()


def surrounds(piece, device):
    """Whether the piece lies on at least three of the device's four sides, within the device's own span."""
    box, outer = device.bbox(), piece.bbox()
    strips = []
    if outer.left < box.left:
        strips.append(kdb.Box(outer.left, box.bottom, box.left, box.top))
    if outer.right > box.right:
        strips.append(kdb.Box(box.right, box.bottom, outer.right, box.top))
    if outer.bottom < box.bottom:
        strips.append(kdb.Box(box.left, outer.bottom, box.right, box.bottom))
    if outer.top > box.top:
        strips.append(kdb.Box(box.left, box.top, box.right, outer.top))
    if len(strips) < 3:
        return False
    shape = kdb.Region(piece)
    return sum(1 for strip in strips if not (shape & kdb.Region(strip)).is_empty()) >= 3


def holes_on(drawing, layer):
    """Every hole of every merged piece of one layer, in a fixed order."""
    return [hole for piece in pieces_of(drawing.region(layer)).each() for hole in holes_of(piece)]


def place(drawing, layer, devices):
    """The hole each device lies in on one layer, or the reason it lies in none or in several.

    Returns one entry per device: a hole index when it lies in exactly one hole, else NESTED,
    OPEN or MISSING. A device in no hole is open when one piece still lies on three of its
    four sides (a ring with a gap, a deleted side or a corner-only contact), and missing
    when no piece does.
    """
    pieces = list(pieces_of(drawing.region(layer)).each())
    holes = holes_on(drawing, layer)
    found = []
    for device in devices:
        inside = [index for index, hole in enumerate(holes) if holds(hole, device)]
        if len(inside) == 1:
            found.append(inside[0])
        elif inside:
            found.append(NESTED)
        elif any(surrounds(piece, device) for piece in pieces):
            found.append(OPEN)
        else:
            found.append(MISSING)
    return found


def corner(device):
    """The lower left corner of a device's box, in nm."""
    box = device.bbox()
    return box.left, box.bottom


def finding(kind, cell, chosen, gates, text):
    """One message about a group of devices, naming the lowest of the leftmost; the first gates are MOS."""
    x, y = min(corner(device) for _, device in chosen)
    shown = [index for index, _ in chosen]
    number = sum(index < gates for index in shown), sum(index >= gates for index in shown)
    verb = "lies" if len(chosen) == 1 else "lie"
    return f"ring {kind}: {cell}: {counted(*number)} {verb} {text}, the first at {where(x, y)}"


def judge(drawing, nets):
    """Require each device to lie in exactly one hole on every ring layer, the same ring on each.

    nets is not used: a ring is judged by its shapes alone.
    """
    cell = drawing.name
    layers = list(drawing.tech.rings)
    gates = len(drawing.gates())
    devices = devices_of(drawing)
    if not devices:
        return [], "no device is guarded, because the cell holds no MOS gate or resistor body"

    # Place every device on every ring layer
    placed = {layer: place(drawing, layer, devices) for layer in layers}
    verdicts = {}
    for index in range(len(devices)):
        states = {layer: placed[layer][index] for layer in layers}
        outside = [layer for layer in layers if states[layer] in (OPEN, MISSING)]
        nested = [layer for layer in layers if states[layer] == NESTED]

        # Call the ring missing when any one layer has nothing round the device, even where
        # another layer reads open, because a block's vss metal can pass round a device whose
        # ring was removed.
        if any(states[layer] == MISSING for layer in layers):
            verdicts[index] = (MISSING, tuple(outside))
        elif outside:
            verdicts[index] = (OPEN, tuple(outside))
        elif nested:
            verdicts[index] = (NESTED, tuple(nested))
        else:
            verdicts[index] = (CLOSED, ())

    # Report each kind once, with every layer it was found on
    failures = []
    texts = {MISSING: "in no closed ring", OPEN: "in no closed ring", NESTED: "in more than one ring"}
    for kind in (OPEN, MISSING, NESTED):
        chosen = [index for index, (verdict, _) in verdicts.items() if verdict == kind]
        if chosen:
            named = [layer for layer in layers if any(layer in verdicts[index][1] for index in chosen)]
            failures.append(finding(kind, cell, [(index, devices[index]) for index in chosen], gates,
                                    f"{texts[kind]} on {', '.join(named)}"))

    # Compare each device's ring across the layers, because two rings that share a side become
    # one hole on a layer where that side is left out, and their devices still read closed there.
    closed = [index for index, (verdict, _) in verdicts.items() if verdict == CLOSED]
    for layer in layers:
        split = set()
        others = set()
        groups = {}
        for index in closed:
            groups.setdefault(placed[layer][index], []).append(index)
        for members in groups.values():
            for other in layers:
                if len({placed[other][index] for index in members}) > 1:
                    split.update(members)
                    others.add(other)
        if split:
            named = ", ".join(other for other in layers if other in others)
            failures.append(finding(OPEN, cell, [(index, devices[index]) for index in sorted(split)], gates,
                                    f"in one ring on {layer} but in separate rings on {named}"))
    if failures:
        return failures, ""

    # Count the rings on the first layer
    count = len({placed[layers[0]][index] for index in closed})
    rings_text = "1 ring" if count == 1 else f"{count} rings"
    return [], f"{counted(gates, len(devices) - gates)} in {rings_text} closed on {', '.join(layers)}"
