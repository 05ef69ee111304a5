"""Loads the specification file that `tubrel size` reads, and refuses what it cannot use.

Every quantity is written with its unit ("0.35 uA"), and is returned in SI units. The rows
must agree with the locked limits in signoff/vga.limits.toml by figure, unit and limit, and the
corners with its corners. Every message names the file and the field.
"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


from . import kit, sizes

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vga.limits.toml"
# The specification's benches drive the inputs at this deck's common mode
COMMON_MODE_BENCH = ROOT / "benches" / "gain.sp"

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "M": 1e6}
QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnumkM]?)(A|V|F|Hz|m)\s*")
KINDS = {"A": "a current", "V": "a voltage", "F": "a capacitance", "Hz": "a frequency", "m": "a length"}
# a quantity as a row's text states it, such as "5 pF" or "150 mVpp"
STATED = re.compile(r"(?<![\w.])(\d+(?:\.\d+)?)\s*([fpnumkM]?)(F|Vpp|Hz)\b")
# how far a crossing point's supply may lie from the corners'
CROSSING_SUPPLY = 0.1

GROUPS = ("pair", "degeneration", "pmos_load", "pmos_cascode", "nmos_mirror", "nmos_cascode",
          "unit", "pmos_diode", "pmos_stack", "nmos_stack")
FIXED = ("pmos_triode", "nmos_triode")
TOPOLOGY = {"ota1_cells": 3, "ota2_cells": 1}
COUNTS = ("iin1_reference_units", "iin2_reference_units", "ota1_tail_units", "ota2_tail_units", "sink_units")
ROWS = ("supply_current", "gain_range", "gain_error_r1", "gain_error_r3p16", "gain_error_r10",
        "bandwidth", "thd", "input_noise", "area", "psrr", "offset_sigma")
# Only a row in these units can have a negative limit, because every other figure is a magnitude
SIGNED_UNITS = ("dB",)
TOP = ("kit", "cell", "supply", "load", "input_common_mode", "control", "signal", "noise_band", "rows",
       "corners", "crossings", "topology", "groups", "fixed")


class SpecError(ValueError):
    pass


@dataclass
class Group:
    device: str
    length: float
    finger: float
    ic: float
    # the finger count is a whole multiple of this
    finger_step: int = 1


@dataclass
class Spec:
    path: Path
    kit: str
    cell: str
    supply: float
    load: float
    common_mode: float
    i2: float
    ratios: list
    signal: float
    band: tuple
    rows: dict
    corners: dict
    crossings: list
    topology: dict
    groups: dict
    fixed: dict


class Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, field, reason):
        raise SpecError(f"{self.path}: {field}: {reason}")

    def mapping(self, value, field, keys, optional=()):
        if not isinstance(value, dict):
            self.fail(field, "expected a mapping")
        for key in value:
            if key not in keys and key not in optional:
                self.fail(f"{field}.{key}" if field else key, "unknown field")
        for key in keys:
            if key not in value:
                self.fail(f"{field}.{key}" if field else key, "missing")
        return value

    def quantity(self, value, field, unit, positive=True):
        if isinstance(value, bool) or isinstance(value, (int, float)):
            self.fail(field, f"{value!r} has no unit (expected {KINDS[unit]} in {unit} with an SI prefix)")
        match = QUANTITY.fullmatch(value) if isinstance(value, str) else None
        if not match:
            self.fail(field, f"{value!r} is not a number with a unit (expected {KINDS[unit]}, for example '1.2 {unit}')")
        if match[3] != unit:
            self.fail(field, f"{value!r} is {KINDS[match[3]]}, expected {KINDS[unit]} in {unit}")
        number = float(match[1]) * PREFIXES[match[2]]
        if not math.isfinite(number) or (positive and number <= 0):
            self.fail(field, f"{value!r} must be a positive {KINDS[unit][2:]}")
        return number

    def number(self, value, field, positive=True, whole=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(field, f"{value!r} is not a number")
        if whole and not isinstance(value, int):
            self.fail(field, f"{value!r} is not a whole number")
        if positive and value <= 0:
            self.fail(field, f"{value!r} must be positive")
        return value


def read_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise SpecError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not readable as TOML ({error})") from error
    rows = {entry["name"]: entry for entry in limits.get("spec", [])}
    corners = {entry["name"]: entry for entry in limits.get("corner", [])}
    if not rows or not corners:
        raise SpecError(f"{path}: no [[spec]] or no [[corner]] entries")
    return limits, rows, corners


def check_rows(reader, rows, locked, limits_path):
    reader.mapping(rows, "rows", ROWS)
    checked = {}
    for name in ROWS:
        field = f"rows.{name}"
        row = reader.mapping(rows[name], field, ("figure", "unit"), ("min", "max"))
        if "min" not in row and "max" not in row:
            reader.fail(field, "has neither min nor max")
        for bound in ("min", "max"):
            if bound in row:
                reader.number(row[bound], f"{field}.{bound}", positive=False)
                if row[bound] < 0 and row["unit"] not in SIGNED_UNITS:
                    reader.fail(f"{field}.{bound}", f"a negative limit ({row[bound]} {row['unit']}) for a figure that cannot be negative")
        if name not in locked:
            reader.fail(field, f"no row of that name in {limits_path}")
        lock = locked[name]
        for key in ("figure", "unit", "min", "max"):
            if row.get(key) != lock.get(key):
                reader.fail(f"{field}.{key}", f"{row.get(key)!r} differs from {lock.get(key)!r} in {limits_path}")
        checked[name] = dict(row)
    return checked


def check_group(reader, value, field, fixed=False):
    keys = ("device", "w", "l") if fixed else ("device", "l", "finger", "ic")
    value = reader.mapping(value, field, keys, () if fixed else ("finger_step",))
    device = value["device"]
    if not isinstance(device, str) or device not in kit.DEVICES:
        reader.fail(f"{field}.device", f"{device!r} is not a device that Tubrel sizes ({', '.join(kit.DEVICES)})")
    length = round(reader.quantity(value["l"], f"{field}.l", "m") * 1e6, 6)
    if fixed:
        width = round(reader.quantity(value["w"], f"{field}.w", "m") * 1e6, 6)
        reason = kit.DEVICES[device].outside_bins(length, width)
        if reason:
            reader.fail(field, reason)
        return {"device": device, "w": width, "l": length, "nf": 1}
    finger = round(reader.quantity(value["finger"], f"{field}.finger", "m") * 1e6, 6)
    reason = kit.DEVICES[device].outside_bins(length, finger)
    if reason:
        reader.fail(field, reason)
    ic = reader.number(value["ic"], f"{field}.ic")
    if ic >= 100:
        reader.fail(f"{field}.ic", f"{ic} is past strong inversion (an inversion coefficient, not a current)")
    step = value.get("finger_step", 1)
    if isinstance(step, bool) or not isinstance(step, int) or step < 1:
        reader.fail(f"{field}.finger_step", f"{step!r} is not a positive whole number of fingers")
    return Group(device, length, finger, ic, step)


def show(value, unit):
    """A value with the SI prefix that puts its number between 1 and 1000, as '50 nF'."""
    for prefix, scale in sorted(PREFIXES.items(), key=lambda item: -item[1]):
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.4g} {unit}"


def stated(locked_rows, row, unit, limits_path):
    """The quantities of one unit that a locked row's text names, in SI units."""
    text = locked_rows.get(row, {}).get("about", "")
    found = [float(number) * PREFIXES[prefix] for number, prefix, kind in STATED.findall(text) if kind == unit]
    if not found:
        raise SpecError(f"{limits_path}: row {row} states no quantity in {unit} ({text!r})")
    return found


def same(value, reference):
    return math.isclose(value, reference, rel_tol=1e-9)


def bench_common_mode(path=COMMON_MODE_BENCH):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpecError(f"{path}: {error.strerror}") from error
    match = re.search(r"^vinp\s+inp\s+0\s+dc\s+(\S+)", text, re.M | re.I)
    if not match:
        raise SpecError(f"{path}: no 'vinp inp 0 dc' source to read the input common mode from")
    return float(match[1])


def check_conditions(reader, locked_rows, locked_corners, limits_path, supply, load, common_mode, signal, band):
    """Each condition of the file against the locked row or corner that it stands for."""
    supplies = {corner["vdd"] for corner in locked_corners.values()}
    if not any(same(supply, volts) for volts in supplies):
        reader.fail("supply", f"{supply:g} V differs from the corners' {', '.join(f'{volts:g}' for volts in sorted(supplies))} V "
                              f"in {limits_path}")
    loads = stated(locked_rows, "bandwidth", "F", limits_path)
    if not any(same(load, farads) for farads in loads):
        reader.fail("load", f"{show(load, 'F')} differs from the {show(loads[0], 'F')} of the bandwidth row in {limits_path}")
    swings = stated(locked_rows, "thd", "Vpp", limits_path)
    if not any(same(signal, volts) for volts in swings):
        reader.fail("signal", f"{show(signal, 'V')} differs from the {show(swings[0], 'V')} peak to peak of the thd row in {limits_path}")
    edges = stated(locked_rows, "input_noise", "Hz", limits_path)
    if len(edges) != 2 or not (same(band[0], edges[0]) and same(band[1], edges[1])):
        reader.fail("noise_band", f"{show(band[0], 'Hz')} to {show(band[1], 'Hz')} differs from the band of the "
                                  f"input_noise row ({' to '.join(show(edge, 'Hz') for edge in edges)}) in {limits_path}")
    driven = bench_common_mode()
    if not same(common_mode, driven):
        reader.fail("input_common_mode", f"{common_mode:g} V differs from the {driven:g} V at which the benches drive "
                                         f"the inputs ({COMMON_MODE_BENCH.relative_to(ROOT)})")


def check(data, path, limits_path=LIMITS):
    reader = Reader(path)
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping at the top level")
    reader.mapping(data, "", TOP)
    if data["kit"] != sizes.KIT:
        reader.fail("kit", f"{data['kit']!r} is not supported (only {sizes.KIT})")
    if not isinstance(data["cell"], str) or not sizes.CELL_NAME.fullmatch(data["cell"]):
        reader.fail("cell", f"{data['cell']!r} is not a cell name")
    _, locked_rows, locked_corners = read_limits(limits_path)

    supply = reader.quantity(data["supply"], "supply", "V")
    load = reader.quantity(data["load"], "load", "F")
    common_mode = reader.quantity(data["input_common_mode"], "input_common_mode", "V")
    if common_mode >= supply:
        reader.fail("input_common_mode", "lies at or above the supply")
    control = reader.mapping(data["control"], "control", ("i2", "ratios"))
    i2 = reader.quantity(control["i2"], "control.i2", "A")
    if not 1e-9 <= i2 <= 1e-4:
        reader.fail("control.i2", f"{i2:.3g} A lies outside 1 nA to 100 uA")
    ratios = control["ratios"]
    if not isinstance(ratios, list) or len(ratios) < 2:
        reader.fail("control.ratios", "expected a list of at least two ratios")
    ratios = [reader.number(ratio, f"control.ratios[{index}]") for index, ratio in enumerate(ratios)]
    if ratios != sorted(set(ratios)):
        reader.fail("control.ratios", "the ratios must rise and differ")
    for needed in (1, 3.16, 10):
        if needed not in ratios:
            reader.fail("control.ratios", f"the gain error rows need the ratio {needed}")
    signal = reader.quantity(data["signal"], "signal", "V")
    band = data["noise_band"]
    if not isinstance(band, list) or len(band) != 2:
        reader.fail("noise_band", "expected a list of two frequencies")
    band = tuple(reader.quantity(value, f"noise_band[{index}]", "Hz") for index, value in enumerate(band))
    if band[0] >= band[1]:
        reader.fail("noise_band", "the lower edge must lie below the upper one")

    rows = check_rows(reader, data["rows"], locked_rows, limits_path)
    check_conditions(reader, locked_rows, locked_corners, limits_path, supply, load, common_mode, signal, band)

    corners = reader.mapping(data["corners"], "corners", tuple(locked_corners))
    checked_corners = {}
    for name, corner in corners.items():
        corner = reader.mapping(corner, f"corners.{name}", ("process", "temp"))
        for key in ("process", "temp"):
            if corner[key] != locked_corners[name][key]:
                reader.fail(f"corners.{name}.{key}", f"{corner[key]!r} differs from {locked_corners[name][key]!r} in {limits_path}")
        checked_corners[name] = {"name": name, "process": corner["process"], "temp": corner["temp"],
                                 "supply": locked_corners[name]["vdd"]}

    crossings = data["crossings"]
    if not isinstance(crossings, list) or not crossings:
        reader.fail("crossings", "expected a list of points")
    checked_crossings = []
    for index, point in enumerate(crossings):
        field = f"crossings[{index}]"
        point = reader.mapping(point, field, ("process", "temp", "supply"))
        if point["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            reader.fail(f"{field}.process", f"{point['process']!r} is not a section of the kit")
        temp = reader.number(point["temp"], f"{field}.temp", positive=False)
        volts = reader.quantity(point["supply"], f"{field}.supply", "V")
        if abs(volts / supply - 1) > CROSSING_SUPPLY + 1e-9:
            reader.fail(f"{field}.supply", f"{volts:g} V lies more than {CROSSING_SUPPLY:.0%} from the {supply:g} V supply")
        name = f"{point['process']}_{temp:g}c_{volts:g}v"
        if any(earlier["name"] == name for earlier in checked_crossings):
            reader.fail(field, f"repeats the point {name}")
        checked_crossings.append({"name": name, "field": field, "process": point["process"], "temp": temp, "supply": volts})

    topology = reader.mapping(data["topology"], "topology", (*TOPOLOGY, *COUNTS))
    for key, drawn in TOPOLOGY.items():
        reader.number(topology[key], f"topology.{key}", whole=True)
        if topology[key] != drawn:
            reader.fail(f"topology.{key}", f"{topology[key]!r}, but the {data['cell']} template draws {drawn}")
    for key in COUNTS:
        reader.number(topology[key], f"topology.{key}", whole=True)

    groups = reader.mapping(data["groups"], "groups", GROUPS)
    groups = {name: check_group(reader, groups[name], f"groups.{name}") for name in GROUPS}
    fixed = reader.mapping(data["fixed"], "fixed", FIXED)
    fixed = {name: check_group(reader, fixed[name], f"fixed.{name}", fixed=True) for name in FIXED}

    return Spec(Path(path), data["kit"], data["cell"], supply, load, common_mode, i2, ratios, signal, band, rows,
                checked_corners, checked_crossings, dict(topology), groups, fixed)


def load(path, limits_path=LIMITS):
    return check(sizes.read_yaml(path, "specification file", SpecError), Path(path), limits_path)
