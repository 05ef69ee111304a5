"""Fixed-seed mismatch samples of a bench at one corner, run as a signoff command bench.

signoff calls this once a corner with $SIGNOFF_HEADER (models, temperature, vdd) and
$SIGNOFF_NETLIST (the extracted block). We switch the kit's mismatch models on in a copy of
the header, run the deck once a seed, and print the worst and the spread of each figure.
"""

import argparse
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice

SWITCH = re.compile(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", re.M | re.I)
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


def worst(values):
    """The value farthest from zero; the earlier one wins a tie."""
    if not values:
        raise MismatchError("no samples to judge")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def summary(samples, names):
    lines = []
    for name in names:
        values = [sample[name] for sample in samples]
        stem, _, unit = name.rpartition("_")
        if not stem:
            stem, unit = name, ""
        suffix = f"_{unit}" if unit else ""
        lines.append(f"{stem}_worst{suffix} = {worst(values):.6g}")
        lines.append(f"{stem}_sigma{suffix} = {statistics.pstdev(values):.6g}")
    lines.append(f"samples = {len(samples)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tubrel.mismatch")
    parser.add_argument("deck")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--figure", action="append", required=True)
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
        for path in (header_path, netlist, Path(arguments.deck)):
            if not path.is_file():
                raise MismatchError(f"{path}: no such file")
        header = header_path.read_text()
        deck = Path(arguments.deck).read_text()

        def one(seed):
            text = spice.run(sample_deck(deck, header, netlist, seed), folder / f"sample_{seed}")
            return spice.figures(text, arguments.figure, f"mismatch sample {seed}")

        with ThreadPoolExecutor(max(1, arguments.workers)) as pool:
            samples = list(pool.map(one, range(1, arguments.samples + 1)))
        print("\n".join(summary(samples, arguments.figure)))
    except (MismatchError, spice.SpiceError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
