"""Common-centroid check"""

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from annulet.checks import rings as ring_check
from annulet.checks.gds import CheckError, pieces_of, where

# Take a gate on vss as off, because every row drawn so far is NMOS
OFF = "vss"

# Name the side of a channel that borders no diffusion
NO_NET = "(none)"

ENDS = {"x": ("left", "right"), "y": ("bottom", "top")}


@dataclass(frozen=True)
class Finger:
    """One MOS channel: its gate net, the diffusion nets on either side across its length, and its box in nm."""

    gate: str
    sides: tuple        # the two diffusion nets, sorted
    box: object         # kdb.Box of the channel
    across: str         # "x" or "y", the direction of the channel length

    kind = "MOS"

    @property
    def name(self):
        return "/".join((self.gate, *self.sides))

    @property
    def dummy(self):
        return self.gate == OFF or self.gate == self.sides[0] == self.sides[1]

    @property
    def area(self):
        return self.box.width() * self.box.height()


@dataclass(frozen=True)
class Segment:
    """One resistor body: the nets at its two ends, its box in nm, and the direction its row runs in."""

    ends: tuple         # the two end nets, sorted
    box: object         # kdb.Box of the body
    across: str         # "x" or "y", across the body's length

    kind = "resistor"

    @property
    def name(self):
        return "/".join(self.ends)

    @property
    def dummy(self):
        return self.ends[0] == self.ends[1]

    @property
    def area(self):
        return self.box.width() * self.box.height()


@dataclass(frozen=True)
class Mim:
    """One MIM: the nets of its top and bottom plates and its top plate's box in nm."""

    plates: tuple       # (top net, bottom net)
    box: object         # kdb.Box of the top plate over the bottom plate's metal

    @property
    def name(self):
        return "/".join(self.plates)

    @property
    def doubled(self):
        """The top plate's centre with both coordinates doubled, which keeps them whole nm."""
        return (self.box.left + self.box.right, self.box.bottom + self.box.top)


@dataclass(frozen=True)
class Device:
    """The units of one device over every row that holds it, with their area-weighted centre in nm."""

    kind: str           # "MOS" or "resistor"
    name: str
    fingers: int        # units, MOS fingers or resistor segments
    rows: int           # rows that hold a unit of it
    centroid: tuple     # (x, y) as exact fractions of a nm
    ring: object = None  # the index of the guard ring's hole that holds it, None outside every ring


@dataclass(frozen=True)
class Row:
    """The units on one piece of body layer, in order along the row."""

    centre: tuple       # (x, y) in nm, the middle of the piece's bounding box
    axis: str           # "x" or "y", the direction the row runs in
    units: tuple

    @property
    def kind(self):
        return self.units[0].kind


def centroid_of(units):
    """The area-weighted mean of the units' centres, exactly."""
    area = sum(unit.area for unit in units)
    x = sum(unit.area * (unit.box.left + unit.box.right) for unit in units)
    y = sum(unit.area * (unit.box.bottom + unit.box.top) for unit in units)
    return (Fraction(x, 2 * area), Fraction(y, 2 * area))


def micrometres(nm):
    """An exact length in nm written in um to four decimals, rounded only for the message."""
    tenths = round(nm * 10)
    sign = "-" if tenths < 0 else ""
    whole, part = divmod(abs(tenths), 10000)
    return f"{sign}{whole}.{part:04d}"


def at(point):
    return f"({micrometres(point[0])}, {micrometres(point[1])}) um"


def fingers(drawing, nets):
    """Each MOS channel with its nets; a channel whose length direction cannot be told stops the check."""
    found = []
    for gate in drawing.gates():
        box = gate.bbox()
        centre = box.center()
        if not gate.is_box():
            raise CheckError(f"{drawing.name}: the gate at {where(centre.x, centre.y)} is not a rectangle")

        # Probe the diffusion just outside the middle of each edge
        middle_x, middle_y = (box.left + box.right) // 2, (box.bottom + box.top) // 2
        beside = {
            "x": (nets.net_at("diff", box.left - 1, middle_y), nets.net_at("diff", box.right + 1, middle_y)),
            "y": (nets.net_at("diff", middle_x, box.bottom - 1), nets.net_at("diff", middle_x, box.top + 1)),
        }

        # Take the length across the pair of edges with more diffusion beyond them
        counts = {axis: sum(net is not None for net in pair) for axis, pair in beside.items()}
        if counts["x"] == counts["y"]:
            raise CheckError(f"{drawing.name}: the gate at {where(centre.x, centre.y)} has diffusion beyond "
                             f"{counts['x'] + counts['y']} of its edges, so its length direction is unclear")
        across = "x" if counts["x"] > counts["y"] else "y"
        sides = tuple(sorted(NO_NET if net is None else net for net in beside[across]))
        found.append(Finger(nets.net_at("poly", centre.x, centre.y), sides, box, across))
    return found


def rows_on(drawing, layer, units, kind, kinds):
    """The units on each merged piece of a layer, ordered across their length; a unit on no piece stops the check."""
    pieces = list(pieces_of(drawing.region(layer)).each())
    members = [[] for _ in pieces]
    for unit in units:
        centre = unit.box.center()
        inside = [i for i, piece in enumerate(pieces) if piece.inside(centre)]
        if not inside:
            raise CheckError(f"{drawing.name}: the {kind} at {where(centre.x, centre.y)} lies on no {layer}")
        members[inside[0]].append(unit)

    rows = []
    for piece, found in zip(pieces, members):
        if not found:
            continue
        centre = piece.bbox().center()
        axes = {unit.across for unit in found}
        if len(axes) > 1:
            raise CheckError(f"{drawing.name}: the row at {where(centre.x, centre.y)} holds {kinds} "
                             f"with their length along both x and y")
        axis = axes.pop()

        # Order along the row by the doubled centre, which stays an integer
        def position(unit):
            along = unit.box.left + unit.box.right, unit.box.bottom + unit.box.top
            return along if axis == "x" else along[::-1]

        rows.append(Row((centre.x, centre.y), axis, tuple(sorted(found, key=position))))
    return rows


def mos_rows(drawing, nets):
    """The fingers on each merged piece of diffusion."""
    return rows_on(drawing, "diff", fingers(drawing, nets), "finger", "fingers")


def segments(drawing, nets, marker):
    """Each resistor body of one marker with the nets of its two heads; a body whose length direction cannot be told stops the check."""
    conductor, overlap, _ = drawing.tech.bodies[marker]
    found = []
    for body in drawing.bodies_under(marker):
        box = body.bbox()
        centre = box.center()
        if not body.is_box():
            raise CheckError(f"{drawing.name}: the resistor body at {where(centre.x, centre.y)} is not a rectangle")

        # Probe the conductor just beyond the marker's overlap of each head
        step = overlap + 1
        beside = {
            "x": (nets.net_at(conductor, box.left - step, centre.y), nets.net_at(conductor, box.right + step, centre.y)),
            "y": (nets.net_at(conductor, centre.x, box.bottom - step), nets.net_at(conductor, centre.x, box.top + step)),
        }
        ends = [axis for axis, pair in beside.items() if None not in pair]
        if len(ends) != 1:
            raise CheckError(f"{drawing.name}: the resistor body at {where(centre.x, centre.y)} has heads on "
                             f"{len(ends)} axes, so its length direction is unclear")
        across = "y" if ends[0] == "x" else "x"
        found.append(Segment(tuple(sorted(beside[ends[0]])), box, across))
    return found


def resistor_rows(drawing, nets):
    """The segments on each merged piece of their marker's row layer."""
    rows = []
    for marker, (_, _, layer) in sorted(drawing.tech.bodies.items()):
        rows += rows_on(drawing, layer, segments(drawing, nets, marker), "resistor body", "resistor bodies")
    return rows


def rows(drawing, nets):
    """Every row of matched units in the drawing, MOS finger rows first, then resistor rows."""
    return mos_rows(drawing, nets) + resistor_rows(drawing, nets)


def rings_of(drawing, found):
    """The hole of the first ring layer that holds each row, or None where its units lie in no one hole."""
    layer = drawing.tech.rings[0]
    holes = ring_check.holes_on(drawing, layer)
    held = []
    for row in found:
        placed = ring_check.place(drawing, layer, [kdb.Polygon(unit.box) for unit in row.units])
        chosen = set(placed)
        held.append(placed[0] if len(chosen) == 1 and isinstance(placed[0], int) else None)
    return held, holes


def grouped(found, held=None):
    """Every device that is not a dummy, its units gathered over all rows in one ring, in order of its first unit."""
    held = held or [None] * len(found)
    groups = {}
    for index, row in enumerate(found):
        for unit in row.units:
            if not unit.dummy:
                groups.setdefault((unit.kind, held[index], unit.name), []).append((index, unit))
    return [Device(kind, name, len(members), len({index for index, _ in members}),
                   centroid_of([unit for _, unit in members]), ring)
            for (kind, ring, name), members in groups.items()]


def devices(drawing, nets):
    """Each device of the drawing over every row that holds it, and in a composed cell over its own ring's rows."""
    found = rows(drawing, nets)
    return grouped(found, rings_of(drawing, found)[0] if nets.composed else None)


def mims(drawing, nets):
    """Each MIM with the nets of its plates; a top plate that is not a rectangle stops the check."""
    found = []
    for top, bottom in sorted(drawing.tech.plates.items()):
        for piece in pieces_of(drawing.region(top) & drawing.region(bottom)).each():
            box = piece.bbox()
            centre = box.center()
            if not piece.is_box():
                raise CheckError(f"{drawing.name}: the MIM at {where(centre.x, centre.y)} is not a rectangle")

            # Probe the top plate at its centre and the bottom plate's metal just beyond its left edge
            plates = (nets.net_at(top, centre.x, centre.y), nets.net_at(bottom, box.left - 1, centre.y))
            found.append(Mim(tuple("(none)" if net is None else net for net in plates), box))
    return found


def mirrored(drawing, found):
    """The failures and the words for the MIMs, whose centres must be mirror images about the cell's axis."""
    if not found:
        return [], None
    cell = drawing.top.bbox()
    axis = cell.left + cell.right
    at_axis = f"the axis at x = {micrometres(Fraction(axis, 2))} um"
    centres = sorted(mim.doubled for mim in found)
    images = sorted((2 * axis - x, y) for x, y in centres)
    if len(found) == 1:
        words = f"1 MIM ({found[0].name}), no pair to compare"
    else:
        words = f"{len(found)} MIMs, mirror images about {at_axis}"
    if centres == images:
        return [], words

    # Name each MIM whose image about the axis holds no MIM
    lonely = [mim for mim in found if (2 * axis - mim.doubled[0], mim.doubled[1]) not in centres]
    listed = ", ".join(f"{mim.name} at {at((Fraction(mim.doubled[0], 2), Fraction(mim.doubled[1], 2)))}"
                       for mim in lonely)
    return [f"mirror unequal: {drawing.name}: {listed} has no mirror image about {at_axis}"], \
        f"{len(found)} MIMs, not mirror images"


def ends_of(drawing, row):
    """The failures and the words for a row's two ends, each of which must be a dummy."""
    failures, missing = [], []
    for unit, end in zip((row.units[0], row.units[-1]), ENDS[row.axis]):
        if not unit.dummy:
            missing.append(end)
            failures.append(f"dummy missing: {drawing.name}: the row at {where(*row.centre)} ends in {unit.name} "
                            f"at its {end} end")
    if not missing:
        return failures, "dummies at both ends"
    if len(missing) == 1:
        return failures, f"no dummy at the {missing[0]} end"
    return failures, "no dummy at either end"


def judge(drawing, nets):
    """Dummies at both ends of every row, one exact centroid for the devices of each kind over all rows,
    and the MIMs mirror images about the cell's axis."""
    found = rows(drawing, nets)
    capacitors, mirror = mirrored(drawing, mims(drawing, nets))
    if not found:
        return capacitors, mirror or "no MOS gate, resistor body or MIM"

    # Require a dummy at both ends of each row
    failures, ends = [], []
    for row in found:
        missing, words = ends_of(drawing, row)
        failures += missing
        ends.append(words)

    # Hold the devices of each kind to one centroid, wherever their units stand. A cell composed of
    # other cells holds one matched group in each of their rings, so there each ring is held apart.
    held, holes = rings_of(drawing, found) if nets.composed else ([None] * len(found), [])
    parts = grouped(found, held)
    groups = list(dict.fromkeys((row.kind, ring) for row, ring in zip(found, held)))
    notes = []
    for kind, ring in groups:
        chosen = [device for device in parts if device.kind == kind and device.ring == ring]
        count = sum(row.kind == kind and place == ring for row, place in zip(found, held))
        over = "" if count == 1 else f" over {count} rows"

        # Name the ring only where the cell holds several groups
        within = ""
        if len(groups) > 1 and ring is not None:
            centre = holes[ring].bbox().center()
            within = f"{kind} in the ring round {where(centre.x, centre.y)}: "
        elif len(groups) > 1:
            within = f"{kind} outside every ring: "
        if not chosen:
            notes.append(f"{within}no device but dummies{over}")
        elif len(chosen) == 1:
            notes.append(f"{within}1 device ({chosen[0].name}){over}, no pair to compare")
        elif len({device.centroid for device in chosen}) == 1:
            notes.append(f"{within}{len(chosen)} devices{over}, centroids coincide at {at(chosen[0].centroid)}")
        else:
            listed = ", ".join(f"{device.name} at {at(device.centroid)}" for device in chosen)
            failures.append(f"centroid unequal: {drawing.name}: {within}{listed}")
            notes.append(f"{within}{len(chosen)} devices{over}, centroids differ")

    # Give the ends alone for one row, else row by row, and the MIMs last
    failures += capacitors
    extra = [mirror] if mirror else []
    if len(found) == 1:
        return failures, "; ".join([f"{notes[0]}, {ends[0]}", *extra])
    rows_text = [f"row at {where(*row.centre)}: {words}" for row, words in zip(found, ends)]
    return failures, "; ".join(notes + rows_text + extra)
