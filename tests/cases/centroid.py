"""Centroid check test layouts"""

from dataclasses import replace
from pathlib import Path

from annulet.kits import drawer
from annulet.layout import Layout, Rect, snap
from annulet.netlist import Device, finger, subcircuit
from annulet.primitives import DiffPair
from cases import rings

# Layers of a source or drain strip, which move with the unit around it
STRIP = ("licon", "li", "mcon", "met1", "via")


def write(layout, netlist, tech, folder, name):
    """Write a layout and its netlist; return the two paths."""
    gds = Path(folder) / f"{name}.gds"
    spice = Path(folder) / f"{name}.spice"
    layout.write_gds(tech, gds)
    spice.write_text(netlist)
    return gds, spice


def roomy(tech):
    """The technology with one grid step more between each gate and its contacts.

    A finger moved by one grid step then keeps the kit's licon.11 space on both sides.
    """
    rules = dict(tech.rules, licon_gate_space=tech.rules["licon_gate_space"] + tech.grid)
    return replace(tech, rules=rules)


def overlaps(a, b):
    return a.x0 < b.x1 and a.x1 > b.x0 and a.y0 < b.y1 and a.y1 > b.y0


def fingers_of(layout):
    """The diffusion strip of an upright diffpair and its poly fingers from the bottom up."""
    diff = next(r for r in layout.rects if r.layer == "diff")
    fingers = sorted((r for r in layout.rects if r.layer == "poly" and overlaps(r, diff)), key=lambda r: r.y0)
    return diff, fingers


def move_unit(layout, dummies, unit, dy):
    """Move one two-finger unit of an upright diffpair, with its drain strip, by dy along the row."""
    diff, fingers = fingers_of(layout)
    first, second = fingers[dummies + 2 * unit], fingers[dummies + 2 * unit + 1]
    moved = {first, second}
    moved.update(r for r in layout.rects
                 if r.layer in STRIP and r.y0 >= first.y1 and r.y1 <= second.y0 and overlaps(r, diff))
    layout.rects = [Rect(r.layer, r.x0, r.y0 + dy, r.x1, r.y1 + dy) if r in moved else r for r in layout.rects]


def move_finger(layout, dummies, finger, dy):
    """Move one active poly finger of an upright diffpair by dy along the row, leaving its contacts."""
    _, fingers = fingers_of(layout)
    old = fingers[dummies + finger]
    layout.rects = [Rect(r.layer, r.x0, r.y0 + dy, r.x1, r.y1 + dy) if r == old else r for r in layout.rects]


def drop_end_dummy(layout, end):
    """Remove the poly finger of the dummy at the bottom or top end of an upright diffpair."""
    _, fingers = fingers_of(layout)
    finger = fingers[0] if end == "bottom" else fingers[-1]
    layout.rects = [r for r in layout.rects if r != finger]


def drop_label(layout, text):
    layout.labels = [label for label in layout.labels if label.text != text]


def drawn(tech, folder, cell, name=None, change=None):
    """A drawn primitive with its netlist, its layout changed by change(layout) if given."""
    layout = cell.draw(tech)
    if change is not None:
        change(layout)
    return write(layout, cell.netlist(tech), tech, folder, name or cell.name)


def diffpair(tech, recipe, folder, name="diffpair", change=None):
    return drawn(tech, folder, DiffPair(recipe), name, change)


def mirror_row(units):
    """Gate and diffusion nets of a tail mirror row from its two-finger units, T for MT and R for MR."""
    drains = {"T": "tail", "R": "ibias"}
    gates, regions = ["vss"], ["vss", "vss"]
    for unit in units:
        gates += ["ibias", "ibias"]
        regions += [drains[unit], "vss"]
    return gates + ["vss"], regions + ["vss"]


def devices_of(tech, gates, regions, prefix):
    """One nfet instance per finger, drain on the left of its gate, with its drawn junctions."""
    sides = drawer(tech).junctions(regions, 2000)
    return [Device(f"{prefix}{i}", "nfet", (regions[i], gate, regions[i + 1], "vss"), finger(2000, 150, *sides[i]))
            for i, gate in enumerate(gates)]


def mos_cell(tech, name, gates, regions, bars, buses, tied=True, outward=None):
    """One nfet row along x inside its own tap ring, with its nets routed and labelled on metal.

    bars gives each gate net's contact bar ("top", "bottom" or "pad" for dummies).
    buses lists the diffusion nets from the top of the row down, each on its own met2 bus.
    A gate net that is also a diffusion net must have the bus next to its bar. outward
    runs named buses out over the ring's "left" or "right" side, to meet a neighbour's.
    """
    kit = drawer(tech)
    r = tech.rules
    width, length = 2000, 150
    layout = Layout(name)
    row = kit.mos_row(layout, gates, regions, width, length, bars)

    # Land each source and drain strip on its net's bus
    band = width // len(buses)
    centres = {net: snap(width - band * i - band // 2, tech.grid) for i, net in enumerate(buses)}
    for net, xc, _ in row.strips:
        kit.via_array(layout, xc, centres[net])

    # Bring each gate bar up to met2, over its own drain where it has one
    vias = {}
    for net, bar in row.bars.items():
        drains = [xc for strip_net, xc, _ in row.strips if strip_net == net]
        x = drains[0] if drains else snap((bar.x0 + bar.x1) // 2, tech.grid)
        vias[net] = (bars[net], kit.via_array(layout, x, (bar.y0 + bar.y1) // 2, ends="x"))

    # Surround the row with its ring and tie the dummy pads to it
    hole = kit.ring_hole(layout)
    outer = kit.tap_ring(layout, *hole)
    if tied:
        for _, pad in row.pads:
            kit.tie_to_ring(layout, pad, hole)
    half = kit.tap_width() // 2
    layout.label(kit.metal1 + "_label", "vss", outer[0] + half, outer[1] + half)

    # Run each bus along its strips, vss out to the ring's left side
    reach = r["via_size"] // 2 + r["met2_via_enclosure_end"]
    height = kit.via_span(1) + 2 * r["met2_via_enclosure"]
    outward = outward or {}
    for net, yc in centres.items():
        xs = [xc for strip_net, xc, _ in row.strips if strip_net == net]
        x0, x1 = xs[0] - reach, xs[-1] + reach
        if net == "vss":
            kit.via_array(layout, outer[0] + half, yc)
            x0 = outer[0] + half - reach
        if outward.get(net) == "left":
            x0 = outer[0]
        if outward.get(net) == "right":
            x1 = outer[2]
        layout.add(kit.metal2, x0, yc - height // 2, x1, yc + height // 2)
        if net != "vss":
            layout.label(kit.metal2 + "_label", net, xs[0], yc)

    # Cover each gate via with met2, down to the gate net's own bus where it has one
    side, end = r["met2_via_enclosure"], r["met2_via_enclosure_end"]
    for net, (bar_side, (x0, y0, x1, y1)) in vias.items():
        low, high = y0 - end, y1 + end
        if net in centres and bar_side == "top":
            low = centres[net]
        if net in centres and bar_side == "bottom":
            high = centres[net]
        layout.add(kit.metal2, x0 - side, low, x1 + side, high)
        if net not in centres:
            layout.label(kit.metal2 + "_label", net, (x0 + x1) // 2, (y0 + y1) // 2)
    return layout, outer


def tail_mirror(tech, folder, units="TTRTT", tied=True):
    """MR and MT of a tail mirror in one row of two-finger units around shared drains, a dummy at each end."""
    gates, regions = mirror_row(units)
    name = f"tailmirror_{units}" + ("" if tied else "_untied")
    layout, _ = mos_cell(tech, "tailmirror", gates, regions, {"ibias": "top", "vss": "pad"},
                         ("ibias", "tail", "vss"), tied=tied)
    netlist = subcircuit("tailmirror", ("ibias", "tail", "vss"), devices_of(tech, gates, regions, "M"),
                         f"tail mirror, units {units}", tech)
    return write(layout, netlist, tech, folder, name)


def half_pair(tech, gate, drain, outward=None):
    """One side of an input pair alone in a row and ring: a two-finger unit between two dummies."""
    gates, regions = ["vss", gate, gate, "vss"], ["tail", "tail", drain, "tail", "tail"]
    layout, outer = mos_cell(tech, "halfpair", gates, regions, {gate: "top", "vss": "pad"}, (drain, "tail"),
                             outward=outward)
    return layout, outer, devices_of(tech, gates, regions, f"M{gate}")


def one_side(tech, folder):
    """M1 alone in its row."""
    layout, _, devices = half_pair(tech, "inp", "outn")
    netlist = subcircuit("halfpair", ("inp", "outn", "tail", "vss"), devices, "one side of an input pair", tech)
    return write(layout, netlist, tech, folder, "halfpair")


def split_pair(tech, folder):
    """M1 and M2 each in its own row and ring, side by side, with tail joined on met2 and the rings on met1."""
    left, left_outer, left_devices = half_pair(tech, "inp", "outn", outward={"tail": "right"})
    right, right_outer, right_devices = half_pair(tech, "inn", "outp", outward={"tail": "left"})

    # Leave 1 um between the rings, clear of the implant space
    gap = 1000
    right.move(left_outer[2] + gap - right_outer[0], 0)
    layout = Layout("splitpair", left.rects + right.rects, left.labels + right.labels)

    # Bridge the gap with tail and with the rings' bottom sides
    tail = next(r for r in left.rects if r.layer == "met2" and r.x1 == left_outer[2])
    layout.add("met2", left_outer[2], tail.y0, left_outer[2] + gap, tail.y1)
    layout.add("met1", left_outer[2], left_outer[1], left_outer[2] + gap, left_outer[1] + drawer(tech).tap_width())

    netlist = subcircuit("splitpair", ("inp", "inn", "outp", "outn", "tail", "vss"), left_devices + right_devices,
                         "input pair split over two rows", tech)
    return write(layout, netlist, tech, folder, "splitpair")


def pair_row(units):
    """Gate and diffusion nets of one input-pair row of two-finger units, A for M1 and B for M2, on tail."""
    nets = {"A": ("inp", "outn"), "B": ("inn", "outp")}
    gates, regions = ["vss"], ["tail", "tail"]
    for unit in units:
        gate, drain = nets[unit]
        gates += [gate, gate]
        regions += [drain, "tail"]
    return gates + ["vss"], regions + ["tail"]


def two_rows(tech, folder, lower="AB", upper="BA", name="tworows", change=None):
    """An input pair over two rows along x in one ring, the upper row above the lower, sharing buses.

    The inp bar lies between the rows and serves both. The inn bars lie below the lower row and
    above the upper one and meet on met1 beyond the right end. Each drain and tail bus of one row
    meets its twin in the other row beyond a row end on met2: outn and tail on the left, outp on
    the right. The buses run outn, tail, outp from the top of the lower row down, and the other way
    round in the upper row, so that no joint crosses another net.
    """
    kit = drawer(tech)
    r = tech.rules
    width, length = 2000, 150
    layout = Layout(name)

    # Draw the lower row, then the upper one with its inp bar on top of the lower row's
    sides = ({"inp": "top", "inn": "bottom", "vss": "pad"}, {"inp": "bottom", "inn": "top", "vss": "pad"})
    rise = width + 2 * kit.bar_offset() + kit.bar_height()
    drawn, netlists = [], []
    for index, (units, bars) in enumerate(zip((lower, upper), sides)):
        gates, regions = pair_row(units)
        part = Layout(name)
        row = kit.mos_row(part, gates, regions, width, length, bars)
        dy = index * rise
        part.move(0, dy)
        layout.rects += part.rects
        strips = [(net, xc) for net, xc, _ in row.strips]
        moved = {net: Rect(bar.layer, bar.x0, bar.y0 + dy, bar.x1, bar.y1 + dy) for net, bar in row.bars.items()}
        pads = [Rect(pad.layer, pad.x0, pad.y0 + dy, pad.x1, pad.y1 + dy) for _, pad in row.pads]
        drawn.append((dy, strips, moved, pads))
        netlists += devices_of(tech, gates, regions, "ML" if index == 0 else "MU")

    # Land each strip on its net's bus, outn at the top of the lower row and at the bottom of the upper
    band = width // 3
    orders = (("outn", "tail", "outp"), ("outp", "tail", "outn"))
    height = kit.via_span(1) + 2 * r["met2_via_enclosure"]
    reach = r["via_size"] // 2 + r["met2_via_enclosure_end"]
    buses = []
    for (dy, strips, _, _), order in zip(drawn, orders):
        centres = {net: dy + snap(width - band * i - band // 2, tech.grid) for i, net in enumerate(order)}
        for net, xc in strips:
            kit.via_array(layout, xc, centres[net])
        buses.append(centres)
    xs = [xc for _, strips, _, _ in drawn for _, xc in strips]
    left, right = min(xs) - reach, max(xs) + reach
    space = r["met2_space"]
    ends = {"outn": (left - space - height, None), "tail": (left - 2 * (space + height), None),
            "outp": (None, right + space + height)}

    # Run each bus along its strips and out to its joint, then join the two rows' buses
    for dy, strips, _, _ in drawn:
        centres = buses[0] if dy == 0 else buses[1]
        for net, yc in centres.items():
            spots = [xc for strip_net, xc in strips if strip_net == net]
            x0, x1 = spots[0] - reach, spots[-1] + reach
            x0 = ends[net][0] if ends[net][0] is not None else x0
            x1 = ends[net][1] if ends[net][1] is not None else x1
            layout.add(kit.metal2, x0, yc - height // 2, x1, yc + height // 2)
            if dy == 0:
                layout.label(kit.metal2 + "_label", net, spots[0], yc)
    for net, (x0, x1) in ends.items():
        low, high = sorted((buses[0][net], buses[1][net]))
        x = x0 if x0 is not None else x1 - height
        layout.add(kit.metal2, x, low - height // 2, x + height, high + height // 2)

    # Join the two inn bars on met1 beyond the right end
    joint = right + space
    (_, _, low_bars, _), (_, _, high_bars, _) = drawn
    for bar in (low_bars["inn"], high_bars["inn"]):
        layout.add(kit.metal1, bar.x1 - height, bar.y0, joint + height, bar.y1)
    layout.add(kit.metal1, joint, low_bars["inn"].y0, joint + height, high_bars["inn"].y1)

    # Surround both rows with one ring and tie every dummy pad to it
    hole = kit.ring_hole(layout)
    outer = kit.tap_ring(layout, *hole)
    for _, _, _, pads in drawn:
        for pad in pads:
            kit.tie_to_ring(layout, pad, hole)
    half = kit.tap_width() // 2
    layout.label(kit.metal1 + "_label", "vss", outer[0] + half, outer[1] + half)
    for net in ("inp", "inn"):
        bar = low_bars[net]
        layout.label(kit.metal1 + "_label", net, (bar.x0 + bar.x1) // 2, (bar.y0 + bar.y1) // 2)

    if change is not None:
        change(layout)
    netlist = subcircuit(name, ("inp", "inn", "outp", "outn", "tail", "vss"), netlists,
                         f"input pair over two rows, {lower} below {upper}", tech)
    return write(layout, netlist, tech, folder, name)


def move_upper_finger(layout, finger, dx):
    """Move one poly finger of the upper row of two_rows by dx along the row, leaving its contacts."""
    rows = sorted((r for r in layout.rects if r.layer == "diff"), key=lambda r: r.y0)
    upper = rows[-1]
    fingers = sorted((r for r in layout.rects if r.layer == "poly" and overlaps(r, upper)), key=lambda r: r.x0)
    old = fingers[finger]
    layout.rects = [Rect(r.layer, r.x0 + dx, r.y0, r.x1 + dx, r.y1) if r == old else r for r in layout.rects]


def bare(tech, folder, name, shapes):
    """A hand-drawn cell of the given shapes, with a met1 pad apart from them for the vss label."""
    layout = Layout(name)
    for layer, *box in shapes:
        layout.add(layer, *box)
    layout.add("met1", -3000, -3000, -2000, -2000)
    layout.label("met1_label", "vss", -2500, -2500)
    netlist = f".subckt {name} vss\n.ends {name}\n"
    return write(layout, netlist, tech, folder, name)


def bent_gate(tech, folder):
    """A poly finger with a spur along the channel, so the gate is T-shaped."""
    return bare(tech, folder, "bentgate", [("diff", 0, 0, 2000, 1000), ("poly", 500, -200, 650, 1200),
                                           ("poly", 650, 400, 1000, 550)])


def island_gate(tech, folder):
    """A poly island inside the diffusion, with diffusion beyond all four of its edges."""
    return bare(tech, folder, "islandgate", [("diff", 0, 0, 2000, 2000), ("poly", 500, 500, 650, 1500)])


def crossed_row(tech, folder):
    """One piece of diffusion with a finger across x and another across y."""
    return bare(tech, folder, "crossedrow", [("diff", 0, 0, 3000, 1000), ("diff", 2000, 0, 3000, 3000),
                                             ("poly", 500, -200, 650, 1200), ("poly", 1800, 2000, 3200, 2150)])


def end_gate(tech, folder):
    """A poly finger over the end of the diffusion, so one side of its channel borders no diffusion."""
    return bare(tech, folder, "endgate", [("diff", 0, 0, 1000, 500), ("poly", 850, -200, 1100, 700)])


def tied_finger(tech, folder):
    """One poly finger whose gate and both sides are joined on li, on a net with no label."""
    return bare(tech, folder, "tiedfinger", [("diff", 0, 0, 1200, 500), ("poly", 525, -200, 675, 700),
                                             ("poly", 425, 700, 775, 1000), ("licon", 100, 165, 270, 335),
                                             ("licon", 930, 165, 1100, 335), ("licon", 515, 765, 685, 935),
                                             ("li", 100, 165, 1100, 335), ("li", 515, 335, 685, 935)])


def missing(tech, folder):
    return rings.missing(tech, folder), Path(folder) / "missing.spice"


def garbled(tech, folder, recipe):
    """Random bytes under the name of a GDS, beside a good netlist."""
    _, spice = diffpair(tech, recipe, folder)
    return rings.random_bytes(tech, folder), spice
