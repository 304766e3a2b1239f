"""The driver stage, composed from the primitives"""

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

    def title(self):
        if self.with_cx:
            return "driver stage: load pair, neutralization capacitors, input pair, tail mirror and bias pair"
        return "driver stage without its two MIMs, the reference of the isolation row"
