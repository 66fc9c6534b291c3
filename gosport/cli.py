# =============================================================================
# cli.py  command line of gosport
# =============================================================================

import argparse
import sys

from gosport import __version__, design, layout, netlist


def parser():
    top = argparse.ArgumentParser(
        prog="gosport",
        description="Size, draw and sign off two-port register files.")
    top.add_argument("--version", action="version",
                     version=f"gosport {__version__}")
    commands = top.add_subparsers(dest="command", metavar="COMMAND",
                                  required=True)

    # netlist
    command = commands.add_parser(
        "netlist", help="render the pair cell and array netlists")
    command.add_argument("design", metavar="DESIGN", help="design JSON file")
    command.add_argument("--out", default="cells", metavar="DIR",
                         help="output folder (default: cells)")

    # layout
    command = commands.add_parser(
        "layout", help="draw the pair cell and array in Magic")
    command.add_argument("design", metavar="DESIGN", help="design JSON file")
    command.add_argument("--build", default="build", metavar="DIR",
                         help="build folder (default: build)")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        data = design.load(arguments.design)
        if arguments.command == "netlist":
            written = netlist.render(data, arguments.design, arguments.out)
        else:
            written = layout.run(data, arguments.design, arguments.build)
    except (design.DesignError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"gosport: {message}", file=sys.stderr)
        return 2

    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
