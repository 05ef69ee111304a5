"""`tubrel size --search`: a coordinate search of each group's length and inversion target for
the sizes of least estimated area whose predictions hold every binding row and our own rows
with margins. One group at a time, it sizes the VGA with size.run at every length of the
group's table inside its model bins and every target of IC_GRID, and keeps the best point
(`better`), until a pass moves no group or PASSES passes have run. The checks and their margins
are in `margins`, and doc/sizing.md (section The search) explains them.
"""

import csv
import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

from . import size, spec, tables

# inversion coefficients the search walks for every group, a geometric grid of ratio sqrt(10)
IC_GRID = (0.0003, 0.001, 0.003, 0.01, 0.03, 0.1, 0.3, 1.0)
# the groups whose sizes the predictions read, largest area first; the bias stacks are held
SEARCHED = ("pmos_load", "degeneration", "unit", "nmos_mirror", "pair", "pmos_cascode", "nmos_cascode")
PASSES = 3
# margins held beyond each row's limit
GAIN_MARGIN_DB = 0.2
NOISE_MARGIN = 0.2
BANDWIDTH_MARGIN = 0.2
# The offset row is a stretch row that the hand sizes met, and smaller mirrors spend it, so
# the search holds it too, one standard error of a 40-sample sigma (11 %) under its limit.
OFFSET_MARGIN = 1 / math.sqrt(2 * (size.SAMPLES - 1))
# Block area over gate area of the layout of commit ba359ec: `tubrel layout` drew
# 121,804 um2 of block around 54,983 um2 of gate (W times L of every transistor).
PACKING = 121804 / 54983
PACKING_SOURCE = "the layout of ba359ec, 121,804 um2 of block over 54,983 um2 of gate"
# marks a group line that the search wrote into a specification file
MARK = "# written by tubrel size --search"


class SearchError(size.SizeError):
    pass


@dataclass(frozen=True)
class Point:
    """One sized point: the lengths and targets in the order of SEARCHED, its gate area, and
    every check's margin, or why it could not be sized."""
    choice: tuple
    gate_um2: float = math.nan
    margins: tuple = ()
    refused: str = ""
    least_bandwidth_khz: float = math.nan
    noise_uvrms: float = math.nan

    @property
    def area_um2(self):
        return self.gate_um2 * PACKING

    def tightest(self):
        """The (check, margin) of least margin; the first in order wins a tie."""
        if self.refused or not self.margins:
            return ("not sized", -math.inf)
        return min(self.margins, key=lambda item: item[1])

    def meets(self):
        return self.tightest()[1] >= 0


def choice_of(specification, groups=SEARCHED):
    return tuple((name, specification.groups[name].length, specification.groups[name].ic) for name in groups)


def with_choice(specification, choice):
    groups = dict(specification.groups)
    for name, length, ic in choice:
        groups[name] = replace(groups[name], length=length, ic=ic)
    return replace(specification, groups=groups)


def lengths(specification, name, folders=size.TABLES):
    """The swept lengths of a group's table that lie inside the device's model bins. A width
    committed in some bins only is walked over those, until `make tables FINGER=...` sweeps the
    rest into build/tables."""
    group = specification.groups[name]
    reader = size.device(group.device, next(iter(specification.corners)), group.finger, folders)
    return [length for length in reader.lengths
            if any(least - 1e-6 <= length <= most + 1e-6 for least, most in reader.bins)]


def margins(result):
    """Every check's margin as a share of its row's limit, as ((check, margin), ...)."""
    rows = result.specification.rows
    spread = size.expected_greatest()
    found = []
    for name, corner in result.corners.items():
        for ratio, row in zip(size.ROW_RATIOS, ("gain_error_r1", "gain_error_r3p16", "gain_error_r10")):
            low, high = rows[row]["min"], rows[row]["max"]
            error, sigma = corner.errors[ratio], corner.sigma_db[ratio]
            half = (high - low) / 2
            left = min(high - GAIN_MARGIN_DB - (error + spread * sigma), (error - spread * sigma) - (low + GAIN_MARGIN_DB))
            found.append((f"{row} at {name}, {spread:.2f} sigma out", left / half))
        limit = rows["input_noise"]["max"]
        found.append((f"input_noise at {name}", ((1 - NOISE_MARGIN) * limit - corner.noise_uvrms) / limit))
        limit = rows["bandwidth"]["min"]
        found.append((f"bandwidth at {name}", (corner.bandwidth_khz - limit) / limit))
        found.append((f"least bandwidth at {name}", (corner.least_bandwidth_khz() - (1 + BANDWIDTH_MARGIN) * limit) / limit))
        limit = rows["offset_sigma"]["max"]
        found.append((f"offset_sigma at {name}", ((1 - OFFSET_MARGIN) * limit - corner.offset_mv) / limit))
        limit = rows["supply_current"]["max"]
        found.append((f"supply_current at {name}", (limit - corner.supply_ua) / limit))
        limit = rows["gain_range"]["min"]
        found.append((f"gain_range at {name}", (corner.range_db - limit) / limit))
    for name, (tail_vds, pair_vds, ut) in result.headroom.items():
        least = size.LEAST_VDS_UT * ut
        for label, vds in (("tail", tail_vds), ("pair", pair_vds)):
            # a point whose prediction stopped at a headroom miss has no VDS to compare
            found.append((f"{label} VDS at {name}", (vds - least) / least if math.isfinite(vds) else -1.0))
    return tuple(found)


def evaluate(job):
    """Sizes one point in this process and returns its Point."""
    specification, choice, folders = job
    try:
        result = size.run(with_choice(specification, choice), folders, workers=1)
    except (size.SizeError, tables.TableError) as error:
        return Point(choice, refused=str(error).splitlines()[0])
    least = min(corner.least_bandwidth_khz() for corner in result.corners.values())
    noise = max(corner.noise_uvrms for corner in result.corners.values())
    return Point(choice, result.area_um2, margins(result), least_bandwidth_khz=least, noise_uvrms=noise)


def rank(point):
    """Sort key of a point that meets: least area, then greatest tightest margin, then choice."""
    return (round(point.gate_um2, 6), -point.tightest()[1], point.choice)


def better(points):
    """The best of some points: of those that meet, the least area; while none meets, the
    greatest tightest margin. Both break ties by the choice, so the order given does not matter."""
    points = list(points)
    meeting = [point for point in points if point.meets()]
    if meeting:
        return min(meeting, key=rank)
    return min(points, key=lambda point: (-point.tightest()[1], point.choice))


@dataclass
class Search:
    start: Point
    chosen: Point
    points: list
    passes: int
    converged: bool = True

    def met(self):
        return self.chosen.meets()


def run(specification, folders=size.TABLES, workers=None, report=print, passes=PASSES, grid=IC_GRID,
        groups=SEARCHED, evaluate_one=None):
    """The coordinate search. `evaluate_one` sizes a job (specification, choice, folders), by
    default `evaluate`."""
    evaluate_one = evaluate_one or evaluate
    workers = workers or os.cpu_count() or 1
    start_choice = choice_of(specification, groups)
    seen = {}

    def sized(choices, pool):
        new = [choice for choice in choices if choice not in seen]
        jobs = [(specification, choice, folders) for choice in new]
        found = pool.map(evaluate_one, jobs)
        for choice, point in zip(new, found):
            seen[choice] = point
        return [seen[choice] for choice in choices]

    with (size.worker_pool(workers) if workers > 1 else size.Serial()) as pool:
        start = sized([start_choice], pool)[0]
        current = start
        report(f"start: {describe(current)}")
        done, changed = 0, False
        for done in range(1, passes + 1):
            changed = False
            for index, name in enumerate(groups):
                options = [replace_one(current.choice, index, length, ic)
                           for length in lengths(specification, name, folders) for ic in grid]
                points = sized(options, pool)
                best = better([current, *points])
                report(f"pass {done}, {name}: {len(options)} points, {sum(point.meets() for point in points)} meet; "
                       f"keeps {describe(best)}")
                if best.choice != current.choice:
                    current, changed = best, True
            if not changed:
                break
    return Search(start, current, list(seen.values()), done, not changed)


def replace_one(choice, index, length, ic):
    name = choice[index][0]
    return choice[:index] + ((name, length, ic),) + choice[index + 1:]


def describe(point):
    sizes_ = ", ".join(f"{name} {length:g}/{ic:g}" for name, length, ic in point.choice)
    if point.refused:
        return f"[{sizes_}] not sized: {point.refused}"
    check, margin = point.tightest()
    return (f"[{sizes_}] gate {point.gate_um2:,.0f} um2, estimated block {point.area_um2:,.0f} um2, "
            f"tightest {100 * margin:+.1f} % ({check})")


def front(points):
    """The points that no other point beats in both area and tightest margin, by area."""
    sized_ = sorted((point for point in points if not point.refused), key=lambda point: (point.gate_um2, point.choice))
    kept, best = [], -math.inf
    for point in sized_:
        if point.tightest()[1] > best:
            kept.append(point)
            best = point.tightest()[1]
    return kept


def trade_table(search, area_limit):
    lines = ["| gate area (µm²) | estimated block (µm²) | tightest margin | binds | least bandwidth (kHz) | noise (µVrms) | lengths (µm) / IC |",
             "|---|---|---|---|---|---|---|"]
    for point in front(search.points):
        check, margin = point.tightest()
        sizes_ = ", ".join(f"{name} {length:g}/{ic:g}" for name, length, ic in point.choice)
        mark = " (chosen)" if point.choice == search.chosen.choice else ""
        lines.append(f"| {point.gate_um2:,.0f}{mark} | {point.area_um2:,.0f} | {100 * margin:+.1f} % | {check} | "
                     f"{point.least_bandwidth_khz:.1f} | {point.noise_uvrms:.2f} | {sizes_} |")
    lines.append("")
    lines.append(f"Estimated block area is gate area times {PACKING:.3f}, from {PACKING_SOURCE}; "
                 f"the area row is {area_limit:,} µm².")
    return lines


def report_lines(search, area_limit):
    refused = sum(1 for point in search.points if point.refused)
    ending = ("the last pass moved no group" if search.converged else
              "the last pass still moved a group, so a further pass may find less area")
    lines = [f"searched {len(search.points)} points in {search.passes} passes ({refused} could not be sized); {ending}",
             f"estimated block area is gate area times {PACKING:.3f}, from {PACKING_SOURCE}",
             "", "area against the tightest margin, points that no other point beats in both:", ""]
    lines += trade_table(search, area_limit)
    lines.append("")
    lines.append(f"start:  {describe(search.start)}")
    lines.append(f"chosen: {describe(search.chosen)}")
    chosen = search.chosen
    if chosen.meets():
        lines.append(f"the chosen point holds every check; {chosen.tightest()[0]} binds")
        over = chosen.area_um2 - area_limit
        lines.append(f"estimated block area {chosen.area_um2:,.0f} um2 "
                     + (f"misses the area row by {over:,.0f} um2" if over > 0 else "meets the area row"))
    else:
        check, margin = chosen.tightest()
        lines.append(f"no point meets every check: the best misses {check} by {-100 * margin:.1f} % of its limit")
    return lines


def plot(search, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    sized_ = [point for point in search.points if not point.refused]
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    axes.scatter([point.area_um2 for point in sized_], [100 * point.tightest()[1] for point in sized_], s=8,
                 color="0.6", label="sized points")
    edge = front(search.points)
    axes.plot([point.area_um2 for point in edge], [100 * point.tightest()[1] for point in edge], "o-", color="C0",
              label="not beaten in both")
    axes.plot([search.chosen.area_um2], [100 * search.chosen.tightest()[1]], "*", color="C3", markersize=14, label="chosen")
    axes.axhline(0, color="k", linewidth=0.8)
    # the sized points span several decades of area
    axes.set_xscale("log")
    axes.set_xlabel(f"estimated block area, µm² (gate area × {PACKING:.2f})")
    axes.set_ylabel("tightest margin, % of its limit")
    axes.set_ylim(max(-100, axes.get_ylim()[0]), axes.get_ylim()[1])
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def write_points(search, path):
    """Every sized point, one a line, so that the table and the plot can be drawn again."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["gate_um2", "tightest", "binds", "refused", *(name for name, _, _ in search.start.choice)])
        for point in sorted(search.points, key=lambda point: point.choice):
            check, margin = point.tightest()
            writer.writerow([f"{point.gate_um2:.6g}", f"{margin:.6g}", check, point.refused,
                             *(f"{length:g}/{ic:g}" for _, length, ic in point.choice)])


GROUP_LINE = re.compile(r"^(\s+)([a-z_]+):(\s*)\{(device: [^{}]*)\}(.*)$")
FIELD = re.compile(r"\s*([a-z_]+):\s*([^,]*?)\s*(?:,|$)")


def written(spec_text, choice):
    """The specification text with each searched group's length and target replaced and marked,
    and the group's other fields, such as its finger step, kept as they were."""
    chosen = {name: (length, ic) for name, length, ic in choice}
    lines, found = [], set()
    for line in spec_text.splitlines():
        match = GROUP_LINE.match(line)
        if match and match.group(2) in chosen:
            indent, name, space, fields = match.groups()[:4]
            values = dict(FIELD.findall(fields))
            if {"l", "finger", "ic"} <= set(values):
                length, ic = chosen[name]
                values.update(l=f"{length:g} um", ic=f"{ic:g}")
                text = ", ".join(f"{key}: {value}" for key, value in values.items())
                line = f"{indent}{name}:{space}{{{text}}}  {MARK}"
                found.add(name)
        lines.append(line)
    missing = sorted(set(chosen) - found)
    if missing:
        raise SearchError(f"no line of the form '  name: {{device: ..., l: ..., finger: ..., ic: ...}}' for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def build(spec_path, output, trade=None, folders=size.TABLES, workers=None, report=print, passes=PASSES):
    """Runs the search on a specification file, writes the chosen specification to `output`
    when a point meets every check, and the trade table and plot beside `trade`."""
    specification = spec.load(spec_path)
    size.check_tables(specification, folders)
    if os.path.realpath(output) == os.path.realpath(spec_path):
        raise SearchError(f"{output}: is the specification file; the search writes a copy to adopt")
    search = run(specification, folders, workers, report, passes)
    area_limit = specification.rows["area"]["max"]
    lines = report_lines(search, area_limit)
    if trade is not None:
        trade = Path(trade)
        trade.parent.mkdir(parents=True, exist_ok=True)
        header = [f"<!-- Generated by `tubrel size {spec_path} --search --trade {trade}` (tubrel/search.py). "
                  "Do not edit. -->", ""]
        trade.with_suffix(".md").write_text("\n".join(header + lines) + "\n")
        write_points(search, trade.with_suffix(".csv"))
        plot(search, trade.with_suffix(".png"))
    if search.met():
        text = written(Path(spec_path).read_text(), search.chosen.choice)
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        Path(output).write_text(text)
    return search, lines
