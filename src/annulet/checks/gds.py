"""A built GDS as the geometry checks read it"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from annulet.layout import um


class CheckError(Exception):
    """An input that a check cannot judge: a missing or garbled file, a stray layer, a missing label."""


def reason_of(error):
    """The reason klayout gives, without the file path and the method name."""
    reason = str(error).split(":")[0].strip()
    return reason.removesuffix(" in Layout.read").removesuffix(", in file")


def pieces_of(shapes):
    """Merge so that shapes touching only at a corner stay apart."""
    # Ask for minimum coherence, because klayout's default joins kissing corners
    return shapes.merged(True, 0)


def where(x, y):
    """A point in integer nm, written in um for a message."""
    return f"({um(x)}, {um(y)}) um"


@dataclass(frozen=True)
class Text:
    layer: str      # label layer, as the technology names it
    text: str
    x: int          # nm
    y: int


class Drawing:
    """The one top cell of a GDS, flattened, with every layer named by the technology."""

    def __init__(self, path, tech):
        self.path = Path(path)
        self.tech = tech
        self.name = self.path.stem
        if not self.path.exists():
            raise CheckError(f"{self.path.name} not found")
        if not self.path.is_file():
            raise CheckError(f"{self.path.name} is not a file")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(self.path))
        except RuntimeError as error:
            raise CheckError(f"{self.path.name} cannot be read by klayout ({reason_of(error)})") from None
        if abs(self.layout.dbu - 0.001) > 1e-12:
            raise CheckError(f"{self.path.name} has a database unit of {self.layout.dbu} um, not 1 nm")

        # Find the one top cell
        tops = self.layout.top_cells()
        if not tops:
            raise CheckError(f"{self.path.name} holds no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CheckError(f"{self.path.name} holds {len(tops)} top cells ({names})")
        self.top = tops[0]
        self.name = self.top.name

        # Flatten the top cell, because the net tracer names a net only within one cell
        self.top.flatten(-1, True)

        # Refuse layers the technology does not name
        names = {tuple(value): key for key, value in tech.layers.items()}
        self.indexes = {}
        stray = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            name = names.get((info.layer, info.datatype))
            if name is None:
                stray.append(f"{info.layer}/{info.datatype}")
            else:
                self.indexes[name] = index
        if stray:
            raise CheckError(f"{self.path.name}: layer {', '.join(sorted(stray))} is not in {tech.path.name}")

    def region(self, name):
        """All shapes of one layer, flattened; empty where the layer is not drawn."""
        if name not in self.tech.layers:
            raise CheckError(f"layer {name!r} is not in {self.tech.path.name}")
        index = self.indexes.get(name)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index))

    def texts(self):
        """Every text in the cell, on whichever layer it sits."""
        found = []
        for name, index in sorted(self.indexes.items()):
            iterator = self.top.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text.transformed(iterator.trans())
                    found.append(Text(name, text.string, text.x, text.y))
                iterator.next()
        return found

    def gates(self):
        """Each MOS channel, poly over diffusion, as its own polygon."""
        return list(pieces_of(self.region("poly") & self.region("diff")).each())

    def bodies_under(self, marker):
        """Each resistor body of one marker, its conductor under the marker less the overlap of the heads."""
        conductor, overlap, _ = self.tech.bodies[marker]
        under = self.region(conductor) & self.region(marker)
        heads = (self.region(conductor) - self.region(marker)).sized(overlap) & self.region(conductor)
        return list(pieces_of(under - heads).each())

    def mims(self):
        """Each MIM, its top plate over its bottom plate's metal, as its own polygon."""
        found = []
        for top, bottom in sorted(self.tech.plates.items()):
            found += list(pieces_of(self.region(top) & self.region(bottom)).each())
        return found

    def bodies(self):
        """Each resistor body of every marker, as its own polygon."""
        return [body for marker in sorted(self.tech.bodies) for body in self.bodies_under(marker)]


def ports_of(spice_path, cell):
    """The ports of a cell's subcircuit in its SPICE view."""
    path = Path(spice_path)
    if not path.is_file():
        raise CheckError(f"{path.name} not found")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise CheckError(f"{path.name} holds no .subckt {cell}")


class Nets:
    """The nets of a drawing, traced from the labels through the conductors and cuts.

    Diffusion is cut at every gate and a resistor's conductor at its body, as the kit's LVS deck
    cuts them, so a channel's two sides and a resistor's two ends are two nets each. A MIM's
    bottom metal is taken out under its top plate, as the deck does, so a cut onto the top
    plate joins the top plate alone.
    """

    def __init__(self, drawing, ports, composed=False):
        """composed: the cell's subcircuit instantiates other cells, each of which holds its own matched group."""
        self.drawing = drawing
        self.composed = composed
        tech = drawing.tech
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(drawing.layout, drawing.top, []))
        self.layers = {}
        conductors = sorted({name for below, above in tech.cuts.values() for name in (*below, above)})
        for name in conductors + sorted(tech.cuts):
            index = drawing.indexes.get(name)
            self.layers[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)
        if "diff" in self.layers and "poly" in self.layers:
            self.layers["diff"] = self.layers["diff"] - self.layers["poly"]
            self.l2n.register(self.layers["diff"], "diff_cut_at_gates")
        for marker, (conductor, _, _) in sorted(tech.bodies.items()):
            index = drawing.indexes.get(marker)
            if index is None:
                continue
            self.layers[conductor] = self.layers[conductor] - self.l2n.make_layer(index, marker)
            self.l2n.register(self.layers[conductor], f"{conductor}_cut_at_{marker}")
        for top, bottom in sorted(tech.plates.items()):
            if drawing.indexes.get(top) is None:
                continue
            self.layers[bottom] = self.layers[bottom] - self.layers[top]
            self.l2n.register(self.layers[bottom], f"{bottom}_out_under_{top}")
        for name in conductors:
            self.l2n.connect(self.layers[name])
        for cut, (below, above) in tech.cuts.items():
            self.l2n.connect(self.layers[cut])
            for name in below:
                self.l2n.connect(self.layers[name], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[above])
        self.l2n.extract_netlist()

        # Name each net by the port labels on it
        self.names = {}
        found = set()
        for text in drawing.texts():
            conductor = tech.labels.get(text.layer)
            if conductor is None:
                raise CheckError(f"{drawing.name}: label {text.text!r} on {text.layer}, which names no conductor")
            if text.text not in ports:
                raise CheckError(f"{drawing.name}: label {text.text!r} at {where(text.x, text.y)} is no port")
            net = self.l2n.probe_net(self.layers[conductor], kdb.Point(text.x, text.y))
            if net is None:
                raise CheckError(f"{drawing.name}: label {text.text} at {where(text.x, text.y)} is on no {conductor}")
            self.names.setdefault(net.cluster_id, set()).add(text.text)
            found.add(text.text)
        missing = [port for port in ports if port not in found]
        if missing:
            raise CheckError(f"{drawing.name}: no label for port {', '.join(missing)}")
        for names in self.names.values():
            if len(names) > 1:
                raise CheckError(f"{drawing.name}: ports {', '.join(sorted(names))} are one net")

    def net_at(self, conductor, x, y):
        """The port name of the net at a point, '?' followed by a number for an unlabelled net, or None."""
        net = self.l2n.probe_net(self.layers[conductor], kdb.Point(x, y))
        if net is None:
            return None
        names = self.names.get(net.cluster_id)
        return next(iter(names)) if names else f"?{net.cluster_id}"

