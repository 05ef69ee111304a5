"""Writes the Magic scripts and runs Magic in batch with the kit's rc file."""

import os
import shutil
import subprocess
from pathlib import Path

from .errors import LayoutError

TIMEOUT = 900


def rc_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise LayoutError(f"{path} not found")
    return path


def run(script, folder, log):
    magic = shutil.which("magic")
    if magic is None:
        raise LayoutError("magic is not on PATH")
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc_file()), str(Path(script).resolve())]
    with open(log, "w") as output:
        try:
            result = subprocess.run(
                command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT
            )
        except subprocess.TimeoutExpired:
            raise LayoutError(f"magic ran over {TIMEOUT} s on {script}; see {log}") from None
    if result.returncode != 0:
        raise LayoutError(f"magic failed on {script} (exit {result.returncode}); see {log}")


def paint(lines, shapes):
    for layer, rect in shapes.paint:
        lines.append(f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}")
        lines.append(f"paint {layer}")


def cell_script(blocks, folder):
    lines = [f"cd {{{Path(folder).resolve()}}}", "drc off", "snap internal"]
    for block in blocks:
        lines += [f"load {block.name} -silent", "box values 0 0 0 0"]
        paint(lines, block.shapes)
        for name, layer, rect in block.labels:
            lines.append(f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}")
            lines.append(f"label {name} c {layer}")
        lines.append(f"save {block.name}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def top_script(floorplan, top, folder, gds):
    lines = [f"cd {{{Path(folder).resolve()}}}", "drc off", "snap internal", f"load {top} -silent"]
    lines.append("box values 0 0 0 0")

    # block cells
    for row in floorplan.rows:
        for member in row.members:
            lines.append(f"getcell {member.template.cell} child 0 0 parent {member.x} {member.y}")

    # wiring
    paint(lines, floorplan.shapes)

    # ports
    for name, index, layer, rect in floorplan.labels:
        lines.append(f"box values {rect.x0} {rect.y0} {rect.x1} {rect.y1}")
        lines.append(f"label {name} c {layer}")
        lines.append(f"port make {index}")

    lines += [
        f"save {top}",
        f"gds write {{{Path(gds).resolve()}}}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
