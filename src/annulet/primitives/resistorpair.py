"""Resistor pair"""

from annulet.kits import drawer
from annulet.layout import Layout, snap
from annulet.netlist import numbered, subcircuit


class ResistorPair:
    """Two matched res_high_po resistors from one shared net, as interdigitated segments in a guard ring.

    Each resistor is `segments` segments in parallel. The segments stand upright in one
    row, ABBA BAAB repeated, with dummy segments at both row ends whose heads are tied to
    the ring. Side 1 ends the row on the left and side 2 on the right, so the row is its
    own mirror image with the sides swapped and each side has one dummy beside it. As
    drawn first, the shared net leaves the top edge on the axis, side 1's net the bottom
    edge left of the axis and side 2's net the bottom edge right of it; a flipped pair has
    the shared net at the bottom.
    """

    def __init__(self, name, recipe, shared, sides, ports, directions, title, flipped=False):
        if recipe.segments % 4:
            raise ValueError(f"{name}: {recipe.segments} segments is not a multiple of 4")
        self.name = name
        self.recipe = recipe
        self.shared = shared
        self.sides = sides
        self.ports = ports
        self.directions = directions
        self.title = title
        self.flipped = flipped

    def units(self):
        """Side of each active segment along the row, 1 or 2, ABBA BAAB repeated."""
        return "12212112" * (self.recipe.segments // 4)

    def row(self):
        """Net of each segment's lower head along the row, None for a dummy."""
        dummies = [None] * self.recipe.dummies
        return dummies + [self.sides[int(unit) - 1] for unit in self.units()] + dummies

    def devices(self):
        """One instance per segment, side 1 and side 2 first, then the dummies (both ends on vss)."""
        sizes = {"width": self.recipe.width, "length": self.recipe.length}
        prefix = {self.sides[0]: "R1", self.sides[1]: "R2", None: "RD"}
        groups = {"R1": [], "R2": [], "RD": []}
        for net in self.row():
            groups[prefix[net]].append(((self.shared, net) if net else ("vss", "vss"), sizes))
        return numbered(groups, "resistor", "vss")

    def netlist(self, tech):
        recipe = self.recipe
        return subcircuit(self.name, self.ports, self.devices(),
                          f"{self.title}, {recipe.segments} segments of {recipe.width} nm by "
                          f"{recipe.length} nm in parallel per side", tech)

    def resistance(self, tech):
        """Each side's resistance in Ohm at the nominal corner, its segments in parallel."""
        return drawer(tech).resistance(self.recipe.width, self.recipe.length) / self.recipe.segments

    def draw(self, tech):
        """Draw the row, run the shared net out of the top and each side's net out of the bottom on metal2."""
        kit = drawer(tech)
        r = tech.rules
        layout = Layout(self.name)
        width, length = self.recipe.width, self.recipe.length
        pitch = kit.resistor_pitch(width)
        nets = self.row()

        # Draw every segment; a dummy stops at li
        heads = []
        for i, net in enumerate(nets):
            heads.append(kit.resistor_segment(layout, i * pitch, 0, width, length, to_metal1=net is not None))
        span = (0, 0, (len(nets) - 1) * pitch + width, kit.resistor_length(length))
        kit.resistor_implants(layout, *span)
        active = [pair for pair, net in zip(heads, nets) if net]
        axis = snap(span[2] // 2, tech.grid)
        if span[2] % (2 * tech.grid):
            raise ValueError(f"{self.name}: a row {span[2]} nm wide has no axis on the grid")

        # Join the upper heads by one metal1 bar and land it on metal2 at the axis
        upper = [top for _, top in active]
        bar = layout.add(kit.metal1, upper[0].x0, upper[0].y0 + r["met1_mcon_enclosure_end"],
                         upper[-1].x1, upper[0].y1 - r["met1_mcon_enclosure_end"])
        stub = kit.via_array(layout, axis, (bar.y0 + bar.y1) // 2, columns=2, rows=2, ends="x")

        # Join each side's lower heads by a metal2 bus over the heads, side 1's above side 2's
        size, space = r["via_size"], r["via_space"]
        lower = [bottom for bottom, _ in active]
        columns = max(1, min(3, (lower[0].width - 2 * r["met1_via_enclosure_end"] - size) // (size + space) + 1))
        height = kit.via_span(2) + 2 * r["met2_via_enclosure"]
        middle = (lower[0].y0 + lower[0].y1) // 2
        gap = r["met2_space"]
        centres = {self.sides[0]: snap(middle + (height + gap) // 2, tech.grid),
                   self.sides[1]: snap(middle - (height + gap) // 2, tech.grid)}
        if height * 2 + gap > lower[0].height:
            raise ValueError(f"{self.name}: a head {lower[0].height} nm tall cannot hold two buses")
        for (bottom, _), net in zip(heads, nets):
            if net:
                kit.via_array(layout, (bottom.x0 + bottom.x1) // 2, centres[net], columns=columns, rows=2, ends="x")

        # Surround everything with the ring and tie the dummy heads to it
        hole = kit.ring_hole(layout, kit.resistor_clearance())
        outer = kit.tap_ring(layout, *hole)
        for pair, net in zip(heads, nets):
            if net is None:
                for head in pair:
                    kit.tie_to_ring(layout, head, hole)

        # Take the cell's edges at the ring's implant
        e = r["implant_enclosure"]
        bottom_edge, top_edge = outer[1] - e, outer[3] + e
        half = kit.tap_width() // 2

        # Run the buses one stub's width past opposite ends, so each side's stub clears the other's bus
        stub_width = height
        reach = stub_width + r["met2_space"]
        first, last = lower[0].x0, lower[-1].x1
        top_of_buses = centres[self.sides[0]] + height // 2
        extents = {self.sides[0]: (first - reach, last), self.sides[1]: (first, last + reach)}
        stubs = {self.sides[0]: first - reach, self.sides[1]: last + reach - stub_width}
        for net in self.sides:
            x0, x1 = extents[net]
            yc = centres[net]
            layout.add(kit.metal2, x0, yc - height // 2, x1, yc + height // 2)

            # Run both stubs from the bottom edge to the top of the upper bus, so they are alike
            layout.add(kit.metal2, stubs[net], bottom_edge, stubs[net] + stub_width, top_of_buses)
            layout.label(kit.metal2 + "_label", net, stubs[net] + stub_width // 2, bottom_edge + half)

        # Run the shared net up across the ring to the top edge
        side = r["met2_via_enclosure"]
        layout.add(kit.metal2, stub[0] - side, stub[1] - r["met2_via_enclosure_end"], stub[2] + side, top_edge)
        layout.label(kit.metal2 + "_label", self.shared, axis, top_edge - half)

        # Label vss on the ring's lower left corner
        layout.label(kit.metal1 + "_label", "vss", outer[0] + half, outer[1] + half)

        # Turn a flipped pair upside down, keeping side 1 on the left
        if self.flipped:
            layout.flip()
        x0, y0, _, _ = layout.bbox()
        layout.move(-x0, -y0)
        return layout


def load_pair(recipe):
    """RL1 from vdd to outn on the left and RL2 from vdd to outp on the right, vdd on top."""
    return ResistorPair("loadpair", recipe, "vdd", ("outn", "outp"), ("outp", "outn", "vdd", "vss"),
                        {"outp": "INOUT", "outn": "INOUT", "vdd": "INOUT", "vss": "INOUT"}, "load resistors")


def bias_pair(recipe):
    """RG1 from vcm to inp on the left and RG2 from vcm to inn on the right, vcm at the bottom."""
    return ResistorPair("biaspair", recipe, "vcm", ("inp", "inn"), ("inp", "inn", "vcm", "vss"),
                        {"inp": "INOUT", "inn": "INOUT", "vcm": "INPUT", "vss": "INOUT"}, "gate bias resistors",
                        flipped=True)
