"""Small drawings for the shared GDS reader"""

from pathlib import Path

import gdstk

from annulet.layout import Layout


def wires(stacked=False):
    """Two met1 wires labelled a and b; stacked joins b's wire to a met2 wire over a through a via."""
    layout = Layout("wires")
    layout.add("met1", 0, 0, 2000, 300)
    layout.label("met1_label", "a", 100, 150)
    layout.add("met1", 0, 1000, 2000, 1300)
    layout.label("met1_label", "b", 100, 1150)
    if stacked:
        layout.add("met2", 1500, 0, 1800, 1300)
        layout.add("via", 1575, 75, 1725, 225)
        layout.add("via", 1575, 1075, 1725, 1225)
    return layout


def write(layout, tech, folder, name=None):
    path = Path(folder) / f"{name or layout.name}.gds"
    layout.write_gds(tech, path)
    return path


def write_cells(cells, folder, name, precision=1e-9):
    """Several gdstk cells in one library, with the database unit given by precision."""
    path = Path(folder) / f"{name}.gds"
    library = gdstk.Library(unit=1e-6, precision=precision)
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path
