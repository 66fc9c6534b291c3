# =============================================================================
# cli.py  command line of gosport
# =============================================================================

import argparse
import os
import sys

from gosport import __version__, design, layout, netlist


class Parser(argparse.ArgumentParser):
    """Usage errors in one line on stderr, with exit status 2."""

    def error(self, message):
        self.exit(2, f"gosport: {message}\n")


def parser():
    top = Parser(
        prog="gosport",
        description="Size, draw and sign off two-port register files.")
    top.add_argument("--version", action="version",
                     version=f"gosport {__version__}")
    commands = top.add_subparsers(dest="command", metavar="COMMAND",
                                  required=True, parser_class=Parser)

    # size
    command = commands.add_parser(
        "size", help="size a block for the least area at every PVT point")
    command.add_argument("--cell", default="andnor-pair", metavar="CELL",
                         help="pair cell: andnor-pair (default) or nand")
    command.add_argument("--words", type=int, default=16, metavar="N",
                         help="words (default: 16)")
    command.add_argument("--bits", type=int, default=16, metavar="N",
                         help="bits a word (default: 16)")
    command.add_argument("--rbl-split", type=int, default=1, metavar="N",
                         help="read bit lines a column (default: 1); 2 and 4 are refused "
                              "until the split's combine gate, parking and latch are modelled")
    command.add_argument("--corner", action="append", default=[], metavar="C:VDD:TEMP",
                         help="a point to add and report first, e.g. ss:1.62:125")
    command.add_argument("--kit", default="sky130", help="process kit (default: sky130)")
    command.add_argument("-o", "--out", metavar="FILE",
                         help="design file (default: rfWORDSxBITS.json)")
    command.add_argument("--limits", default="signoff/rf16x16.limits.toml",
                         metavar="FILE", help="limits copy")
    command.add_argument("--char", default="build/char", metavar="DIR",
                         help="characterisation folder (default: build/char)")
    command.add_argument("--cellcap", default="designs/cellcap.json", metavar="FILE",
                         help="pair tile extraction (default: designs/cellcap.json)")

    # netlist
    command = commands.add_parser(
        "netlist", help="render the pair cell and array netlists and the margins deck")
    command.add_argument("design", metavar="DESIGN", help="design JSON file")
    command.add_argument("--out", default="cells", metavar="DIR",
                         help="output folder (default: cells)")
    command.add_argument("--benches", default="benches", metavar="DIR",
                         help="folder of the signoff decks (default: benches)")
    command.add_argument("--pair", metavar="NAME",
                         help="render only the pair tile, under this cell name")

    # layout
    command = commands.add_parser(
        "layout", help="draw the pair cell and array in Magic")
    command.add_argument("design", metavar="DESIGN", help="design JSON file")
    command.add_argument("--build", default="build", metavar="DIR",
                         help="build folder (default: build)")
    command.add_argument("--pair", metavar="NAME",
                         help="draw only the pair tile, under this cell name")

    # margins
    command = commands.add_parser(
        "margins", help="hold SNM and write trip of one margins bench run")
    command.add_argument("folder", nargs="?", metavar="DIR",
                         help="run folder (default: $SIGNOFF_DIR)")

    # area
    command = commands.add_parser(
        "area", help="tile and array area from the area model")
    command.add_argument("design", metavar="DESIGN", help="design JSON file")

    # characterise
    command = commands.add_parser(
        "characterise", help="device and driver data at every PVT point")
    command.add_argument("--corner", action="append", metavar="NAME",
                         help="corner of the limits copy (default: all)")
    command.add_argument("--out", default="build/char", metavar="DIR",
                         help="output folder (default: build/char)")
    command.add_argument("--limits", default="signoff/rf16x16.limits.toml",
                         metavar="FILE", help="limits copy")
    command.add_argument("-j", "--jobs", type=int, metavar="N",
                         help="ngspice runs at once (default: free memory over 1.1 GB, "
                              "at most the core count)")

    # cellcap
    command = commands.add_parser(
        "cellcap", help="extract the pair tile's wiring and diffusion")
    command.add_argument("design", metavar="DESIGN", help="design JSON file")
    command.add_argument("-o", "--out", default="designs/cellcap.json",
                         metavar="FILE", help="output file (default: designs/cellcap.json)")

    # validate
    command = commands.add_parser(
        "validate", help="compare the sizing equations with benches")
    command.add_argument("--design", action="append", metavar="FILE",
                         help="design file (default: the two validation designs)")
    command.add_argument("--case", action="append", metavar="NAME",
                         help="bench case (default: all)")
    command.add_argument("-j", "--jobs", type=int, metavar="N",
                         help="ngspice runs at once (default: from cores and memory)")
    command.add_argument("-o", "--out", default="designs/validation.json",
                         metavar="FILE", help="results (default: designs/validation.json)")
    command.add_argument("--table", default="doc/sizing_validation.rst",
                         metavar="FILE", help="table for the documentation")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    from gosport.sizer import Unmet, render_unmet
    try:
        written = COMMANDS[arguments.command](arguments)
    except Unmet as error:
        print(render_unmet(error.report))
        print(f"gosport: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except (design.DesignError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"gosport: {message}", file=sys.stderr)
        return 2

    for path in written:
        print(path)
    return 0


def _size(arguments):
    import os
    import time
    from gosport import sizer
    out = arguments.out or f"rf{arguments.words}x{arguments.bits}.json"
    design.check_output(out)
    start = time.process_time()
    data = sizer.size(words=arguments.words, bits=arguments.bits,
                      rbl_split=arguments.rbl_split, cell=arguments.cell,
                      corners=arguments.corner, kit=arguments.kit,
                      limits_path=arguments.limits, char=arguments.char,
                      cellcap_path=arguments.cellcap)
    design.atomic_write(out, sizer.dump(data))
    print(sizer.render_table(data))
    print(f"search took {time.process_time() - start:.1f} s of CPU")
    return [out]


def _netlist(arguments):
    data = design.load(arguments.design)
    written = netlist.render(data, arguments.design, arguments.out,
                             _pair_name(arguments.pair))
    if arguments.pair is None:
        from gosport import margins
        written.append(margins.render(os.path.join(arguments.benches, margins.DECK.name)))
    return written


def _layout(arguments):
    data = design.load(arguments.design)
    return layout.run(data, arguments.design, arguments.build,
                      _pair_name(arguments.pair))


def _pair_name(name):
    if name is not None and not design.BLOCK_NAME.fullmatch(name):
        raise design.DesignError(f"pair {name!r} is not a cell name")
    return name


def _margins(arguments):
    from gosport import margins
    return margins.main(arguments.folder)


def _area(arguments):
    from gosport import tile
    data = design.load(arguments.design)
    sizes = tile.area(data, data["words"], data["bits"])
    costs = tile.finger_costs(data, data["words"], data["bits"])
    print(f"tile     {sizes['tile_width_um']:.3f} x {sizes['tile_height_um']:.3f} um")
    print(f"array    {sizes['array_width_um']:.3f} x {sizes['array_height_um']:.3f} um, "
          f"{sizes['array_um2']:.1f} um2")
    print(f"per bit  {sizes['per_bit_um2']:.3f} um2")
    for group, cost in costs.items():
        names = tile.GROUPS[group]
        label = names[0] if len(names) == 1 else f"{names[0]} to {names[-1]}"
        added = "no plan can draw it" if cost is None else f"{cost:+.3f} um2 per bit"
        print(f"one more finger of {label:9s} {added}")
    return []


def _characterise(arguments):
    from gosport import characterise

    def progress(corner, seconds):
        print(f"corner {corner} done after {seconds:.0f} s", file=sys.stderr, flush=True)

    return characterise.run(arguments.limits, arguments.corner, arguments.out,
                            jobs=arguments.jobs, progress=progress)


def _cellcap(arguments):
    from gosport import cellcap
    data = design.load(arguments.design)
    return cellcap.run(data, arguments.design, arguments.out)


def _validate(arguments):
    from gosport import validate
    if arguments.jobs is not None and arguments.jobs < 1:
        raise design.DesignError(f"jobs {arguments.jobs} is not a positive count")
    return validate.run(arguments.design, arguments.case, arguments.jobs, arguments.out,
                        arguments.table)


COMMANDS = {
    "size":         _size,
    "netlist":      _netlist,
    "layout":       _layout,
    "area":         _area,
    "margins":      _margins,
    "characterise": _characterise,
    "cellcap":      _cellcap,
    "validate":     _validate,
}


if __name__ == "__main__":
    sys.exit(main())
