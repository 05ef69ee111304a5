"""Sizes the VGA from its specification file with the device tables, and predicts its figures.

Each device group gets the width that puts it at its target inversion coefficient at its
greatest current, at the corner that needs the widest device, in whole fingers. OTA1's tail
units are then trimmed so that the predicted gain error is centred over the corners. From the
tables we predict, at every corner, each cell's operating point and headroom, the gain law with
a mismatch spread from the kit's Pelgrom coefficients, the input noise as a sum over every
device, the bandwidth at every setting with each cell's mirror and source-node poles, and the
input offset at maximum gain. The candidate is then judged by the benches
(tubrel/simulate.py) before it replaces the committed sizes.
"""

import math
import multiprocessing
import os
import signal
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path

import numpy
import scipy.optimize
import yaml

from . import acceptance, ekv, kit, measure, netlist, simulate, sizes, spec, tables

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "vga.sizes.yaml"
NETLIST = ROOT / "cells" / "vga.spice"
# the candidate sizes, netlist and bench runs, before they replace the committed ones
CANDIDATE = ROOT / "build" / "size"

# Power floor of a class-A stage, at room temperature
FLOOR_KELVIN = 300.0
# samples of the mismatch bench, whose worst the predicted spread stands for
SAMPLES = 40
TRIM_STEP = 0.01
# Nominal VDS of the mirror devices and cascodes under the low-voltage cascode bias
MIRROR_VDS = 0.2
LEAST_VDS_UT = 4
TOLERANCE = simulate.TOLERANCE
# ratios of the gain error rows
ROW_RATIOS = (1, 3.16, 10)
# frequencies searched for the -3 dB point
GRID_HZ = (10.0, 1e8)


class SizeError(ValueError):
    pass


# table reading

# the committed tables first, then the widths swept on demand
TABLES = (str(tables.OUTPUT), str(tables.EXTRA))


class HeadroomError(SizeError):
    """A device's VDS falls under the least VDS its table holds, which is a headroom miss."""


@lru_cache(maxsize=None)
def device(name, corner, finger, folders=TABLES):
    return tables.device(name, corner, finger, folders)


def model(size, corner, folders=TABLES):
    return device(size["device"], corner, round(size["w"] / size["nf"], 6), folders)


def specific_current(reader, length, vds=None, vsb=0.0):
    """IS per square of W/L from the table's gm/ID curve, as use case 1 finds it."""
    return acceptance.curve_and_slope(reader, length, MIRROR_VDS if vds is None else vds, vsb)[2]


# sizes from the targets

def group_currents(specification, ratio, split):
    """The greatest current of each group, in A, at one ratio, with `split` the share of a
    cell's tail current in each pair branch."""
    topology = specification.topology
    iin1 = ratio * specification.i2 / 4
    iin2 = specification.i2 / 4
    tail1 = iin1 * topology["ota1_tail_units"] / topology["iin1_reference_units"]
    branch = split * tail1
    unit = max(iin1 / topology["iin1_reference_units"], iin2 / topology["iin2_reference_units"])
    bias = iin2 * topology["sink_units"] / topology["iin2_reference_units"]
    return {"pair": branch, "degeneration": branch, "pmos_load": branch, "pmos_cascode": branch,
            "nmos_mirror": branch, "nmos_cascode": branch, "unit": unit,
            "pmos_diode": bias, "pmos_stack": bias, "nmos_stack": bias}


def whole_fingers(width, finger, step=1):
    """The finger count nearest to a width, a whole multiple of step and at least step."""
    return step * max(1, round(width / (finger * step)))


def size_groups(specification, split, corners, folders=TABLES):
    """Width of each group at its target, the widest over the corners, in whole fingers and a
    whole multiple of the group's finger step."""
    currents = group_currents(specification, max(specification.ratios), split)
    chosen = {}
    for name, group in specification.groups.items():
        widest = 0.0
        for corner in corners:
            per_square = specific_current(device(group.device, corner, group.finger, folders), group.length)
            widest = max(widest, currents[name] * group.length / (group.ic * per_square))
        fingers = whole_fingers(widest, group.finger, group.finger_step)
        chosen[name] = {"device": group.device, "w": round(fingers * group.finger, 4), "l": group.length, "nf": fingers,
                        "needed": widest, "current": currents[name]}
    return chosen


# one OTA cell

@dataclass
class Cell:
    tail: float
    branch: float
    bump: float
    source: float
    tail_vds: float
    pair_vds: float
    gm: float
    output_conductance: float
    noise: numpy.ndarray
    poles_a: list = field(default_factory=list)
    poles_b: list = field(default_factory=list)
    input_capacitance: float = 0.0
    source_zero: float = math.inf
    source_pole: float = math.inf
    floored: list = field(default_factory=list)


def solve(function, low, high, tolerance=1e-12):
    """The root of a function that rises through zero between low and high (Brent's method)."""
    at_low, at_high = function(low), function(high)
    if at_low > 0 or at_high < 0:
        raise SizeError("no operating point inside the table's range")
    if at_low == 0:
        return low
    if at_high == 0:
        return high
    return scipy.optimize.brentq(function, low, high, xtol=tolerance, rtol=1e-12, maxiter=200)


def cell(sizes_, corner, supply, common_mode, tail, folders=TABLES):
    """Operating point, transconductance, noise and poles of one OTA cell at a tail current."""
    ota = sizes_["ota"]
    pair, diode, load = ota["pair"], ota["degeneration"], ota["pmos_load"]
    bump = ota["bump"]
    pair_model = model(pair, corner, folders)
    diode_model = model(diode, corner, folders)
    bump_model = model(bump, corner, folders)
    load_model = model(load, corner, folders)
    least_pair_vds = pair_model.vds_grid[0]

    def stack(branch):
        load_vsg = load_model.vgs_for(load["l"], branch / load["w"], MIRROR_VDS, 0.0)
        drain = supply - load_vsg
        source = common_mode
        # The pair is read at the table's least VDS while a trial passes below it, and a pair
        # that settles there is a headroom miss.
        for _ in range(12):
            vgs = pair_model.vgs_for(pair["l"], branch / pair["w"], max(drain - source, least_pair_vds), source)
            source = 0.5 * source + 0.5 * (common_mode - vgs)
        tail_node = 0.2
        for _ in range(12):
            vgs = diode_model.vgs_for(diode["l"], branch / diode["w"], max(source - tail_node, diode_model.vds_grid[0]),
                                      max(tail_node, 0))
            tail_node = 0.5 * tail_node + 0.5 * (source - vgs)
        if tail_node <= 0:
            raise SizeError(f"{corner}: the tail node falls to {tail_node:.3f} V at a branch current of {branch:.3g} A")

        def mismatch(middle):
            lower = bump_model.point(bump["l"], source - tail_node, middle - tail_node, tail_node, ("id",))["id"]
            upper = bump_model.point(bump["l"], source - middle, supply - middle, middle, ("id",))["id"]
            return lower - upper

        middle = solve(mismatch, tail_node + bump_model.vds_grid[0], min(source - 1e-4, bump_model.vsb_grid[-1]))
        bump_current = bump_model.point(bump["l"], source - tail_node, middle - tail_node, tail_node, ("id",))["id"] * bump["w"]
        return source, tail_node, drain, bump_current, middle

    def excess(log_branch):
        branch = math.exp(log_branch)
        bump_current = stack(branch)[3]
        return 2 * branch + 2 * bump_current - tail

    branch = math.exp(solve(excess, math.log(tail * 0.05), math.log(tail * 0.499)))
    source, tail_node, drain, bump_current, middle = stack(branch)
    if drain - source < least_pair_vds:
        raise HeadroomError(f"{corner}: pair VDS {1e3 * (drain - source):.1f} mV lies under the "
                            f"{1e3 * least_pair_vds:.0f} mV that its table holds")

    # small signal, per half cell with the tail as a differential ground
    at_pair = pair_model.point(pair["l"], common_mode - source, drain - source, source)
    at_diode = diode_model.point(diode["l"], source - tail_node, source - tail_node, tail_node)
    gm_pair, gmb_pair, gds_pair = (at_pair[name] * pair["w"] for name in ("gm", "gmb", "gds"))
    gm_diode, gds_diode = (at_diode[name] * diode["w"] for name in ("gm", "gds"))
    into_source = gm_pair + gmb_pair + gds_pair + gm_diode + gds_diode
    gm = gm_pair * (gm_diode + gds_diode) / into_source
    pair_share = (gm_diode + gds_diode) / into_source
    diode_share = (gm_pair + gmb_pair + gds_pair) / into_source
    # Each source node carries the gates of its degeneration diode and of one device in each
    # bump stack. That capacitance bypasses the degeneration, a zero at the diode's conductance
    # and a pole at the whole conductance into the node, which lifts Gm above their frequency.
    lower = bump_model.point(bump["l"], source - tail_node, middle - tail_node, tail_node, ("cgg",))["cgg"]
    upper = bump_model.point(bump["l"], source - middle, supply - middle, middle, ("cgg",))["cgg"]
    source_capacitance = at_diode["cgg"] * diode["w"] + (lower + upper) * bump["w"]

    mirrors = {}
    for name, vds, vsb in (("pmos_load", MIRROR_VDS, 0.0), ("pmos_cascode", MIRROR_VDS, MIRROR_VDS),
                           ("nmos_mirror", MIRROR_VDS, 0.0), ("nmos_cascode", MIRROR_VDS, MIRROR_VDS)):
        size = ota[name]
        reader = model(size, corner, folders)
        vgs = reader.vgs_for(size["l"], branch / size["w"], vds, vsb)
        mirrors[name] = {key: value * size["w"] for key, value in reader.point(size["l"], vgs, vds, vsb).items()}
    noise_columns = ("sid_100hz", "sid_1khz", "sid_10khz")

    def density(values):
        return numpy.array([values[name] for name in noise_columns])

    def cascode_share(cascode, below):
        return below["gds"] / (cascode["gm"] + cascode["gmb"] + below["gds"])

    noise = 2 * (pair_share ** 2 * density(at_pair) * pair["w"] + diode_share ** 2 * density(at_diode) * diode["w"])
    noise = noise + 4 * density(mirrors["pmos_load"]) + 2 * density(mirrors["nmos_mirror"])
    noise = noise + 4 * cascode_share(mirrors["pmos_cascode"], mirrors["pmos_load"]) ** 2 * density(mirrors["pmos_cascode"])
    noise = noise + 2 * cascode_share(mirrors["nmos_cascode"], mirrors["nmos_mirror"]) ** 2 * density(mirrors["nmos_cascode"])

    # The diode nodes carry the gates of a diode and its copy. Each cascode's source node is
    # taken as its own gate capacitance, a pole well above the diodes'.
    def diode_pole(name):
        """A mirror diode's pole: the conductance of the diode over its own and its copy's gate.
        Under the low-voltage cascode the diode's VDS is at most its own VGS, which at low
        currents falls under MIRROR_VDS and adds its gds. Where that VGS falls under the least
        VDS that the table holds, the diode is read there, which understates gds and so the
        pole, and the cell names it."""
        size = ota[name]
        reader = model(size, corner, folders)
        vds = MIRROR_VDS
        for _ in range(8):
            vgs = reader.vgs_for(size["l"], branch / size["w"], vds, 0.0)
            vds = max(min(vgs, MIRROR_VDS), reader.vds_grid[0])
        if vgs < reader.vds_grid[0]:
            floored.append(f"{name} VGS {1e3 * vgs:.0f} mV read at {1e3 * vds:.0f} mV")
        at = reader.point(size["l"], vgs, vds, 0.0)
        return (at["gm"] + at["gds"]) / (2 * at["cgg"])

    floored = []
    load_pole = diode_pole("pmos_load")
    nmos_pole = diode_pole("nmos_mirror")
    pcas_pole = (mirrors["pmos_cascode"]["gm"] + mirrors["pmos_cascode"]["gmb"]) / mirrors["pmos_cascode"]["cgg"]
    ncas_pole = (mirrors["nmos_cascode"]["gm"] + mirrors["nmos_cascode"]["gmb"]) / mirrors["nmos_cascode"]["cgg"]
    output_conductance = (mirrors["pmos_cascode"]["gds"] * mirrors["pmos_load"]["gds"]
                          / (mirrors["pmos_cascode"]["gm"] + mirrors["pmos_cascode"]["gmb"])
                          + mirrors["nmos_cascode"]["gds"] * mirrors["nmos_mirror"]["gds"]
                          / (mirrors["nmos_cascode"]["gm"] + mirrors["nmos_cascode"]["gmb"]))
    return Cell(tail, branch, bump_current, source, tail_node, drain - source, gm, output_conductance, noise,
                poles_a=[load_pole, pcas_pole, pcas_pole],
                poles_b=[load_pole, pcas_pole, pcas_pole, nmos_pole, ncas_pole, ncas_pole],
                input_capacitance=at_pair["cgg"] * pair["w"],
                source_zero=(gm_diode + gds_diode) / source_capacitance, source_pole=into_source / source_capacitance,
                floored=floored)


def cell_gain(cell_, frequency):
    """A cell's transconductance at a frequency or an array of them, with the poles of each
    mirror path and the zero and pole of its source nodes."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    side_a = numpy.prod([1 / (1 + s / pole) for pole in cell_.poles_a], axis=0)
    side_b = numpy.prod([1 / (1 + s / pole) for pole in cell_.poles_b], axis=0)
    source = (1 + s / cell_.source_zero) / (1 + s / cell_.source_pole)
    return cell_.gm * source * (side_a + side_b) / 2


# the block

@dataclass
class Corner:
    name: str
    supply: float
    tails: dict
    cells: dict
    errors: dict
    range_db: float
    noise_uvrms: float
    bandwidth_khz: float
    supply_ua: float
    sigma_db: dict
    cells2: Cell
    terms: dict
    bandwidths_khz: dict = field(default_factory=dict)
    offset_mv: float = math.nan

    def least_bandwidth_khz(self):
        return min(self.bandwidths_khz.values())


def bank_factor(sizes_, corner, reference, tail_node, folders=TABLES):
    """Tail current over reference current of one bank unit, for the tail's VDS against the diode's."""
    unit = sizes_["bank"]["unit"]
    reader = model(unit, corner, folders)
    vgs = 0.4
    for _ in range(30):
        vgs = 0.5 * vgs + 0.5 * reader.vgs_for(unit["l"], reference / unit["w"], vgs, 0.0)
    return (reader.point(unit["l"], vgs, tail_node, 0.0, ("id",))["id"]
            / reader.point(unit["l"], vgs, vgs, 0.0, ("id",))["id"]), vgs


def tail_current(sizes_, specification, corner, supply, reference_total, references, tails, width, folders):
    """A cell's tail current and its cell, iterated because the tail's VDS depends on it."""
    reference = reference_total / references
    ideal = reference * tails * width / sizes_["bank"]["unit"]["w"]
    current = ideal
    for _ in range(2):
        one = cell(sizes_, corner, supply, specification.common_mode, current, folders)
        factor, _ = bank_factor(sizes_, corner, reference, one.tail_vds, folders)
        current = ideal * factor
    return current, cell(sizes_, corner, supply, specification.common_mode, current, folders), factor


def integrate(density, band):
    """Integral over the band of a power density known at 100 Hz, 1 kHz and 10 kHz, as a power law between them."""
    frequencies = numpy.array([100.0, 1e3, 1e4])
    low, high = band
    if low < frequencies[0] or high > frequencies[-1]:
        raise SizeError(f"the noise band {low:g} to {high:g} Hz lies outside the tables' 100 Hz to 10 kHz")
    inside = [frequency for frequency in frequencies if low < frequency < high]
    points = numpy.array([low, *inside, high])
    power = numpy.exp(numpy.interp(numpy.log(points), numpy.log(frequencies), numpy.log(density)))
    return measure.integrate(points, numpy.sqrt(power), low, high) ** 2


def bandwidth(ota1, ota2, load, output_conductance, cells1, cells2):
    """The -3 dB frequency of Gm1(f)/(Go + jwC + Gm2(f)), found on a fine grid."""
    def gain(frequency):
        s = 2j * math.pi * frequency
        return abs(cells1 * cell_gain(ota1, frequency) / (output_conductance + s * load + cells2 * cell_gain(ota2, frequency)))

    target = gain(0.0) * 10 ** (-3 / 20)
    grid = numpy.geomspace(*GRID_HZ, 3000)
    values = gain(grid)
    below = numpy.nonzero(values < target)[0]
    if not below.size or below[0] == 0:
        single_pole = cells2 * ota2.gm / (2 * math.pi * load)
        raise SizeError(f"the predicted bandwidth lies outside the {GRID_HZ[0]:g} Hz to {GRID_HZ[1]:g} Hz grid "
                        f"(Gm2/(2 pi C) is {single_pole:.3g} Hz into {load:.3g} F)")
    index = below[0]
    low, high = grid[index - 1], grid[index]
    return float(math.exp(numpy.interp(math.log(target), [math.log(values[index]), math.log(values[index - 1])],
                                       [math.log(high), math.log(low)])))


def expected_greatest(count=SAMPLES):
    """Mean of the greatest of `count` standard normal samples."""
    x = numpy.linspace(-8, 8, 16001)
    density = numpy.exp(-x ** 2 / 2) / math.sqrt(2 * math.pi)
    cumulative = numpy.cumsum(density) * (x[1] - x[0])
    return float(numpy.trapezoid(x * count * density * cumulative ** (count - 1), x))


@lru_cache(maxsize=None)
def pelgrom(name, length, finger, fingers):
    return kit.pelgrom(name, length, finger, fingers)


def sigma_current(size, gm_id, corner):
    """Relative sigma of a device's drain current from the kit's Pelgrom coefficients."""
    coefficients = pelgrom(size["device"], size["l"], size["w"] / size["nf"], size["nf"])
    area = size["w"] * size["l"]
    return math.sqrt((gm_id * coefficients.avt) ** 2 + coefficients.abeta ** 2) / math.sqrt(area)


def gain_sigma(sizes_, specification, corner, ota1, ota2, references, folders):
    """Relative sigma of the gain from the bank and the cells' output mirrors."""
    topology = specification.topology
    bank = sizes_["bank"]
    terms = []
    unit_model = model(bank["unit"], corner, folders)
    for current, count in ((references[0], topology["iin1_reference_units"]), (references[1], topology["iin2_reference_units"]),
                           (ota1.tail / topology["ota1_tail_units"], topology["ota1_tail_units"] * topology["ota1_cells"]),
                           (ota2.tail / topology["ota2_tail_units"], topology["ota2_tail_units"] * topology["ota2_cells"])):
        size = bank["unit"]
        vgs = unit_model.vgs_for(size["l"], current / size["w"], MIRROR_VDS, 0.0)
        at = unit_model.point(size["l"], vgs, MIRROR_VDS, 0.0)
        terms.append(sigma_current(size, at["gm"] / at["id"], corner) ** 2 / count)
    for one, count in ((ota1, topology["ota1_cells"]), (ota2, topology["ota2_cells"])):
        # each mirror ratio holds two devices, and the output takes half of each ratio's error
        terms.append(mirror_ratios(sizes_, corner, one.branch, folders) / 4 / count)
    return math.sqrt(sum(terms))


def mirror_ratios(sizes_, corner, branch, folders):
    """Summed variance of a cell's three mirror ratios at a branch current: two PMOS ratios and
    the NMOS one, each the difference of two devices."""
    total = 0.0
    for name, ratios in (("pmos_load", 2), ("nmos_mirror", 1)):
        size = sizes_["ota"][name]
        reader = model(size, corner, folders)
        vgs = reader.vgs_for(size["l"], branch / size["w"], MIRROR_VDS, 0.0)
        at = reader.point(size["l"], vgs, MIRROR_VDS, 0.0)
        total += ratios * 2 * sigma_current(size, at["gm"] / at["id"], corner) ** 2
    return total


def cell_offset(sizes_, corner, one, common_mode, folders):
    """Input-referred offset sigma of one cell in V. The pair's and the degeneration diode's
    threshold steps reach the input one to one, since the diode's VGS is in series with the
    pair's, and their current-factor steps through I/gm of the device. The mirrors' ratio
    errors add to the branch current at the output: two PMOS ratios and the NMOS one, each of
    two devices, referred back through the cell's Gm."""
    ota = sizes_["ota"]
    total = 0.0
    for name, vgs, vds, vsb in (("pair", common_mode - one.source, one.pair_vds, one.source),
                                ("degeneration", one.source - one.tail_vds, one.source - one.tail_vds, one.tail_vds)):
        size = ota[name]
        at = model(size, corner, folders).point(size["l"], vgs, vds, vsb)
        gm_id = at["gm"] / at["id"]
        total += 2 * (sigma_current(size, gm_id, corner) / gm_id) ** 2
    total += mirror_ratios(sizes_, corner, one.branch, folders) * (one.branch / one.gm) ** 2
    return math.sqrt(total)


def predict(sizes_, specification, corner, supply=None, folders=TABLES, mismatch=True):
    """Every predicted figure of the VGA at one corner."""
    supply = specification.supply if supply is None else supply
    topology = specification.topology
    cells1, cells2 = topology["ota1_cells"], topology["ota2_cells"]
    tail_width = sizes_["bank"]["ota1_tail_unit"]["w"]
    iin2 = specification.i2 / 4
    ota2_tail, ota2, ota2_factor = tail_current(sizes_, specification, corner, supply, iin2, topology["iin2_reference_units"],
                                   topology["ota2_tail_units"], sizes_["bank"]["unit"]["w"], folders)
    tails, cells, errors, sigma, terms = {}, {}, {}, {}, {}
    gains = {}
    for ratio in specification.ratios:
        iin1 = ratio * iin2
        tail, ota1, ota1_factor = tail_current(sizes_, specification, corner, supply, iin1,
                                               topology["iin1_reference_units"], topology["ota1_tail_units"], tail_width, folders)
        tails[ratio], cells[ratio] = tail, ota1
        conductance = cells1 * ota1.output_conductance + cells2 * ota2.output_conductance
        gains[ratio] = cells1 * ota1.gm / (cells2 * ota2.gm + conductance)
        errors[ratio] = 20 * math.log10(gains[ratio] / ratio)
        terms[ratio] = {
            "slope": 20 * math.log10((ota1.gm / tail) / (ota2.gm / ota2_tail)),
            "output": 20 * math.log10(cells2 * ota2.gm / (cells2 * ota2.gm + conductance)),
            "tail_vds": 20 * math.log10(ota1_factor / ota2_factor),
            "trim": 20 * math.log10(tail_width / sizes_["bank"]["unit"]["w"]),
        }
        if mismatch:
            references = (iin1 / topology["iin1_reference_units"], iin2 / topology["iin2_reference_units"])
            sigma[ratio] = 20 / math.log(10) * gain_sigma(sizes_, specification, corner, ota1, ota2, references, folders)
    top, bottom = max(specification.ratios), min(specification.ratios)
    range_db = 20 * math.log10(gains[top] / gains[bottom])

    ota1 = cells[top]
    output_noise = cells1 * ota1.noise + cells2 * ota2.noise
    noise = math.sqrt(integrate(output_noise / (cells1 * ota1.gm) ** 2, specification.band)) * 1e6
    # OTA1's mirror poles follow its current, so the bandwidth is found at every setting
    load = specification.load + ota2.input_capacitance
    bandwidths = {ratio: bandwidth(one, ota2, load, cells1 * one.output_conductance + cells2 * ota2.output_conductance,
                                   cells1, cells2) / 1e3 for ratio, one in cells.items()}

    offset_mv = math.nan
    if mismatch:
        # OTA1's three cells average their offsets, and OTA2's reaches the input divided by the gain
        gain = cells1 * ota1.gm / (cells2 * ota2.gm)
        offset_mv = 1e3 * math.sqrt(
            cell_offset(sizes_, corner, ota1, specification.common_mode, folders) ** 2 / cells1
            + cell_offset(sizes_, corner, ota2, specification.common_mode, folders) ** 2 / cells2 / gain ** 2)

    iin1 = top * iin2
    bias = 3 * iin2 * topology["sink_units"] / topology["iin2_reference_units"]
    drawn = sum(count * (4 * one.branch + 2 * one.bump) for count, one in ((cells1, ota1), (cells2, ota2)))
    supply_ua = (iin1 + iin2 + bias + drawn) * 1e6
    return Corner(corner, supply, tails, cells, errors, range_db, noise, bandwidths[top], supply_ua, sigma, ota2, terms,
                  bandwidths, offset_mv)


# the whole step

def least_vds(result):
    """Least tail and pair VDS of OTA1 over the control range."""
    return min(one.tail_vds for one in result.cells.values()), min(one.pair_vds for one in result.cells.values())


def headroom(sizes_, specification, point, folders=TABLES):
    """Least tail and pair VDS at one corner or crossing, with UT."""
    result = predict(sizes_, specification, point["table"], point["supply"], folders, mismatch=False)
    return (*least_vds(result), ekv.thermal_voltage(point["temp"]))


def headroom_misses(name, tail_vds, pair_vds, ut):
    return [f"{name}: {label} VDS {vds * 1e3:.1f} mV is under 4 UT ({LEAST_VDS_UT * ut * 1e3:.1f} mV)"
            for label, vds in (("tail", tail_vds), ("pair", pair_vds)) if vds < LEAST_VDS_UT * ut]


def crossing_table(point):
    """The table corner of a crossing point: its section at its temperature."""
    return f"{point['process']}_{point['temp']:g}c"


def assemble(specification, chosen, tail_unit):
    bank_unit = {key: chosen["unit"][key] for key in sizes.SIZE_KEYS}
    ota = {name: {key: chosen[name][key] for key in sizes.SIZE_KEYS}
           for name in ("pair", "degeneration", "pmos_load", "pmos_cascode", "nmos_mirror", "nmos_cascode")}
    ota["bump"] = dict(ota["degeneration"])
    ota = {name: ota[name] for name in sizes.GROUPS["ota"]}
    bias = {"sink_units": specification.topology["sink_units"]}
    for name in sizes.GROUPS["bias"]:
        source = chosen[name] if name in chosen else specification.fixed[name]
        bias[name] = {key: source[key] for key in sizes.SIZE_KEYS}
    bank = {"unit": bank_unit, "ota1_tail_unit": tail_unit}
    for name in sizes.COUNTS["bank"]:
        bank[name] = specification.topology[name]
    return {"kit": specification.kit, "cell": specification.cell, "ota": ota, "bank": bank, "bias": bias}


def centring(errors):
    """The shift in dB that puts the highest and lowest gain error equally far from zero."""
    return -(max(errors) + min(errors)) / 2


def worst_errors(corners, spread):
    """Highest and lowest gain error of the rows' ratios over the corners, `spread` sigmas out."""
    values = [(corner.errors[ratio], corner.sigma_db[ratio]) for corner in corners for ratio in ROW_RATIOS]
    return max(error + spread * sigma for error, sigma in values), min(error - spread * sigma for error, sigma in values)


def greatest_supply(corners):
    return max(corner.supply_ua for corner in corners)


def trimmed_unit(unit, trim):
    finger = round(unit["w"] / unit["nf"] * trim / TRIM_STEP) * TRIM_STEP
    return {"device": unit["device"], "w": round(finger * unit["nf"], 4), "l": unit["l"], "nf": unit["nf"]}


@dataclass
class Result:
    specification: object
    sizes: dict
    chosen: dict
    corners: dict
    headroom: dict
    trim: float
    floor_w: float
    area_um2: float
    misses: list
    verdict: object = None


def predictions(result):
    """The model's figure for each row it predicts, at each corner, as {(row, corner): value}.
    A mismatch row's figure is the error moved out on its own side by the mean greatest of the
    bench's samples, in sigmas."""
    k = expected_greatest()
    found = {}
    for name, corner in result.corners.items():
        found["supply_current", name] = corner.supply_ua
        found["gain_range", name] = corner.range_db
        found["bandwidth", name] = corner.bandwidth_khz
        found["bandwidth_least", name] = corner.least_bandwidth_khz()
        found["offset_sigma", name] = corner.offset_mv
        found["input_noise", name] = corner.noise_uvrms
        for ratio, row in zip(ROW_RATIOS, ("gain_error_r1", "gain_error_r3p16", "gain_error_r10")):
            error = corner.errors[ratio]
            found[row, name] = error
            found[f"{row}_mismatch", name] = error + math.copysign(k * corner.sigma_db[ratio], error)
    return found


def power_floor(specification, noise_limit_v, bandwidth_hz):
    """P = 8kT f SNR (Vdd/Vpp), with SNR the signal's RMS power over the noise limit's."""
    signal_rms = specification.signal / (2 * math.sqrt(2))
    snr = (signal_rms / noise_limit_v) ** 2
    return 8 * ekv.BOLTZMANN * FLOOR_KELVIN * bandwidth_hz * snr * specification.supply / specification.signal


def gate_area(sizes_, topology):
    """Drawn gate area of every transistor, W times L."""
    ota, bank, bias = sizes_["ota"], sizes_["bank"], sizes_["bias"]
    per_cell = {"pair": 2, "degeneration": 2, "bump": 4, "pmos_load": 4, "pmos_cascode": 4,
                "nmos_mirror": 2, "nmos_cascode": 2}
    cells = topology["ota1_cells"] + topology["ota2_cells"]
    area = cells * sum(count * ota[name]["w"] * ota[name]["l"] for name, count in per_cell.items())
    units = (topology["iin1_reference_units"] + topology["iin2_reference_units"]
             + topology["ota2_tail_units"] * topology["ota2_cells"] + 2 * topology["sink_units"])
    area += units * bank["unit"]["w"] * bank["unit"]["l"]
    area += topology["ota1_tail_units"] * topology["ota1_cells"] * bank["ota1_tail_unit"]["w"] * bank["ota1_tail_unit"]["l"]
    area += sum(2 * bias[name]["w"] * bias[name]["l"] if name == "pmos_diode" else bias[name]["w"] * bias[name]["l"]
                for name in sizes.GROUPS["bias"])
    return area


def predict_job(job):
    return predict(*job)


def headroom_job(job):
    """The least tail and pair VDS at one point, or the headroom miss that stopped the prediction."""
    try:
        return least_vds(predict(*job))
    except HeadroomError as error:
        return error


def ignore_interrupt():
    # Ctrl-C reaches every process of the group, and only the parent reports it. A worker is
    # forked with SIGINT blocked, so it ignores it before it can take one.
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})


def worker_pool(workers):
    """Workers that ignore Ctrl-C. SIGINT is held back in the parent while they are forked, and
    reaches it afterwards."""
    held = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
    try:
        return multiprocessing.get_context("fork").Pool(workers, initializer=ignore_interrupt)
    finally:
        signal.pthread_sigmask(signal.SIG_SETMASK, held)


class Serial:
    """A pool of one, this process."""

    def __enter__(self):
        return self

    def __exit__(self, *_):
        return False

    @staticmethod
    def map(function, jobs):
        return list(map(function, jobs))


def run(specification, folders=TABLES, workers=None):
    corners = list(specification.corners)
    points = [{"name": name, "table": name, "supply": specification.corners[name]["supply"],
               "temp": specification.corners[name]["temp"]} for name in corners]
    points += [{"name": point["name"], "table": crossing_table(point), "supply": point["supply"], "temp": point["temp"]}
               for point in specification.crossings]
    workers = workers or min(len(points), os.cpu_count() or 1)

    # Leaving the block terminates the workers, also on an interrupt. One worker sizes in
    # this process, as each worker of the search does.
    with (worker_pool(workers) if workers > 1 else Serial()) as pool:
        def each_corner(sizes_, mismatch):
            jobs = [(sizes_, specification, corner, None, folders, mismatch) for corner in corners]
            return dict(zip(corners, pool.map(predict_job, jobs)))

        # widths at a first split, then again at the split the operating point gives
        split = 1 / 3
        top = max(specification.ratios)
        for _ in range(2):
            chosen = size_groups(specification, split, corners, folders)
            draft = assemble(specification, chosen, {key: chosen["unit"][key] for key in sizes.SIZE_KEYS})
            split = max(result.cells[top].branch / result.tails[top] for result in each_corner(draft, False).values())

        # OTA1's tail units trimmed to centre the gain error over the corners
        unit = draft["bank"]["unit"]
        trim = 1.0
        for _ in range(3):
            trial = assemble(specification, chosen, trimmed_unit(unit, trim))
            errors = [error for result in each_corner(trial, False).values()
                      for ratio, error in result.errors.items() if ratio in ROW_RATIOS]
            trim *= 10 ** (centring(errors) / 20)
        final = assemble(specification, chosen, trimmed_unit(unit, trim))

        predicted = each_corner(final, True)
        jobs = [(final, specification, point["table"], point["supply"], folders, False) for point in points]
        at_points = list(pool.map(headroom_job, jobs))

    room, misses = {}, []
    for point, result in zip(points, at_points):
        ut = ekv.thermal_voltage(point["temp"])
        if isinstance(result, HeadroomError):
            room[point["name"]] = (math.nan, math.nan, ut)
            misses.append(f"{point['name']}: {result}")
            continue
        tail_vds, pair_vds = result
        room[point["name"]] = (tail_vds, pair_vds, ut)
        misses += headroom_misses(point["name"], tail_vds, pair_vds, ut)

    rows = specification.rows
    floor = power_floor(specification, rows["input_noise"]["max"] * 1e-6, rows["bandwidth"]["min"] * 1e3)
    return Result(specification, final, chosen, predicted, room, trim, floor,
                  gate_area(final, specification.topology), misses)


# output

def format_size(size):
    return f"{{device: {size['device']}, w: {size['w']:g}, l: {size['l']:g}, nf: {size['nf']}}}"


def sizes_text(result, spec_path):
    chosen = result.sizes
    lines = [
        f"# Generated by `tubrel size {spec_path}` (tubrel/size.py) from the device tables. Do not edit;",
        "# change the specification file and run `make sizes`.",
        "# W and L in um; w is the total width, drawn as nf fingers of w/nf.",
        f"kit: {chosen['kit']}",
        f"cell: {chosen['cell']}",
        "",
        "ota:",
    ]
    width = max(len(name) for group in sizes.GROUPS.values() for name in group) + 2
    lines += [f"  {name + ':':{width}} {format_size(chosen['ota'][name])}" for name in sizes.GROUPS["ota"]]
    lines += ["", f"# OTA1's tail units are {100 * (result.trim - 1):+.1f} % on the unit, to centre the predicted gain error",
              "bank:"]
    lines += [f"  {name + ':':{width}} {format_size(chosen['bank'][name])}" for name in sizes.GROUPS["bank"]]
    lines += [f"  {name}: {chosen['bank'][name]}" for name in sizes.COUNTS["bank"]]
    lines += ["", "bias:", f"  sink_units: {chosen['bias']['sink_units']}"]
    lines += [f"  {name + ':':{width}} {format_size(chosen['bias'][name])}" for name in sizes.GROUPS["bias"]]
    return "\n".join(lines) + "\n"


def report(result, supply_limit_ua=None):
    spec_ = result.specification
    lines = ["group           device          W/um     L/um  nf   I/nA    IC target"]
    for name, size in result.chosen.items():
        lines.append(f"{name:15s} {size['device']:15s} {size['w']:7.2f} {size['l']:7.2f} {size['nf']:3d} "
                     f"{size['current'] * 1e9:7.1f}   {spec_.groups[name].ic:g}")
    tail_unit = result.sizes["bank"]["ota1_tail_unit"]
    lines.append(f"ota1_tail_unit  {tail_unit['device']:15s} {tail_unit['w']:7.2f} {tail_unit['l']:7.2f} "
                 f"{tail_unit['nf']:3d}   trim {100 * (result.trim - 1):+.2f} %")
    lines.append("")
    lines.append("corner   noise/uV  bw/kHz  least/kHz  range/dB  err r1/dB  r3.16    r10    sigma/dB  offset/mV  supply/uA")
    for name, corner in result.corners.items():
        first, middle, last = (corner.errors[ratio] for ratio in ROW_RATIOS)
        lines.append(f"{name:8s} {corner.noise_uvrms:8.2f} {corner.bandwidth_khz:7.1f} {corner.least_bandwidth_khz():10.1f} "
                     f"{corner.range_db:8.2f} {first:+9.2f} {middle:+7.2f} {last:+7.2f} "
                     f"{max(corner.sigma_db.values()):8.3f} {corner.offset_mv:10.2f} {corner.supply_ua:9.2f}")
    for name, corner in result.corners.items():
        for ratio, one in corner.cells.items():
            for text in one.floored:
                lines.append(f"note: {name} at I1/I2 = {ratio:g}: OTA1's {text}, the table's least VDS, "
                             "which understates the pole")
    k = expected_greatest()
    high, low = worst_errors(result.corners.values(), k)
    lines.append(f"worst gain error of {SAMPLES} mismatch samples (mean greatest {k:.2f} sigma): {high:+.2f} / {low:+.2f} dB")
    lines.append("")
    lines.append("gain error terms/dB  ratio  gm/ID slope  Go/Gm2  tail VDS   trim  mismatch")
    for name, corner in result.corners.items():
        for ratio in (min(ROW_RATIOS), max(ROW_RATIOS)):
            part = corner.terms[ratio]
            lines.append(f"{name:19s} {ratio:6g} {part['slope']:+12.3f} {part['output']:+7.3f} {part['tail_vds']:+9.3f} "
                         f"{part['trim']:+6.3f}  +-{k * corner.sigma_db[ratio]:.3f}")
    lines.append("")
    lines.append("point            tail VDS/mV  pair VDS/mV  4 UT/mV")
    for name, (tail_vds, pair_vds, ut) in result.headroom.items():
        lines.append(f"{name:16s} {tail_vds * 1e3:11.0f} {pair_vds * 1e3:12.0f} {4 * ut * 1e3:8.0f}")
    lines.append("")
    lines.append(f"gate area {result.area_um2:,.0f} um2 against the area row's {spec_.rows['area']['max']:,} um2")
    worst_supply = greatest_supply(result.corners.values()) * 1e-6
    floor_current = result.floor_w / spec_.supply
    lines.append(f"power floor 8kT f SNR (Vdd/Vpp) = {result.floor_w * 1e9:.1f} nW, {floor_current * 1e9:.1f} nA from "
                 f"{spec_.supply:g} V; chosen supply current {worst_supply * 1e6:.2f} uA, "
                 f"{worst_supply / floor_current:.0f} times the floor")
    for miss in result.misses:
        lines.append(f"MISS {miss}")
    lines.append("")
    verdict = result.verdict
    if verdict is None:
        lines.append("benches not run (--no-bench): no figure was simulated, and only the predictions were judged")
        return "\n".join(lines)
    lines.append("rows on the candidate schematic, simulated by signoff sim at each corner")
    lines += verdict.lines
    lines.append("")
    for text in verdict.binding:
        lines.append(f"MISS {text}")
    for text in verdict.model:
        lines.append(f"MODEL MISS {text}, more than {100 * simulate.TOLERANCE:.0f} % away")
    for text in verdict.own:
        lines.append(f"miss {text}")
    if not (verdict.binding or verdict.model):
        lines.append("every binding row is met, predicted and simulated, and every prediction is within "
                     f"{100 * simulate.TOLERANCE:.0f} % of simulation")
    return "\n".join(lines)


def failures(result):
    """Why the candidate may not replace the committed sizes: headroom, a binding row or the model."""
    reasons = []
    if result.misses:
        reasons.append(f"{len(result.misses)} predicted misses of headroom or a binding row")
    if result.verdict is not None:
        if result.verdict.binding:
            reasons.append(f"{len(result.verdict.binding)} binding row misses")
        if result.verdict.model:
            reasons.append(f"{len(result.verdict.model)} misses of the model")
    return reasons


def within(predicted, simulated, tolerance=TOLERANCE):
    """True where a prediction lies within the tolerance of a simulated figure, either side."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or simulated <= 0:
        raise SizeError(f"a prediction of {predicted!r} cannot be compared with a simulated {simulated!r}")
    return abs(predicted / simulated - 1) <= tolerance


def check_tables(specification, folders=TABLES):
    """A table for every group's finger width at every corner and crossing point, and a length
    that those tables answer for, before the work, naming the field of the specification file."""
    points = [(f"corners.{name}", name) for name in specification.corners]
    points += [(point["field"], crossing_table(point)) for point in specification.crossings]
    for field, corner in points:
        for name, group in specification.groups.items():
            try:
                tables.find(group.device, corner, group.finger, folders)
            except tables.TableError as error:
                raise spec.SpecError(f"{specification.path}: {field}: groups.{name}.finger: {error}") from None
            try:
                device(group.device, corner, group.finger, folders).length_weights(group.length)
            except tables.TableError as error:
                raise spec.SpecError(f"{specification.path}: groups.{name}.l: {error}") from None


def check_outputs(spec_path, sizes_path, netlist_path):
    """Two distinct outputs, neither the specification file, each a regular file or none yet."""
    if os.path.realpath(sizes_path) == os.path.realpath(netlist_path):
        raise SizeError(f"{sizes_path}: named as both the sizes file and the netlist")
    for path in (sizes_path, netlist_path):
        if os.path.realpath(path) == os.path.realpath(spec_path) or (
                Path(path).is_file() and Path(spec_path).is_file() and os.path.samefile(path, spec_path)):
            raise SizeError(f"{path}: is the specification file, not an output")
        netlist.check_output(path)


def build(spec_path, sizes_path=SIZES, netlist_path=NETLIST, folders=TABLES, bench=True, workers=None,
          report=print, candidate=CANDIDATE):
    """Sizes the VGA, writes the candidate into `candidate`, runs the benches on it unless
    `bench` is false, and writes the sizes file and its netlist together only when nothing
    fails."""
    specification = spec.load(spec_path)
    check_tables(specification, folders)
    check_outputs(spec_path, sizes_path, netlist_path)
    result = run(specification, folders)

    text = sizes_text(result, netlist.repository_path(spec_path))
    checked = sizes.check(yaml.load(text, Loader=sizes.UniqueKeyLoader), str(sizes_path))
    candidate = Path(candidate)
    trial_sizes, trial_netlist = candidate / "vga.sizes.yaml", candidate / "vga.spice"
    netlist.write_all([(trial_sizes, text), (trial_netlist, netlist.render(checked, netlist.repository_path(trial_sizes)))])

    table = simulate.rows()
    corners = list(specification.corners)
    predicted = predictions(result)
    if bench:
        figures = simulate.run(trial_netlist, corners, candidate / "sim", workers or os.cpu_count() or 1, report)
        result = replace(result, verdict=simulate.compare(table, predicted, figures, corners, simulate.without_corners()))
    else:
        result = replace(result, misses=result.misses + simulate.predicted_misses(table, predicted))
    if failures(result):
        return result

    rendered = netlist.render(checked, netlist.repository_path(sizes_path))
    netlist.write_all([(sizes_path, text), (netlist_path, rendered)])
    return result
