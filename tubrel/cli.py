"""Command line: tubrel netlist, tubrel layout."""

import argparse
import sys

from . import layout, netlist, sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tubrel")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("netlist", help="render cells/vga.spice from the sizes")
    render.add_argument("--sizes", default="design/vga.sizes.yaml")
    render.add_argument("--output", default="cells/vga.spice")

    draw = commands.add_parser("layout", help="draw build/layout/vga.gds from the netlist with Magic")
    draw.add_argument("--netlist", default="cells/vga.spice")
    draw.add_argument("--output", default="build/layout")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            netlist.build(arguments.sizes, arguments.output)
        elif arguments.command == "layout":
            result = layout.build(arguments.netlist, arguments.output)
            print(
                f"tubrel: {result.gds}: {result.devices} transistors, "
                f"{result.width_um:.2f} x {result.height_um:.2f} um = {result.area_um2:.0f} um2, {result.seconds:.1f} s"
            )
    except (sizes.SizesError, layout.LayoutError) as error:
        print(f"tubrel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
