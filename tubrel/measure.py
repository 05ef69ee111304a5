"""Figures that ngspice does not print directly: THD from a coherent FFT of a transient record,
and input-referred noise integrated over a band from a .noise spectrum.

signoff runs `python3 -m tubrel.measure thd|noise|contributions ...` as a bench's post script.
It starts in the project's root, and the files that the deck wrote are read from $SIGNOFF_DIR.
Any input that cannot give an exact figure (a missing or garbled file, a record that is not a
whole number of periods, a spectrum that does not span the band) stops with an error.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

# relative tolerance on sample times and band edges, well above wrdata's ten digits
TIME_TOLERANCE = 1e-6

CONTRIBUTION = re.compile(r"^inoise_total\.m\.(\S+?)\.msky130_fd_pr__\w+(\.1overf)?\s*=\s*(\S+)\s*$")
TOTAL = re.compile(r"^inoise_total\s*=\s*(\S+)\s*$")


class MeasureError(RuntimeError):
    pass


def read_columns(path, count):
    """Rows of `count` numbers from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise MeasureError(f"{path}:{number}: expected {count} columns, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{line.strip()}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: '{line.strip()}' holds a value that is not finite")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return numpy.array(rows)


def whole_periods(times, frequency):
    """The samples that span a whole number of periods, and that number."""
    times = numpy.asarray(times, dtype=float)
    if frequency <= 0 or not math.isfinite(frequency):
        raise MeasureError(f"frequency {frequency:g} Hz is not a positive number")
    if len(times) < 3:
        raise MeasureError(f"a record of {len(times)} samples is too short")
    steps = numpy.diff(times)
    step = steps[0]
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > TIME_TOLERANCE * step:
        raise MeasureError("the samples are not uniformly spaced in time (linearize the record)")

    # a record written as [t0, t0 + M/f] holds its first sample twice
    for count in (len(times), len(times) - 1):
        periods = count * step * frequency
        if abs(periods - round(periods)) <= TIME_TOLERANCE * max(periods, 1):
            break
    else:
        periods = len(times) * step * frequency
        raise MeasureError(f"the record holds {periods:.6g} periods of {frequency:g} Hz, not a whole number")
    periods = round(periods)
    if periods < 1:
        raise MeasureError(f"the record holds no whole period of {frequency:g} Hz")
    return count, periods


def harmonics(times, values, frequency, count=10):
    """Amplitudes of the fundamental and its harmonics up to `count`, by a coherent FFT."""
    samples, periods = whole_periods(times, frequency)
    if count < 2:
        raise MeasureError(f"{count} harmonics leave nothing to measure")
    if 2 * count * periods >= samples:
        raise MeasureError(
            f"{samples} samples over {periods} periods are too few for {count} harmonics "
            f"(need more than {2 * count} a period)"
        )
    spectrum = numpy.fft.rfft(numpy.asarray(values[:samples], dtype=float))
    return [2 * abs(spectrum[k * periods]) / samples for k in range(1, count + 1)]


def thd(amplitudes):
    """Total harmonic distortion as a fraction of the fundamental."""
    fundamental = amplitudes[0]
    if fundamental <= 0:
        raise MeasureError("the fundamental is zero, so THD is undefined")
    return math.sqrt(sum(amplitude**2 for amplitude in amplitudes[1:])) / fundamental


def integrate(frequencies, densities, low, high):
    """RMS value of a noise density in V/sqrt(Hz) over exactly [low, high].

    The power density is taken as a power law between points, which is exact for white and
    1/f spans alike.
    """
    frequencies = numpy.asarray(frequencies, dtype=float)
    power = numpy.asarray(densities, dtype=float) ** 2
    if len(frequencies) < 2:
        raise MeasureError(f"a spectrum of {len(frequencies)} points is too short")
    if numpy.any(numpy.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise MeasureError("the spectrum's frequencies are not positive and increasing")
    if numpy.any(numpy.asarray(densities) < 0):
        raise MeasureError("the spectrum holds a negative density")
    for edge, found in ((low, frequencies[0]), (high, frequencies[-1])):
        if abs(found - edge) > TIME_TOLERANCE * edge:
            raise MeasureError(
                f"the spectrum runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, not over the band {low:g} to {high:g} Hz"
            )

    total = 0.0
    for f0, f1, p0, p1 in zip(frequencies[:-1], frequencies[1:], power[:-1], power[1:]):
        if p0 <= 0 or p1 <= 0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(total)


def number(word, line, source):
    try:
        return float(word)
    except ValueError:
        raise MeasureError(f"{source}: '{line.strip()}' is not a number") from None


def contributions(text, source="run.log"):
    """Each device's integrated input-referred noise and its flicker part from a .noise summary,
    and the total, all in V rms."""
    devices = {}
    flicker = {}
    total = None
    for line in text.splitlines():
        match = CONTRIBUTION.match(line.strip())
        if match:
            (flicker if match.group(2) else devices)[match.group(1)] = number(match.group(3), line, source)
            continue
        match = TOTAL.match(line.strip())
        if match:
            total = number(match.group(1), line, source)
    if total is None:
        raise MeasureError(f"{source}: no inoise_total printed")
    if not devices:
        raise MeasureError(f"{source}: no device contributions printed (is it a schematic run with a noise summary?)")
    squares = sum(value**2 for value in devices.values())
    if abs(math.sqrt(squares) - total) > 0.02 * total:
        raise MeasureError(
            f"{source}: the devices add up to {math.sqrt(squares):.4g} V, not the total {total:.4g} V"
        )
    if set(flicker) != set(devices):
        raise MeasureError(f"{source}: the flicker parts do not name the same devices as the totals")
    return devices, flicker, total


def roles(devices):
    """Contributions added in power by OTA and device, over the three OTA1 cells and the bank units."""
    groups = {}
    for path, value in devices.items():
        parts = path.split(".")
        if parts[0] == "xdut":
            parts = parts[1:]
        block = parts[0]
        name = re.sub(r"_\d+$", "", parts[-1])[1:]
        if block in ("xota1", "xota2", "xota3"):
            key = f"ota1_{name}"
        elif block == "xota4":
            key = f"ota2_{name}"
        else:
            key = f"{block.lstrip('x')}_{name}"
        groups[key] = groups.get(key, 0.0) + value**2
    return {key: math.sqrt(value) for key, value in groups.items()}


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubrel.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    distortion = commands.add_parser("thd", help="THD of a wrdata record, printed as thd_pct")
    distortion.add_argument("record")
    distortion.add_argument("--frequency", type=float, required=True)
    distortion.add_argument("--harmonics", type=int, default=10)

    noise = commands.add_parser("noise", help="input-referred noise of a wrdata spectrum, printed as vn_uvrms")
    noise.add_argument("spectrum")
    noise.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))

    summary = commands.add_parser("contributions", help="noise of each device group from a .noise summary")
    summary.add_argument("log", nargs="?", default="run.log")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "thd":
            record = read_columns(folder() / arguments.record, 2)
            amplitudes = harmonics(record[:, 0], record[:, 1], arguments.frequency, arguments.harmonics)
            print(f"thd_pct = {100 * thd(amplitudes):.6g}")
            for order in (2, 3):
                print(f"hd{order}_dbc = {20 * math.log10(max(amplitudes[order - 1], 1e-30) / amplitudes[0]):.4f}")
        elif arguments.command == "noise":
            low, high = arguments.band
            spectrum = read_columns(folder() / arguments.spectrum, 2)
            print(f"vn_uvrms = {1e6 * integrate(spectrum[:, 0], spectrum[:, 1], low, high):.6g}")
        else:
            path = folder() / arguments.log
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
            devices, flicker, total = contributions(path.read_text(errors="replace"), str(path))
            parts = roles(flicker)
            for key, value in sorted(roles(devices).items(), key=lambda item: -item[1]):
                print(f"{key}_uvrms = {1e6 * value:.4f}")
                print(f"{key}_flicker_uvrms = {1e6 * parts[key]:.4f}")
            print(f"total_uvrms = {1e6 * total:.4f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
