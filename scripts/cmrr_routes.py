"""Schematic probes of the routes to a higher common-mode rejection, for the CMRR document

Runs the cmrr and ac benches on the schematic driver of the committed recipe and of four variants of its
tail, at tt, at ss, 125 C, 1.62 V with the passives high and at ff, 125 C, 1.62 V with the resistors high
and the capacitors low, and prints one line per variant and case. The variants: the tail mirror's gate
twice as long, its fingers half as wide, and a cascode device of four 8 um by 0.15 um fingers between
the mirror and the pair, its gate on an ideal source, with vcm raised to give it room. Nothing here is
drawn; the cascode exists only in this probe's netlist.

    .venv/bin/python scripts/cmrr_routes.py [--out build/cmrr-routes]
"""

import argparse
import sys
from dataclasses import replace
from pathlib import Path

from annulet import ngspice, sizing, views
from annulet import recipe as recipes
from annulet import tech as techs
from annulet.kits import drawer

ROOT = Path(__file__).resolve().parents[1]
CASES = (sizing.TYPICAL, sizing.slow_hot("high", "high"), sizing.fast_hot("high", "low"))
MIRROR = "Xtail ibias tail vss tailmirror"


def variants(recipe):
    """(name, recipe, cascode gate in V or None) for the committed tail and the routes probed."""
    mirror = recipe.tailmirror
    return [("committed", recipe, None),
            ("tail L x 2", replace(recipe, tailmirror=replace(mirror, length=2 * mirror.length)), None),
            ("tail W / 2", replace(recipe, tailmirror=replace(mirror, finger_width=mirror.finger_width // 2)), None),
            ("cascode, vcm 1.4 V", replace(recipe, bias=replace(recipe.bias, vcm=1400)), 1.0),
            ("cascode, vcm 1.45 V", replace(recipe, bias=replace(recipe.bias, vcm=1450)), 1.05)]


def cascoded(netlist, gate):
    """The driver's netlist with a cascode device between the tail mirror and the pair."""
    text = netlist.read_text()
    if text.count(MIRROR) != 1:
        raise SystemExit(f"{netlist} holds no single tail mirror instance")
    text = text.replace(MIRROR, f"Xtail ibias tail_mirror vss tailmirror\n"
                                f"XMC tail cascode tail_mirror vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 m=4\n"
                                f"Vcascode cascode vss {gate}")
    out = netlist.with_name("driver-cascode.spice")
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "cmrr-routes"))
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    tech = techs.load(ROOT / "tech" / "sky130.toml")
    recipe = recipes.load(ROOT / "recipes" / "driver-sky130.toml", tech)
    library = drawer(tech).model_library().parent
    jobs, labels = [], []
    for index, (name, variant, gate) in enumerate(variants(recipe)):
        folder = out / f"variant-{index}"
        drawn, bias = views.draw_views("sky130", tech, variant, recipe.path.name, quiet=True)
        views.write(tech, drawn, bias, folder)
        netlist = folder / "spice" / "driver.spice"
        if gate is not None:
            netlist = cascoded(netlist, gate)
        for case in CASES:
            for bench in ("cmrr", "ac"):
                header = ngspice.header(case, library)
                deck = sizing.bench_deck(ROOT, case, header, bench, [netlist], folder / "spice" / "bias.spice")
                jobs.append((folder / f"{bench}-{case.name}", deck, ()))
            labels.append((name, case.name))
    found = ngspice.run_all(jobs, 2)
    print(f"{'variant':22s} {'case':20s} {'cmrr 1 GHz':>10s} {'cmrr 10 MHz':>11s} {'Acm 10 MHz':>10s} "
          f"{'Acm 1 GHz':>9s} {'gain':>6s} {'bw MHz':>7s}")
    for i, (name, case) in enumerate(labels):
        cmrr, ac = found[2 * i], found[2 * i + 1]
        print(f"{name:22s} {case:20s} {cmrr['cmrr_db']:10.2f} {cmrr['cmrr_db_10meg']:11.2f} "
              f"{cmrr['acm_db_10meg']:10.2f} {cmrr['acm_db_1g']:9.2f} {ac['gain_db']:6.2f} {ac['bw_mhz']:7.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
