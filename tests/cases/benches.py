"""Bench runs for the tests"""

from pathlib import Path

from annulet import ngspice
from annulet.kits import drawer
from annulet.ngspice import Case, RunError, figures  # the tests take RunError and figures from here
from annulet.primitives.driver import Driver
from annulet.views import bench_bias

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
OPERATING_POINT = Path(__file__).resolve().parent / "driver-op-sky130.sp"

# Typical corner of the sign-off table
TYPICAL = Case("tt", "tt", 1.8, 27)


def body(deck):
    """A deck without its title line, which the run's own title replaces."""
    return Path(deck).read_text().split("\n", 1)[1]


def run(folder, title, header, deck, names):
    """Run a deck under a header of models, parameters and cells, and return the named figures.

    The header stands where signoff puts its own, between the title line and the deck.
    """
    return ngspice.run(folder, f"* {title}\n{header}{body(deck)}", names)


def kit_header(tech, recipe, folder, corner=TYPICAL):
    """The kit's models at a corner, composed as sign-off composes them, the recipe's bench bias, and the
    schematic netlists of driver and driver_nocx written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = ngspice.header(corner, drawer(tech).model_library().parent)
    for with_cx in (True, False):
        block = Driver(recipe, with_cx)
        netlist = folder / f"{block.name}.spice"
        netlist.write_text(block.netlist(tech))
        header += f'.include "{netlist}"\n'
    return header + bench_bias(recipe)


def ideal_header(blocks, vdd=1.8, vcm=1.2, iref=130e-6):
    """Parameters as signoff and the bias views give them, and ideal blocks in place of the cells."""
    return f".param vdd = {vdd}\n.param vcm = {vcm}\n.param iref = {iref}\n" + "".join(blocks)


def ideal_block(name, gm, rl, rg, ro=None, cgd=(0, 0), cx=(0, 0), cgs=0, cdb=0, ratio=8):
    """A driver stage of ideal elements with the block's ports: the reference's equivalent circuit per side.

    cgd and cx give side 1 and side 2 (Cgd1 from inp to outn, Cx1 from inp to outp, and their mirrors), and rl
    either both loads or side 1's and side 2's (RL1 from vdd to outn, RL2 to outp). The tail sinks ratio times the
    current into ibias, so the supply takes (ratio + 1) times the reference.
    """
    rl1, rl2 = rl if isinstance(rl, tuple) else (rl, rl)
    lines = [f".subckt {name} inp inn outp outn vcm ibias vdd vss",
             "Vsense ibias reference 0",
             "Rreference reference vss 5k",
             f"Ftail tail vss Vsense {ratio}",
             f"G1 outn tail inp tail {gm}",
             f"G2 outp tail inn tail {gm}",
             f"RL1 vdd outn {rl1}",
             f"RL2 vdd outp {rl2}",
             f"RG1 inp vcm {rg}",
             f"RG2 inn vcm {rg}"]
    if ro:
        lines += [f"RO1 outn tail {ro}", f"RO2 outp tail {ro}"]
    elements = [("CGD1", "inp outn", cgd[0]), ("CGD2", "inn outp", cgd[1]), ("CX1", "inp outp", cx[0]),
                ("CX2", "inn outn", cx[1]), ("CGS1", "inp tail", cgs), ("CGS2", "inn tail", cgs),
                ("CDB1", "outn vss", cdb), ("CDB2", "outp vss", cdb)]
    lines += [f"{element} {nets} {value}" for element, nets, value in elements if value]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
