"""Command line: tubrel size, netlist, layout, check-rings, centroids and tables."""

import argparse
import math
import sys
from pathlib import Path

from . import kit, layout, netlist, search, simulate, size, sizes, spec, spice, tables
from .layout import centroids, rings

NETLIST = "build/cells/vga.spice"


def check_text(path):
    # The layout reads the netlist as text, and a binary file would stop it with a traceback.
    path = Path(path)
    if not path.is_file():
        return
    try:
        path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise sizes.SizesError(sizes.undecodable(path, error)) from error


def describe(error):
    if error.filename is None:
        return str(error)
    return f"{error.filename}: {error.strerror}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tubrel")
    commands = parser.add_subparsers(dest="command", required=True)

    choose = commands.add_parser("size", help="size the VGA from its specification file, and print the predictions")
    choose.add_argument("specification", help="for example design/vga.yaml")
    choose.add_argument("--sizes", default="design/vga.sizes.yaml", help="the sizes file to write")
    choose.add_argument("--netlist", default="cells/vga.spice", help="the netlist to refresh from the sizes")
    choose.add_argument("--no-bench", action="store_true",
                        help="judge the predictions alone, without running the benches on the candidate")
    choose.add_argument("--workers", type=int, help="bench runs at once (default: one a core)")
    choose.add_argument("--candidate", default="build/size", help="the folder for the candidate and its bench runs")
    choose.add_argument("--search", action="store_true",
                        help="search the groups' lengths and targets for the least estimated area that holds the "
                             "rows with margins, and write the chosen specification to --output")
    choose.add_argument("--output", default="build/size/search.yaml",
                        help="with --search: the specification file to write, with the chosen lengths and targets")
    choose.add_argument("--trade", help="with --search: write the trade table (.md), its plot (.png) and every sized point (.csv) to this stem")
    choose.add_argument("--passes", type=int, default=search.PASSES, help="with --search: at most this many passes")

    render = commands.add_parser("netlist", help=f"render {NETLIST} from the sizes")
    render.add_argument("--sizes", default="design/vga.sizes.yaml")
    render.add_argument("--output", default=NETLIST)

    draw = commands.add_parser("layout", help="draw build/layout/vga.gds from the netlist with Magic")
    draw.add_argument("--netlist", default=NETLIST)
    draw.add_argument("--output", default="build/layout")

    guard = commands.add_parser("check-rings", help="check the tap rings round the OTA cells of a GDS")
    guard.add_argument("gds", help="for example build/layout/vga.gds")
    guard.add_argument("--cells", default=rings.CELLS, help=f"the cells to check (default: {rings.CELLS})")

    centre = commands.add_parser("centroids", help="measure the common centroids of the matched groups of the OTA cells")
    centre.add_argument("gds", help="for example build/layout/vga.gds")
    centre.add_argument("netlist", help=f"for example {NETLIST}")
    centre.add_argument("--cells", default=rings.CELLS, help=f"the cells to measure (default: {rings.CELLS})")
    centre.add_argument("--bound", type=float, default=centroids.BOUND_UM,
                        help=f"the largest offset of a device from its group's centre, in um (default: {centroids.BOUND_UM:g})")

    sweep = commands.add_parser("tables", help="sweep the kit's devices into tests/cases/tables/")
    sweep.add_argument("--device", action="append", help="one device (default: every device)")
    sweep.add_argument("--corner", action="append", help="one corner of the specification or a crossed section such as sf_0c (default: every one)")
    sweep.add_argument("--finger", action="append", type=float,
                       help="a finger width in um, swept into build/tables/ (default: the committed widths of each device)")
    sweep.add_argument("--output", help="the folder to write (default: tests/cases/tables/, or build/tables/ with --finger)")
    sweep.add_argument("--workers", type=int)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "size":
            if arguments.workers is not None and arguments.workers < 1:
                raise size.SizeError(f"size: --workers {arguments.workers} is not a positive count")
            if arguments.search:
                if arguments.passes < 1:
                    raise size.SizeError(f"size: --passes {arguments.passes} is not a positive count")
                found, lines = search.build(arguments.specification, arguments.output, arguments.trade,
                                            workers=arguments.workers, report=lambda line: print(line, flush=True),
                                            passes=arguments.passes)
                print("\n".join(lines))
                if not found.met():
                    print(f"tubrel: {arguments.specification}: no searched point holds every check, so "
                          f"{arguments.output} was not written", file=sys.stderr)
                    return 1
                print(f"tubrel: wrote {arguments.output}; copy it over {arguments.specification} to adopt it, "
                      "then run make sizes")
                return 0
            result = size.build(arguments.specification, arguments.sizes, arguments.netlist,
                                bench=not arguments.no_bench, workers=arguments.workers,
                                report=lambda line: print(line, flush=True), candidate=arguments.candidate)
            print(size.report(result))
            reasons = size.failures(result)
            if reasons:
                print(f"tubrel: {arguments.specification}: {', '.join(reasons)}, so {arguments.sizes} and "
                      f"{arguments.netlist} were left as they were; the candidate is in {arguments.candidate}",
                      file=sys.stderr)
                return 1
            print(f"tubrel: wrote {arguments.sizes} and {arguments.netlist}")
        elif arguments.command == "netlist":
            netlist.build(arguments.sizes, arguments.output)
        elif arguments.command == "layout":
            check_text(arguments.netlist)
            result = layout.build(arguments.netlist, arguments.output)
            print(
                f"tubrel: {result.gds}: {result.devices} transistors, "
                f"{result.width_um:.2f} x {result.height_um:.2f} um = {result.area_um2:.0f} um2, {result.seconds:.1f} s"
            )
        elif arguments.command in ("check-rings", "centroids"):
            if arguments.command == "check-rings":
                failures = rings.check(arguments.gds, arguments.cells, report=print)
            else:
                if not (math.isfinite(arguments.bound) and arguments.bound > 0):
                    raise layout.LayoutError(f"centroids: --bound {arguments.bound:g} is not a positive distance")
                failures = centroids.check(arguments.gds, arguments.netlist, arguments.cells, arguments.bound,
                                           report=print)
            for failure in failures:
                print(f"tubrel: {failure}", file=sys.stderr)
            if failures:
                return 1
        elif arguments.command == "tables":
            if arguments.workers is not None and arguments.workers < 1:
                raise tables.TableError(f"tables: --workers {arguments.workers} is not a positive count")
            tables.build(arguments.output, arguments.device, arguments.corner, arguments.workers,
                         report=lambda line: print(line, flush=True), fingers=arguments.finger)
    except (sizes.SizesError, spec.SpecError, size.SizeError, simulate.SimulateError, kit.KitError, layout.LayoutError,
            tables.TableError, spice.SpiceError) as error:
        print(f"tubrel: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"tubrel: {describe(error)}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("tubrel: interrupted", file=sys.stderr)
        return 130
    return 0


if __name__ == "__main__":
    sys.exit(main())
