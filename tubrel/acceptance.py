"""Use case 1: the device tables and the gm/ID method held against direct ngspice runs.

Ten sizing points are picked across the devices, corners and inversion levels. At each,
the tables predict gm for a chosen W, L, VDS, VSB and ID, and a direct ngspice sweep of a
device of that size reads gm at the same ID. The slope factor check and one absolute drain
current complete the use case.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import design, ekv, spice, tables

GM_LIMIT = 0.10
SLOPE_LIMIT = 0.05
ABSOLUTE_LIMIT = 0.05
ABSOLUTE_POINT = {"device": "nfet_01v8_lvt", "w": 5, "l": 1, "vgs": 0.6, "vds": 0.6}

FINGERS = (1, 2, 4, 8)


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

    @property
    def width(self):
        return self.fingers * tables.FINGER_UM

    def label(self):
        return (f"{self.device} {self.corner} W/L {self.width:g}/{self.length:g} nf {self.fingers} "
                f"vds {self.vds:g} vsb {self.vsb:g} IC {self.level:.3g}")


def sizing_points(corner_names, count=10):
    """Points that cycle through the devices, corners, lengths and biases as IC rises."""
    if count < len(corner_names):
        raise AcceptanceError(f"{count} points cannot cover {len(corner_names)} corners")
    devices = list(tables.LENGTHS)
    points = []
    for index in range(count):
        device = devices[index % len(devices)]
        lengths = tables.LENGTHS[device]
        level = 0.01 * 3000 ** (index / (count - 1))
        points.append(Point(
            device=device,
            corner=corner_names[(index * 5) % len(corner_names)],
            length=lengths[(index * 3 + 1) % len(lengths)],
            vds=tables.VDS[1 + index % 3],
            vsb=tables.VSB[index % 2],
            fingers=FINGERS[index % len(FINGERS)],
            level=level,
        ))
    return points


def curve_and_slope(table, length, vds, vsb):
    """The design curve of one sweep, its slope factor and its specific current per square."""
    curve = design.Curve.from_table(table, length, vds, vsb)
    sweep = table.sweep(length, vds, vsb)
    n = ekv.slope_factor(sweep["vgs"], sweep["id"], table.temp)
    ut = ekv.thermal_voltage(table.temp)
    per_square = ekv.specific_current_per_square(curve.density, curve.gm_id, n, ut)
    return curve, n, per_square


@dataclass
class Prediction:
    point: Point
    drain: float
    gm: float
    vgs: float


def predict(point, table):
    curve, n, per_square = curve_and_slope(table, point.length, point.vds, point.vsb)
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


def gm_at_current(path, sign, drain):
    """gm where the swept drain current crosses the target, by interpolation in ln(ID)."""
    if not Path(path).is_file():
        raise AcceptanceError(f"{path}: ngspice wrote no sweep")
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    try:
        values = numpy.array([[float(field) for field in row] for row in rows])
    except ValueError as error:
        raise AcceptanceError(f"{path}: a line is not numeric") from error
    if values.ndim != 2 or values.shape[1] != 3 or len(values) < 2:
        raise AcceptanceError(f"{path}: expected rows of gate voltage, ID and gm")
    current = sign * values[:, 1]
    if not current[0] < drain < current[-1]:
        raise AcceptanceError(f"{path}: the sweep ({current[0]:.3g} to {current[-1]:.3g} A) does not cross {drain:.3g} A")
    if (numpy.diff(current) <= 0).any():
        raise AcceptanceError(f"{path}: ID does not rise with VGS")
    return float(numpy.interp(math.log(drain), numpy.log(current), values[:, 2]))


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
    predictions = [predict(point, tables.load(tables.table_path(point.device, point.corner, table_folder)))
                   for point in points]

    def one(item):
        index, prediction = item
        return simulate(prediction, every[prediction.point.corner], Path(folder) / f"point_{index}")

    with ThreadPoolExecutor(workers) as pool:
        simulated = list(pool.map(one, enumerate(predictions)))
    return [(prediction, gm, relative_error(prediction.gm, gm)) for prediction, gm in zip(predictions, simulated)]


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


def absolute_current(table, corner, folder):
    """The table's ID scaled to W = 5 um against a direct operating point, as (table, direct)."""
    point = ABSOLUTE_POINT
    sweep = table.sweep(point["l"], point["vds"], 0)
    row = sweep[numpy.isclose(sweep["vgs"], point["vgs"])]
    if len(row) != 1:
        raise AcceptanceError(f"{table.path}: no single row at l {point['l']}, vds {point['vds']}, vgs {point['vgs']}")
    from_table = float(row["id"].iloc[0]) * point["w"] / table.finger_um
    direct = spice.figures(spice.run(absolute_deck(corner), folder), ["drain_a"])["drain_a"]
    return from_table, direct
