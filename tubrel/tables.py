"""Device tables: ngspice sweeps of the kit's devices, and the loader that reads them back.

`tubrel tables` renders one deck per device and corner from templates/tables/sweep.sp.j2,
runs them in parallel, and writes one compressed CSV per device and corner, at the
specification's corners and at the kit's crossed sections sf and fs. Each row is one
bias point (L, VDS, VSB, VGS) of a single 10 um finger, with ID, gm, gds, gmb, cgg and the
drain noise current density at 100 Hz, 1 kHz and 10 kHz. The loader refuses a file that
it cannot read whole, naming the file and the column.
"""

import csv
import gzip
import io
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

# The VGA draws most devices in 10 um fingers. The exceptions are the two triode bias devices,
# OTA1's tail units (1.5 % wider) and the 40 um fingers of the degeneration diodes and bump
# devices, which lie in the same model bin as a 10 um finger.
FINGER_UM = 10

LENGTHS = {
    "nfet_01v8_lvt": (0.3, 0.75, 1, 1.2, 1.5, 3, 6, 12),
    "pfet_01v8_lvt": (0.4, 0.75, 1.2, 1.75, 3, 3.5, 6, 12),
    "nfet_03v3_nvt": (0.55, 0.7, 0.9),
}
VDS = (0.1, 0.2, 0.4, 0.6)
VSB = (0, 0.2, 0.4)
# The native pair's source sits 0.5 to 0.7 V above its body at the fast corners
BODY = {"nfet_03v3_nvt": (0, 0.2, 0.4, 0.6, 0.8)}
GATE_STEP = 0.02
# Each sweep starts below the peak of gm/ID, which the hot, fast and short devices reach
# only with the gate driven past the source.
GATE = {
    "nfet_01v8_lvt": (-0.3, 1.2),
    "pfet_01v8_lvt": (-0.4, 1.2),
    "nfet_03v3_nvt": (-0.8, 1.2),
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
NOISE = re.compile(r"^noise (\d+) (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", re.M)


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


def table_path(device, corner, output=OUTPUT):
    return Path(output) / f"{device}_{corner}.csv.gz"


def gate_values(device):
    start, stop = GATE[device]
    count = round((stop - start) / GATE_STEP)
    return [round(start + index * GATE_STEP, 6) for index in range(count + 1)]


def check_lengths(device, lengths):
    for length in lengths:
        sizes.check_device(f"tables: {device}", {"device": device, "w": FINGER_UM, "l": length, "nf": 1})


def body_biases(device):
    return BODY.get(device, VSB)


def render(device, corner, lengths=None, vds_values=VDS, vsb_values=None):
    if device not in LENGTHS:
        raise TableError(f"tables: no sweep for device '{device}' ({', '.join(LENGTHS)})")
    lengths = LENGTHS[device] if lengths is None else lengths
    vsb_values = body_biases(device) if vsb_values is None else vsb_values
    check_lengths(device, lengths)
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
        device=device, corner=corner, library=spice.library(), lengths=lengths, finger=FINGER_UM,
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


def sweep(device, corner, folder, lengths=None, vds_values=VDS, vsb_values=None, timeout=1800):
    """Runs one device at one corner and returns the table rows, in COLUMNS order."""
    lengths = LENGTHS[device] if lengths is None else lengths
    deck, biases = render(device, corner, lengths, vds_values, vsb_values)
    folder = Path(folder)
    for stale in folder.glob("dc_*.txt"):
        stale.unlink()
    output = spice.run(deck, folder, timeout=timeout)

    sign = POLARITY[device]
    values = gate_values(device)
    noise = {}
    for match in NOISE.finditer(output):
        bias, length, gate = int(match[1]), int(match[2]), round(sign * float(match[3]), 6)
        noise[bias, length, gate] = [float(match[index]) ** 2 for index in (4, 5, 6)]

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


def encode(device, corner, rows):
    """A compressed CSV without a time stamp, so that a rebuilt table equals the committed one."""
    text = io.StringIO()
    text.write("# Generated by `tubrel tables` (tubrel/tables.py, templates/tables/sweep.sp.j2) with ngspice. Do not edit.\n")
    text.write("# One finger per row; pfet voltages and currents are magnitudes.\n")
    for key, value in (("device", device), ("corner", corner["name"]), ("process", corner["process"]),
                       ("temp", corner["temp"]), ("finger_um", FINGER_UM)):
        text.write(f"# {key}: {value}\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow([f"{name} [{unit}]" for name, unit in COLUMNS])
    for row in rows:
        writer.writerow([f"{value:.6g}" for value in row])
    packed = io.BytesIO()
    with gzip.GzipFile(filename="", mode="wb", fileobj=packed, mtime=0) as handle:
        handle.write(text.getvalue().encode())
    return packed.getvalue()


def write(path, device, corner, rows):
    netlist.write_all([(path, encode(device, corner, rows))])


def build(output=OUTPUT, devices=None, corner_names=None, workers=None, folder=ROOT / "build" / "tables", report=print):
    every = swept_corners()
    devices = list(LENGTHS) if not devices else devices
    corner_names = list(every) if not corner_names else corner_names
    for device in devices:
        if device not in LENGTHS:
            raise TableError(f"tables: no sweep for device '{device}' ({', '.join(LENGTHS)})")
    for name in corner_names:
        if name not in every:
            raise TableError(f"tables: no corner '{name}' in {LIMITS.name} or the crossed sections ({', '.join(every)})")
    jobs = [(device, every[name]) for device in devices for name in corner_names]
    workers = workers or min(len(jobs), os.cpu_count() or 1)

    for path in {table_path(device, corner["name"], output) for device, corner in jobs}:
        netlist.check_output(path)

    def one(device, corner):
        start = time.monotonic()
        rows = sweep(device, corner, Path(folder) / f"{device}_{corner['name']}")
        return encode(device, corner, rows), time.monotonic() - start

    # Every table is written at the end, so a failed sweep leaves the committed set as it was.
    encoded = []
    with ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(one, device, corner): (device, corner["name"]) for device, corner in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            device, name = futures[future]
            data, seconds = future.result()
            report(f"tables: {done}/{len(jobs)} {device} {name} ({seconds:.0f} s)")
            encoded.append((table_path(device, name, output), data))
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
    """A file named as `tubrel tables` names its tables must hold that device and corner."""
    device = next((name for name in LENGTHS if path.name.startswith(f"{name}_")), None)
    if device is None or not path.name.endswith(".csv.gz"):
        return
    corner = path.name[len(device) + 1:-len(".csv.gz")]
    if (header["device"], header["corner"]) != (device, corner):
        raise TableError(f"{path}: header holds {header['device']} at {header['corner']}, "
                         f"but the file name says {device} at {corner}")


def check_amperes(path, data, temp):
    """ID must be in amperes: the steepest gm/ID of every sweep lies between 1/(4 UT) and 1/UT."""
    thermal = ekv.thermal_voltage(temp)
    for (length, vds, vsb), group in data.groupby(["l", "vds", "vsb"]):
        steepest = (group["gm"] / group["id"]).max()
        if not 0.25 / thermal <= steepest <= 1 / thermal:
            raise TableError(f"{path}: column id is not in amperes (the steepest gm/id at l {length:g}, vds {vds:g}, "
                             f"vsb {vsb:g} is {steepest:.3g} /V, outside {0.25 / thermal:.3g} to {1 / thermal:.3g} /V)")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    try:
        with gzip.open(path, "rt") as handle:
            lines = handle.read().splitlines()
    except (OSError, EOFError, UnicodeDecodeError) as error:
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

    rows = []
    for number, fields in enumerate(csv.reader(lines[start:]), start=start + 1):
        if len(fields) != len(columns):
            raise TableError(f"{path}: line {number} has {len(fields)} fields, expected {len(columns)}")
        row = []
        for name, _ in COLUMNS:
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

    data = pandas.DataFrame(rows, columns=[name for name, _ in COLUMNS])
    if (data["id"] <= 0).any():
        number = start + 1 + int((data["id"] <= 0).to_numpy().argmax())
        raise TableError(f"{path}: line {number}, column id: a drain current that is not positive")
    check_amperes(path, data, header["temp"])
    return Table(path, header["device"], header["corner"], header["process"], header["temp"], header["finger_um"], data)
