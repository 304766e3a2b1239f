"""Common-centroid check"""

from dataclasses import dataclass
from fractions import Fraction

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
class Device:
    """The fingers of one row that share all their terminal nets, with their area-weighted centre in nm."""

    name: str
    fingers: int
    centroid: tuple     # (x, y) as exact fractions of a nm


@dataclass(frozen=True)
class Row:
    """The matched units on one piece of body layer, in order along the row."""

    centre: tuple       # (x, y) in nm, the middle of the piece's bounding box
    axis: str           # "x" or "y", the direction the row runs in
    units: tuple

    def devices(self):
        """Every device of the row that is not a dummy, in order of its first unit along the row."""
        groups = {}
        for unit in self.units:
            if not unit.dummy:
                groups.setdefault(unit.name, []).append(unit)
        return [Device(name, len(units), centroid_of(units)) for name, units in groups.items()]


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


def devices(drawing, nets):
    """Each row's centre and its devices, row by row."""
    return [(row.centre, row.devices()) for row in rows(drawing, nets)]


def judge(drawing, nets):
    """Dummies at every row end and one exact centroid for the devices of each row."""
    found = rows(drawing, nets)
    if not found:
        return [], "no MOS gate or resistor body"

    failures = []
    notes = []
    for row in found:
        place = where(*row.centre)

        # Require a dummy at both row ends
        missing = []
        for unit, end in zip((row.units[0], row.units[-1]), ENDS[row.axis]):
            if not unit.dummy:
                missing.append(end)
                failures.append(f"dummy missing: {drawing.name}: the row at {place} ends in {unit.name} "
                                f"at its {end} end")
        if not missing:
            ends = "dummies at both ends"
        elif len(missing) == 1:
            ends = f"no dummy at the {missing[0]} end"
        else:
            ends = "no dummy at either end"

        # Hold every device of the row to one centroid
        parts = row.devices()
        centroids = {device.centroid for device in parts}
        if not parts:
            note = f"no device but dummies, {ends}"
        elif len(parts) == 1:
            note = f"1 device ({parts[0].name}), no pair to compare, {ends}"
        elif len(centroids) == 1:
            note = f"{len(parts)} devices, centroids coincide at {at(parts[0].centroid)}, {ends}"
        else:
            listed = ", ".join(f"{device.name} at {at(device.centroid)}" for device in parts)
            failures.append(f"centroid unequal: {drawing.name}: {listed}")
            note = f"{len(parts)} devices, centroids differ, {ends}"
        notes.append(note if len(found) == 1 else f"row at {place}: {note}")
    return failures, "; ".join(notes)
