"""Checks the guard rings of the OTA cells in a GDS: each p-tap ring and n-tap ring closed,
strapped by one piece of li1, and holding every gate of its region in its holes.
"""

import fnmatch
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .errors import LayoutError

CELLS = "*_xota*"

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LI1 = (67, 20)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).partition(" in Layout.read")[0]
        reason = reason.replace(f", in file: {path}", "").replace(f": {path}", "")
        raise LayoutError(f"{path}: cannot read the GDS ({reason})") from None
    return layout


def matching(layout, pattern, path):
    cells = sorted((cell for cell in layout.each_cell() if fnmatch.fnmatchcase(cell.name, pattern)),
                   key=lambda cell: cell.name)
    if not cells:
        raise LayoutError(f"{path}: no cell matches {pattern}")
    return cells


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def holes(ring):
    inner = db.Region()
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            inner.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return inner


@dataclass
class Ring:
    cell: str
    kind: str
    polygons: int
    holes: int
    straps: int
    gates: int
    inside: int
    outside_um2: float
    problems: list = field(default_factory=list)

    def line(self):
        verdict = "ok" if not self.problems else "fails"
        inside = f"{self.inside}/{self.gates}"
        return (f"{self.cell:<12} {self.kind:<5} {self.polygons:>8} {self.holes:>6} {self.straps:>4} "
                f"{inside:>12}  {verdict}")


HEADER = f"{'cell':<12} {'ring':<5} {'polygons':>8} {'holes':>6} {'li1':>4} {'gates inside':>12}  verdict"


def measure(cell, kind, ring, li1, gates, dbu):
    ring = ring.merged()
    inner = holes(ring)
    straps = (li1 & ring).merged()
    outside = (gates - inner).area() * dbu * dbu
    found = Ring(cell, kind, ring.count(), inner.count(), straps.count(), gates.count(),
                 gates.inside(inner).count(), outside)

    name = f"{kind}-tap ring"
    if found.polygons == 0:
        found.problems.append(f"has no {name}")
        return found
    if found.polygons > 1:
        found.problems.append(f"its {name} is in {found.polygons} pieces (a gap)")
    if found.straps == 0:
        found.problems.append(f"its {name} has no li1 over it")
    elif found.straps > 1:
        found.problems.append(f"the li1 over its {name} is in {found.straps} pieces")
    if outside > 0:
        found.problems.append(f"{outside:.3f} um2 of gate area lies outside the holes of its {name}")
    return found


def check_cell(layout, cell):
    dbu = layout.dbu
    shapes = {name: region(layout, cell, layer) for name, layer in
              (("diff", DIFF), ("tap", TAP), ("poly", POLY), ("li1", LI1), ("nwell", NWELL), ("nsdm", NSDM),
               ("psdm", PSDM))}
    nwell = shapes["nwell"].merged()
    gates = (shapes["poly"] & shapes["diff"]).merged()

    rings = [measure(cell.name, "p", (shapes["tap"] & shapes["psdm"]) - nwell, shapes["li1"], gates, dbu)]
    if not nwell.is_empty():
        rings.append(measure(cell.name, "n", shapes["tap"] & shapes["nsdm"] & nwell, shapes["li1"],
                             gates.overlapping(nwell), dbu))
    if gates.is_empty():
        rings[0].problems.append("holds no gate")
    return rings


def check(path, pattern=CELLS, report=print):
    """Reports one line a ring and returns the failures, each naming its cell and cause."""
    layout = load(path)
    cells = matching(layout, pattern, path)
    report(HEADER)
    failures = []
    for cell in cells:
        for ring in check_cell(layout, cell):
            report(ring.line())
            failures += [f"{path}: {cell.name}: {problem}" for problem in ring.problems]
    return failures
