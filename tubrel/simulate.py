"""Runs the benches of signoff/vga.toml on a candidate schematic and sets every row's simulated
figure beside the model's prediction, its limit and its margin.

Each bench runs once a corner as `signoff sim signoff/vga.toml BENCH --schematic --corner C`,
with the candidate netlist passed as the configuration's schematic, at most one run a core.
The figures are read from the values.csv that each run leaves. This is a check of the model
on the schematic while sizing, and the verdict on a design stays with `signoff run`.
"""

import csv
import math
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure, spec

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "vga.toml"
# A prediction further than this from simulation is a miss of the model
TOLERANCE = 0.25
# command benches that run two simulations at once
WEIGHTS = {"mismatch": 2, "mismatch_thd": 2, "crossings": 2}


class SimulateError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    binding: bool
    stretch: bool

    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return ", ".join(parts)

    def margin(self, value):
        """Distance to the nearer limit in the row's unit, negative where the value misses."""
        sides = []
        if self.minimum is not None:
            sides.append(value - self.minimum)
        if self.maximum is not None:
            sides.append(self.maximum - value)
        return min(sides)

    def kind(self):
        return "binding" if self.binding else "stretch" if self.stretch else "own"


def read_config(config=CONFIG):
    """The configuration, and the [[spec]] rows of the locked limits file it includes."""
    try:
        with open(config, "rb") as handle:
            text = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulateError(f"{config}: {error}") from None
    included = text.get("include")
    locked = spec.read_limits(ROOT / included)[0].get("spec", []) if included else []
    return text, locked


def rows(config=CONFIG):
    """Every row whose figure a bench prints, with whether the locked specification binds it."""
    text, locked = read_config(config)
    benches = {bench["name"] for bench in text.get("bench", [])}
    found = []
    for source, entries in ((True, locked), (False, text.get("spec", []))):
        for entry in entries:
            bench, _, _ = entry["figure"].partition(".")
            if bench not in benches:
                continue
            stretch = bool(entry.get("stretch", False))
            found.append(Row(entry["name"], bench, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                             source and not stretch, stretch))
    if not found:
        raise SimulateError(f"{config}: no row reads a bench")
    return found


def without_corners(config=CONFIG):
    text, _ = read_config(config)
    return {bench["name"] for bench in text.get("bench", []) if "no_corners" in bench}


def command(bench, corner, netlist, out, config=CONFIG):
    return ["signoff", "sim", str(config), bench, "--schematic", "--corner", corner,
            "-D", f"schematic={netlist}", "--out", str(out), "-j", "1"]


def read_values(path):
    """Each row's figures from a values.csv, as {row: [(where, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise SimulateError(f"{path}: no such file (did signoff sim run?)")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise SimulateError(f"{path}: expected the columns row, where, value, not {header}")
        for number, line in enumerate(reader, start=2):
            if len(line) < 3:
                raise SimulateError(f"{path}:{number}: expected at least 3 columns, found {len(line)}")
            try:
                value = float(line[2])
            except ValueError:
                raise SimulateError(f"{path}:{number}: '{line[2]}' is not a number") from None
            if not math.isfinite(value):
                raise SimulateError(f"{path}:{number}: {line[0]} = {line[2]} is not a finite number")
            found.setdefault(line[0], []).append((line[1], value))
    return found


def tightest(row, values):
    """The (where, value) of least margin; the earlier one wins a tie."""
    if not values:
        raise SimulateError(f"row {row.name}: no figures")
    index, _ = measure.pick([(index, row.margin(value)) for index, (_, value) in enumerate(values)], "least")
    return values[index]


class Cores:
    """A count of free cores that a job of several simulations takes at once."""

    def __init__(self, count):
        self.free = count
        self.count = count
        self.condition = threading.Condition()

    def take(self, weight):
        weight = min(weight, self.count)
        with self.condition:
            self.condition.wait_for(lambda: self.free >= weight)
            self.free -= weight
        return weight

    def give(self, weight):
        with self.condition:
            self.free += weight
            self.condition.notify_all()


def run(netlist, corners, folder, workers, report=print, config=CONFIG, benches=None):
    """Figures of every row at every corner, as {(row name, corner): (where, value)}, from
    every bench that a row reads or only the named ones."""
    table = [row for row in rows(config) if benches is None or row.bench in benches]
    once = without_corners(config)
    benches = sorted({row.bench for row in table})
    jobs = [(bench, corner) for bench in benches for corner in (corners[:1] if bench in once else corners)]
    if not jobs:
        raise SimulateError("no bench and corner to run")
    cores = Cores(max(1, workers))
    lock = threading.Lock()
    done = []

    def one(job):
        bench, corner = job
        out = Path(folder) / bench / corner
        weight = cores.take(WEIGHTS.get(bench, 1))
        start = time.monotonic()
        try:
            result = subprocess.run(command(bench, corner, Path(netlist).resolve(), out.resolve(), config),
                                    cwd=ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            raise SimulateError("signoff is not on PATH") from None
        finally:
            cores.give(weight)
        out.parent.mkdir(parents=True, exist_ok=True)
        (out.parent / f"{corner}.log").write_text(result.stdout + result.stderr)
        # signoff sim exits 1 where a row misses, with its figures written all the same
        if result.returncode not in (0, 1):
            reason = (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
            raise SimulateError(f"signoff sim {bench} at {corner} failed ({reason}); see {out.parent / f'{corner}.log'}")
        values = read_values(out / "spec" / "values.csv")
        with lock:
            done.append(job)
            report(f"[{len(done)}/{len(jobs)}] {bench} at {corner}, {time.monotonic() - start:.0f} s")
        return job, values

    # one thread a job, each waiting for its cores
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(one, jobs))

    figures = {}
    for (bench, corner), values in results:
        for row in table:
            if row.bench != bench:
                continue
            if row.name not in values:
                raise SimulateError(f"signoff sim {bench} at {corner} gave no figure for row {row.name}")
            figures[row.name, corner] = tightest(row, values[row.name])
    return figures


def model_miss(row, predicted, simulated, tolerance=TOLERANCE):
    """True where a prediction lies further from simulation than the tolerance: a share of a
    two-sided row's window, or of the simulated figure for a one-sided row."""
    if not (math.isfinite(predicted) and math.isfinite(simulated)):
        raise SimulateError(f"row {row.name}: a prediction of {predicted!r} cannot be compared with {simulated!r}")
    if row.minimum is not None and row.maximum is not None:
        return abs(predicted - simulated) > tolerance * (row.maximum - row.minimum)
    if simulated <= 0:
        raise SimulateError(f"row {row.name}: a simulated {simulated!r} has no scale to compare with")
    return abs(predicted / simulated - 1) > tolerance


@dataclass
class Verdict:
    lines: list
    binding: list
    model: list
    own: list


def predicted_misses(table, predictions):
    """Binding rows that the model's predictions miss, where no bench has run."""
    misses = []
    for row in table:
        for (name, corner), predicted in predictions.items():
            if name == row.name and row.binding and row.margin(predicted) < 0:
                misses.append(f"{row.name} at {corner}: predicted {predicted:.4g} {row.unit}, {row.limit()}")
    return misses


def compare(table, predictions, figures, corners, once=()):
    """The table of predicted, simulated, limit and margin, and the misses in three kinds."""
    lines = [f"{'row':32s} {'corner':9s} {'predicted':>13s} {'simulated':>10s}  {'limit':24s} {'margin':>9s}"]
    binding, model, own = [], [], []
    for row in table:
        for corner in corners[:1] if row.bench in once else corners:
            where, simulated = figures[row.name, corner]
            predicted = predictions.get((row.name, corner))
            margin = row.margin(simulated)
            shown = "not predicted" if predicted is None else f"{predicted:.4g}"
            place = "crossings" if row.bench in once else corner
            lines.append(f"{row.name + ' (' + row.unit + ')':32s} {place:9s} {shown:>13s} {simulated:10.4g}  "
                         f"{row.limit():24s} {margin:+9.3g}")
            label = f"{row.name} at {where}"
            if margin < 0:
                text = f"{label}: simulated {simulated:.4g} {row.unit}, {row.limit()} ({row.kind()} row)"
                (binding if row.binding else own).append(text)
            if predicted is not None:
                if model_miss(row, predicted, simulated):
                    model.append(f"{label}: predicted {predicted:.4g} {row.unit} against {simulated:.4g} simulated")
    binding += predicted_misses(table, predictions)
    return Verdict(lines, binding, model, own)
