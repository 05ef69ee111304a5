"""Reads a rendered SPICE netlist and flattens its top subcircuit into kit transistors.

Every transistor keeps the top-level instance it sits under as its group, and every net
below the top level is named by its instance path, as in xota1/da.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..spice import logical_lines
from .errors import LayoutError
from .geometry import SIZE_DECIMALS, SIZE_GRID_NM, on_size_grid

# Below this length the gate contacts of neighbouring fingers would sit closer than poly spacing
LEAST_MULTIFINGER_L = 0.26


@dataclass(frozen=True)
class Transistor:
    name: str
    group: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    nf: int

    @property
    def polarity(self):
        return kit.MODELS[self.model].polarity

    @property
    def thick(self):
        return kit.MODELS[self.model].thick

    def nets(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.bulk}


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list
    line: int


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: dict
    line: int


def parse_instance(tokens, source, number):
    words = [token for token in tokens if "=" not in token]
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise LayoutError(f"{source}:{number}: parameter '{token}' has no value")
            parameters[key.lower()] = value
    if len(words) < 3:
        raise LayoutError(f"{source}:{number}: instance '{tokens[0]}' needs nodes and a cell name")
    return Instance(words[0], words[1:-1], words[-1], parameters, number)


def parse(text, source="netlist"):
    subcircuits = {}
    current = None
    for number, line in logical_lines(text, source, LayoutError):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LayoutError(f"{source}:{number}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise LayoutError(f"{source}:{number}: .subckt without a name")
            current = Subcircuit(tokens[1], tokens[2:], [], number)
        elif keyword == ".ends":
            if current is None:
                raise LayoutError(f"{source}:{number}: .ends without .subckt")
            if current.name in subcircuits:
                raise LayoutError(f"{source}:{number}: subcircuit {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("."):
            continue
        elif keyword.startswith("x"):
            if current is None:
                raise LayoutError(f"{source}:{number}: instance '{tokens[0]}' outside any .subckt")
            current.instances.append(parse_instance(tokens, source, number))
        else:
            raise LayoutError(
                f"{source}:{number}: cannot read '{line}' (only subcircuits of kit transistors are laid out)"
            )
    if current is not None:
        raise LayoutError(f"{source}: .subckt {current.name} has no .ends")
    if not subcircuits:
        raise LayoutError(f"{source}: no .subckt found")
    return subcircuits


def find_top(subcircuits, source):
    used = {instance.cell for cell in subcircuits.values() for instance in cell.instances}
    tops = [name for name in subcircuits if name not in used]
    if len(tops) != 1:
        raise LayoutError(f"{source}: expected one top subcircuit, found {', '.join(tops) or 'none'}")
    return tops[0]


def number(instance, key, source):
    if key not in instance.parameters:
        raise LayoutError(f"{source}:{instance.line}: {instance.name} has no {key}")
    value = instance.parameters[key]
    try:
        parsed = float(value)
    except ValueError:
        raise LayoutError(f"{source}:{instance.line}: {instance.name} has {key}={value}, not a number") from None
    if not math.isfinite(parsed):
        raise LayoutError(f"{source}:{instance.line}: {instance.name} has {key}={value}, not a finite number")
    return parsed


def transistor(instance, path, group, nets, source):
    where = f"{source}:{instance.line}: {instance.name}"
    if len(instance.nodes) != 4:
        raise LayoutError(f"{where} needs drain, gate, source and bulk")
    w = number(instance, "w", source)
    l = number(instance, "l", source)
    nf = number(instance, "nf", source) if "nf" in instance.parameters else 1.0
    m = number(instance, "m", source) if "m" in instance.parameters else 1.0
    if w <= 0:
        raise LayoutError(f"{where}: w = {w:g} um is not a positive width")
    if l <= 0:
        raise LayoutError(f"{where}: l = {l:g} um is not a positive length")
    if nf < 1 or nf != int(nf):
        raise LayoutError(f"{where}: nf = {nf:g} is not a whole number of fingers")
    if m != 1:
        raise LayoutError(f"{where} has m={m:g}; give parallel devices their own lines")
    nf = int(nf)

    # drawing grid and model bins
    finger = w / nf
    if not on_size_grid(finger):
        raise LayoutError(
            f"{where}: finger width w/nf = {w:g}/{nf} = {finger:g} um is not on the {SIZE_GRID_NM} nm drawing grid"
        )
    if not on_size_grid(l):
        raise LayoutError(f"{where}: l = {l:g} um is not on the {SIZE_GRID_NM} nm drawing grid")

    reason = kit.MODELS[instance.cell].outside_bins(round(l, SIZE_DECIMALS), round(finger, SIZE_DECIMALS))
    if reason:
        raise LayoutError(f"{where}: {reason}")
    if nf > 1 and l < LEAST_MULTIFINGER_L:
        raise LayoutError(f"{where}: fingers shorter than {LEAST_MULTIFINGER_L:g} um are not laid out (l = {l:g} um)")

    drain, gate, source_net, bulk = (nets(node) for node in instance.nodes)
    return Transistor(path, group, instance.cell, drain, gate, source_net, bulk, w, l, nf)


def flatten(subcircuits, top, source="netlist"):
    devices = []

    def walk(cell, prefix, group, mapping, stack):
        def net(node):
            if node in mapping:
                return mapping[node]
            return f"{prefix}{node}"

        for instance in cell.instances:
            path = f"{prefix}{instance.name}"
            if instance.cell in kit.MODELS:
                devices.append(transistor(instance, path, group or instance.name, net, source))
                continue
            if instance.cell not in subcircuits:
                raise LayoutError(
                    f"{source}:{instance.line}: {instance.name} uses {instance.cell}, "
                    "which is neither defined nor a kit transistor"
                )
            if instance.cell in stack:
                raise LayoutError(f"{source}:{instance.line}: {instance.cell} instantiates itself")
            child = subcircuits[instance.cell]
            if len(child.ports) != len(instance.nodes):
                raise LayoutError(
                    f"{source}:{instance.line}: {instance.name} has {len(instance.nodes)} nodes, "
                    f"{child.name} has {len(child.ports)} ports"
                )
            inner = {port: net(node) for port, node in zip(child.ports, instance.nodes)}
            walk(child, f"{path}/", group or instance.name, inner, stack | {instance.cell})

    cell = subcircuits[top]
    walk(cell, "", "", {port: port for port in cell.ports}, {top})
    if not devices:
        raise LayoutError(f"{source}: {top} holds no kit transistor")
    return devices


@dataclass
class Netlist:
    top: str
    ports: list
    devices: list


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist (run 'tubrel netlist' first)")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise LayoutError(f"{path}: not a text netlist (byte {error.start} is not UTF-8)") from None
    except OSError as error:
        raise LayoutError(f"{path}: cannot be read ({error.strerror})") from None
    subcircuits = parse(text, str(path))
    top = find_top(subcircuits, str(path))
    return Netlist(top, list(subcircuits[top].ports), flatten(subcircuits, top, str(path)))
