"""Figures that ngspice does not print directly: THD from a coherent FFT of a transient record,
input-referred noise integrated over a band from a .noise spectrum, the settling of a gain step
against the DC operating point at its new setting and the output's departure with no input,
and the least or worst of figures that a deck printed.

signoff runs `python3 -m tubrel.measure thd|noise|contributions|step|pick ...` as a bench's post script.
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

from . import spice

# relative tolerance on sample times and band edges, well above wrdata's ten digits
TIME_TOLERANCE = 1e-6

# A control change at least this long is a ramp, which the rows judge, and a shorter one an edge
RAMP_SECONDS = 100e-6
# the last part of a hold whose mean is taken as the output's level with no input
WINDOW_SECONDS = 100e-6
BAND_DB = 1.0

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


def changes(times, control):
    """The ramps and steps of a piecewise-linear control record, as (start, end, before, after)."""
    times = numpy.asarray(times, dtype=float)
    control = numpy.asarray(control, dtype=float)
    if len(times) < 3 or numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("the record's times are not increasing")
    moving = numpy.abs(numpy.diff(control)) > 1e-9 * max(numpy.max(numpy.abs(control)), 1e-30)
    found = []
    index = 0
    while index < len(moving):
        if not moving[index]:
            index += 1
            continue
        last = index
        while last + 1 < len(moving) and moving[last + 1]:
            last += 1
        found.append((times[index], times[last + 1], control[index], control[last + 1]))
        index = last + 1
    return found


def settling(times, departure, start, end, final, band_db=BAND_DB):
    """Seconds after `start` until the departure stays within band_db of `final`. A departure
    still outside at `end` reads as the whole hold."""
    times = numpy.asarray(times, dtype=float)
    departure = numpy.asarray(departure, dtype=float)
    inside = (times >= start) & (times <= end)
    held, values = times[inside], departure[inside]
    if len(held) < 3:
        raise MeasureError(f"the hold from {start * 1e6:.1f} to {end * 1e6:.1f} us is too short to settle in")
    if final == 0:
        raise MeasureError(f"the departure settles to zero after {start * 1e6:.1f} us, so there is no level to settle to")

    ratio = values / final
    low, high = 10 ** (-band_db / 20), 10 ** (band_db / 20)
    outside = numpy.flatnonzero((ratio < low) | (ratio > high))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(held) - 1:
        return end - start

    # where the departure crosses the band's edge for the last time
    edge = low if ratio[last] < low else high
    fraction = (ratio[last] - edge) / (ratio[last] - ratio[last + 1])
    return held[last] + fraction * (held[last + 1] - held[last]) - start


def operating_points(record):
    """(setting, departure, law) for each row of a DC record of the sweep, the control, out,
    vref and the input: the output's departure from vref, and the input times the setting."""
    record = numpy.asarray(record, dtype=float)
    if record.ndim != 2 or record.shape[1] != 5:
        raise MeasureError("the DC record needs five columns: the sweep, the control, out, vref and the input")
    return [(setting, out - reference, setting * drive) for _, setting, out, reference, drive in record]


def within(value, reference, band_db=BAND_DB):
    """Whether a value lies within band_db of a reference of the same sign."""
    ratio = value / reference
    return 10 ** (-band_db / 20) <= ratio <= 10 ** (band_db / 20)


def target(points, setting):
    """The DC departure at a setting, the law's, and whether the two lie within BAND_DB."""
    for found, departure, law in points:
        if abs(found - setting) <= TIME_TOLERANCE * abs(setting):
            if law == 0:
                raise MeasureError(f"the DC input is zero at I1/I2 = {setting:g}, so the law gives no departure")
            return departure, law, within(departure, law)
    raise MeasureError(f"the DC record holds no operating point at I1/I2 = {setting:g}")


def kind(change):
    """'ramp' for a change judged by the rows, else the edge's length, such as '10us'."""
    start, end, _, _ = change
    return "ramp" if end - start >= RAMP_SECONDS else f"{(end - start) * 1e6:.3g}us"


def same_change(one, other):
    """Whether two changes start and end within a microsecond and join the same settings."""
    return all(abs(a - b) <= 1e-6 for a, b in zip(one[:2], other[:2])) and \
        all(abs(a - b) <= TIME_TOLERANCE * abs(b) for a, b in zip(one[2:], other[2:]))


def step_figures(signal, quiet, dc, window=WINDOW_SECONDS):
    """Settling after each ramp and edge of the record with a DC input, and the output's
    greatest departure in the record with none. The transient records hold time, the control,
    out and vref, and the DC record the operating points at both settings."""
    points = operating_points(dc)
    times, control, out, reference = (numpy.asarray(column, dtype=float) for column in numpy.asarray(signal).T)
    found = changes(times, control)
    ramps = [change for change in found if kind(change) == "ramp"]
    rising = [change for change in ramps if change[3] > change[2]]
    falling = [change for change in ramps if change[3] < change[2]]
    if not rising or not falling:
        raise MeasureError("the signal record needs a ramp up and a ramp down of the control")

    # Each change is timed against the DC point at the setting after it. A DC point off the
    # law by more than the band means a stuck or broken loop, so that change never settles.
    figures = {}
    departure = out - reference
    for index, (start, end, before, after) in enumerate(found):
        final, law, lawful = target(points, after)
        setting = f"r{after:g}".replace(".", "p")
        figures[f"dc_{setting}_mv"] = 1e3 * final
        figures[f"law_{setting}_mv"] = 1e3 * law
        hold_end = found[index + 1][0] if index + 1 < len(found) else times[-1]
        seconds = settling(times, departure, end, hold_end, final) if lawful else hold_end - end
        name = kind((start, end, before, after))
        key = f"settle_{'up' if after > before else 'down'}_us" if name == "ramp" else f"settle_{name}_us"
        figures[key] = max(figures.get(key, 0.0), 1e6 * seconds)
    figures["settle_us"] = max(figures["settle_up_us"], figures["settle_down_us"])

    # with no input, the departure over the ramps and over each length of edge, each from the
    # output's level before the first change of its kind
    times, control, out, _ = (numpy.asarray(column, dtype=float) for column in numpy.asarray(quiet).T)
    quiet_found = changes(times, control)
    if len(quiet_found) != len(found) or not all(same_change(one, other) for one, other in zip(quiet_found, found)):
        raise MeasureError("the quiet record's control does not follow the signal record's")
    firsts = {}
    for change in quiet_found:
        firsts.setdefault(kind(change), change[0])
    starts = sorted(firsts.values())
    for name, first in firsts.items():
        held = (times >= first - window) & (times < first)
        if first - window < times[0] or not held.any():
            raise MeasureError(f"the quiet record holds no settled level before {first * 1e6:.1f} us")
        later = [start for start in starts if start > first]
        span = (times >= first) & (times < (later[0] if later else math.inf))
        glitch = numpy.max(numpy.abs(out[span] - numpy.mean(out[held])))
        figures["glitch_mv" if name == "ramp" else f"glitch_{name}_mv"] = 1e3 * glitch
    return figures


def pick(values, how):
    """The least, greatest or worst (farthest from zero) of (name, value) pairs; the earlier one
    wins a tie."""
    if not values:
        raise MeasureError("no figures to pick from")
    keys = {"least": lambda value: -value, "greatest": lambda value: value, "worst": abs}
    if how not in keys:
        raise MeasureError(f"'{how}' is not least, greatest or worst")
    best = values[0]
    for item in values[1:]:
        if keys[how](item[1]) > keys[how](best[1]):
            best = item
    return best


def printed(text, names, source):
    """Each named figure that a run printed as 'name = number', exactly once."""
    found = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{source}: {match.group(1)} is printed more than once")
            found[match.group(1)] = number(match.group(2), line, source)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source}: no value printed for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{source}: {name} = {value} is not a finite number")
    return found


def stem(record):
    name = Path(record).stem
    return name[4:] if name.startswith("thd_") else name


def folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubrel.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    distortion = commands.add_parser("thd", help="THD of a wrdata record as thd_pct, or of several and the worst")
    distortion.add_argument("record", nargs="+")
    distortion.add_argument("--frequency", type=float, required=True)
    distortion.add_argument("--harmonics", type=int, default=10)

    noise = commands.add_parser("noise", help="input-referred noise of a wrdata spectrum, printed as vn_uvrms")
    noise.add_argument("spectrum")
    noise.add_argument("--band", type=float, nargs=2, required=True, metavar=("LOW", "HIGH"))

    summary = commands.add_parser("contributions", help="noise of each device group from a .noise summary")
    summary.add_argument("log", nargs="?", default="run.log")

    step = commands.add_parser("step", help="settling and output departure of a gain step from three wrdata records")
    step.add_argument("signal", help="time, control, out and vref with a DC input")
    step.add_argument("quiet", help="the same with no input")
    step.add_argument("dc", help="the sweep, control, out, vref and input at the DC operating points")

    choose = commands.add_parser("pick", help="the least, greatest or worst of figures a run printed")
    choose.add_argument("how", choices=("least", "greatest", "worst"))
    choose.add_argument("log")
    choose.add_argument("--name", required=True, help="the name to print the figure under")
    choose.add_argument("figure", nargs="+")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "thd":
            figures = []
            for name in arguments.record:
                record = read_columns(folder() / name, 2)
                amplitudes = harmonics(record[:, 0], record[:, 1], arguments.frequency, arguments.harmonics)
                figures.append((f"thd_{stem(name)}_pct", 100 * thd(amplitudes)))
            if len(figures) == 1:
                print(f"thd_pct = {figures[0][1]:.6g}")
                for order in (2, 3):
                    print(f"hd{order}_dbc = {20 * math.log10(max(amplitudes[order - 1], 1e-30) / amplitudes[0]):.4f}")
            else:
                if len({name for name, _ in figures}) < len(figures):
                    raise MeasureError("two records give the same figure name")
                for name, value in figures:
                    print(f"{name} = {value:.6g}")
                print(f"thd_worst_pct = {pick(figures, 'greatest')[1]:.6g}")
        elif arguments.command == "noise":
            low, high = arguments.band
            spectrum = read_columns(folder() / arguments.spectrum, 2)
            print(f"vn_uvrms = {1e6 * integrate(spectrum[:, 0], spectrum[:, 1], low, high):.6g}")
        elif arguments.command == "step":
            dc = read_columns(folder() / arguments.dc, 5)
            figures = step_figures(read_columns(folder() / arguments.signal, 4), read_columns(folder() / arguments.quiet, 4), dc)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            for setting, departure, law in operating_points(dc):
                if not within(departure, law):
                    print(f"not settled: the DC departure at I1/I2 = {setting:g} is {1e3 * departure:.4g} mV against "
                          f"{1e3 * law:.4g} mV of the law, more than {BAND_DB:g} dB apart")
        elif arguments.command == "pick":
            path = folder() / arguments.log
            if not path.is_file():
                raise MeasureError(f"{path}: no such file")
            found = printed(path.read_text(errors="replace"), arguments.figure, str(path))
            name, value = pick([(figure, found[figure]) for figure in arguments.figure], arguments.how)
            print(f"{arguments.name} = {value:.6g}")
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
