"""Fixed-seed mismatch samples of a bench at one corner, run as a signoff command bench.

signoff calls this once a corner with $SIGNOFF_HEADER (models, temperature, vdd) and
$SIGNOFF_NETLIST (the extracted block). We switch the kit's mismatch models on in a copy of
the header, run the deck once a seed, and print the worst and the spread of each figure.
"""

import argparse
import os
import re
import shlex
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure, spice

SWITCH = re.compile(r"^(\.param[ \t]+MC_MM_SWITCH[ \t]*=[ \t]*)0[ \t]*$", re.M | re.I)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\d+", re.M | re.I)


class MismatchError(RuntimeError):
    pass


def with_mismatch(header, seed):
    text, count = SWITCH.subn(r"\g<1>1", header)
    if count == 0:
        raise MismatchError("the model header has no '.param MC_MM_SWITCH=0' line, so mismatch cannot be switched on")
    text, count = SEED.subn(f".option seed={seed}", text)
    if count == 0:
        text += f".option seed={seed}\n"
    return text


def sample_deck(deck, header, netlist, seed):
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MismatchError("the bench deck has no title line")
    body = "\n".join(lines[1:])
    return f"{lines[0]} (mismatch sample {seed})\n{with_mismatch(header, seed)}\n.include \"{netlist}\"\n{body}\n"


def post(command, sample, timeout=300):
    """Runs a bench's post script on one sample's folder, as signoff runs it, and returns what it printed."""
    environment = dict(os.environ, SIGNOFF_DIR=str(sample))
    try:
        result = subprocess.run(shlex.split(command), env=environment, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise MismatchError(f"post script '{command}': {error.strerror}") from error
    except subprocess.TimeoutExpired as error:
        raise MismatchError(f"{sample}: post script '{command}' ran past {timeout} s") from error
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or [f"exit {result.returncode}"])[-1]
        raise MismatchError(f"{sample}: post script '{command}' failed ({reason})")
    return result.stdout


def worst(values):
    """The value farthest from zero; the earlier one wins a tie."""
    if not values:
        raise MismatchError("no samples to judge")
    return measure.pick(list(enumerate(values)), "worst")[1]


def split_name(name):
    """A figure's stem and its unit suffix, as in error_r1 and _db."""
    stem, _, unit = name.rpartition("_")
    return (stem, f"_{unit}") if stem else (name, "")


def summary(samples, names):
    lines = []
    for name in names:
        values = [sample[name] for sample in samples]
        stem, unit = split_name(name)
        lines.append(f"{stem}_worst{unit} = {worst(values):.6g}")
        lines.append(f"{stem}_sigma{unit} = {statistics.pstdev(values):.6g}")
    lines.append(f"samples = {len(samples)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubrel.mismatch")
    parser.add_argument("deck")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--first-seed", type=int, default=1,
                        help="the seeds are this one and the next samples - 1 (default 1 to 40)")
    parser.add_argument("--figure", action="append", required=True)
    parser.add_argument("--post", help="a post script to run in each sample's folder, as signoff runs a bench's post")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        header_path = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ.get("SIGNOFF_DIR", "build/mismatch"))
    except KeyError as error:
        print(f"mismatch: {error.args[0]} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2
    try:
        if arguments.samples < 1:
            raise MismatchError(f"--samples {arguments.samples} is not a positive count")
        if arguments.first_seed < 1:
            raise MismatchError(f"--first-seed {arguments.first_seed} is not a positive seed")
        for path in (header_path, netlist, Path(arguments.deck)):
            if not path.is_file():
                raise MismatchError(f"{path}: no such file")
        header = header_path.read_text()
        deck = Path(arguments.deck).read_text()

        def one(seed):
            sample = folder / f"sample_{seed}"
            text = spice.run(sample_deck(deck, header, netlist, seed), sample)
            if arguments.post:
                text += post(arguments.post, sample)
            return spice.figures(text, arguments.figure, f"mismatch sample {seed}")

        with ThreadPoolExecutor(max(1, arguments.workers)) as pool:
            samples = list(pool.map(one, range(arguments.first_seed, arguments.first_seed + arguments.samples)))
        print("\n".join(summary(samples, arguments.figure)))
    except (MismatchError, spice.SpiceError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
