# ----------------------------------------------------------------------------
# cli.py    The hoptrim command
# ----------------------------------------------------------------------------

import argparse
import importlib
import sys
from pathlib import Path

from hoptrim import design as design_file
from hoptrim import netlist

GENERATORS = {
    "npn_array": "hoptrim.layout.npn_array",
    "rstring":   "hoptrim.layout.rstring",
}


def _layout(args):
    from hoptrim.layout import kit

    design = design_file.load(args.design)
    module = importlib.import_module(GENERATORS[args.cell])
    layout, cell = module.build(design)
    path = kit.write(layout, cell, Path(args.out) / f"{args.cell}.gds")
    print(f"hoptrim: wrote {path}")


def _netlist(args):
    design = design_file.load(args.design)
    path = netlist.write(args.cell, design, args.out)
    print(f"hoptrim: wrote {path}")


def _parser():
    parser = argparse.ArgumentParser(prog="hoptrim")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout", help="write a cell's GDS")
    layout.add_argument("cell", choices=sorted(GENERATORS))
    layout.add_argument("--design", default="bandgap")
    layout.add_argument("--out", default="build/gds")
    layout.set_defaults(run=_layout)

    cells = commands.add_parser("netlist", help="write a cell's schematic netlist")
    cells.add_argument("cell", choices=sorted(netlist.CELLS))
    cells.add_argument("--design", default="bandgap")
    cells.add_argument("--out", default="build/netlist")
    cells.set_defaults(run=_netlist)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        args.run(args)
    except (design_file.DesignError, OSError) as error:
        print(f"hoptrim: {error}", file=sys.stderr)
        return 1
    return 0
