"""Device tables: ngspice sweeps of the kit's devices, the loader that reads them back, and
the reader that answers for a device between the swept points.

A table is one device, one corner and one finger width. `tubrel tables` renders one deck per
table from templates/tables/sweep.sp.j2, runs them in parallel and writes one compressed CSV
each. A row is one bias point (L, VDS, VSB, VGS) of a single finger, with ID, gm, gds, gmb,
cgg and the drain noise current density at 100 Hz, 1 kHz and 10 kHz. The length grid holds
both edges of every model bin it covers and points inside, and `Device` interpolates in ln L
only between two lengths of one bin, so that it never reads across a bin edge.
"""

import bisect
import csv
import io
import lzma
import math
import os
import re
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy
import pandas

from . import ekv, kit, netlist, sizes, spice

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates" / "tables"
LIMITS = ROOT / "signoff" / "vga.limits.toml"
OUTPUT = ROOT / "tests" / "cases" / "tables"
# tables of finger widths that the VGA does not draw, swept on demand
EXTRA = ROOT / "build" / "tables"

# Finger widths in um of the committed tables: every width that design/vga.yaml draws
FINGERS = {
    "nfet_01v8_lvt": (0.42, 5, 10, 25),
    "pfet_01v8_lvt": (0.42, 10, 15.5),
    "nfet_03v3_nvt": (12.5,),
}
# The finger arrays' widths are committed only in the length bins of the lengths drawn in them,
# because whole tables of every width would pass the 40 MB budget. `make tables FINGER=...`
# sweeps every bin of such a width into build/tables.
DRAWN_LENGTHS = {
    ("nfet_01v8_lvt", 5): (12,),
    ("nfet_01v8_lvt", 25): (0.35,),
    ("pfet_01v8_lvt", 15.5): (2,),
    ("nfet_03v3_nvt", 12.5): (0.9,),
}
# A table answers for a finger this close to its own width in the same model bin, scaled by W.
FINGER_SPAN = 0.05

# Lengths in um: both edges of every model bin from the device's least length up to 12 um
# (20 um for the bank's nfet), the lengths the VGA draws, and points inside the wide bins.
LENGTHS = {
    "nfet_01v8_lvt": (0.15, 0.18, 0.21, 0.25, 0.35, 0.5, 0.75, 1, 1.2, 1.5, 2, 3, 4, 6, 8, 12, 20),
    "pfet_01v8_lvt": (0.35, 0.42, 0.5, 0.7, 1, 1.2, 1.5, 1.75, 2, 3, 3.5, 4, 6, 8, 12),
    "nfet_03v3_nvt": (0.5, 0.55, 0.6, 0.7, 0.8, 0.9),
}
# The lower bump device sits at 20 to 25 mV of VDS and the upper one near the supply. The
# native's 10 kHz drain noise turns negative in its models at 20 mV and strong inversion, so
# its sweep starts at 50 mV, well under the pair's 4 UT of headroom. The native pair's
# source sits 0.5 to 0.75 V above its body.
VDS = {
    "nfet_01v8_lvt": (0.01, 0.03, 0.1, 0.2, 0.4, 0.6, 1.2),
    "pfet_01v8_lvt": (0.05, 0.1, 0.2, 0.4, 0.6, 1.2),
    "nfet_03v3_nvt": (0.05, 0.1, 0.2, 0.4, 0.6, 1.2),
}
VSB = {
    "nfet_01v8_lvt": (0, 0.2, 0.4, 0.6, 0.8),
    "pfet_01v8_lvt": (0, 0.2, 0.4),
    "nfet_03v3_nvt": (0, 0.25, 0.5, 0.75, 1.0),
}
GATE_STEP = 0.03
# Each sweep starts below the peak of gm/ID, which the hot, fast and short devices reach
# only with the gate driven past the source.
GATE = {
    "nfet_01v8_lvt": (-0.3, 1.2),
    "pfet_01v8_lvt": (-0.42, 1.2),
    "nfet_03v3_nvt": (-0.81, 1.2),
}
POLARITY = {name: 1 if device.polarity == "n" else -1 for name, device in kit.DEVICES.items()}
PARAMETERS = ("gm", "gds", "gmbs", "cgg")

COLUMNS = (
    ("l", "um"), ("vds", "V"), ("vsb", "V"), ("vgs", "V"), ("id", "A"), ("gm", "S"), ("gds", "S"),
    ("gmb", "S"), ("cgg", "F"), ("sid_100hz", "A2/Hz"), ("sid_1khz", "A2/Hz"), ("sid_10khz", "A2/Hz"),
)
HEADER_KEYS = ("device", "corner", "process", "temp", "finger_um")
# The kit's crossed sections, for the headroom of the sizing step outside the binding corners
CROSSINGS = {
    f"{process}_{temp}c": {"name": f"{process}_{temp}c", "process": process, "temp": temp}
    for process in ("sf", "fs") for temp in (0, 50)
}
# one line a gate voltage: the bias, the gate voltage, then 100 Hz, 1 kHz and 10 kHz of each length
NOISE = re.compile(r"^noise (\d+) (\S+) (.*?)\s*$", re.M)
NAME = re.compile(r"(?P<stem>\w+?)_w(?P<finger>\d+(?:p\d+)?)\.csv\.xz")
SUFFIX = ".csv.xz"


class TableError(ValueError):
    pass


@dataclass
class Table:
    path: Path
    device: str
    corner: str
    process: str
    temp: float
    finger_um: float
    data: pandas.DataFrame

    def sweep(self, length, vds, vsb):
        """The rows of one sweep by rising VGS, or none where the table has no such sweep."""
        data = self.data
        chosen = data[numpy.isclose(data["l"], length) & numpy.isclose(data["vds"], vds) & numpy.isclose(data["vsb"], vsb)]
        return chosen.sort_values("vgs")


def corners(limits=LIMITS):
    """The specification's corners, as signoff runs them."""
    with open(limits, "rb") as handle:
        entries = tomllib.load(handle).get("corner", [])
    if not entries:
        raise TableError(f"{limits}: no [[corner]] entries")
    return {entry["name"]: entry for entry in entries}


def swept_corners(limits=LIMITS):
    """Every corner that `tubrel tables` sweeps: the specification's and the crossed sections."""
    return {**corners(limits), **CROSSINGS}


def finger_label(finger):
    return f"{finger:g}".replace(".", "p")


def inside(length, least, most):
    return least - 1e-6 <= length <= most + 1e-6


def committed_lengths(device, finger):
    """The swept lengths of a committed table: the whole grid, or for a width of DRAWN_LENGTHS
    every grid length of each model bin that holds a drawn length, with both its edges."""
    drawn = DRAWN_LENGTHS.get((device, finger))
    if drawn is None:
        return LENGTHS[device]
    bins = [(least, most) for least, most in kit.length_bins(device, finger)
            if any(inside(length, least, most) for length in drawn)]
    return tuple(length for length in LENGTHS[device] if any(inside(length, least, most) for least, most in bins))


def sweep_command(device, finger):
    return f"`python -m tubrel.cli tables --device {device} --finger {finger:g}` (make tables FINGER={finger:g})"


def table_path(device, corner, finger, output=OUTPUT):
    return Path(output) / f"{device}_{corner}_w{finger_label(finger)}{SUFFIX}"


def same_width_bin(device, first, second):
    return any(least <= min(first, second) + 1e-9 and max(first, second) <= most + 1e-9
               for least, most in kit.width_bins(device))


def answers(device, table_finger, finger):
    """True where a table swept at table_finger answers for fingers of this width."""
    return abs(finger / table_finger - 1) <= FINGER_SPAN + 1e-9 and same_width_bin(device, finger, table_finger)


def parse_name(name):
    """The device, corner and finger width that a table's file name gives, or None."""
    match = NAME.fullmatch(name)
    device = next((device for device in LENGTHS if name.startswith(f"{device}_")), None)
    if match is None or device is None:
        return None
    return device, match["stem"][len(device) + 1:], float(match["finger"].replace("p", "."))


def catalogue(folders):
    """Every table file in the folders by device and corner, each a mapping of finger width to
    file, the first folder winning."""
    found = {}
    for folder in folders:
        if not Path(folder).is_dir():
            continue
        for name in sorted(os.listdir(folder)):
            parsed = parse_name(name)
            if parsed:
                device, corner, finger = parsed
                found.setdefault((device, corner), {}).setdefault(finger, Path(folder) / name)
    return found


def find(device, corner, finger, folders=(OUTPUT, EXTRA), held=None):
    """The table that answers for fingers of this width, or a refusal naming the widths there are."""
    found = (catalogue(folders) if held is None else held).get((device, corner), {})
    answering = sorted((abs(finger / width - 1), width) for width in found if answers(device, width, finger))
    if not answering:
        widths = ", ".join(f"{width:g}" for width in sorted(found)) or "none"
        raise TableError(f"{device} at {corner}: no table answers for fingers of {finger:g} um (tables hold {widths} um "
                         f"in {', '.join(str(folder) for folder in folders)}; `make tables FINGER={finger:g}` sweeps one)")
    return found[answering[0][1]]


def gate_values(device):
    start, stop = GATE[device]
    count = round((stop - start) / GATE_STEP)
    return [round(start + index * GATE_STEP, 6) for index in range(count + 1)]


def check_lengths(device, lengths, finger):
    for length in lengths:
        sizes.check_device(f"tables: {device}", {"device": device, "w": finger, "l": length, "nf": 1})


def check_device(device):
    if device not in LENGTHS:
        raise TableError(f"tables: no sweep for device '{device}' ({', '.join(LENGTHS)})")


def render(device, corner, finger, lengths=None, vds_values=None, vsb_values=None):
    check_device(device)
    lengths = LENGTHS[device] if lengths is None else lengths
    vds_values = VDS[device] if vds_values is None else vds_values
    vsb_values = VSB[device] if vsb_values is None else vsb_values
    check_lengths(device, lengths, finger)
    sign = POLARITY[device]
    values = gate_values(device)
    biases = []
    for vds in vds_values:
        for vsb in vsb_values:
            index = len(biases) + 1
            biases.append({"index": index, "vds": vds, "vsb": vsb, "drain": f"{sign * vds:g}",
                           "body": f"{-sign * vsb:g}", "file": f"dc_{index}.txt"})
    gate = {
        "start": f"{sign * values[0]:g}",
        "stop": f"{sign * values[-1]:g}",
        "step": f"{sign * GATE_STEP:g}",
        "points": " ".join(f"{sign * value:g}" for value in values),
    }
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    text = environment.get_template("sweep.sp.j2").render(
        device=device, corner=corner, library=spice.library(), lengths=lengths, finger=f"{finger:g}",
        parameters=PARAMETERS, biases=biases, gate=gate)
    return text, biases


def read_sweep(path, lengths, gates):
    """One wrdata file: the gate voltage, then ID, gm, gds, gmbs and cgg for each length."""
    if not path.is_file():
        raise TableError(f"{path}: ngspice wrote no sweep")
    lines = path.read_text().split("\n")
    rows = [line.split() for line in lines[1:] if line.strip()]
    width = 1 + len(lengths) * (1 + len(PARAMETERS))
    if len(rows) != len(gates):
        raise TableError(f"{path}: {len(rows)} gate points, expected {len(gates)}")
    values = []
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise TableError(f"{path}: line {number} has {len(row)} columns, expected {width}")
        try:
            values.append([float(field) for field in row])
        except ValueError as error:
            raise TableError(f"{path}: line {number} is not numeric") from error
        if abs(values[-1][0] - gates[number - 2]) > 1e-6:
            raise TableError(f"{path}: line {number} is at a gate voltage of {values[-1][0]:g} V, expected {gates[number - 2]:g} V")
    return values


def sweep(device, corner, finger, folder, lengths=None, vds_values=None, vsb_values=None, timeout=1800):
    """Runs one device at one corner and finger width and returns the table rows, in COLUMNS order."""
    lengths = LENGTHS[device] if lengths is None else lengths
    deck, biases = render(device, corner, finger, lengths, vds_values, vsb_values)
    folder = Path(folder)
    for stale in folder.glob("dc_*.txt"):
        stale.unlink()
    output = spice.run(deck, folder, timeout=timeout)

    sign = POLARITY[device]
    values = gate_values(device)
    noise = {}
    for match in NOISE.finditer(output):
        fields = match[3].split()
        if len(fields) != 3 * len(lengths):
            raise TableError(f"{folder}: a noise line holds {len(fields)} values, expected {3 * len(lengths)}")
        try:
            densities = [float(field) ** 2 for field in fields]
        except ValueError as error:
            raise TableError(f"{folder}: a noise line is not numeric") from error
        bias, gate = int(match[1]), round(sign * float(match[2]), 6)
        for number in range(len(lengths)):
            noise[bias, number + 1, gate] = densities[3 * number:3 * number + 3]

    rows = []
    for bias in biases:
        data = read_sweep(folder / bias["file"], lengths, [sign * value for value in values])
        for number, length in enumerate(lengths):
            first = 1 + number * (1 + len(PARAMETERS))
            for gate, point in zip(values, data):
                key = (bias["index"], number + 1, gate)
                if key not in noise:
                    raise TableError(f"{folder}: no noise printed at vds {bias['vds']}, vsb {bias['vsb']}, l {length}, vgs {gate}")
                drain, gm, gds, gmb, cgg = point[first:first + 5]
                rows.append([length, bias["vds"], bias["vsb"], gate, sign * drain, gm, gds, gmb, cgg, *noise[key]])
    return rows


def encode(device, corner, finger, rows):
    """A compressed CSV without a time stamp, so that a rebuilt table equals the committed one."""
    text = io.StringIO()
    text.write("# Generated by `tubrel tables` (tubrel/tables.py, templates/tables/sweep.sp.j2) with ngspice. Do not edit.\n")
    text.write("# One finger per row; pfet voltages and currents are magnitudes.\n")
    for key, value in (("device", device), ("corner", corner["name"]), ("process", corner["process"]),
                       ("temp", corner["temp"]), ("finger_um", f"{finger:g}")):
        text.write(f"# {key}: {value}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow([f"{name} [{unit}]" for name, unit in COLUMNS])
    for row in rows:
        writer.writerow([f"{value:.5g}" for value in row])
    return lzma.compress(text.getvalue().encode(), preset=9 | lzma.PRESET_EXTREME)


def write(path, device, corner, finger, rows):
    netlist.write_all([(path, encode(device, corner, finger, rows))])


def build(output=None, devices=None, corner_names=None, workers=None, folder=ROOT / "build" / "tables" / "runs",
          report=print, fingers=None):
    """Sweeps every table of the devices, corners and finger widths asked for, the committed widths
    by default, and writes them together once every sweep has finished."""
    every = swept_corners()
    devices = list(LENGTHS) if not devices else devices
    corner_names = list(every) if not corner_names else corner_names
    for device in devices:
        check_device(device)
    for name in corner_names:
        if name not in every:
            raise TableError(f"tables: no corner '{name}' in {LIMITS.name} or the crossed sections ({', '.join(every)})")
    for finger in fingers or ():
        for device in devices:
            reason = kit.DEVICES[device].outside_bins(kit.DEVICES[device].least_l, finger)
            if reason:
                raise TableError(f"tables: {reason}")
    output = (OUTPUT if not fingers else EXTRA) if output is None else output
    jobs = [(device, every[name], finger) for device in devices for finger in (fingers or FINGERS[device])
            for name in corner_names]
    # the committed widths at their committed lengths, any other width over the whole grid
    swept = {(device, finger): LENGTHS[device] if fingers else committed_lengths(device, finger)
             for device, _, finger in jobs}
    workers = workers or min(len(jobs), os.cpu_count() or 1)

    for path in {table_path(device, corner["name"], finger, output) for device, corner, finger in jobs}:
        netlist.check_output(path)

    def one(device, corner, finger):
        start = time.monotonic()
        rows = sweep(device, corner, finger, Path(folder) / f"{device}_{corner['name']}_w{finger_label(finger)}",
                     lengths=swept[device, finger])
        return encode(device, corner, finger, rows), time.monotonic() - start

    # Every table is written at the end, so a failed sweep leaves the committed set as it was.
    # The longest sweeps go first, to keep every worker busy to the end.
    jobs.sort(key=lambda job: -len(swept[job[0], job[2]]) * len(VDS[job[0]]) * len(VSB[job[0]]) * len(gate_values(job[0])))
    encoded = []
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(one, *job): job for job in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            device, corner, finger = futures[future]
            data, seconds = future.result()
            report(f"tables: {done}/{len(jobs)} {device} {corner['name']} {finger:g} um fingers ({seconds:.0f} s)")
            encoded.append((table_path(device, corner["name"], finger, output), data))
    netlist.write_all(sorted(encoded))
    return [path for path, _ in sorted(encoded)]


def parse_header(path, lines):
    header = {}
    names = None
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            key, colon, value = line[1:].partition(":")
            if colon and key.strip() in HEADER_KEYS:
                header[key.strip()] = value.strip()
            continue
        names = line
        break
    else:
        raise TableError(f"{path}: no column header line")
    for key in HEADER_KEYS:
        if key not in header:
            raise TableError(f"{path}: header has no '{key}' line")
    try:
        header["temp"] = float(header["temp"])
        header["finger_um"] = float(header["finger_um"])
    except ValueError as error:
        raise TableError(f"{path}: header temp or finger_um is not a number") from error
    return header, names, number


def check_name(path, header):
    """A file named as `tubrel tables` names its tables must hold that device, corner and finger width."""
    parsed = parse_name(path.name)
    if parsed is None:
        return
    device, corner, finger = parsed
    if (header["device"], header["corner"]) != (device, corner) or not math.isclose(header["finger_um"], finger):
        raise TableError(f"{path}: header holds {header['device']} at {header['corner']} in {header['finger_um']:g} um "
                         f"fingers, but the file name says {device} at {corner} in {finger:g} um fingers")


def check_amperes(path, data, temp):
    """ID must be in amperes: the steepest gm/ID of every sweep lies between 1/(4 UT) and 1/UT."""
    thermal = ekv.thermal_voltage(temp)
    steepest = (data["gm"] / data["id"]).groupby([data["l"], data["vds"], data["vsb"]]).max()
    outside = steepest[(steepest < 0.25 / thermal) | (steepest > 1 / thermal)]
    if len(outside):
        (length, vds, vsb), value = next(iter(outside.items()))
        raise TableError(f"{path}: column id is not in amperes (the steepest gm/id at l {length:g}, vds {vds:g}, "
                         f"vsb {vsb:g} is {value:.3g} /V, outside {0.25 / thermal:.3g} to {1 / thermal:.3g} /V)")


def read_rows(path, lines, start, columns, found):
    """The rows as numbers, naming the first line and column that is not a finite number."""
    names = [name for name, _ in COLUMNS]
    try:
        frame = pandas.read_csv(io.StringIO("\n".join(lines[start:])), header=None, names=columns, dtype=float,
                                engine="c", skip_blank_lines=False)
        values = frame[names].to_numpy()
        if len(frame) and numpy.isfinite(values).all() and len(lines[start:]) == len(frame):
            return pandas.DataFrame(values, columns=names)
    except (ValueError, pandas.errors.ParserError):
        pass

    rows = []
    for number, fields in enumerate(csv.reader(lines[start:]), start=start + 1):
        if len(fields) != len(columns):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, expected {len(columns)}")
        row = []
        for name in names:
            text = fields[found[name][0]]
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}: line {number}, column {name}: '{text}' is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number}, column {name}: '{text}' is not a finite number")
            row.append(value)
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no rows")
    return pandas.DataFrame(rows, columns=names)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    try:
        with lzma.open(path, "rt") as handle:
            lines = handle.read().splitlines()
    except (OSError, EOFError, UnicodeDecodeError, lzma.LZMAError) as error:
        raise TableError(f"{path}: not a readable compressed table ({error.__class__.__name__})") from error

    header, names, start = parse_header(path, lines)
    check_name(path, header)
    columns = next(csv.reader([names]))
    found = {}
    for position, column in enumerate(columns):
        match = re.fullmatch(r"\s*(\w+)\s*\[([^\]]*)\]\s*", column)
        if not match:
            raise TableError(f"{path}: column header '{column}' is not 'name [unit]'")
        found[match[1]] = (position, match[2])
    for name, unit in COLUMNS:
        if name not in found:
            raise TableError(f"{path}: column {name} is missing")
        if found[name][1] != unit:
            raise TableError(f"{path}: column {name} is in {found[name][1]}, expected {unit}")
    if len(found) != len(columns):
        raise TableError(f"{path}: a column name is repeated")

    data = read_rows(path, lines, start, sorted(found, key=lambda name: found[name][0]), found)
    for name in ("id", "gm", "gds", "gmb", "cgg", "sid_100hz", "sid_1khz", "sid_10khz"):
        if (data[name] <= 0).any():
            number = start + 1 + int((data[name] <= 0).to_numpy().argmax())
            what = "a drain current" if name == "id" else "a value"
            raise TableError(f"{path}: line {number}, column {name}: {what} that is not positive")
    check_amperes(path, data, header["temp"])
    return Table(path, header["device"], header["corner"], header["process"], header["temp"], header["finger_um"], data)


# reading between the swept points

def drain_factor(vds, ut):
    """The weak-inversion drain factor 1 - exp(-VDS/UT), which ID, gm and gmb carry in triode."""
    return -math.expm1(-vds / ut)


class Device:
    """One table, read per um of width at any length inside its model bins and any VDS, VSB and
    VGS inside its sweep.

    Logarithms of the positive columns are interpolated linearly in ln L between two swept
    lengths of one bin, and linearly in VDS, VSB and VGS. ID, gm and gmb are divided by the
    weak-inversion drain factor before the VDS step, which makes that step exact in weak
    inversion down to the triode region. Nothing is read past the sweep.
    """

    LOG = ("id", "gm", "gmb", "gds", "cgg", "sid_100hz", "sid_1khz", "sid_10khz")
    DRAIN = ("id", "gm", "gmb")

    def __init__(self, table):
        self.table = table
        self.path = table.path
        self.name = table.device
        self.corner = table.corner
        self.temp = table.temp
        self.finger = table.finger_um
        self.ut = ekv.thermal_voltage(table.temp)

        data = table.data.sort_values(["l", "vds", "vsb", "vgs"])
        keys = numpy.round(data[["l", "vds", "vsb"]].to_numpy(), 4)
        self.lengths, self.vds_grid, self.vsb_grid = (sorted(set(keys[:, index].tolist())) for index in range(3))
        sweeps, counts = numpy.unique(keys, axis=0, return_counts=True)
        missing = len(self.lengths) * len(self.vds_grid) * len(self.vsb_grid) - len(sweeps)
        if missing:
            raise TableError(f"{self.path}: {missing} sweeps of the grid of lengths, VDS and VSB are missing")
        shape = (len(self.lengths), len(self.vds_grid), len(self.vsb_grid), -1)
        gates = data["vgs"].to_numpy()
        if (counts != counts[0]).any() or not numpy.allclose(gates.reshape(shape), gates[:counts[0]], atol=1e-6):
            raise TableError(f"{self.path}: the sweeps are not at the same gate voltages")
        gates = gates.reshape(shape)
        self.gates = gates[0, 0, 0]
        # every logarithmic column of a sweep in one block, row by row in LOG order
        self.stack = numpy.stack([numpy.log(data[name].to_numpy().reshape(shape) / table.finger_um)
                                  for name in self.LOG], axis=3)
        self.rows = {name: index for index, name in enumerate(self.LOG)}
        self.bins = kit.length_bins(self.name, self.finger)

    def where(self):
        return f"{self.name} at {self.corner} in {self.finger:g} um fingers ({self.path.name})"

    def length_weights(self, length):
        """The swept lengths and weights that answer for a length, both in one model bin."""
        for grid in self.lengths:
            if abs(length - grid) < 1e-6:
                return [(grid, 1.0)]
        held = ", ".join(f"{grid:g}" for grid in self.lengths)
        if not self.lengths[0] < length < self.lengths[-1]:
            grid = LENGTHS.get(self.name, ())
            if grid and grid[0] < length < grid[-1]:
                holding = [f"the {least:g} to {most:g} um model bin" for least, most in self.bins if inside(length, least, most)]
                raise TableError(f"{self.where()}: l = {length:g} um lies outside the swept lengths ({held} um), in "
                                 f"{' and '.join(holding) or 'no model bin'}, which no committed or built table holds; "
                                 f"{sweep_command(self.name, self.finger)} sweeps every bin into {EXTRA.relative_to(ROOT)}")
            raise TableError(f"{self.where()}: l = {length:g} um lies outside the swept lengths ({held} um)")
        high = next(grid for grid in self.lengths if grid > length)
        low = self.lengths[self.lengths.index(high) - 1]
        if not any(least - 1e-6 <= low and high <= most + 1e-6 for least, most in self.bins):
            raise TableError(f"{self.where()}: l = {length:g} um lies between {low:g} and {high:g} um, "
                             f"which are not in one model bin (swept at {held} um)")
        share = math.log(length / low) / math.log(high / low)
        return [(low, 1 - share), (high, share)]

    def spans(self, grid, value, label):
        """Indices into a bias grid and their weights, linear between the two neighbours."""
        position = bisect.bisect_left(grid, value - 1e-9)
        if position < len(grid) and abs(grid[position] - value) < 1e-9:
            return (position,), (1.0,)
        if position in (0, len(grid)):
            raise TableError(f"{self.where()}: {label} of {value:.4g} V lies outside the swept "
                             f"{grid[0]:g} to {grid[-1]:g} V")
        low, high = grid[position - 1], grid[position]
        share = (value - low) / (high - low)
        return (position - 1, position), (1 - share, share)

    def curve(self, length, vds, vsb, names=None):
        """Columns against VGS at one length, VDS and VSB, per um of width, logarithms for LOG."""
        names = [name for name in (names or self.LOG) if name != "vgs"]
        lengths = self.length_weights(length)
        vds_index, vds_weight = self.spans(self.vds_grid, vds, "VDS")
        vsb_index, vsb_weight = self.spans(self.vsb_grid, vsb, "VSB")
        block = 0.0
        for grid, length_weight in lengths:
            first = self.lengths.index(grid)
            for second, vds_share in zip(vds_index, vds_weight):
                for third, vsb_share in zip(vsb_index, vsb_weight):
                    block = block + (length_weight * vds_share * vsb_share) * self.stack[first, second, third]
        # the drain factor taken out at the swept VDS and put back at this one
        drain = math.log(drain_factor(vds, self.ut)) - sum(
            share * math.log(drain_factor(self.vds_grid[index], self.ut)) for index, share in zip(vds_index, vds_weight))
        total = {name: block[self.rows[name]] + drain if name in self.DRAIN else block[self.rows[name]]
                 for name in names}
        total["vgs"] = self.gates
        return total

    def columns(self, length, vds, vsb):
        """Plain values against VGS at one bias, per um of width, with the gate voltages."""
        curve = self.curve(length, vds, vsb)
        return {name: (numpy.exp(values) if name in self.LOG else values) for name, values in curve.items()}

    def point(self, length, vgs, vds, vsb, names=LOG):
        """Columns at one bias, per um of width."""
        curve = self.curve(length, vds, vsb, names)
        if not curve["vgs"][0] <= vgs <= curve["vgs"][-1]:
            raise TableError(f"{self.where()}: VGS of {vgs:.4g} V lies outside the swept "
                             f"{curve['vgs'][0]:g} to {curve['vgs'][-1]:g} V")
        return {name: math.exp(numpy.interp(vgs, curve["vgs"], curve[name])) for name in names}

    def vgs_for(self, length, current, vds, vsb):
        """The VGS at which one um of width carries this current, on the part of the sweep where ID rises."""
        curve = self.curve(length, vds, vsb, ("id",))
        drain, gates = curve["id"], curve["vgs"]
        falling = numpy.nonzero(numpy.diff(drain) <= 0)[0]
        start = int(falling[-1]) + 1 if falling.size else 0
        target = math.log(current)
        if not drain[start] <= target <= drain[-1]:
            raise TableError(f"{self.where()}: {current:.3g} A/um at l = {length:g} um, VDS {vds:.3g} V, VSB {vsb:.3g} V "
                             f"lies outside the sweep ({math.exp(drain[start]):.3g} to {math.exp(drain[-1]):.3g} A/um)")
        return float(numpy.interp(target, drain[start:], gates[start:]))


def device(name, corner, finger, folders=(OUTPUT, EXTRA)):
    """The reader for a device at a corner, from the table that answers for this finger width.
    A table of the same width that holds more lengths in another folder, such as a whole sweep
    in build/tables beside a committed table of some bins, is read in its place."""
    path = find(name, corner, finger, folders)
    reader = Device(load(path))
    for folder in folders:
        other = table_path(name, corner, reader.finger, folder)
        if other != path and other.is_file() and len(reader.lengths) < len(LENGTHS[name]):
            wider = Device(load(other))
            if set(reader.lengths) < set(wider.lengths):
                reader = wider
    return reader
