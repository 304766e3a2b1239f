"""The driver stage, composed from the primitives"""

from dataclasses import dataclass

from annulet.kits import drawer
from annulet.layout import Layout, Rect
from annulet.primitives.cxpair import CxPair
from annulet.primitives.diffpair import DiffPair
from annulet.primitives.resistorpair import bias_pair, load_pair
from annulet.primitives.tailmirror import TailMirror


class Driver:
    """The neutralized differential driver stage, or its reference with the two MIMs left out.

    From top to bottom the cells stand on the vertical axis: loadpair, cxpair, diffpair,
    tailmirror and biaspair (Annulet architecture, section The block). Side 1 (M1, RL1,
    RG1, inp and outn) is on the left and side 2 its mirror image on the right.
    """

    ports = ("inp", "inn", "outp", "outn", "vcm", "ibias", "vdd", "vss")
    directions = {"inp": "INPUT", "inn": "INPUT", "outp": "OUTPUT", "outn": "OUTPUT", "vcm": "INPUT",
                  "ibias": "INPUT", "vdd": "INOUT", "vss": "INOUT"}

    # Give each cell's instance name and the block's nets on its ports, in the cell's port order
    WIRING = {
        "loadpair": ("Xload", ("outp", "outn", "vdd", "vss")),
        "cxpair": ("Xcx", ("inp", "inn", "outp", "outn")),
        "diffpair": ("Xpair", ("inp", "inn", "outp", "outn", "tail", "vss")),
        "tailmirror": ("Xtail", ("ibias", "tail", "vss")),
        "biaspair": ("Xbias", ("inp", "inn", "vcm", "vss")),
    }

    def __init__(self, recipe, with_cx=True, through=None):
        """through: distance in nm from the axis to cxpair's drain lines, least if None."""
        self.recipe = recipe
        self.with_cx = with_cx
        self.name = "driver" if with_cx else "driver_nocx"
        self.cx = CxPair(recipe.cxpair, through)

    def cells(self):
        """The five cells from top to bottom."""
        recipe = self.recipe
        return [load_pair(recipe.loadpair), self.cx, DiffPair(recipe.diffpair), TailMirror(recipe.tailmirror),
                bias_pair(recipe.biaspair)]

    def netlist(self, tech):
        """The cells' subcircuits, then the block's; driver_nocx leaves cxpair's subcircuit and instance out."""
        cells = [cell for cell in self.cells() if self.with_cx or cell.name != "cxpair"]
        parts = [cell.netlist(tech) for cell in cells]
        lines = [f"* {self.title()}", f".subckt {self.name} {' '.join(self.ports)}"]
        for cell in cells:
            instance, nets = self.WIRING[cell.name]
            if len(nets) != len(cell.ports):
                raise ValueError(f"{self.name}: {cell.name} has ports {cell.ports}, wired to {nets}")
            lines.append(f"{instance} {' '.join(nets)} {cell.name}")
        lines.append(f".ends {self.name}")
        return "".join(parts) + "\n".join(lines) + "\n"

    def draw(self, tech):
        """Stack the five cells on the axis and route between them; driver_nocx then drops the MIMs' top plates and their cuts."""
        kit = drawer(tech)
        r = tech.rules
        wire = self.cx.channel(tech)[0]
        half = wire // 2
        m2, m3, m4 = kit.metal2, kit.metal3, kit.metal4
        inset = r["implant_enclosure"]

        # Leave room between cells for one metal2 jog with metal2 space on both sides, and keep the
        # rings' psdm apart by psd.2 where two rings face each other
        jog_gap = -(-(wire + 2 * r["met2_space"]) // (2 * tech.grid)) * 2 * tech.grid
        ring_gap = -(-r["implant_space"] // (2 * tech.grid)) * 2 * tech.grid

        # Stack from the bottom: biaspair, tailmirror, diffpair, cxpair, loadpair, each centred on x = 0
        load, cx, pair, mirror, bias = self.cells()
        gaps = {"biaspair": 0, "tailmirror": jog_gap, "diffpair": ring_gap, "cxpair": jog_gap, "loadpair": jog_gap}
        block = Layout(self.name)
        placed = {}
        y = 0
        for cell in (bias, mirror, pair, cx, load):
            y += gaps[cell.name]
            layout = cell.draw(tech)
            x0, y0, x1, y1 = layout.bbox()
            if (x1 - x0) % (2 * tech.grid):
                raise ValueError(f"{self.name}: {cell.name} is {x1 - x0} nm wide and has no axis on the grid")
            dx, dy = -(x1 - x0) // 2 - x0, y - y0
            layout.move(dx, dy)
            placed[cell.name] = Placed(cell.name, layout, (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
            block.rects += layout.rects
            y = y1 + dy
        load, cx, pair, mirror, bias = (placed[name] for name in ("loadpair", "cxpair", "diffpair", "tailmirror",
                                                                   "biaspair"))
        edge = max(cell.half for cell in placed.values())

        # Draw side 1's routes; side 2's are their mirror images
        left = Layout(self.name)

        # outn from loadpair's bottom down to cxpair's drain line, and out to the left edge on metal2
        upper, lower = load.stub("outn", "bottom"), cx.stub("outn", "top")
        band = (cx.box[3] + load.box[1]) // 2
        left.add(m2, upper.x0, band - half, upper.x1, upper.y0)
        left.add(m2, lower.x0, lower.y1, lower.x1, band + half)
        left.add(m2, -edge, band - half, lower.x1, band + half)

        # outn from cxpair's drain line down to diffpair's drain port, jogging where they differ
        upper, lower = cx.stub("outn", "bottom"), pair.stub("outn", "top")
        band = (pair.box[3] + cx.box[1]) // 2
        left.add(m2, upper.x0, band - half, upper.x1, upper.y0)
        left.add(m2, lower.x0, lower.y1, lower.x1, band + half)
        left.add(m2, min(upper.x0, lower.x0), band - half, max(upper.x1, lower.x1), band + half)

        # inp: a metal3 line down the left edge from cxpair's top plate to the jog above biaspair
        line = (-edge, -edge + wire)
        top_plate = cx.stub("inp", "left")
        middle = (top_plate.y0 + top_plate.y1) // 2
        jog = (mirror.box[1] + bias.box[3]) // 2
        left.add(m3, line[0], jog - half, line[1], middle + half)

        # Run cxpair's top plate out on metal4 and down onto the line through via3
        left.add(m4, line[0], middle - half, top_plate.x0, middle + half)
        self.landing(left, kit, kit.via3, line, middle)

        # Run diffpair's gate port out on metal2 and up onto the line through via2
        gate = pair.stub("inp", "left")
        middle = (gate.y0 + gate.y1) // 2
        left.add(m2, line[0], middle - half, gate.x0, middle + half)
        self.landing(left, kit, kit.via2, line, middle)

        # Jog biaspair's inp out to the line above biaspair and up through via2
        stub = bias.stub("inp", "top")
        left.add(m2, stub.x0, stub.y1, stub.x1, jog + half)
        left.add(m2, line[0], jog - half, stub.x1, jog + half)
        self.landing(left, kit, kit.via2, line, jog)

        # Tie loadpair's ring to diffpair's on metal1, down beside cxpair and across the two gaps
        strap = (-(cx.half + r["met1_space"] + wire), -(cx.half + r["met1_space"]))
        top_ring, bottom_ring = load.ring("bottom", inset), pair.ring("top", inset)
        high = (cx.box[3] + load.box[1]) // 2
        low = (pair.box[3] + cx.box[1]) // 2
        left.add(kit.metal1, strap[0], low - half, strap[1], high + half)
        if top_ring and bottom_ring:
            for ring, y, end in ((top_ring, high, top_ring.y1), (bottom_ring, low, bottom_ring.y0)):
                reach = max(strap[0], ring.x0)
                left.add(kit.metal1, strap[0], y - half, max(strap[1], reach + wire), y + half)
                left.add(kit.metal1, reach, min(y - half, end), reach + wire, max(y + half, end))

        for rect in left.rects:
            block.add(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1)
            block.add(rect.layer, -rect.x1, rect.y0, -rect.x0, rect.y1)

        # tail straight down from diffpair to tailmirror, at the narrower stub's width
        upper, lower = pair.stub("tail", "bottom"), mirror.stub("tail", "top")
        narrow = min((upper, lower), key=lambda rect: rect.width)
        block.add(m2, narrow.x0, lower.y1, narrow.x1, upper.y0)

        # ibias from tailmirror's bottom up onto metal3 above biaspair, and down the axis to the bottom edge
        stub = mirror.stub("ibias", "bottom")
        block.add(m2, stub.x0, jog - half, stub.x1, stub.y0)
        self.landing(block, kit, kit.via2, (-half, half), jog)
        block.add(m3, -half, bias.box[1], half, jog + half)

        # Tie each ring to the next one down across its gap on metal1, over the narrower ring's side
        for upper_cell, lower_cell in ((pair, mirror), (mirror, bias)):
            above, below = upper_cell.ring("bottom", inset), lower_cell.ring("top", inset)
            if above and below:
                x0, x1 = max(above.x0, below.x0), min(above.x1, below.x1)
                block.add(kit.metal1, x0, below.y0, x1, above.y1)

        # Label the block's ports on its edges
        bottom, top = bias.box[1], load.box[3]
        block.label(m2 + "_label", "vdd", 0, top - half)
        block.label(m2 + "_label", "vcm", 0, bottom + half)
        block.label(m3 + "_label", "ibias", 0, bottom + half)
        outn = (cx.box[3] + load.box[1]) // 2
        for sign, net, out in ((-1, "inp", "outn"), (1, "inn", "outp")):
            block.label(m3 + "_label", net, sign * (edge - half), jog + wire)
            block.label(m2 + "_label", out, sign * (edge - half), outn)
        ring = bias.ring("bottom", inset) or load.ring("top", inset)
        block.label(kit.metal1 + "_label", "vss", ring.x0 + ring.height // 2, (ring.y0 + ring.y1) // 2)

        # Leave the MIMs out of the reference: their top plates and the cuts onto them
        if not self.with_cx:
            plates = [rect for rect in block.rects if rect.layer == "capm"]
            block.rects = [rect for rect in block.rects if rect.layer != "capm" and not (
                rect.layer == kit.via3 and any(inside(rect, plate) for plate in plates))]

        x0, y0, _, _ = block.bbox()
        block.move(-x0, -y0)
        return block

    @staticmethod
    def landing(layout, kit, cut, line, yc):
        """Two cuts along a vertical line centred on yc, with the line's width of metal over them."""
        size, space = kit.cut_size(cut)
        span = 2 * size + space
        x0 = (line[0] + line[1]) // 2 - size // 2
        kit.cut_grid(layout, cut, x0, yc - span // 2, x0 + size, yc + span // 2)
        above = {kit.via2: kit.metal3, kit.via3: kit.metal4}[cut]
        below = {kit.via2: kit.metal2, kit.via3: kit.metal3}[cut]
        enclosure = (line[1] - line[0] - size) // 2
        for layer in (above, below):
            layout.add(layer, line[0], yc - span // 2 - enclosure, line[1], yc + span // 2 + enclosure)

    def title(self):
        if self.with_cx:
            return "driver stage: load pair, neutralization capacitors, input pair, tail mirror and bias pair"
        return "driver stage without its two MIMs, the reference of the isolation row"


@dataclass
class Placed:
    """One cell's layout moved into the block, with its box there."""

    name: str
    layout: Layout
    box: tuple          # (x0, y0, x1, y1) in the block, nm

    @property
    def half(self):
        return (self.box[2] - self.box[0]) // 2

    def stub(self, net, edge):
        """The port's metal under its label on one edge: the rectangle that reaches that edge."""
        x0, y0, x1, y1 = self.box
        for label in self.layout.labels:
            if label.text != net:
                continue
            layer = label.layer.removesuffix("_label")
            for rect in self.layout.rects:
                if rect.layer != layer or not (rect.x0 <= label.x <= rect.x1 and rect.y0 <= label.y <= rect.y1):
                    continue
                reached = {"top": rect.y1 == y1, "bottom": rect.y0 == y0, "left": rect.x0 == x0,
                           "right": rect.x1 == x1}
                if reached[edge]:
                    return rect
        raise ValueError(f"{self.name}: no {net} port on its {edge} edge")

    def ring(self, side, inset):
        """The metal1 of the guard ring's top or bottom side: the widest metal1 that lies inset from that edge.

        None where the cell draws no ring side there, so the block has nothing to tie; the ring
        check then finds the ring open or missing.
        """
        x0, y0, x1, y1 = self.box
        found = [rect for rect in self.layout.rects if rect.layer == "met1" and rect.width > rect.height
                 and (rect.y1 == y1 - inset if side == "top" else rect.y0 == y0 + inset)]
        return max(found, key=lambda rect: rect.width) if found else None


def inside(rect, outer):
    return outer.x0 <= rect.x0 and rect.x1 <= outer.x1 and outer.y0 <= rect.y0 and rect.y1 <= outer.y1
