"""Builds the VGA layout from its netlist: kit device cells, placed and wired, written as GDS by Magic."""

import time
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import devices, floorplan, magic, reader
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


def build(netlist_path, output):
    started = time.monotonic()
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    netlist = reader.read(netlist_path)

    # Clear the cells of an earlier run, which Magic would otherwise read back and add to.
    for stale in output.glob(f"{devices.PREFIX}*.mag"):
        stale.unlink()
    (output / f"{netlist.top}.mag").unlink(missing_ok=True)

    # one generated cell for each transistor size
    sizes = {device.name: devices.CellSize.of(device) for device in netlist.devices}
    distinct = sorted(set(sizes.values()), key=lambda size: size.name)
    script = output / "devices.tcl"
    script.write_text(devices.generation_script(distinct, output))
    magic.run(script, output, output / "devices.log")

    templates = {}
    for size in distinct:
        path = output / f"{size.name}.mag"
        if not path.is_file():
            raise LayoutError(f"magic did not write {path}; see {output / 'devices.log'}")
        device = kit.MODELS[size.model]
        templates[size] = devices.template(devices.measure(path, size), device.polarity, device.thick)

    plan = floorplan.plan(netlist, {name: templates[size] for name, size in sizes.items()})

    gds = output / f"{netlist.top}.gds"
    gds.unlink(missing_ok=True)
    script = output / f"{netlist.top}.tcl"
    script.write_text(magic.top_script(plan, netlist.top, output, gds))
    magic.run(script, output, output / f"{netlist.top}.log")
    if not gds.is_file():
        raise LayoutError(f"magic did not write {gds}; see {output / (netlist.top + '.log')}")

    bounds = plan.bounds
    return Result(gds, microns(bounds.width), microns(bounds.height), len(netlist.devices), time.monotonic() - started)
