"""Use case 1: the device tables and the gm/ID method held against direct ngspice runs.

Ten sizing points are picked across the devices, corners and inversion levels, and at least
sixty more are drawn with a fixed seed over every committed finger width, lengths inside the
committed bins of each width and IC from 0.01 to 30. At each, the tables predict ID, gm and
VGS for a chosen W, L, VDS, VSB and IC, and a direct ngspice sweep of a device of that size
reads gm at the same ID, and ID and gm at the same VGS. The slope factor check and one
absolute drain current complete the use case.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import design, ekv, kit, spice, tables

GM_LIMIT = 0.10
SLOPE_LIMIT = 0.05
ABSOLUTE_LIMIT = 0.05
ABSOLUTE_POINT = {"device": "nfet_01v8_lvt", "w": 5, "l": 1, "vgs": 0.6, "vds": 0.6}

FINGERS = (1, 2, 4, 8)
# the ten points' biases, each a point of every device's sweep
TEN_VDS = (0.2, 0.4, 0.6)
TEN_VSB = (0, 0.2)

RANDOM_COUNT = 60
RANDOM_SEED = 1
RANDOM_LEVELS = (0.01, 30)
RANDOM_VDS = (0.05, 1.0)
# The native pair's source sits well above its body, so its draws reach further.
RANDOM_VSB = {"nfet_01v8_lvt": 0.4, "pfet_01v8_lvt": 0.4, "nfet_03v3_nvt": 0.8}
# upper IC of the weak and moderate regions
REGIONS = ((0.1, "weak"), (10, "moderate"), (math.inf, "strong"))


class AcceptanceError(RuntimeError):
    pass


@dataclass
class Point:
    device: str
    corner: str
    length: float
    vds: float
    vsb: float
    fingers: int
    level: float
    finger: float = 10

    @property
    def width(self):
        return round(self.fingers * self.finger, 6)

    @property
    def region(self):
        return next(name for upper, name in REGIONS if self.level < upper)

    def label(self):
        return (f"{self.device} {self.corner} W/L {self.width:g}/{self.length:g} nf {self.fingers} "
                f"vds {self.vds:g} vsb {self.vsb:g} IC {self.level:.3g}")


def sizing_finger(device):
    """The committed finger width of a device that holds the most lengths, the widest of a tie."""
    return max(tables.FINGERS[device], key=lambda finger: (len(tables.committed_lengths(device, finger)), finger))


def sizing_points(corner_names, count=10):
    """Points that cycle through the devices, corners, lengths and biases as IC rises."""
    if count < len(corner_names):
        raise AcceptanceError(f"{count} points cannot cover {len(corner_names)} corners")
    devices = list(tables.LENGTHS)
    points = []
    for index in range(count):
        device = devices[index % len(devices)]
        finger = sizing_finger(device)
        lengths = tables.committed_lengths(device, finger)
        level = 0.01 * 3000 ** (index / (count - 1))
        points.append(Point(
            device=device,
            corner=corner_names[(index * 5) % len(corner_names)],
            length=lengths[(index * 3 + 1) % len(lengths)],
            vds=TEN_VDS[index % len(TEN_VDS)],
            vsb=TEN_VSB[index % len(TEN_VSB)],
            fingers=FINGERS[index % len(FINGERS)],
            level=level,
            finger=finger,
        ))
    return points


def random_points(corner_names, count=RANDOM_COUNT, seed=RANDOM_SEED):
    """Points drawn over every committed finger width in turn, with corner, length inside the
    width's committed lengths, VDS, VSB, finger count and IC drawn with a fixed seed.

    A device in fingers of the least model width gets one finger, because ngspice rounds
    W/nf of several such fingers under the bin edge and finds no model (5 x 0.42 um).
    """
    generator = numpy.random.default_rng(seed)
    kinds = [(device, finger) for device, fingers in tables.FINGERS.items() for finger in fingers]
    points = []
    for index in range(count):
        device, finger = kinds[index % len(kinds)]
        lengths = tables.committed_lengths(device, finger)
        length = math.exp(generator.uniform(math.log(lengths[0]), math.log(lengths[-1])))
        level = math.exp(generator.uniform(*numpy.log(RANDOM_LEVELS)))
        fingers = int(generator.integers(1, 9))
        if finger <= kit.DEVICES[device].least_finger:
            fingers = 1
        points.append(Point(
            device=device,
            corner=corner_names[int(generator.integers(len(corner_names)))],
            length=min(max(round(length, 2), lengths[0]), lengths[-1]),
            vds=round(generator.uniform(*RANDOM_VDS), 3),
            vsb=round(generator.uniform(0, RANDOM_VSB[device]), 3),
            fingers=fingers,
            level=float(f"{level:.3g}"),
            finger=finger,
        ))
    return points


def curve_and_slope(reader, length, vds, vsb):
    """The design curve of one device at one bias, its slope factor and its specific current per square."""
    curve = design.Curve.from_device(reader, length, vds, vsb)
    columns = reader.columns(length, vds, vsb)
    n = ekv.slope_factor(columns["vgs"], columns["id"], reader.temp)
    ut = ekv.thermal_voltage(reader.temp)
    per_square = ekv.specific_current_per_square(curve.density, curve.gm_id, n, ut)
    return curve, n, per_square


@dataclass
class Prediction:
    point: Point
    drain: float
    gm: float
    vgs: float


def predict(point, reader):
    curve, n, per_square = curve_and_slope(reader, point.length, point.vds, point.vsb)
    density = point.level * per_square
    drain = density * point.width / point.length
    return Prediction(point, drain, curve.gm_id_at(density) * drain, curve.vgs_at(density))


def point_deck(point, corner, vgs, window=0.06, step=0.0005):
    sign = tables.POLARITY[point.device]
    name = f"@m.x1.msky130_fd_pr__{point.device}[gm]"
    low, high = vgs - window, vgs + window
    return (f"* sizing point: {point.label()}\n"
            f".lib {spice.library()} {corner['process']}\n"
            f".temp {corner['temp']}\n"
            f"vg g 0 dc 0\n"
            f"vd d 0 dc {sign * point.vds:g}\n"
            f"vb b 0 dc {-sign * point.vsb:g}\n"
            f"vm d d1 0\n"
            f"x1 d1 g 0 b sky130_fd_pr__{point.device} w={point.width:g} l={point.length:g} nf={point.fingers}\n"
            f".control\n"
            f"save all {name}\n"
            f"set wr_singlescale\n"
            f"dc vg {sign * low:.6g} {sign * high:.6g} {sign * step:.6g}\n"
            f"wrdata point.txt i(vm) {name}\n"
            f".endc\n"
            f".end\n")


class NotCrossed(AcceptanceError):
    """The direct sweep round the predicted VGS never reaches the predicted current."""


def read_point(path, columns=3):
    """The rows that a point deck writes: gate voltage or offset, then ID and gm of each device."""
    if not Path(path).is_file():
        raise AcceptanceError(f"{path}: ngspice wrote no sweep")
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    try:
        values = numpy.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise AcceptanceError(f"{path}: a line is not numeric") from error
    if values.ndim != 2 or values.shape[1] != columns or len(values) < 2:
        raise AcceptanceError(f"{path}: expected rows of {columns} columns (gate voltage, then ID and gm of each device)")
    return values


def crossing_gm(values, sign, drain, where):
    current = sign * values[:, 1]
    if (numpy.diff(current) <= 0).any():
        raise AcceptanceError(f"{where}: ID does not rise with VGS")
    if not current[0] < drain < current[-1]:
        raise NotCrossed(f"{where}: the sweep ({current[0]:.3g} to {current[-1]:.3g} A) does not cross {drain:.3g} A")
    return float(numpy.interp(math.log(drain), numpy.log(current), values[:, 2]))


def gate_values(values, sign, vgs, where):
    gates, current = sign * values[:, 0], sign * values[:, 1]
    if (numpy.diff(gates) <= 0).any() or (current <= 0).any():
        raise AcceptanceError(f"{where}: VGS does not rise from row to row, or ID is not positive")
    if not gates[0] <= vgs <= gates[-1]:
        raise AcceptanceError(f"{where}: the sweep ({gates[0]:.4g} to {gates[-1]:.4g} V) does not hold VGS = {vgs:.4g} V")
    return (float(numpy.exp(numpy.interp(vgs, gates, numpy.log(current)))),
            float(numpy.interp(vgs, gates, values[:, 2])))


def gm_at_current(path, sign, drain):
    """gm where the swept drain current crosses the target, by interpolation in ln(ID)."""
    return crossing_gm(read_point(path), sign, drain, path)


def at_gate(path, sign, vgs):
    """ID and gm at a gate voltage of the sweep, by interpolation in VGS (ID in its logarithm)."""
    return gate_values(read_point(path), sign, vgs, path)


def simulate(prediction, corner, folder):
    point = prediction.point
    (Path(folder) / "point.txt").unlink(missing_ok=True)
    spice.run(point_deck(point, corner, prediction.vgs), folder)
    return gm_at_current(Path(folder) / "point.txt", tables.POLARITY[point.device], prediction.drain)


def relative_error(predicted, simulated):
    if simulated <= 0:
        raise AcceptanceError(f"a simulated value of {simulated:.4g} cannot be compared")
    return predicted / simulated - 1


def misses(results, limit):
    """The (label, error) pairs whose error lies farther than limit from zero, on either side."""
    return [(label, error) for label, error in results if abs(error) > limit]


def gm_points(folder, corner_names=None, workers=4, table_folder=tables.OUTPUT):
    every = tables.corners()
    corner_names = list(every) if corner_names is None else corner_names
    points = sizing_points(corner_names)
    predictions = [predict(point, tables.device(point.device, point.corner, point.finger, (table_folder,)))
                   for point in points]
    sweeps = corner_sweeps(dict(enumerate(predictions)), folder, workers)
    results = []
    for index, prediction in enumerate(predictions):
        sign = tables.POLARITY[prediction.point.device]
        gm = crossing_gm(sweeps[index], sign, prediction.drain, f"{folder} point {index}")
        results.append((prediction, gm, relative_error(prediction.gm, gm)))
    return results


def corner_sweeps(predictions, folder, workers=4):
    """The direct sweep of every prediction, as rows of gate voltage, ID and gm, with one
    ngspice run a corner. The predictions are given by index."""
    every = tables.swept_corners()
    by_corner = {}
    for index, prediction in predictions.items():
        by_corner.setdefault(prediction.point.corner, []).append((index, prediction))

    def one(corner):
        run = Path(folder) / f"points_{corner}"
        (run / "points.txt").unlink(missing_ok=True)
        members = by_corner[corner]
        spice.run(batch_deck([prediction for _, prediction in members], every[corner]), run)
        values = read_point(run / "points.txt", 1 + 2 * len(members))
        found = {}
        for number, (index, prediction) in enumerate(members):
            sign = tables.POLARITY[prediction.point.device]
            found[index] = numpy.column_stack([sign * (prediction.vgs + values[:, 0]), values[:, 2 * number + 1],
                                               values[:, 2 * number + 2]])
        return found

    sweeps = {}
    with ThreadPoolExecutor(workers) as pool:
        for found in pool.map(one, by_corner):
            sweeps.update(found)
    return sweeps


# random points

@dataclass
class Score:
    """One random point: gm predicted at its current, and ID and gm at its predicted VGS, each
    against a direct sweep, or the reason it was refused or missed."""
    point: Point
    gm_error: float = math.nan
    id_error: float = math.nan
    gm_gate_error: float = math.nan
    cause: str = ""

    @property
    def missed(self):
        return bool(self.cause) or any(abs(error) > GM_LIMIT for error in (self.gm_error, self.id_error, self.gm_gate_error))


def batch_deck(predictions, corner, window=0.06, step=0.0005):
    """One deck for the points of one corner. Each device's gate sits at its own predicted VGS
    plus an offset that one DC sweep steps for all of them."""
    lines = [f"* random points at {corner['name']}", f".lib {spice.library()} {corner['process']}",
             f".temp {corner['temp']}", "voffset g 0 dc 0"]
    written = []
    for k, prediction in enumerate(predictions, start=1):
        point = prediction.point
        sign = tables.POLARITY[point.device]
        lines += [f"* {point.label()}",
                  f"e{k} s{k} 0 g 0 {sign}",
                  f"vg{k} g{k} s{k} dc {sign * prediction.vgs:.6g}",
                  f"vd{k} d{k} 0 dc {sign * point.vds:g}",
                  f"vb{k} b{k} 0 dc {-sign * point.vsb:g}",
                  f"vm{k} d{k} n{k} 0",
                  f"x{k} n{k} g{k} 0 b{k} sky130_fd_pr__{point.device} w={point.width:g} l={point.length:g} nf={point.fingers}"]
        written.append(f"i(vm{k}) @m.x{k}.msky130_fd_pr__{point.device}[gm]")
    names = " ".join(name for pair in written for name in pair.split()[1:])
    lines += [".control", f"save all {names}", "set wr_singlescale",
              f"dc voffset {-window:g} {window:g} {step:g}", f"wrdata points.txt {' '.join(written)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def score(prediction, values, reader, where):
    """One point's errors from its direct sweep (rows of gate voltage, ID and gm)."""
    point = prediction.point
    sign = tables.POLARITY[point.device]
    try:
        gm = crossing_gm(values, sign, prediction.drain, where)
    except NotCrossed as error:
        return Score(point, cause=f"the direct sweep 60 mV either side of the predicted VGS never reaches its current ({error})")
    drain, gm_gate = gate_values(values, sign, prediction.vgs, where)
    table_gm = reader.point(point.length, prediction.vgs, point.vds, point.vsb, ("gm",))["gm"] * point.width
    return Score(point, relative_error(prediction.gm, gm), relative_error(prediction.drain, drain),
                 relative_error(table_gm, gm_gate))


def random_scores(folder, corner_names=None, workers=4, folders=(tables.OUTPUT,), count=RANDOM_COUNT, seed=RANDOM_SEED):
    """Scores of the random points in their drawn order, with one ngspice run a corner."""
    every = tables.corners()
    corner_names = list(every) if corner_names is None else corner_names
    points = random_points(corner_names, count, seed)
    scores, predictions, readers = [None] * len(points), {}, {}
    for index, point in enumerate(points):
        try:
            key = (point.device, point.corner, point.finger)
            if key not in readers:
                readers[key] = tables.device(*key, folders)
            predictions[index] = predict(point, readers[key])
        except (tables.TableError, design.DesignError, ekv.EkvError) as error:
            scores[index] = Score(point, cause=f"refused: {error}")
    for index, values in corner_sweeps(predictions, folder, workers).items():
        point = points[index]
        scores[index] = score(predictions[index], values, readers[point.device, point.corner, point.finger],
                              f"{folder} point {index}")
    return scores


def worst(errors):
    """The error farthest from zero, with its sign."""
    return max(errors, key=abs)


def statistics(errors, limit=GM_LIMIT):
    """Median and 90th percentile of the error's size, the worst error, and the count beyond the limit."""
    sizes = numpy.abs(numpy.asarray(errors, dtype=float))
    if not sizes.size or not numpy.isfinite(sizes).all():
        raise AcceptanceError("statistics need at least one finite error")
    return float(numpy.median(sizes)), float(numpy.percentile(sizes, 90)), worst(list(errors)), int((sizes > limit).sum())


def summary(scores):
    """Markdown rows by device, finger width and region, then every point together."""
    order = {name: index for index, (_, name) in enumerate(REGIONS)}
    groups = {}
    for one in scores:
        groups.setdefault((one.point.device, one.point.finger, one.point.region), []).append(one)
    keys = sorted(groups, key=lambda key: (list(tables.FINGERS).index(key[0]), key[1], order[key[2]]))
    lines = ["| Device | Finger (µm) | Region | Points | gm at ID: median, 90th, worst (%) "
             "| ID at VGS: median, 90th, worst (%) | Refused | Beyond 10 % |",
             "|---|---|---|---|---|---|---|---|"]

    def row(label, members):
        measured = [one for one in members if not one.cause]
        cells = []
        for name in ("gm_error", "id_error"):
            if measured:
                median, ninetieth, extreme, _ = statistics([getattr(one, name) for one in measured])
                cells.append(f"{100 * median:.2f}, {100 * ninetieth:.2f}, {100 * extreme:+.2f}")
            else:
                cells.append("none measured")
        refused = sum(1 for one in members if one.cause)
        return f"| {label} | {len(members)} | {cells[0]} | {cells[1]} | {refused} | {sum(one.missed for one in members)} |"

    for device, finger, region in keys:
        lines.append(row(f"{device} | {finger:g} | {region}", groups[device, finger, region]))
    lines.append(row("all | | ", scores))
    return "\n".join(lines)


def slope_checks(table):
    """For every sweep of a table: n from the ID column, and the peak gm/ID from the gm column."""
    ut = ekv.thermal_voltage(table.temp)
    results = []
    for (length, vds, vsb), sweep in table.data.groupby(["l", "vds", "vsb"]):
        sweep = sweep.sort_values("vgs")
        n = ekv.slope_factor(sweep["vgs"], sweep["id"], table.temp)
        peak = float((sweep["gm"] / sweep["id"]).max())
        limit = ekv.weak_inversion_gm_id(n, ut)
        results.append((length, vds, vsb, n, peak, relative_error(peak, limit)))
    return results


def absolute_deck(corner):
    point = ABSOLUTE_POINT
    return (f"* absolute drain current: {point['device']} W/L {point['w']}/{point['l']} at VGS = VDS = {point['vgs']} V\n"
            f".lib {spice.library()} {corner['process']}\n"
            f".temp {corner['temp']}\n"
            f"vg g 0 {point['vgs']}\n"
            f"vd d 0 {point['vds']}\n"
            f"x1 d g 0 0 sky130_fd_pr__{point['device']} w={point['w']} l={point['l']} nf=1\n"
            f".control\n"
            f"op\n"
            f"let drain_a = -i(vd)\n"
            f"print drain_a\n"
            f".endc\n"
            f".end\n")


def absolute_current(reader, corner, folder):
    """The ID that a table gives at the absolute point against a direct operating point, as (table, direct)."""
    point = ABSOLUTE_POINT
    if abs(reader.finger - point["w"]) > 1e-9:
        raise AcceptanceError(f"{reader.path}: a table of {reader.finger:g} um fingers, not {point['w']:g} um")
    from_table = reader.point(point["l"], point["vgs"], point["vds"], 0.0, ("id",))["id"] * point["w"]
    direct = spice.figures(spice.run(absolute_deck(corner), folder), ["drain_a"])["drain_a"]
    return from_table, direct
