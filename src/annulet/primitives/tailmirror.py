"""Tail mirror"""

from annulet.kits import drawer
from annulet.layout import Layout, snap
from annulet.netlist import finger, numbered, subcircuit


class TailMirror:
    """MR and MT of one row, MT split in two halves about MR, dummies at the ends, inside a guard ring.

    MR is one unit, a diode at ibias; MT is N units with drain tail. A unit is two
    fingers around a shared drain, and every source is vss. The row runs along x with
    MR on the cell's vertical axis: tail leaves the top edge on the axis and ibias the
    bottom edge.
    """

    name = "tailmirror"
    ports = ("ibias", "tail", "vss")
    directions = {"ibias": "INPUT", "tail": "INOUT", "vss": "INOUT"}

    def __init__(self, recipe):
        self.recipe = recipe
        if recipe.ratio % 4:
            raise ValueError(f"tailmirror: ratio {recipe.ratio} is not a multiple of 4")

    def units(self):
        """Device letter of each two-finger unit along the row, R for MR and T for MT."""
        half = "T" * (self.recipe.ratio // 2)
        return half + "R" + half

    def row(self):
        """Gate nets and diffusion-region nets along the row, from the left end."""
        drains = {"R": "ibias", "T": "tail"}
        dummies = self.recipe.dummies
        gates = ["vss"] * dummies
        regions = ["vss"] * (dummies + 1)
        for unit in self.units():
            gates += ["ibias", "ibias"]
            regions += [drains[unit], "vss"]
        gates += ["vss"] * dummies
        regions += ["vss"] * dummies
        return gates, regions

    def devices(self, tech):
        """One instance per finger, MR and MT first, then the dummies (every terminal on vss), each with the
        junctions of its drawn drain and source."""
        recipe = self.recipe
        fingers = {"MR": [], "MT": [], "MD": []}
        gates, regions = self.row()
        sides = drawer(tech).junctions(regions, recipe.finger_width)
        for i, gate in enumerate(gates):
            # Take the drain on the side that is not vss, a dummy's on its right
            drain, source = (0, 1) if regions[i] != "vss" else (1, 0)
            nets = (regions[i + drain], gate, "vss")
            name = {"ibias": "MR", "tail": "MT", "vss": "MD"}[nets[0]]
            sizes = finger(recipe.finger_width, recipe.length, sides[i][drain], sides[i][source])
            fingers[name].append((nets, sizes))
        return numbered(fingers, "nfet", "vss")

    def netlist(self, tech):
        recipe = self.recipe
        return subcircuit(self.name, self.ports, self.devices(tech),
                          f"tail mirror, N = {recipe.ratio}, units of two fingers of "
                          f"{recipe.finger_width} nm by {recipe.length} nm, "
                          f"{recipe.reference_current} uA into MR", tech)

    def draw(self, tech):
        """Draw the row along x, join the sources to the ring and run tail up and ibias down on the axis."""
        kit = drawer(tech)
        r = tech.rules
        layout = Layout(self.name)
        gates, regions = self.row()
        width = self.recipe.finger_width
        row = kit.mos_row(layout, gates, regions, width, self.recipe.length, {"ibias": "bottom", "vss": "pad"})
        axis = next(xc for net, xc, _ in row.strips if net == "ibias")
        bar = row.bars["ibias"]

        # Tie MR's drain down to the gate bar
        strip = next(met1 for net, _, met1 in row.strips if net == "ibias")
        layout.add(kit.metal1, strip.x0, bar.y0, strip.x1, strip.y0)

        # Join the tail drains by a metal2 bus of two via rows in the upper half of the row
        count = 2
        height = kit.via_span(count) + 2 * r["met2_via_enclosure"]
        if height + 2 * r["met2_via_enclosure_end"] > width // 2:
            raise ValueError(f"tailmirror: finger width {width} nm leaves no room for the tail bus")
        tail_y = snap(width - width // 4, tech.grid)
        drains = [xc for net, xc, _ in row.strips if net == "tail"]
        for xc in drains:
            kit.via_array(layout, xc, tail_y, rows=count)
        reach = r["via_size"] // 2 + r["met2_via_enclosure_end"]
        layout.add(kit.metal2, drains[0] - reach, tail_y - height // 2, drains[-1] + reach, tail_y + height // 2)

        # Land ibias on metal2 at the middle of the bar
        stub = kit.via_array(layout, axis, (bar.y0 + bar.y1) // 2, columns=count, ends="x")

        # Surround everything with the ring and tie the dummy pads to it
        hole = kit.ring_hole(layout)
        outer = kit.tap_ring(layout, *hole)
        for _, pad in row.pads:
            kit.tie_to_ring(layout, pad, hole)

        # Run every source strip up into the ring's top side
        middle = kit.tap_width() // 2
        for net, _, met1 in row.strips:
            if net == "vss":
                layout.add(kit.metal1, met1.x0, met1.y1, met1.x1, hole[3] + middle)

        # Take the cell's edges at the ring's implant and run the ports out to them on metal2
        e = r["implant_enclosure"]
        bottom, top = outer[1] - e, outer[3] + e
        side = r["met2_via_enclosure"]
        layout.add(kit.metal2, axis - height // 2, tail_y, axis + height // 2, top)
        layout.label(kit.metal2 + "_label", "tail", axis, top - middle)
        layout.add(kit.metal2, stub[0] - side, bottom, stub[2] + side, stub[3] + r["met2_via_enclosure_end"])
        layout.label(kit.metal2 + "_label", "ibias", axis, bottom + middle)

        # Label vss on the ring's lower left corner
        layout.label(kit.metal1 + "_label", "vss", outer[0] + middle, outer[1] + middle)

        x0, y0, _, _ = layout.bbox()
        layout.move(-x0, -y0)
        return layout
