"""Crossing check"""

from dataclasses import dataclass

from annulet.checks.gds import pieces_of

PAIRS = (("inp", "inn"), ("outp", "outn"))


@dataclass(frozen=True)
class Figures:
    """What one net holds on one layer: merged area in nm2, perimeter in nm and cut count."""

    area: int
    perimeter: int
    cuts: int


def layers_of(tech):
    """The conductors from the bottom of the stack up and the cut layers, both as the technology lists them."""
    conductors = {}
    for below, above in tech.cuts.values():
        conductors.update(dict.fromkeys((*below, above)))
    return list(conductors), list(tech.cuts)


def nets_by_port(nets):
    """The extracted net of every labelled port of the top cell."""
    found = {}
    for net in nets.l2n.netlist().top_circuit().each_net():
        for name in nets.names.get(net.cluster_id, ()):
            found[name] = net
    return found


def figures_of(nets, net, layer):
    """The merged shapes of one net on one layer, measured exactly in integer nm."""
    shapes = nets.l2n.shapes_of_net(net, nets.layers[layer], True)
    merged = shapes.merged()
    return Figures(merged.area(), merged.perimeter(), pieces_of(shapes).count())


def counted(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def compared(nets, pair, found, conductors, cuts):
    """The differences of one pair, and its figures on every layer that either net reaches."""
    differences, conductor_notes, cut_notes = [], [], []
    label = "/".join(pair)

    # Compare merged areas on every conductor and cut counts on every cut layer
    for layer in conductors + cuts:
        first, second = (figures_of(nets, found[name], layer) for name in pair)
        if layer in cuts:
            if first.cuts != second.cuts:
                differences.append(f"{label} {layer} cuts {first.cuts}/{second.cuts}")
            elif first.cuts:
                cut_notes.append(f"{layer} {first.cuts}")
        elif first.area != second.area:
            differences.append(f"{label} {layer} area {first.area}/{second.area}")
        elif first.area:
            conductor_notes.append(f"{layer} area {first.area}, perimeter {first.perimeter}/{second.perimeter}")
    notes = conductor_notes + ([f"cuts {', '.join(cut_notes)}"] if cut_notes else [])
    summary = (f"{label} equal on {counted(len(conductor_notes), 'layer')} and "
               f"{counted(len(cut_notes), 'cut layer')} ({'; '.join(notes)})")
    return differences, summary


def judge(drawing, nets):
    """Hold each mirrored pair of ports to equal area on every conductor and equal cut counts on every cut layer.

    Perimeters are printed but not compared, because a symmetric crossing splits one branch's
    wire into two pieces where the other's stays whole, which adds two wire ends to one side.
    """
    found = nets_by_port(nets)
    conductors, cuts = layers_of(drawing.tech)
    differences, summaries = [], []

    # Judge each pair whose two nets are both ports of the cell
    for pair in PAIRS:
        if not all(name in found for name in pair):
            continue
        unequal, summary = compared(nets, pair, found, conductors, cuts)
        differences += unequal
        summaries.append(summary)

    if not summaries:
        return [], "no mirrored pair, because the cell has neither inp and inn nor outp and outn as ports"
    if differences:
        return [f"crossing unequal: {drawing.name} {', '.join(differences)}"], "; ".join(summaries)
    return [], "; ".join(summaries)
