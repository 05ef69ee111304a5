"""Batch ngspice runs with the start-up lines that signoff uses, and the figures they print.

Each run gets its own folder with a .spiceinit, one thread, and the kit's binning by finger
width (ngbehavior=hsa), so that a Tubrel run and a signoff run pick the same model bins.
"""

import math
import os
import re
import subprocess
from pathlib import Path

STARTUP = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal)\b.*$|^.*(?:simulation\(s\) aborted|Timestep too small|could not find a valid modelname).*$", re.M)


class SpiceError(RuntimeError):
    pass


def library():
    """The kit's combined model library, which loads several times faster than the ngspice one."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not path.is_file():
        raise SpiceError(f"{path}: the sky130A model library is missing (is PDK_ROOT set?)")
    return path


def run(deck, folder, timeout=600):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s") from error
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    errors = [match.group(0).strip() for match in ERROR.finditer(text)]
    if result.returncode != 0 or errors:
        reason = "; ".join(errors[:3]) if errors else f"exit {result.returncode}"
        raise SpiceError(f"{folder}: ngspice failed ({reason})")
    return text


def figures(text, names, where="ngspice output"):
    """The named figures that a run printed as 'name = number'. A missing or unreadable one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise SpiceError(f"{where}: {match.group(1)} = {match.group(2)} is not a number") from error
            if not math.isfinite(value):
                raise SpiceError(f"{where}: {match.group(1)} = {match.group(2)} is not a finite number")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{where}: no value printed for {', '.join(missing)}")
    return found


def logical_lines(text, source, error=SpiceError):
    """SPICE cards with continuation lines joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise error(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return lines
