"""Input pair"""

from annulet.kits import drawer
from annulet.layout import Layout, snap
from annulet.netlist import finger, numbered, subcircuit


class DiffPair:
    """M1 and M2 interdigitated ABBA BAAB in one upright row, dummies at the ends, inside a guard ring.

    M1 has gate inp and drain outn, M2 gate inn and drain outp; both sources are tail.
    Each unit is two fingers around a shared drain, so a device has fingers / 2 units.
    The ports sit on the edges of the block's floorplan: inp left, inn right, outn and
    outp on top either side of the axis, and tail at the bottom on the axis.
    """

    name = "diffpair"
    ports = ("inp", "inn", "outp", "outn", "tail", "vss")
    directions = {"inp": "INPUT", "inn": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT", "tail": "INOUT",
                  "vss": "INOUT"}

    def __init__(self, recipe):
        self.recipe = recipe
        if recipe.fingers % 4:
            raise ValueError(f"diffpair: {recipe.fingers} fingers is not a multiple of 4")

    def units(self):
        """Device letter of each two-finger unit: blocks of ABBA and BAAB in turn, the last one BAAB.

        The tail strip at a row end carries one finger's current, as the dummy beside it carries
        none, where every other tail strip carries two. Ending on BAAB gives each device one row
        end, so both see the same source drop; with M1 at both ends the extracted outputs parted
        by 2.5 mV. A row of one block cannot split its ends, and keeps ABBA.
        """
        blocks = self.recipe.fingers // 4
        if blocks == 1:
            return "ABBA"
        return "".join("BAAB" if k % 2 else "ABBA" for k in range(blocks - 1)) + "BAAB"

    def row(self):
        """Gate nets and diffusion-region nets along the row, from the bottom end of the upright cell."""
        nets = {"A": ("inp", "outn"), "B": ("inn", "outp")}
        dummies = self.recipe.dummies
        gates = ["vss"] * dummies
        regions = ["tail"] * (dummies + 1)
        for unit in self.units():
            gate, drain = nets[unit]
            gates += [gate, gate]
            regions += [drain, "tail"]
        gates += ["vss"] * dummies
        regions += ["tail"] * dummies
        return gates, regions

    def devices(self, tech):
        """One instance per finger, M1 and M2 first, then the dummies (gate vss, shorted to tail), each with
        the junctions of its drawn drain and source."""
        recipe = self.recipe
        fingers = {"M1": [], "M2": [], "MD": []}
        gates, regions = self.row()
        sides = drawer(tech).junctions(regions, recipe.finger_width)
        for i, gate in enumerate(gates):
            name = {"inp": "M1", "inn": "M2", "vss": "MD"}[gate]

            # Take the drain on the side that is not tail, a dummy's on its right
            drain, source = (0, 1) if regions[i] != "tail" else (1, 0)
            nets = (regions[i + drain], gate, regions[i + source])
            sizes = finger(recipe.finger_width, recipe.length, sides[i][drain], sides[i][source])
            fingers[name].append((nets, sizes))
        return numbered(fingers, "nfet", "vss")

    def netlist(self, tech):
        return subcircuit(self.name, self.ports, self.devices(tech),
                          f"input pair, {self.recipe.fingers} fingers of "
                          f"{self.recipe.finger_width} nm by {self.recipe.length} nm per side", tech)

    def buses(self, kit):
        """Via count and centre line of each metal2 bus across the row, outn, tail and outp."""
        r = kit.rule
        width = self.recipe.finger_width
        band = width // 3
        fits = (band - r["met2_space"] - 2 * r["met2_via_enclosure"] - r["via_size"]) // (r["via_size"] + r["via_space"]) + 1
        count = max(1, min(3, fits))
        height = kit.via_span(count) + 2 * r["met2_via_enclosure"]
        if band - height < r["met2_space"]:
            raise ValueError(f"diffpair: finger width {width} nm leaves no room for three metal2 buses")

        # Mirror the drain buses about the row's middle, so both drains see the same wiring
        edge = snap(width // 6, kit.grid)
        centres = {"outn": width - edge, "tail": snap(width // 2, kit.grid), "outp": edge}
        return count, height, centres

    def drain_offset(self, tech):
        """Distance in nm from the axis to each drain port on the top edge, from the drain buses' centres."""
        centres = self.buses(drawer(tech))[2]
        return (centres["outn"] - centres["outp"]) // 2

    def draw(self, tech):
        """Draw the row along x with M1's bar on top, then turn it so M1's bar lies on the left edge."""
        kit = drawer(tech)
        r = tech.rules
        layout = Layout(self.name)
        gates, regions = self.row()
        width = self.recipe.finger_width
        count, height, centres = self.buses(kit)
        row = kit.mos_row(layout, gates, regions, width, self.recipe.length,
                          {"inp": "top", "inn": "bottom", "vss": "pad"})

        # Join every source and drain strip to its bus
        for net, xc, _ in row.strips:
            kit.via_array(layout, xc, centres[net], rows=count)

        # Join the middle of each gate bar to its port stub
        span = row.bars["inp"]
        middle = snap((span.x0 + span.x1) // 2, tech.grid)
        stubs = {}
        for net, bar in row.bars.items():
            stubs[net] = kit.via_array(layout, middle, (bar.y0 + bar.y1) // 2, columns=count, ends="x")

        # Surround everything with the ring and tie the dummy pads to it
        hole = kit.ring_hole(layout)
        outer = kit.tap_ring(layout, *hole)
        for _, pad in row.pads:
            kit.tie_to_ring(layout, pad, hole)

        # Take the cell's edges at the ring's implant, where every port ends
        e = r["implant_enclosure"]
        edge = (outer[0] - e, outer[1] - e, outer[2] + e, outer[3] + e)
        half = kit.tap_width() // 2

        # Run the drain buses out past the far row end and tail past the near end
        first, last = row.strips[0][1], row.strips[-1][1]
        reach = r["via_size"] // 2 + r["met2_via_enclosure_end"]
        for net, yc in centres.items():
            if net == "tail":
                # Centre tail exactly, one grid step taller where the finger width is an odd number of steps
                y0 = (width - height - (width - height) % (2 * tech.grid)) // 2
                layout.add(kit.metal2, edge[0], y0, last + reach, width - y0)
                layout.label(kit.metal2 + "_label", net, edge[0] + half, yc)
            else:
                y0 = yc - height // 2
                layout.add(kit.metal2, first - reach, y0, edge[2], y0 + height)
                layout.label(kit.metal2 + "_label", net, edge[2] - half, yc)

        # Run the gate stubs out, inp past the top side and inn past the bottom
        side, end = r["met2_via_enclosure"], r["met2_via_enclosure_end"]
        for net, (x0, y0, x1, y1) in stubs.items():
            if net == "inp":
                layout.add(kit.metal2, x0 - side, y0 - end, x1 + side, edge[3])
                layout.label(kit.metal2 + "_label", net, middle, edge[3] - half)
            else:
                layout.add(kit.metal2, x0 - side, edge[1], x1 + side, y1 + end)
                layout.label(kit.metal2 + "_label", net, middle, edge[1] + half)

        # Label vss on the ring corner that ends up at the bottom left
        layout.label(kit.metal1 + "_label", "vss", outer[0] + half, outer[3] - half)

        # Turn the row upright and put the cell's lower left corner at the origin
        layout.turn()
        x0, y0, _, _ = layout.bbox()
        layout.move(-x0, -y0)
        return layout
