"""Bench runs for the tests"""

from pathlib import Path

from annulet import ngspice
from annulet.kits import drawer
from annulet.ngspice import RunError, figures  # the tests take both from here
from annulet.primitives.driver import Driver
from annulet.views import bench_bias

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
OPERATING_POINT = Path(__file__).resolve().parent / "driver-op-sky130.sp"

# Typical corner of the sign-off table
TYPICAL = {"section": "tt", "vdd": 1.8, "temp": 27}


def body(deck):
    """A deck without its title line, which the run's own title replaces."""
    return Path(deck).read_text().split("\n", 1)[1]


def run(folder, title, header, deck, names):
    """Run a deck under a header of models, parameters and cells, and return the named figures.

    The header stands where signoff puts its own, between the title line and the deck.
    """
    return ngspice.run(folder, f"* {title}\n{header}{body(deck)}", names)


def section(library, name):
    """The lines of one section of the kit's library, with each include made absolute.

    ngspice's own .lib reads the whole library and takes about 7 s a run, against 2 s for the section alone.
    """
    library = Path(library)
    lines = library.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.split() == [".lib", name])
        end = next(i for i in range(start, len(lines)) if lines[i].split() == [".endl", name])
    except StopIteration:
        raise RunError(f"{library} has no whole section {name}") from None
    kept = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2:
            path = library.parent / words[1].strip('"')
            line = f'.include "{path}"'
        kept.append(line)
    return kept


def kit_header(tech, recipe, folder, corner=TYPICAL):
    """The kit's model section, the corner's supply and temperature, the recipe's bench bias, and the
    schematic netlists of driver and driver_nocx written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = section(drawer(tech).model_library(), corner["section"])
    lines += [f".temp {corner['temp']}",
             f".param vdd = {corner['vdd']}"]
    for with_cx in (True, False):
        block = Driver(recipe, with_cx)
        netlist = folder / f"{block.name}.spice"
        netlist.write_text(block.netlist(tech))
        lines.append(f'.include "{netlist}"')
    return "\n".join(lines) + "\n" + bench_bias(recipe)


def ideal_header(blocks, vdd=1.8, vcm=1.2, iref=130e-6):
    """Parameters as signoff and the bias views give them, and ideal blocks in place of the cells."""
    return f".param vdd = {vdd}\n.param vcm = {vcm}\n.param iref = {iref}\n" + "".join(blocks)


def ideal_block(name, gm, rl, rg, ro=None, cgd=(0, 0), cx=(0, 0), cgs=0, cdb=0, ratio=8):
    """A driver stage of ideal elements with the block's ports: the reference's equivalent circuit per side.

    cgd and cx give side 1 and side 2 (Cgd1 from inp to outn, Cx1 from inp to outp, and their mirrors).
    The tail sinks ratio times the current into ibias, so the supply takes (ratio + 1) times the reference.
    """
    lines = [f".subckt {name} inp inn outp outn vcm ibias vdd vss",
             "Vsense ibias reference 0",
             "Rreference reference vss 5k",
             f"Ftail tail vss Vsense {ratio}",
             f"G1 outn tail inp tail {gm}",
             f"G2 outp tail inn tail {gm}",
             f"RL1 vdd outn {rl}",
             f"RL2 vdd outp {rl}",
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
