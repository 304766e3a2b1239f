"""SKY130 device drawer"""

from dataclasses import dataclass

from annulet.layout import snap
from annulet.tech import pdk_root


def spread(start, end, size, space, grid):
    """Place as many cuts of one size as fit in [start, end], centred, on the grid."""
    room = end - start
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    first = start + snap((room - used) // 2, grid)
    return [first + i * (size + space) for i in range(count)]


@dataclass
class Row:
    """Where a finger row put its terminals, for the primitive to route."""

    strips: list      # (net, x centre, met1 rect) for each source/drain region
    bars: dict        # net -> met1 rect of the gate bar
    pads: list        # (net, li rect) for each dummy gate pad


class Drawer:
    """Draws SKY130 devices from the technology's rules, in integer nm."""

    def __init__(self, tech):
        self.tech = tech
        self.grid = tech.grid
        self.rule = tech.rules
        self.metal1 = tech.routing["metal1"]
        self.metal2 = tech.routing["metal2"]
        self.via1 = tech.routing["via1"]
        self.metal3 = tech.routing["metal3"]
        self.metal4 = tech.routing["metal4"]
        self.via2 = tech.routing["via2"]
        self.via3 = tech.routing["via3"]

    # Cut arrays

    def cuts_x(self, layout, layer, size, space, x0, x1, y0):
        placed = spread(x0, x1, size, space, self.grid)
        for x in placed:
            layout.add(layer, x, y0, x + size, y0 + size)
        return placed

    def cuts_y(self, layout, layer, size, space, y0, y1, x0):
        placed = spread(y0, y1, size, space, self.grid)
        for y in placed:
            layout.add(layer, x0, y, x0 + size, y + size)
        return placed

    # Via from metal1 to metal2

    def via_span(self, count):
        """Length of a line of via1 cuts."""
        r = self.rule
        return count * r["via_size"] + (count - 1) * r["via_space"]

    def via_array(self, layout, xc, yc, columns=1, rows=1, ends="y"):
        """Via1 cuts centred on (xc, yc) with a metal1 landing pad; ends names the axis of the wider enclosure."""
        if ends not in ("x", "y"):
            raise ValueError(f"{layout.name}: via ends {ends!r} is not x or y")
        r = self.rule
        size, space = r["via_size"], r["via_space"]
        width, height = self.via_span(columns), self.via_span(rows)
        x0, y0 = xc - width // 2, yc - height // 2
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                layout.add(self.via1, x, y, x + size, y + size)
        side, end = r["met1_via_enclosure"], r["met1_via_enclosure_end"]
        ex, ey = (side, end) if ends == "y" else (end, side)
        layout.add(self.metal1, x0 - ex, y0 - ey, x0 + width + ex, y0 + height + ey)
        return (x0, y0, x0 + width, y0 + height)

    def cut_size(self, cut):
        """Size and space of one cut layer above metal1, from the rules."""
        r = self.rule
        names = {self.via1: "via", self.via2: "via2", self.via3: "via3"}
        if cut not in names:
            raise ValueError(f"{cut!r} is no via layer of {self.tech.path.name}")
        return r[f"{names[cut]}_size"], r[f"{names[cut]}_space"]

    def cut_grid(self, layout, cut, x0, y0, x1, y1):
        """As many cuts of one via layer as fit in (x0, y0, x1, y1), centred on the grid; returns their bounding box."""
        size, space = self.cut_size(cut)
        xs = spread(x0, x1, size, space, self.grid)
        ys = spread(y0, y1, size, space, self.grid)
        if not xs or not ys:
            raise ValueError(f"{layout.name}: {x1 - x0} by {y1 - y0} nm holds no {cut} cut")
        for x in xs:
            for y in ys:
                layout.add(cut, x, y, x + size, y + size)
        return (xs[0], ys[0], xs[-1] + size, ys[-1] + size)

    # MIM capacitor

    def mim(self, layout, x0, y0, width, length):
        """A cap_mim_m3_1 whose top plate spans width along x and length along y from (x0, y0).

        Draws the top plate (capm), the met3 bottom plate around it by capm.3, the via3 array
        onto the top plate by capm.4 and met4 over the array by m4.3. Returns the bottom
        plate and the met4 as rectangles, for the primitive to route.
        """
        r = self.rule
        if min(width, length) < r["capm_width"]:
            raise ValueError(f"{layout.name}: MIM of {width} by {length} nm is under {r['capm_width']} nm (capm.1)")
        for value, name in ((width, "MIM width"), (length, "MIM length")):
            if value % self.grid:
                raise ValueError(f"{layout.name}: {name} {value} nm is off the {self.grid} nm grid")
        top = layout.add("capm", x0, y0, x0 + width, y0 + length)
        e = r["met3_capm_enclosure"]
        plate = layout.add(self.metal3, top.x0 - e, top.y0 - e, top.x1 + e, top.y1 + e)
        inset = r["capm_via3_enclosure"]
        cuts = self.cut_grid(layout, self.via3, top.x0 + inset, top.y0 + inset, top.x1 - inset, top.y1 - inset)
        m = r["met4_via3_enclosure"]
        metal = layout.add(self.metal4, cuts[0] - m, cuts[1] - m, cuts[2] + m, cuts[3] + m)
        return plate, metal

    def capacitance(self, width, length):
        """A cap_mim_m3_1's capacitance in fF at the nominal corner, from the technology's figures of the kit's model."""
        figures = self.tech.figures
        grow = figures["mim_edge_growth"]
        return figures["mim_area_cap"] * (width + grow) * (length + grow) / 1e6

    # Taps

    def tap_strip(self, layout, x0, y0, x1, y1, licon_keep, mcon_keep):
        """A contacted p+ tap strip up to metal1; cuts keep off the strip's two ends."""
        r = self.rule
        horizontal = x1 - x0 >= y1 - y0
        across = (y1 - y0) if horizontal else (x1 - x0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        need = r["licon_size"] + 2 * r["met1_mcon_enclosure_end"]
        if across < need:
            raise ValueError(f"{layout.name}: tap strip {across} nm wide is under {need} nm")
        if (x1 - x0) * (y1 - y0) < r["tap_area"]:
            raise ValueError(f"{layout.name}: tap strip of {(x1 - x0) * (y1 - y0)} nm2 is under psd.10b")
        e = r["implant_enclosure"]
        layout.add("tap", x0, y0, x1, y1)
        layout.add("psdm", x0 - e, y0 - e, x1 + e, y1 + e)
        layout.add("li", x0, y0, x1, y1)
        layout.add(self.metal1, x0, y0, x1, y1)
        licon, mcon = r["licon_size"], r["mcon_size"]
        if horizontal:
            yl = snap((y0 + y1 - licon) // 2, self.grid)
            ym = snap((y0 + y1 - mcon) // 2, self.grid)
            licons = self.cuts_x(layout, "licon", licon, r["licon_space"], x0 + licon_keep, x1 - licon_keep, yl)
            mcons = self.cuts_x(layout, "mcon", mcon, r["mcon_space"], x0 + mcon_keep, x1 - mcon_keep, ym)
        else:
            xl = snap((x0 + x1 - licon) // 2, self.grid)
            xm = snap((x0 + x1 - mcon) // 2, self.grid)
            licons = self.cuts_y(layout, "licon", licon, r["licon_space"], y0 + licon_keep, y1 - licon_keep, xl)
            mcons = self.cuts_y(layout, "mcon", mcon, r["mcon_space"], y0 + mcon_keep, y1 - mcon_keep, xm)

        # Refuse a strip too short to hold both cuts, which would leave its tap floating
        for cuts, name in ((licons, "licon"), (mcons, "mcon")):
            if not cuts:
                raise ValueError(f"{layout.name}: tap strip {length} nm long holds no {name}")

    def tap_width(self):
        """Width of a ring or row: the contact with its one-direction enclosure of metal1 on each side."""
        r = self.rule
        return r["licon_size"] + 2 * max(r["met1_mcon_enclosure_end"], r["tap_licon_enclosure_end"] // 2)

    def tap_row(self, layout, x0, y0, length):
        width = self.tap_width()
        r = self.rule
        self.tap_strip(layout, x0, y0, x0 + length, y0 + width,
                       r["tap_licon_enclosure_end"], r["met1_mcon_enclosure_end"])
        return (x0, y0, x0 + length, y0 + width)

    def ring_hole(self, layout, clearance=300):
        """The hole of a ring around all that is drawn, clearance beyond it."""
        # Keep 300 nm clear by default, above difftap.3 (270 nm), so nsdm and psdm of 125 nm never meet
        x0, y0, x1, y1 = layout.bbox()
        c = clearance
        return tuple(snap(v, self.grid) for v in (x0 - c, y0 - c, x1 + c, y1 + c))

    def tie_to_ring(self, layout, pad, hole):
        """Run a dummy pad's li sideways into the ring's middle."""
        middle = self.tap_width() // 2
        if pad.x0 - hole[0] < hole[2] - pad.x1:
            layout.add("li", hole[0] - middle, pad.y0, pad.x1, pad.y1)
        else:
            layout.add("li", pad.x0, pad.y0, hole[2] + middle, pad.y1)

    def tap_ring(self, layout, x0, y0, x1, y1):
        """A closed tap ring whose hole is (x0, y0, x1, y1); returns the outer box."""
        r = self.rule
        w = self.tap_width()
        end_licon = r["tap_licon_enclosure_end"]
        end_mcon = r["met1_mcon_enclosure_end"]
        self.tap_strip(layout, x0 - w, y0 - w, x1 + w, y0, end_licon, end_mcon)
        self.tap_strip(layout, x0 - w, y1, x1 + w, y1 + w, end_licon, end_mcon)

        # Keep side cuts a cut space clear of the corner cuts
        corner_licon = (w - r["licon_size"]) // 2
        corner_mcon = (w - r["mcon_size"]) // 2
        side_licon = r["licon_space"] - corner_licon
        side_mcon = r["mcon_space"] - corner_mcon
        self.tap_strip(layout, x0 - w, y0, x0, y1, side_licon, side_mcon)
        self.tap_strip(layout, x1, y0, x1 + w, y1, side_licon, side_mcon)
        return (x0 - w, y0 - w, x1 + w, y1 + w)

    # MOS finger row

    def inner_region(self):
        """Width of a contacted diffusion region between two gates."""
        r = self.rule
        return 2 * r["licon_gate_space"] + r["licon_size"]

    def end_region(self):
        """Width of the contacted diffusion region at a row end."""
        r = self.rule
        return max(r["diff_gate_extension"],
                   r["licon_gate_space"] + r["licon_size"] + r["diff_licon_enclosure"])

    def junctions(self, regions, width):
        """Area in nm2 and perimeter in nm of the diffusion on each side of each finger of a row that
        mos_row draws with these regions, as (left, right) pairs of (area, perimeter).

        A region between two gates is shared: each finger takes half its area and half its whole
        perimeter, gate edges included, as Magic's extraction writes them. An end region goes whole
        to its one finger. Magic gives a finger whose two sides are one net, such as a dummy, only
        one of its two regions and nothing for the other; here every finger gets both, as drawn.
        """
        inner, end = self.inner_region(), self.end_region()
        last = len(regions) - 1
        shares = []
        for index in range(len(regions)):
            extent, count = (end, 1) if index in (0, last) else (inner, 2)
            area, rest = divmod(extent * width, count)
            if rest:
                raise ValueError(f"a shared region of {extent} by {width} nm does not halve into whole nm2")
            shares.append((area, 2 * (extent + width) // count))
        return [(shares[i], shares[i + 1]) for i in range(last)]

    def bar_offset(self):
        """Distance from the diffusion edge to a gate bar: endcap of the other gates plus poly space."""
        r = self.rule
        return r["poly_gate_extension"] + r["poly_space"]

    def bar_height(self):
        r = self.rule
        return r["licon_size"] + 2 * r["poly_licon_enclosure"]

    def poly_contact(self, layout, x0, x1, y0, to_metal1=True):
        """A contacted poly bar from x0 to x1 with its bottom at y0, up to metal1 or li."""
        r = self.rule
        licon = r["licon_size"]
        layout.add("poly", x0, y0, x1, y0 + self.bar_height())
        yl = y0 + r["poly_licon_enclosure"]
        xs = spread(x0 + r["poly_licon_enclosure_end"], x1 - r["poly_licon_enclosure_end"],
                    licon, r["licon_space"], self.grid)
        if not xs:
            raise ValueError(f"{layout.name}: poly bar from {x0} to {x1} holds no contact")
        for x in xs:
            layout.add("licon", x, yl, x + licon, yl + licon)
        n = r["npc_licon_enclosure"]
        layout.add("npc", xs[0] - n, yl - n, xs[-1] + licon + n, yl + licon + n)
        li = layout.add("li", xs[0] - r["li_licon_enclosure_end"], yl,
                        xs[-1] + licon + r["li_licon_enclosure_end"], yl + licon)
        if not to_metal1:
            return li
        mcon = r["mcon_size"]
        ym = yl + (licon - mcon) // 2
        metal_cuts = spread(li.x0, li.x1, mcon, r["mcon_space"], self.grid)
        for x in metal_cuts:
            layout.add("mcon", x, ym, x + mcon, ym + mcon)
        e, end = r["met1_mcon_enclosure"], r["met1_mcon_enclosure_end"]
        return layout.add(self.metal1, metal_cuts[0] - end, ym - e, metal_cuts[-1] + mcon + end, ym + mcon + e)

    def mos_row(self, layout, gates, regions, width, length, sides):
        """Draw one nfet finger row along x.

        gates: net of each gate; regions: net of each of the len(gates) + 1 diffusion
        regions; sides: for each gate net, "top" or "bottom" for its contact bar, or
        "pad" for a dummy gate contacted at both ends. Every bar spans every gate that
        is not a dummy, so all bars have the same length.
        """
        r = self.rule
        if len(regions) != len(gates) + 1:
            raise ValueError(f"{layout.name}: a row of n gates needs n + 1 diffusion regions")
        for net, side in sides.items():
            if side not in ("top", "bottom", "pad"):
                raise ValueError(f"{layout.name}: gate net {net}: side {side!r} is not top, bottom or pad")
        licon, mcon = r["licon_size"], r["mcon_size"]
        min_width = licon + 2 * r["diff_licon_enclosure_end"]
        if width < min_width:
            raise ValueError(f"{layout.name}: finger width {width} nm is under {min_width} nm (licon.5c)")
        if length < r["poly_width"]:
            raise ValueError(f"{layout.name}: gate length {length} nm is under {r['poly_width']} nm (poly.1a)")
        for value, name in ((width, "finger width"), (length, "gate length")):
            if value % self.tech.grid:
                raise ValueError(f"{layout.name}: {name} {value} nm is off the {self.tech.grid} nm grid")

        pitch = length + self.inner_region()
        outer = self.end_region()
        xs = [outer + i * pitch for i in range(len(gates))]
        right = xs[-1] + length + outer
        layout.add("diff", 0, 0, right, width)
        e = r["implant_enclosure"]
        layout.add("nsdm", -e, -e, right + e, width + e)

        # Contact every source and drain up to metal1
        centres = [outer - r["licon_gate_space"] - licon // 2]
        centres += [x - r["licon_gate_space"] - licon // 2 for x in xs[1:]]
        centres += [xs[-1] + length + r["licon_gate_space"] + licon // 2]
        end = r["diff_licon_enclosure_end"]
        contact_rows = spread(end, width - end, licon, r["licon_space"], self.grid)
        strip_half = r["via_size"] // 2 + r["met1_via_enclosure"]
        strip_y0 = contact_rows[0] - r["li_licon_enclosure_end"]
        strip_y1 = contact_rows[-1] + licon + r["li_licon_enclosure_end"]
        strips = []
        for net, xc in zip(regions, centres):
            for y in contact_rows:
                layout.add("licon", xc - licon // 2, y, xc + licon // 2, y + licon)
            layout.add("li", xc - licon // 2, strip_y0, xc + licon // 2, strip_y1)
            for y in spread(strip_y0 + r["met1_mcon_enclosure_end"], strip_y1 - r["met1_mcon_enclosure_end"],
                            mcon, r["mcon_space"], self.grid):
                layout.add("mcon", xc - mcon // 2, y, xc + mcon // 2, y + mcon)
            met1 = layout.add(self.metal1, xc - strip_half, strip_y0, xc + strip_half, strip_y1)
            strips.append((net, xc, met1))

        # Run each gate to its own bar and end it at the endcap on the other side
        offset = self.bar_offset()
        extension = r["poly_gate_extension"]
        active = []
        for net, x in zip(gates, xs):
            side = sides[net]
            top = width + (extension if side == "bottom" else offset)
            bottom = -(extension if side == "top" else offset)
            layout.add("poly", x, bottom, x + length, top)
            if side != "pad":
                active.append(x)

        # Span every bar over the whole active row
        bars = {}
        low, high = min(active), max(active) + length
        for net, side in sides.items():
            if side == "top":
                bars[net] = self.poly_contact(layout, low, high, width + offset)
            elif side == "bottom":
                bars[net] = self.poly_contact(layout, low, high, -offset - self.bar_height())

        # Contact each run of neighbouring dummies at both ends, with pads opening away from the centre
        pads = []
        middle = right // 2
        pad_width = licon + 2 * r["poly_licon_enclosure_end"]
        runs = []
        for net, x in zip(gates, xs):
            if sides[net] != "pad":
                continue
            if runs and runs[-1][0] == net and x - runs[-1][2] == pitch:
                runs[-1][2] = x
            else:
                runs.append([net, x, x])
        for net, x0, x1 in runs:
            if (x0 + x1 + length) // 2 < middle:
                px0, px1 = min(x0, x1 + length - pad_width), x1 + length
            else:
                px0, px1 = x0, max(x1 + length, x0 + pad_width)
            for y0 in (width + offset, -offset - self.bar_height()):
                pads.append((net, self.poly_contact(layout, px0, px1, y0, to_metal1=False)))
        return Row(strips, bars, pads)

    # Precision resistor

    def resistor_clearance(self):
        """Clearance from a resistor row's rpm to a ring's hole, keeping psdm apart and poly.9."""
        r = self.rule
        implants = r["resistor_psdm_enclosure"] + r["implant_space"] + r["implant_enclosure"]
        need = max(implants, r["resistor_diff_space"]) - r["rpm_enclosure"]
        return -(-max(need, 300) // self.grid) * self.grid

    def resistor_pitch(self, width):
        """Centre-to-centre step of neighbouring segments: poly.2, and licon.2c between their slots."""
        r = self.rule
        if width < r["resistor_width"]:
            raise ValueError(f"resistor width {width} nm is under {r['resistor_width']} nm")
        slots = self.resistor_slots(0, width)
        margin = min(slots[0], width - slots[-1] - r["resistor_licon_width"])
        return width + max(r["resistor_space"], r["resistor_licon_space"] - 2 * margin)

    def resistor_slots(self, x0, width):
        """Left edges of the contact slots across a head of the given width."""
        r = self.rule
        e = r["resistor_licon_enclosure"]
        slots = spread(x0 + e, x0 + width - e, r["resistor_licon_width"], r["resistor_licon_space"], self.grid)
        if not slots:
            raise ValueError(f"resistor width {width} nm holds no contact slot")
        return slots

    def resistor_overlap(self):
        """How far poly.res reaches into a head, to the inner edge of its slots."""
        r = self.rule
        return r["resistor_terminal"] - r["resistor_licon_enclosure"] - r["resistor_licon_length"]

    def resistor_length(self, length):
        """Drawn poly length of a segment whose body, between the poly.res ends, is length."""
        return length + 2 * (self.rule["resistor_terminal"] - self.resistor_overlap())

    def resistor_segment(self, layout, x0, y0, width, length, to_metal1=True):
        """One vertical res_high_po segment from (x0, y0); returns the li of its bottom and top heads.

        The implants and rpm go over the whole row, drawn by resistor_implants.
        """
        r = self.rule
        if width < r["resistor_width"]:
            raise ValueError(f"{layout.name}: resistor width {width} nm is under {r['resistor_width']} nm")
        for value, name in ((width, "resistor width"), (length, "resistor length")):
            if value % self.grid:
                raise ValueError(f"{layout.name}: {name} {value} nm is off the {self.grid} nm grid")
        terminal, overlap = r["resistor_terminal"], self.resistor_overlap()
        top = y0 + self.resistor_length(length)
        layout.add("poly", x0, y0, x0 + width, top)
        layout.add("polyres", x0, y0 + terminal - overlap, x0 + width, top - terminal + overlap)

        # Contact each head through slots, up to li and, unless a dummy, to metal1
        e = r["resistor_licon_enclosure"]
        slot_width, slot_length = r["resistor_licon_width"], r["resistor_licon_length"]
        slots = self.resistor_slots(x0, width)
        heads = []
        for h0 in (y0, top - terminal):
            for x in slots:
                layout.add("licon", x, h0 + e, x + slot_width, h0 + e + slot_length)
            li = layout.add("li", slots[0] - e, h0, slots[-1] + slot_width + e, h0 + terminal)
            if to_metal1:
                self.li_to_metal1(layout, li)
            heads.append(li)
        return heads

    def li_to_metal1(self, layout, li):
        """An array of mcon over a piece of li, with metal1 over them."""
        r = self.rule
        size, space = r["mcon_size"], r["mcon_space"]
        end = r["met1_mcon_enclosure_end"]
        xs = spread(li.x0 + end, li.x1 - end, size, space, self.grid)
        ys = spread(li.y0 + end, li.y1 - end, size, space, self.grid)
        if not xs or not ys:
            raise ValueError(f"{layout.name}: li of {li.width} by {li.height} nm holds no mcon")
        for x in xs:
            for y in ys:
                layout.add("mcon", x, y, x + size, y + size)
        return layout.add(self.metal1, xs[0] - end, ys[0] - end, xs[-1] + size + end, ys[-1] + size + end)

    def resistor_implants(self, layout, x0, y0, x1, y1):
        """psdm, npc and rpm over a row of segments whose poly spans (x0, y0, x1, y1)."""
        r = self.rule
        for layer, grow in (("psdm", r["resistor_psdm_enclosure"]), ("npc", r["resistor_npc_enclosure"]),
                            ("rpm", r["rpm_enclosure"])):
            layout.add(layer, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        if min(x1 - x0, y1 - y0) + 2 * r["rpm_enclosure"] < r["rpm_width"]:
            raise ValueError(f"{layout.name}: rpm over the row is under {r['rpm_width']} nm (rpm.1a)")

    def resistance(self, width, length):
        """A segment's resistance in Ohm at the nominal corner, from the technology's figures of the kit's model."""
        figures = self.tech.figures
        narrowing = figures["resistor_narrow_reduction"] * max(figures["resistor_narrow_width"] - width, 0)
        effective = (width - figures["resistor_width_reduction"] - narrowing) / 1000
        head = figures["resistor_head"] / (effective + figures["resistor_head_width_extension"] / 1000)
        body = figures["resistor_sheet"] * (length + figures["resistor_length_extension"]) / 1000 / effective
        return head + body

    # Models

    def model_library(self):
        """The kit's combined ngspice library, which signoff also simulates with."""
        library = pdk_root(self.tech.path) / self.tech.pdk / "libs.tech" / "combined" / "sky130.lib.spice"
        if not library.is_file():
            raise ValueError(f"no model library at {library}")
        return library

    # Netlist lines

    def instance(self, device):
        """One SPICE line: the terminals in the kit's order (a resistor's body last, a MIM's top plate first),
        then the sizes in um and um2 without a unit suffix, as SKY130's subcircuits take them; W of a MIM is
        along x, and a MOS finger gives the area and perimeter of its drain and source."""
        if device.kind not in FORMS:
            raise ValueError(f"device {device.name}: kind {device.kind!r} has no SKY130 netlist form")
        word, count, terminals, sizes = FORMS[device.kind]
        if set(device.sizes) != set(sizes):
            raise ValueError(f"device {device.name}: {word} sizes must be {listed(list(sizes))}, "
                             f"got {sorted(device.sizes)}")
        if len(device.nets) != count:
            raise ValueError(f"device {device.name}: {word} needs {terminals}, got {device.nets}")
        written = " ".join(f"{name}={unit(device.sizes[key])}" for key, (name, unit) in sizes.items())
        return f"X{device.name} {' '.join(device.nets)} {self.tech.devices[device.kind]} {written}"


def micrometres(nm):
    """Write a whole number of nm as um, exactly and without trailing zeros."""
    return scaled(nm, 1000, "nm")


def square_micrometres(nm2):
    """Write a whole number of nm2 as um2, exactly and without trailing zeros."""
    return scaled(nm2, 1000000, "nm2")


def scaled(value, scale, unit):
    """Write a positive whole number divided by a power of ten, exactly."""
    if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
        raise ValueError(f"size {value!r} is not a positive whole number of {unit}")
    whole, part = divmod(value, scale)
    digits = len(str(scale)) - 1
    return f"{whole}.{part:0{digits}d}".rstrip("0") if part else str(whole)


def listed(names):
    """Names joined as a sentence lists them."""
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


# Name each size of a device kind as the kit's subcircuit takes it, with its writer
PLANAR = {"width": ("W", micrometres), "length": ("L", micrometres)}
JUNCTIONS = {"drain_area": ("AD", square_micrometres), "drain_perimeter": ("PD", micrometres),
             "source_area": ("AS", square_micrometres), "source_perimeter": ("PS", micrometres)}

# Name each device kind and give its terminal count, the terminals a netlist line lists and its sizes
FORMS = {"nfet": ("nfet", 4, "drain, gate, source and body", PLANAR | JUNCTIONS),
         "resistor": ("resistor", 3, "two ends and a body", PLANAR),
         "mim": ("MIM", 2, "a top and a bottom plate", PLANAR)}
