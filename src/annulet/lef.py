"""LEF abstract writer"""

import klayout.db as kdb

from annulet.layout import um as micrometres

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES = {"vss": "GROUND", "vdd": "POWER"}


def place(x, y):
    return f"({micrometres(x)}, {micrometres(y)}) um"


def pieces(layout, conductor):
    """Merged pieces of one conductor's metal, in a fixed order."""
    region = kdb.Region()
    for rect in layout.rects:
        if rect.layer == conductor:
            region.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))

    # Keep pieces that touch only at a corner apart, so that every hull is a simple polygon
    merged = region.merged(True, 0)
    return sorted(merged.each(), key=lambda polygon: [(p.x, p.y) for p in polygon.each_point_hull()])


def pins(layout, tech, ports, metal):
    """Map each port to the indices of the pieces under its labels, by conductor."""
    cell = layout.name
    shapes = {port: {} for port in ports}
    owners = {}
    for label in sorted(layout.labels, key=lambda label: (label.text, label.layer, label.x, label.y)):
        where = place(label.x, label.y)
        if label.layer not in tech.labels:
            raise ValueError(f"{cell}: label {label.text} at {where} is on {label.layer}, "
                             f"which the technology names as no label layer")
        if label.text not in ports:
            raise ValueError(f"{cell}: label {label.text} at {where} is no port of the cell "
                             f"(ports: {' '.join(ports)})")

        # Find the pieces the label point lies inside or on the edge of
        conductor = tech.labels[label.layer]
        point = kdb.Point(label.x, label.y)
        under = [index for index, piece in enumerate(metal[conductor]) if piece.inside(point)]
        if not under:
            raise ValueError(f"{cell}: port {label.text}: label at {where} lies on no {conductor}")

        # Refuse a piece that two ports claim
        for index in under:
            other = owners.setdefault((conductor, index), label)
            if other.text != label.text:
                raise ValueError(f"{cell}: ports {other.text} and {label.text} are shorted: their labels at "
                                 f"{place(other.x, other.y)} and {where} lie on one piece of {conductor}")
            shapes[label.text].setdefault(conductor, set()).add(index)

    for port in ports:
        if not shapes[port]:
            raise ValueError(f"{cell}: port {port} has no label")
    return shapes


def geometry(polygon):
    """RECT and POLYGON lines of one piece; a piece with holes is cut into convex parts first."""
    parts = polygon.decompose_convex(kdb.Polygon.PO_horizontal) if polygon.holes() else [polygon]
    lines = []
    for part in parts:
        if part.is_box():
            box = part.bbox()
            key = (0, box.left, box.bottom, box.right, box.top)
            lines.append((key, f"RECT {micrometres(box.left)} {micrometres(box.bottom)} "
                               f"{micrometres(box.right)} {micrometres(box.top)} ;"))
        else:
            points = [(p.x, p.y) for p in part.each_point_hull()]
            text = " ".join(f"{micrometres(x)} {micrometres(y)}" for x, y in points)
            lines.append(((1, *[v for point in points for v in point]), f"POLYGON {text} ;"))
    return lines


def layer_block(name, polygons, indent):
    lines = [f"{indent}LAYER {name} ;"]
    for _, line in sorted(line for polygon in polygons for line in geometry(polygon)):
        lines.append(f"{indent}  {line}")
    return lines


def abstract(layout, tech, ports, directions):
    """LEF text of one cell: size, a pin on each port's own metal, and the rest of the metal as obstruction."""
    cell = layout.name
    x0, y0, x1, y1 = layout.bbox()
    if (x0, y0) != (0, 0):
        raise ValueError(f"{cell}: the lower left of everything drawn is at {place(x0, y0)}, not at the origin")
    if set(directions) != set(ports):
        raise ValueError(f"{cell}: directions are given for {sorted(directions)}, ports are {sorted(ports)}")
    for port, direction in directions.items():
        if direction not in DIRECTIONS:
            raise ValueError(f"{cell}: port {port}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
    metal = {conductor: pieces(layout, conductor) for conductor in {*tech.lef, *tech.labels.values()}}
    shapes = pins(layout, tech, ports, metal)

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
             f"MACRO {cell}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell} ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {micrometres(x1)} BY {micrometres(y1)} ;"]

    # Write the pins in the cell's port order, each on its labelled pieces
    for port in ports:
        lines += [f"  PIN {port}", f"    DIRECTION {directions[port]} ;", f"    USE {USES.get(port, 'SIGNAL')} ;",
                  "    PORT"]
        for conductor, name in tech.lef.items():
            if conductor in shapes[port]:
                chosen = [metal[conductor][index] for index in sorted(shapes[port][conductor])]
                lines += layer_block(name, chosen, "      ")
        lines += ["    END", f"  END {port}"]

    # Obstruct every piece that no pin holds
    owned = {(conductor, index) for held in shapes.values() for conductor, indices in held.items()
             for index in indices}
    obstruction = []
    for conductor, name in tech.lef.items():
        rest = [piece for index, piece in enumerate(metal[conductor]) if (conductor, index) not in owned]
        if rest:
            obstruction += layer_block(name, rest, "    ")
    if obstruction:
        lines += ["  OBS", *obstruction, "  END"]

    lines += [f"END {cell}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
