"""SKY130 device drawer"""

from dataclasses import dataclass

from annulet.layout import snap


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

    # Cut arrays

    def cuts_x(self, layout, layer, size, space, x0, x1, y0):
        for x in spread(x0, x1, size, space, self.grid):
            layout.add(layer, x, y0, x + size, y0 + size)

    def cuts_y(self, layout, layer, size, space, y0, y1, x0):
        for y in spread(y0, y1, size, space, self.grid):
            layout.add(layer, x0, y, x0 + size, y + size)

    # Via from metal1 to metal2

    def via_stack(self, layout, xc, yc, count_y=1):
        """Via1 cuts in a column centred on (xc, yc), with landing pads on both metals."""
        r = self.rule
        size, space = r["via_size"], r["via_space"]
        height = count_y * size + (count_y - 1) * space
        x0, y0 = xc - size // 2, yc - height // 2
        for i in range(count_y):
            y = y0 + i * (size + space)
            layout.add(self.via1, x0, y, x0 + size, y + size)
        layout.add(self.metal1, x0 - r["met1_via_enclosure"], y0 - r["met1_via_enclosure_end"],
                   x0 + size + r["met1_via_enclosure"], y0 + height + r["met1_via_enclosure_end"])
        return (x0, y0, x0 + size, y0 + height)

    # Taps

    def tap_strip(self, layout, x0, y0, x1, y1, licon_keep, mcon_keep):
        """A contacted p+ tap strip up to metal1; cuts keep off the strip's two ends."""
        r = self.rule
        horizontal = x1 - x0 >= y1 - y0
        across = (y1 - y0) if horizontal else (x1 - x0)
        need = r["licon_size"] + 2 * r["met1_mcon_enclosure_end"]
        if across < need:
            raise ValueError(f"tap strip {across} nm wide is under {need} nm")
        if (x1 - x0) * (y1 - y0) < r["tap_area"]:
            raise ValueError(f"tap strip of {(x1 - x0) * (y1 - y0)} nm2 is under psd.10b")
        e = r["implant_enclosure"]
        layout.add("tap", x0, y0, x1, y1)
        layout.add("psdm", x0 - e, y0 - e, x1 + e, y1 + e)
        layout.add("li", x0, y0, x1, y1)
        layout.add(self.metal1, x0, y0, x1, y1)
        licon, mcon = r["licon_size"], r["mcon_size"]
        if horizontal:
            yl = snap((y0 + y1 - licon) // 2, self.grid)
            ym = snap((y0 + y1 - mcon) // 2, self.grid)
            self.cuts_x(layout, "licon", licon, r["licon_space"], x0 + licon_keep, x1 - licon_keep, yl)
            self.cuts_x(layout, "mcon", mcon, r["mcon_space"], x0 + mcon_keep, x1 - mcon_keep, ym)
        else:
            xl = snap((x0 + x1 - licon) // 2, self.grid)
            xm = snap((x0 + x1 - mcon) // 2, self.grid)
            self.cuts_y(layout, "licon", licon, r["licon_space"], y0 + licon_keep, y1 - licon_keep, xl)
            self.cuts_y(layout, "mcon", mcon, r["mcon_space"], y0 + mcon_keep, y1 - mcon_keep, xm)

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

    def ring_hole(self, layout):
        """The hole of a ring around all that is drawn."""
        # Keep 300 nm clear, above difftap.3 (270 nm), so nsdm and psdm of 125 nm never meet
        x0, y0, x1, y1 = layout.bbox()
        c = 300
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

    def sd_pitch(self):
        r = self.rule
        return 2 * r["licon_gate_space"] + r["licon_size"]

    def sd_outer(self):
        r = self.rule
        return max(r["diff_gate_extension"],
                   r["licon_gate_space"] + r["licon_size"] + r["diff_licon_enclosure"])

    def bar_offset(self):
        """Distance from the diffusion edge to a gate bar: endcap of the other gates plus poly space."""
        r = self.rule
        return r["poly_gate_extension"] + r["poly_space"]

    def poly_contact(self, layout, x0, x1, y0, to_metal1=True):
        """A contacted poly bar from x0 to x1 with its bottom at y0, up to metal1 or li."""
        r = self.rule
        licon = r["licon_size"]
        height = licon + 2 * r["poly_licon_enclosure"]
        layout.add("poly", x0, y0, x1, y0 + height)
        yl = y0 + r["poly_licon_enclosure"]
        xs = spread(x0 + r["poly_licon_enclosure_end"], x1 - r["poly_licon_enclosure_end"],
                    licon, r["licon_space"], self.grid)
        if not xs:
            raise ValueError(f"poly bar from {x0} to {x1} holds no contact")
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
        ms = spread(li.x0, li.x1, mcon, r["mcon_space"], self.grid)
        for x in ms:
            layout.add("mcon", x, ym, x + mcon, ym + mcon)
        e, end = r["met1_mcon_enclosure"], r["met1_mcon_enclosure_end"]
        return layout.add(self.metal1, ms[0] - end, ym - e, ms[-1] + mcon + end, ym + mcon + e)

    def mos_row(self, layout, gates, regions, width, length, sides):
        """Draw one nfet finger row.

        gates: net of each gate; regions: net of each of the len(gates) + 1 diffusion
        regions; sides: for each gate net, "top" or "bottom" for its contact bar, or
        "pad" for a dummy gate contacted alone at the bottom.
        """
        r = self.rule
        if len(regions) != len(gates) + 1:
            raise ValueError("a row of n gates needs n + 1 diffusion regions")
        licon, mcon = r["licon_size"], r["mcon_size"]
        min_width = licon + 2 * r["diff_licon_enclosure_end"]
        if width < min_width:
            raise ValueError(f"finger width {width} nm is under {min_width} nm")
        if length < r["poly_width"]:
            raise ValueError(f"gate length {length} nm is under poly.1a ({r['poly_width']} nm)")
        for value, name in ((width, "finger width"), (length, "gate length")):
            if value % self.tech.grid:
                raise ValueError(f"{name} {value} nm is off the {self.tech.grid} nm grid")

        pitch = length + self.sd_pitch()
        outer = self.sd_outer()
        first = outer
        xs = [first + i * pitch for i in range(len(gates))]
        right = xs[-1] + length + outer
        layout.add("diff", 0, 0, right, width)
        e = r["implant_enclosure"]
        layout.add("nsdm", -e, -e, right + e, width + e)

        # Source and drain contacts up to metal1
        centres = [outer - r["licon_gate_space"] - licon // 2]
        centres += [x - r["licon_gate_space"] - licon // 2 for x in xs[1:]]
        centres += [xs[-1] + length + r["licon_gate_space"] + licon // 2]
        ly0 = r["diff_licon_enclosure_end"]
        lys = spread(ly0, width - ly0, licon, r["licon_space"], self.grid)
        strip_half = r["via_size"] // 2 + r["met1_via_enclosure"]
        strip_y0 = lys[0] - r["li_licon_enclosure_end"]
        strip_y1 = lys[-1] + licon + r["li_licon_enclosure_end"]
        strips = []
        for net, xc in zip(regions, centres):
            for y in lys:
                layout.add("licon", xc - licon // 2, y, xc + licon // 2, y + licon)
            layout.add("li", xc - licon // 2, strip_y0, xc + licon // 2, strip_y1)
            for y in spread(strip_y0 + r["met1_mcon_enclosure_end"], strip_y1 - r["met1_mcon_enclosure_end"],
                            mcon, r["mcon_space"], self.grid):
                layout.add("mcon", xc - mcon // 2, y, xc + mcon // 2, y + mcon)
            met1 = layout.add(self.metal1, xc - strip_half, strip_y0, xc + strip_half, strip_y1)
            strips.append((net, xc, met1))

        # Gates, joined per net by a bar above or below the row
        offset = self.bar_offset()
        bar_height = licon + 2 * r["poly_licon_enclosure"]
        extension = r["poly_gate_extension"]
        spans = {}
        for net, x in zip(gates, xs):
            side = sides[net]
            if side not in ("top", "bottom", "pad"):
                raise ValueError(f"gate net {net}: side {side!r} is not top, bottom or pad")
            top = width + (offset if side == "top" else extension)
            bottom = -(offset if side in ("bottom", "pad") else extension)
            layout.add("poly", x, bottom, x + length, top)
            spans.setdefault(net, []).append(x)
        bars, pads = {}, {}
        for net, starts in spans.items():
            side = sides[net]
            if side == "pad":
                continue
            x0, x1 = min(starts), max(starts) + length
            if side == "top":
                bars[net] = self.poly_contact(layout, x0, x1, width + offset)
            else:
                bars[net] = self.poly_contact(layout, x0, x1, -offset - bar_height)

        # Dummy gates: one pad per run of neighbours, opening away from the row's centre
        pad_list = []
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
            li = self.poly_contact(layout, px0, px1, -offset - bar_height, to_metal1=False)
            pad_list.append((net, li))
        return Row(strips, bars, pad_list)
