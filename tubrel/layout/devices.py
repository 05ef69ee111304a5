"""Kit device cells and the wiring that makes each one a four-pin block.

Each distinct transistor size is drawn once by the kit's Magic generator, with its own guard
ring. The saved cell is read back, and its source and drain columns, gate contacts and ring
are found, so that the straps below follow whatever the generator drew.
"""

from dataclasses import dataclass
from pathlib import Path

from .errors import LayoutError
from .geometry import BAR_HALF, PITCH, SIZE_DECIMALS, STRAP_HALF, VIA1_HALF, VIA2_HALF, VIA_END, Rect, Shapes, box

# Below this length the generator alternates gate contacts above and below the fingers
LEAST_MULTIFINGER_L = 0.26

PREFIX = "tubrel_"
GENERATOR_OPTIONS = "m 1 guard 1 topc 1 botc 0 full_metal 1 viagl 100 viagr 0 viagt 0 viagb 0"

DIFFUSION_CONTACTS = {"ndiffc", "pdiffc", "mvndiffc"}
TAP_LAYERS = {"psubdiff", "nsubdiff", "mvpsubdiff", "psubdiffcont", "nsubdiffcont", "mvpsubdiffcont"}
TAP_CONTACTS = {"psubdiffcont", "nsubdiffcont", "mvpsubdiffcont"}
METAL1 = {"metal1", "viali"}


def decimal(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


@dataclass(frozen=True)
class CellSize:
    model: str
    finger: float
    l: float
    nf: int

    @classmethod
    def of(cls, device):
        """The cell of a device from the reader, which has refused sizes off the 10 nm grid."""
        finger = round(device.w / device.nf, SIZE_DECIMALS)
        length = round(device.l, SIZE_DECIMALS)
        return cls(device.model, finger, length, device.nf)

    @property
    def name(self):
        short = self.model.replace("sky130_fd_pr__", "")
        return f"{PREFIX}{short}_w{decimal(self.finger)}_l{decimal(self.l)}_nf{self.nf}"

    def tcl(self):
        return (
            f"set generated [magic::gencell_makecell sky130::{self.model} "
            f"w {self.finger:g} l {self.l:g} nf {self.nf} {GENERATOR_OPTIONS}]\n"
            f"cellname rename $generated {self.name}\n"
            f"load {self.name}\n"
            f"save {self.name}\n"
        )


def read_mag(path):
    layers = {}
    layer = None
    for line in Path(path).read_text().splitlines():
        if line.startswith("<<"):
            layer = line.strip("<> ").strip()
            continue
        if line.startswith("rect ") and layer not in (None, "checkpaint"):
            x0, y0, x1, y1 = (int(value) for value in line.split()[1:5])
            layers.setdefault(layer, []).append(Rect(x0, y0, x1, y1))
    return layers


def merged(rects):
    groups = []
    for rect in rects:
        joined = [group for group in groups if any(rect.touches(other) for other in group)]
        group = [rect]
        for other in joined:
            group.extend(other)
            groups.remove(other)
        groups.append(group)
    shapes = []
    for group in groups:
        outline = group[0]
        for rect in group[1:]:
            outline = outline.union(rect)
        shapes.append((outline, group))
    return shapes


def overlaps(group, layer_rects):
    return any(rect.touches(other) for rect in group for other in layer_rects)


@dataclass
class CellGeometry:
    name: str
    bounds: Rect
    ring: Rect
    ring_side: int
    columns: list
    gates: list


def measure(path, size):
    layers = read_mag(path)
    everything = [rect for rects in layers.values() for rect in rects]
    taps = [rect for layer in TAP_LAYERS for rect in layers.get(layer, [])]
    if not everything or not taps:
        raise LayoutError(f"{path}: no device with a guard ring was drawn")
    bounds = everything[0]
    for rect in everything[1:]:
        bounds = bounds.union(rect)
    ring = taps[0]
    for rect in taps[1:]:
        ring = ring.union(rect)
    ring_side = min((rect.width for rect in taps if rect.x0 == ring.x0 and rect.height > rect.width), default=0)
    if not ring_side:
        raise LayoutError(f"{path}: the guard ring has no left side")

    diffusion_contacts = [rect for layer in DIFFUSION_CONTACTS for rect in layers.get(layer, [])]
    poly_contacts = layers.get("polycont", [])
    tap_contacts = [rect for layer in TAP_CONTACTS for rect in layers.get(layer, [])]
    metal = [rect for layer in METAL1 for rect in layers.get(layer, [])]
    columns, gates = [], []
    for outline, group in merged(metal):
        if overlaps(group, tap_contacts):
            continue
        if overlaps(group, poly_contacts):
            gates.append(outline)
        elif overlaps(group, diffusion_contacts):
            columns.append(outline)
    columns.sort(key=lambda rect: rect.x0)
    gates.sort(key=lambda rect: rect.x0)
    if len(columns) != size.nf + 1 or len(gates) != size.nf:
        raise LayoutError(
            f"{path}: the generator drew {len(columns)} source and drain columns and {len(gates)} gate contacts "
            f"for {size.nf} fingers"
        )
    return CellGeometry(size.name, bounds, ring, ring_side, columns, gates)


@dataclass
class Template:
    """A device cell with its straps, pins and the room it needs."""

    cell: str
    shapes: Shapes
    pins: dict
    footprint: Rect
    thick: bool
    polarity: str


def template(geometry, polarity, thick):
    shapes = Shapes()
    ring = geometry.ring
    columns = geometry.columns
    drains = columns[0::2]
    sources = columns[1::2]
    bulk_x = ring.x0 + geometry.ring_side // 2
    ring_right = ring.x1 - geometry.ring_side // 2

    # strap columns, left to right
    drain_x = max(drains[0].center_x, bulk_x + PITCH)
    source_x = max(sources[-1].center_x, drain_x + PITCH)
    gate_x = max(ring_right, source_x + PITCH)

    # drain and source bars over the ring
    drain_y = ring.y1
    source_y = ring.y0
    landing = 2 * (VIA1_HALF + VIA_END)
    for column in drains:
        x, top = column.center_x, column.y1
        shapes.add("metal1", Rect(x - VIA1_HALF, top - landing, x + VIA1_HALF, top))
        shapes.via1(x, top - landing // 2)
        shapes.add("metal2", Rect(x - VIA1_HALF, top - landing, x + VIA1_HALF, drain_y))
    for column in sources:
        x, bottom = column.center_x, column.y0
        shapes.add("metal1", Rect(x - VIA1_HALF, bottom, x + VIA1_HALF, bottom + landing))
        shapes.via1(x, bottom + landing // 2)
        shapes.add("metal2", Rect(x - VIA1_HALF, source_y, x + VIA1_HALF, bottom + landing))
    left = min(drains[0].center_x - VIA1_HALF, drain_x - VIA2_HALF)
    right = max(drains[-1].center_x + VIA1_HALF, drain_x + VIA2_HALF)
    shapes.add("metal2", Rect(left, drain_y - BAR_HALF, right, drain_y + BAR_HALF))
    left = min(sources[0].center_x - VIA1_HALF, source_x - VIA2_HALF)
    right = max(sources[-1].center_x + VIA1_HALF, source_x + VIA2_HALF)
    shapes.add("metal2", Rect(left, source_y - BAR_HALF, right, source_y + BAR_HALF))
    shapes.via2(drain_x, drain_y)
    shapes.via2(source_x, source_y)

    # gate bar through every gate contact
    gates = geometry.gates
    gate_y = gates[0].center_y
    shapes.add("metal1", Rect(gates[0].x0, gates[0].y0, gate_x + VIA1_HALF + VIA_END, gates[0].y1))
    shapes.via1(gate_x, gate_y, vertical=False)
    shapes.via2(gate_x, gate_y)

    # ring tap on its left side
    bulk_y = ring.center_y
    shapes.via1(bulk_x, bulk_y)
    shapes.via2(bulk_x, bulk_y)

    pins = {"d": (drain_x, drain_y), "s": (source_x, source_y), "g": (gate_x, gate_y), "b": (bulk_x, bulk_y)}
    footprint = geometry.bounds
    for x, y in pins.values():
        footprint = footprint.union(box(x, y, STRAP_HALF, BAR_HALF))
    return Template(geometry.name, shapes, pins, footprint, thick, polarity)


def generation_script(sizes, folder):
    lines = [f"cd {{{Path(folder).resolve()}}}", "drc off", "snap internal"]
    for size in sizes:
        lines.append(size.tcl())
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"
