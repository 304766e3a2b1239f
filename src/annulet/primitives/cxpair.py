"""Neutralization capacitor pair"""

from annulet.kits import drawer
from annulet.layout import Layout
from annulet.netlist import Device, subcircuit


class CxPair:
    """Cx1 from inp to outp and Cx2 from inn to outn, as one cell with the crossing inside it.

    Cx1 stands on the left, its top plate running out to inp on the left edge, and Cx2 is
    its mirror image on the right, running out to inn. The drain nets pass through on two
    metal2 lines from the bottom edge to the top edge, outn left of the axis and outp right
    of it. Each bottom plate drops to a channel below the capacitors and runs across the
    axis to the other side's drain line, so the two branches cross there. The capacitors
    stand beyond the channel's ends, so no part of the crossing lies under either.

    At the crossing the branches must sit on different metals. The channel has two tracks,
    and each branch jogs from the lower track to the upper one on the axis. outp spends a
    stretch on metal4 over the jog and outn an equal stretch on metal4 beside it, so each
    branch makes two changes of metal and holds the same area on metal3 and on metal4.
    Everything else is mirror-symmetric about the axis with the sides swapped.
    """

    name = "cxpair"
    ports = ("inp", "inn", "outp", "outn")
    directions = {"inp": "INOUT", "inn": "INOUT", "outp": "INOUT", "outn": "INOUT"}

    def __init__(self, recipe, through=None):
        """through: distance in nm from the axis to each drain line's centre, least if None."""
        self.recipe = recipe
        self.through = through

    def devices(self):
        sizes = {"width": self.recipe.width, "length": self.recipe.length}
        return [Device("Cx1", "mim", ("inp", "outp"), sizes), Device("Cx2", "mim", ("inn", "outn"), sizes)]

    def netlist(self, tech):
        recipe = self.recipe
        return subcircuit(self.name, self.ports, self.devices(),
                          f"neutralization capacitors, one MIM of {recipe.width} nm by {recipe.length} nm "
                          f"per side", tech)

    def capacitance(self, tech):
        """Each side's Cx in fF at the nominal corner, area and edge terms of the kit's model."""
        return drawer(tech).capacitance(self.recipe.width, self.recipe.length)

    def channel(self, tech):
        """Sizes of the crossing in nm: wire width, via pad length, track pitch, and outp's metal4 reach either side of the axis."""
        r = tech.rules
        kit = drawer(tech)
        size, space = kit.cut_size(kit.via3)

        # Take the widest of the metals' widths and their enclosures of a via2 or via3, to an even grid step
        wire = max(r["met3_width"], r["met4_width"], size + 2 * r["met3_via3_enclosure_end"],
                   size + 2 * r["met4_via3_enclosure"], r["via2_size"] + 2 * r["met3_via2_enclosure"])
        wire = -(-wire // (2 * tech.grid)) * 2 * tech.grid

        # Give a pad of two cuts along the wire the same enclosure at its ends as across it
        pad = 2 * size + space + (wire - size)
        gap = max(r["met3_space"], r["met4_space"])
        pitch = wire + gap
        reach = wire // 2 + gap + pad // 2
        return wire, pad, pitch, reach

    def least_through(self, tech):
        """The nearest the drain lines may come to the axis: outp's via2 just beyond its via3 pad."""
        _, pad, _, reach = self.channel(tech)
        r = tech.rules
        return reach + pad // 2 + r["met3_via2_enclosure"] + r["via2_size"] // 2

    def draw(self, tech):
        kit = drawer(tech)
        r = tech.rules
        layout = Layout(self.name)
        width, length = self.recipe.width, self.recipe.length
        wire, pad, pitch, reach = self.channel(tech)
        half = wire // 2
        least = self.least_through(tech)
        through = least if self.through is None else self.through
        if through < least or through % tech.grid:
            raise ValueError(f"{self.name}: drain lines {through} nm from the axis; they need at least {least} nm, "
                             f"on the {tech.grid} nm grid")

        # Place track B on y = 0 and track A one pitch above; the capacitors keep capm.11 above A
        lower, upper = 0, pitch
        capm_y0 = upper + half + r["capm_met3_space"]

        # outp is on metal4 from -reach on B over the jog to +reach on A. outn's metal4 stretch of
        # the same length starts one space clear of it on B, and outn's bottom plate drops beyond it.
        first = reach
        last = first + 2 * reach + pitch
        drop = last + pad // 2
        size = r["via2_size"]
        end = through + size // 2 + r["met3_via2_enclosure"]
        if end + r["met3_space"] > drop:
            raise ValueError(f"{self.name}: drain lines {through} nm from the axis reach the bottom plates' drops; "
                             f"they may stand at most {drop - r['met3_space'] - size // 2 - r['met3_via2_enclosure']} nm "
                             f"from the axis")

        # Start each bottom plate at its drop, so the crossing lies under neither capacitor. With
        # outn's metal4 stretch under Cx2, an extraction read 0.06 fF more from inn to outn than
        # from inp to outp.
        e = r["met3_capm_enclosure"]
        capm_x0 = drop + e

        # Draw the right half: Cx2, its top plate out to inn, its drop and outp's drain line
        right = Layout(self.name)
        plate, metal = kit.mim(right, capm_x0, capm_y0, width, length)
        right.add(kit.metal4, metal.x0, metal.y0, plate.x1, metal.y1)
        right.label(kit.metal4 + "_label", "inn", plate.x1 - half, (metal.y0 + metal.y1) // 2)
        right.add(kit.metal3, drop, lower - half, drop + wire, plate.y0)
        bottom, top = lower - half, plate.y1
        right.add(kit.metal2, through - half, bottom, through + half, top)
        right.label(kit.metal2 + "_label", "outp", through, bottom + half)
        right.label(kit.metal2 + "_label", "outp", through, top - half)
        right.add(kit.via2, through - size // 2, upper - size // 2, through + size // 2, upper + size // 2)

        # Mirror it onto the left with the sides swapped: Cx1, inp and outn's drain line
        swap = {"inn": "inp", "outp": "outn"}
        for rect in right.rects:
            layout.add(rect.layer, rect.x0, rect.y0, rect.x1, rect.y1)
            layout.add(rect.layer, -rect.x1, rect.y0, -rect.x0, rect.y1)
        for label in right.labels:
            layout.label(label.layer, label.text, label.x, label.y)
            layout.label(label.layer, swap[label.text], -label.x, label.y)

        # outp: metal3 along B from its drop, metal4 over the jog, metal3 along A to its drain line
        layout.add(kit.metal3, -(drop + wire), lower - half, -(reach - pad // 2), lower + half)
        self.via_pad(layout, kit, -reach, lower)
        layout.add(kit.metal4, -(reach + pad // 2), lower - half, half, lower + half)
        layout.add(kit.metal4, -half, lower + half, half, upper - half)
        layout.add(kit.metal4, -half, upper - half, reach + pad // 2, upper + half)
        self.via_pad(layout, kit, reach, upper)
        layout.add(kit.metal3, reach - pad // 2, upper - half, end, upper + half)

        # outn: metal3 along B from its drop with its metal4 stretch on the way, then the jog and A on metal3
        layout.add(kit.metal3, last - pad // 2, lower - half, drop + wire, lower + half)
        self.via_pad(layout, kit, last, lower)
        layout.add(kit.metal4, first - pad // 2, lower - half, last + pad // 2, lower + half)
        self.via_pad(layout, kit, first, lower)
        layout.add(kit.metal3, -half, lower - half, first + pad // 2, lower + half)
        layout.add(kit.metal3, -half, lower + half, half, upper - half)
        layout.add(kit.metal3, -end, upper - half, half, upper + half)

        x0, y0, _, _ = layout.bbox()
        layout.move(-x0, -y0)
        return layout

    @staticmethod
    def via_pad(layout, kit, xc, yc):
        """Two via3 cuts along x centred on (xc, yc); the caller draws the metals around them."""
        size, space = kit.cut_size(kit.via3)
        span = 2 * size + space
        kit.cut_grid(layout, kit.via3, xc - span // 2, yc - size // 2, xc + span // 2, yc + size // 2)
