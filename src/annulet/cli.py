"""Command line"""

import importlib
import sys

# Import a command's module only when it runs, so one command's failure cannot stop another
COMMANDS = {
    "views": ("annulet.views", "write GDS, SPICE and LEF of every cell, and the benches' bias, from a recipe"),
    "check": ("annulet.checks.run", "run the centroid, ring and crossing checks on every built cell"),
    "characterise": ("annulet.characterise",
                     "run the tail mirror's deck at ss, 125 C, 1.62 V and the capacitor pair's at tt"),
    "size": ("annulet.sizing", "choose the pair's length, vcm, the MIM and RG from ngspice runs, confirm them on "
                               "the extracted block and write them into the recipe"),
    "study": ("annulet.study", "run the neutralization study on driver_nocx, schematic and extracted, and write its "
                               "document and plots"),
    "mismatch": ("annulet.mismatch", "print the sign-off run's mismatch samples and hold each term of the gain's "
                                     "sigma to a second calculation from the tail mirror, the loads and the input pair"),
    "crossings": ("annulet.crossings", "run the ac, yparams and supply benches on the extracted block at every corner "
                                       "crossing and list the binding rows that any crossing misses"),
    "datasheet": ("annulet.datasheet", "write the datasheet of the full sign-off run, or hold the committed one to "
                                       "it with --check"),
}


def usage():
    """The commands, one line each."""
    width = max(len(name) for name in COMMANDS)
    lines = ["usage: annulet COMMAND [options]", "", "commands:"]
    lines += [f"  {name:<{width}}  {summary}" for name, (_, summary) in COMMANDS.items()]
    lines += ["", "annulet COMMAND --help lists the options of one command."]
    return "\n".join(lines)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] in ("-h", "--help"):
        print(usage())
        return 0
    if argv[0] not in COMMANDS:
        names = list(COMMANDS)
        print(f"annulet: unknown command '{argv[0]}'. The commands are {', '.join(names[:-1])} and {names[-1]}.",
              file=sys.stderr)
        return 2
    return importlib.import_module(COMMANDS[argv[0]][0]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
