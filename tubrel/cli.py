"""Command line: tubrel netlist, tubrel layout, tubrel tables."""

import argparse
import sys

from . import layout, netlist, sizes, spice, tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tubrel")
    commands = parser.add_subparsers(dest="command", required=True)

    render = commands.add_parser("netlist", help="render cells/vga.spice from the sizes")
    render.add_argument("--sizes", default="design/vga.sizes.yaml")
    render.add_argument("--output", default="cells/vga.spice")

    draw = commands.add_parser("layout", help="draw build/layout/vga.gds from the netlist with Magic")
    draw.add_argument("--netlist", default="cells/vga.spice")
    draw.add_argument("--output", default="build/layout")

    sweep = commands.add_parser("tables", help="sweep the kit's devices into tests/cases/tables/")
    sweep.add_argument("--device", action="append", help="one device (default: every device)")
    sweep.add_argument("--corner", action="append", help="one corner of the specification (default: every corner)")
    sweep.add_argument("--output", default=str(tables.OUTPUT))
    sweep.add_argument("--workers", type=int)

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
        elif arguments.command == "tables":
            if arguments.workers is not None and arguments.workers < 1:
                raise tables.TableError(f"tables: --workers {arguments.workers} is not a positive count")
            tables.build(arguments.output, arguments.device, arguments.corner, arguments.workers,
                         report=lambda line: print(line, flush=True))
    except (sizes.SizesError, layout.LayoutError, tables.TableError, spice.SpiceError) as error:
        print(f"tubrel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
