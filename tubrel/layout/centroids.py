"""Measures the common centroids of the matched groups in each OTA cell of a GDS.

KLayout extracts every transistor finger of the cell as its own device, and each finger is
matched to the netlist device of the same OTA instance by its gate net and its two diffusion
nets. The gate-area-weighted centroid of each device's fingers is then compared with the
centre of all the fingers of its group.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from . import reader
from .rings import CELLS, load, matching

BOUND_UM = 0.5

GROUPS = {
    "pair": ("xpair_p", "xpair_n"),
    "degeneration": ("xdeg_p", "xdeg_n"),
    "bump": ("xbump1_lo", "xbump1_hi", "xbump2_lo", "xbump2_hi"),
    "pmos_mirror": ("xload_p", "xcopy_p", "xload_n", "xcopy_n"),
    "nmos_mirror": ("xdiode_n", "xmirror_n"),
}

# metal and the via above it, li1 to met4
STACK = [((67, 20), (67, 44)), ((68, 20), (68, 44)), ((69, 20), (69, 44)), ((70, 20), (70, 44)), ((71, 20), None)]

HEADER = (f"{'cell':<12} {'group':<13} {'device':<10} {'fingers':>7} {'gate um2':>9} "
          f"{'dx um':>8} {'dy um':>8} {'offset':>8}")


@dataclass
class Finger:
    gate: str
    diffusions: tuple
    x: float
    y: float
    area: float

    def dummy(self):
        return self.gate == self.diffusions[0] == self.diffusions[1]

    def describe(self):
        first, second = self.diffusions
        return f"the finger at ({self.x:.3f}, {self.y:.3f}) um with gate {self.gate} between {first} and {second}"


def terminal_net(device, terminal):
    net = device.net_for_terminal(terminal)
    return net.expanded_name() if net else "nothing"


def extract(layout, cell):
    cell.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(layer):
        return l2n.make_layer(layout.layer(*layer), f"{layer[0]}/{layer[1]}")

    diff, tap, poly, licon = drawn((65, 20)), drawn((65, 44)), drawn((66, 20)), drawn((66, 44))
    gate = diff & poly
    diffusion = diff - poly
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate, "P": poly})

    # front end
    for conductor in (diffusion, tap, poly):
        l2n.connect(conductor)
        l2n.connect(conductor, licon)
    l2n.connect(licon)

    # li1 to met4 with labels
    below = licon
    for metal, via in STACK:
        conductor = drawn(metal)
        labels = l2n.make_text_layer(layout.layer(metal[0], 5), f"{metal[0]}/5")
        l2n.connect(conductor)
        l2n.connect(below, conductor)
        l2n.connect(conductor, labels)
        if via is not None:
            below = drawn(via)
            l2n.connect(below)
            l2n.connect(conductor, below)

    # The netlist is left unsimplified, so parallel fingers stay separate devices.
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        return []
    fingers = []
    for device in circuit.each_device():
        diffusions = tuple(sorted((terminal_net(device, "S"), terminal_net(device, "D"))))
        place = device.trans.disp
        area = device.parameter("W") * device.parameter("L")
        fingers.append(Finger(terminal_net(device, "G"), diffusions, place.x, place.y, area))
    return fingers


def local(net, group):
    return net.removeprefix(f"{group}/")


def centroid(fingers):
    area = sum(finger.area for finger in fingers)
    x = sum(finger.area * finger.x for finger in fingers) / area
    y = sum(finger.area * finger.y for finger in fingers) / area
    return area, x, y


def assign(cell, group, members, fingers):
    placed = {name: [] for name in members}
    dummies = 0
    failures = []
    for finger in fingers:
        if finger.dummy():
            dummies += 1
            continue
        names = [name for name, device in members.items()
                 if local(device.gate, group) == finger.gate
                 and tuple(sorted((local(device.drain, group), local(device.source, group)))) == finger.diffusions]
        if len(names) == 1:
            placed[names[0]].append(finger)
        elif names:
            failures.append(f"{cell}: {finger.describe()} matches {' and '.join(names)}")
        else:
            failures.append(f"{cell}: {finger.describe()} matches no device of {group}")
    return placed, dummies, failures


def check_cell(layout, cell, netlist, bound, report):
    group = cell.name.removeprefix(f"{netlist.top}_")
    members = {device.name.removeprefix(f"{group}/"): device for device in netlist.devices if device.group == group}
    if not members:
        return [f"{cell.name}: the netlist has no instance {group} under {netlist.top}"]

    placed, dummies, failures = assign(cell.name, group, members, extract(layout, cell))

    worst = None
    for title, names in GROUPS.items():
        if not any(name in members for name in names):
            continue
        missing = [name for name in names if name not in members]
        if missing:
            failures.append(f"{cell.name}: the netlist has no {' or '.join(missing)} in {group} for the {title} group")
            continue
        for name in names:
            if not placed[name]:
                failures.append(f"{cell.name}: {name} of the {title} group has no finger")
        fingers = [finger for name in names for finger in placed[name]]
        if not fingers:
            continue

        _, centre_x, centre_y = centroid(fingers)
        for name in names:
            if not placed[name]:
                continue
            area, x, y = centroid(placed[name])
            dx, dy = x - centre_x, y - centre_y
            offset = math.hypot(dx, dy)
            report(f"{cell.name:<12} {title:<13} {name:<10} {len(placed[name]):>7} {area:>9.3f} "
                   f"{dx:>8.3f} {dy:>8.3f} {offset:>8.3f}")
            if worst is None or offset > worst[0]:
                worst = (offset, title, name)
            # Compare to a picometre so that an offset of exactly the bound does not fail on float error.
            if round(offset, 6) > bound:
                failures.append(f"{cell.name}: {name} sits {offset:.3f} um from the centre of the {title} group, "
                                f"over the {bound:g} um bound")

    if worst is None:
        failures.append(f"{cell.name}: no matched group could be measured")
    else:
        offset, title, name = worst
        dummy = "dummy finger" if dummies == 1 else "dummy fingers"
        report(f"{cell.name}: worst offset {offset:.3f} um ({name} of {title}), {dummies} {dummy}, bound {bound:g} um")
    return failures


def check(path, netlist_path, pattern=CELLS, bound=BOUND_UM, report=print):
    """Reports one line a grouped device and the worst offset of each cell, and returns the failures."""
    netlist = reader.read(netlist_path)
    layout = load(path)
    cells = matching(layout, pattern, path)
    report(HEADER)
    failures = []
    for cell in cells:
        failures += [f"{path}: {failure}" for failure in check_cell(layout, cell, netlist, bound, report)]
    return failures
