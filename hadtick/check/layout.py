"""Layout checks of a GDS against its schematic, printed as signoff figures."""

import argparse
import sys

from hadtick.check import CheckError, arrays, gds, netlist
from hadtick.kit import load


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hadtick.check.layout", description=__doc__)
    parser.add_argument("--gds", required=True, help="layout to read")
    parser.add_argument("--cell", required=True, help="top cell in the GDS and in the schematic")
    parser.add_argument("--schematic", required=True, help="SPICE netlist written by xschem")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--spacing", type=float, default=20.0,
                        help="units closer than this, edge to edge in um, form one array")
    parser.add_argument("--tolerance", type=float, default=0.01,
                        help="distance in um within which a reflected unit lands on its partner")
    return parser.parse_args(argv)


def run(args):
    try:
        kit = load(args.kit)
    except ValueError as error:
        raise CheckError(str(error)) from None
    schematic = netlist.read(args.schematic)
    declared = netlist.declared_arrays(schematic, args.cell, kit, path=args.schematic)
    units, names = gds.read_units(args.gds, args.cell, kit)
    return arrays.check(units, names, declared, spacing=args.spacing, tolerance=args.tolerance)


def main(argv=None):
    args = parse(argv)
    try:
        figures, notes = run(args)
    except CheckError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"# {note}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
