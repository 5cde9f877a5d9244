# ------------------------------------------------------------------------------
# cli.py: the maple command
# ------------------------------------------------------------------------------
import argparse
import sys

from . import MapleError, bench, netlist
from . import design as design_file


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MapleError(message)


def build_parser():
    parser = Parser(prog="maple", description="Sizing tool for ring delay lines with passive interpolation")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("render", help="write the cell netlists and the tune testbench from the design file")
    render.add_argument("--design", default=str(design_file.DEFAULT))
    render.add_argument("--cells", default="cells")
    render.add_argument("--benches", default="benches")
    return parser


def main(argv=None):
    try:
        arguments = build_parser().parse_args(sys.argv[1:] if argv is None else argv)
        if arguments.command == "render":
            design = design_file.load(arguments.design)
            paths = netlist.write(design, arguments.cells) + bench.write(design, arguments.benches)
            print("\n".join(str(path) for path in paths))
    except MapleError as error:
        print(f"maple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
