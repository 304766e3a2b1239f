"""Input pair"""

from annulet.kits import drawer
from annulet.layout import Layout, snap
from annulet.netlist import Device, subcircuit
from annulet.primitives.guardring import label_ring


class DiffPair:
    """M1 and M2 interdigitated ABBA in one row, dummies at the ends, inside a guard ring.

    M1 has gate inp and drain outn, M2 gate inn and drain outp; both sources are tail.
    Each unit is two fingers around a shared drain, so a device has fingers / 2 units.
    """

    name = "diffpair"
    ports = ("inp", "inn", "outp", "outn", "tail", "vss")

    def __init__(self, recipe):
        self.recipe = recipe
        if recipe.fingers % 4:
            raise ValueError(f"diffpair: {recipe.fingers} fingers is not a multiple of 4")

    def units(self):
        """Device letter of each two-finger unit, ABBA repeated."""
        return "ABBA" * (self.recipe.fingers // 4)

    def row(self):
        """Gate nets and diffusion-region nets along the row, left to right."""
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
        """One instance per finger, M1 and M2 first, then the dummies (gate vss, shorted to tail)."""
        w = self.recipe.finger_width / 1000
        l = self.recipe.length / 1000
        model = tech.devices["nfet"]
        fingers = {"M1": [], "M2": [], "MD": []}
        gates, regions = self.row()
        for i, gate in enumerate(gates):
            left, right = regions[i], regions[i + 1]
            name = {"inp": "M1", "inn": "M2", "vss": "MD"}[gate]
            drain, source = (left, right) if left != "tail" else (right, left)
            fingers[name].append((drain, gate, source))
        devices = []
        for name, terminals in fingers.items():
            for index, (drain, gate, source) in enumerate(terminals):
                devices.append(Device(f"{name}_{index}", model, (drain, gate, source, "vss"),
                                      {"W": w, "L": l}))
        return devices

    def netlist(self, tech):
        return subcircuit(self.name, self.ports, self.devices(tech),
                          f"input pair, {self.recipe.fingers} fingers of "
                          f"{self.recipe.finger_width} nm by {self.recipe.length} nm per side")

    def draw(self, tech):
        kit = drawer(tech)
        r = tech.rules
        layout = Layout(self.name)
        gates, regions = self.row()
        width = self.recipe.finger_width
        sides = {"inp": "top", "inn": "bottom", "vss": "pad"}
        row = kit.mos_row(layout, gates, regions, width, self.recipe.length, sides)

        # Three metal2 buses across the strips, drains outside, tail in the middle
        buses = ("outn", "tail", "outp")
        via = r["via_size"]
        pitch = via + r["via_space"]
        band = width // 3
        count = max(1, min(3, (band - r["met2_space"] - 2 * r["met2_via_enclosure"] - via) // pitch + 1))
        height = count * via + (count - 1) * r["via_space"] + 2 * r["met2_via_enclosure"]
        if band - height < r["met2_space"]:
            raise ValueError(f"diffpair: finger width {width} nm leaves no room for three metal2 buses")
        first_strip, last_strip = row.strips[0][1], row.strips[-1][1]
        bus_x0 = first_strip - via // 2 - r["met2_via_enclosure_end"]
        bus_x1 = last_strip + via // 2 + r["met2_via_enclosure_end"]
        for k, net in enumerate(buses):
            yc = snap(width * (5 - 2 * k) // 6, tech.grid)
            layout.add(kit.metal2, bus_x0, yc - height // 2, bus_x1, yc + height // 2)
            for strip_net, xc, _ in row.strips:
                if strip_net == net:
                    kit.via_stack(layout, xc, yc, count)
            layout.label(kit.metal2 + "_label", net, snap((bus_x0 + bus_x1) // 2, tech.grid), yc)

        # Gate bars carry the inputs
        for net, bar in row.bars.items():
            layout.label(kit.metal1 + "_label", net, snap((bar.x0 + bar.x1) // 2, tech.grid),
                         snap((bar.y0 + bar.y1) // 2, tech.grid))

        # Ring around everything, with the dummy pads tied to it
        hole = kit.ring_hole(layout)
        outer = kit.tap_ring(layout, *hole)
        for _, pad in row.pads:
            kit.tie_to_ring(layout, pad, hole)
        label_ring(layout, kit, outer[0], outer[1], outer[2])
        return layout
