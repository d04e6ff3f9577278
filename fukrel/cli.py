# fukrel command line

import argparse
import importlib
import sys

from fukrel import FukrelError

# subcommand, module, help
COMMANDS = (
    ("testcell", "fukrel.testcell", "write the schematic of fukrel_geometry from the geometry model"),
    ("geometry", "fukrel.geometry", "print AD, AS, PD, PS, nrd, nrs, sa, sb and sd of one device, summed over its fingers"),
    ("sasb", "fukrel.sasb", "record the drain current and threshold of the lvt devices against sa = sb"),
    ("characterise", "fukrel.characterise", "build the device tables of a candidate grid, one ngspice process a corner"),
    ("papers", "fukrel.papers", "recompute the Table I ratios and list the finger-width trade of every candidate"),
    ("noise", "fukrel.reference", "predict the relative noise of OUT0 from the device tables, or run .noise on the chain"),
    ("budget", "fukrel.budget", "print every budget figure of a sizing at its worst point, worst first"),
    ("emit", "fukrel.schematic", "write the core schematic and the core bench from a sizing"),
    ("size", "fukrel.optimise", "search the least area under every limit, or the least noise inside an area"),
)


def parser():
    top = argparse.ArgumentParser(prog="fukrel", description="Sizing of low-1/f mirror devices on sky130A")
    sub = top.add_subparsers(dest="command", required=True, metavar="command")
    for name, module_name, text in COMMANDS:
        module = importlib.import_module(module_name)
        command_parser = sub.add_parser(name, help=text, description=text)
        module.add_arguments(command_parser)
        command_parser.set_defaults(run=module.command)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args) or 0
    except FukrelError as exc:
        print(f"fukrel {args.command}: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
