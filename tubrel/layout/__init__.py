"""Builds the VGA layout from its netlist: a cell of finger arrays for each block, placed and wired, written as GDS by Magic."""

import shutil
import time
from dataclasses import dataclass
from pathlib import Path

from . import cells, floorplan, magic, reader
from .errors import LayoutError
from .geometry import microns

__all__ = ["LayoutError", "build"]


@dataclass
class Result:
    gds: Path
    width_um: float
    height_um: float
    devices: int
    seconds: float

    @property
    def area_um2(self):
        return self.width_um * self.height_um


# Every run writes the cell script first, so it marks a folder that a run may replace
MARKER = "cells.tcl"


def check_output(output):
    if output.exists() and not output.is_dir():
        raise LayoutError(f"{output}: not a folder")
    if output.is_dir() and any(output.iterdir()) and not (output / MARKER).is_file():
        raise LayoutError(f"{output}: holds files that tubrel layout did not write; give a new or empty folder")


def build(netlist_path, output):
    """Draws the layout in a sibling folder, which replaces the output folder once Magic has written the GDS.

    A failed run leaves the output folder as it was and keeps the sibling folder for its logs.
    """
    started = time.monotonic()
    output = Path(output)
    check_output(output)
    work = output.resolve().with_name(output.resolve().name + ".partial")
    if work.exists():
        shutil.rmtree(work)
    netlist = reader.read(netlist_path)
    work.mkdir(parents=True)
    bounds = draw(netlist, work)

    if output.exists():
        shutil.rmtree(output)
    work.rename(output)
    gds = output / f"{netlist.top}.gds"
    return Result(gds, microns(bounds.width), microns(bounds.height), len(netlist.devices), time.monotonic() - started)


def draw(netlist, output):
    floorplan.check_substrate(netlist.devices)

    # one cell for each top-level instance, inside its own ring
    grouped = {}
    for device in netlist.devices:
        grouped.setdefault(device.group, []).append(device)
    blocks = [cells.draw_block(netlist.top, group, devices) for group, devices in grouped.items()]
    script = output / MARKER
    script.write_text(magic.cell_script(blocks, output))
    magic.run(script, output, output / "cells.log")
    for block in blocks:
        if not (output / f"{block.name}.mag").is_file():
            raise LayoutError(f"magic did not write {block.name}.mag; see {output / 'cells.log'}")

    plan = floorplan.plan(netlist, blocks)
    gds = output / f"{netlist.top}.gds"
    script = output / f"{netlist.top}.tcl"
    script.write_text(magic.top_script(plan, netlist.top, output, gds))
    magic.run(script, output, output / f"{netlist.top}.log")
    if not gds.is_file():
        raise LayoutError(f"magic did not write {gds}; see {output / (netlist.top + '.log')}")
    return plan.bounds
