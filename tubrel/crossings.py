"""A bench at process, temperature and supply points outside the six binding corners, run as a
signoff command bench.

signoff passes the extracted block in $SIGNOFF_NETLIST. For each point we write a header from
the kit's combined library section of that process, run the deck once, and print each figure
by point, then the worst over all points.
"""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure, spice
from .mismatch import MismatchError, post, split_name, worst

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
POINT = re.compile(r"^(tt|ss|ff|sf|fs):(-?\d+(?:\.\d+)?):(\d+(?:\.\d+)?)$")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        supply = "" if self.vdd == 1.2 else "_" + f"{self.vdd:g}".replace(".", "v")
        return f"{self.process}_{self.temp:g}c{supply}"


def parse_point(text):
    match = POINT.match(text)
    if not match:
        raise CrossingError(f"point '{text}' is not PROCESS:TEMP:VDD with PROCESS one of {', '.join(PROCESSES)}")
    vdd = float(match.group(3))
    if not 0.5 <= vdd <= 2.0:
        raise CrossingError(f"point '{text}' has a supply of {vdd:g} V, outside 0.5 to 2 V")
    return Point(match.group(1), float(match.group(2)), vdd)


def point_deck(deck, netlist, point):
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CrossingError("the bench deck has no title line")
    header = (f"{lines[0]} ({point.name})\n.lib \"{spice.library()}\" {point.process}\n"
              f".temp {point.temp:g}\n.param vdd={point.vdd:g}\n.include \"{netlist}\"\n")
    return header + "\n".join(lines[1:]) + "\n"


def least(values):
    """The smallest value; the earlier one wins a tie."""
    if not values:
        raise CrossingError("no points to judge")
    return measure.pick(list(enumerate(values)), "least")[1]


def summary(results, worst_names, least_names):
    lines = []
    for point, figures in results:
        for name in (*worst_names, *least_names):
            lines.append(f"{point.name}_{name} = {figures[name]:.6g}")
    for name in worst_names:
        stem, unit = split_name(name)
        lines.append(f"{stem}_worst{unit} = {worst([figures[name] for _, figures in results]):.6g}")
    for name in least_names:
        stem, unit = split_name(name)
        lines.append(f"{stem}_least{unit} = {least([figures[name] for _, figures in results]):.6g}")
    lines.append(f"points = {len(results)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubrel.crossings")
    parser.add_argument("deck")
    parser.add_argument("--point", action="append", required=True, help="PROCESS:TEMP:VDD, for example sf:0:1.08")
    parser.add_argument("--worst", action="append", default=[], help="a figure judged by its value farthest from zero")
    parser.add_argument("--least", action="append", default=[], help="a figure judged by its smallest value")
    parser.add_argument("--post", help="a post script to run in each point's folder, as signoff runs a bench's post")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/crossings"))
    except KeyError as error:
        print(f"crossings: {error.args[0]} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2
    try:
        names = [*arguments.worst, *arguments.least]
        if not names:
            raise CrossingError("no figure to print (give --worst or --least)")
        points = [parse_point(text) for text in arguments.point]
        if len({point.name for point in points}) != len(points):
            raise CrossingError("a point is given twice")
        for path in (netlist, Path(arguments.deck)):
            if not path.is_file():
                raise CrossingError(f"{path}: no such file")
        deck = Path(arguments.deck).read_text()

        def one(point):
            text = spice.run(point_deck(deck, netlist, point), folder / point.name)
            if arguments.post:
                text += post(arguments.post, folder / point.name)
            return point, spice.figures(text, names, f"crossing {point.name}")

        with ThreadPoolExecutor(max(1, arguments.workers)) as pool:
            results = list(pool.map(one, points))
        print("\n".join(summary(results, arguments.worst, arguments.least)))
    except (CrossingError, MismatchError, spice.SpiceError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
