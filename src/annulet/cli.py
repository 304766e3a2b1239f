"""Command line"""

import sys

from annulet import views


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    commands = {"views": views.main}
    if not argv or argv[0] not in commands:
        print(f"usage: annulet {{{','.join(commands)}}} [options]", file=sys.stderr)
        return 2
    return commands[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
