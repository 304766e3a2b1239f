"""Command line"""

import importlib
import sys

# Import a command's module only when it runs, so one command's failure cannot stop another
COMMANDS = {"views": "annulet.views", "check": "annulet.checks.run", "characterise": "annulet.characterise"}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in COMMANDS:
        print(f"usage: annulet {{{','.join(COMMANDS)}}} [options]", file=sys.stderr)
        return 2
    return importlib.import_module(COMMANDS[argv[0]]).main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
