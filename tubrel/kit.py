"""The kit transistors that Tubrel sizes and lays out, with the bins their models cover.

Their Pelgrom coefficients are read from the model files that the combined sky130A library
loads for its tt section, as the mismatch terms there come out with MC_MM_SWITCH set to 1.
"""

import ast
import functools
import math
import operator
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import spice

PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    thick: bool
    least_l: float
    most_l: float
    least_finger: float
    most_finger: float

    @property
    def model(self):
        return PREFIX + self.name

    def outside_bins(self, l, finger):
        """The reason a finger of this size has no model, or None where the bins cover it."""
        if not self.least_l <= l <= self.most_l:
            return f"l = {l:g} um is outside the {self.name} model bins ({self.least_l:g} to {self.most_l:g} um)"
        if not self.least_finger <= finger <= self.most_finger:
            return (
                f"finger width w/nf = {finger:g} um is outside the {self.name} model bins "
                f"({self.least_finger:g} to {self.most_finger:g} um)"
            )
        return None


# Lengths and finger widths in um, checked per finger as ngspice bins them under ngbehavior=hsa
DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8_lvt", "n", False, 0.15, 20.0, 0.42, 100.0),
        Device("pfet_01v8_lvt", "p", False, 0.35, 20.0, 0.42, 100.0),
        Device("nfet_03v3_nvt", "n", True, 0.5, 0.9, 0.42, 100.0),
    )
}

MODELS = {device.model: device for device in DEVICES.values()}


SECTION = "tt"

PAIR = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv, ast.Pow: operator.pow}


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Pelgrom:
    avt: float
    abeta: float


def number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@functools.lru_cache(maxsize=None)
def cards(path):
    """The cards of one model file, without comments and with continuation lines joined."""
    if not Path(path).is_file():
        raise KitError(f"{path}: no such model file")
    return tuple(line for _, line in spice.logical_lines(Path(path).read_text(errors="replace"), path, KitError))


@dataclass(frozen=True)
class Loaded:
    parameters: dict
    subcircuits: dict
    scale: tuple


@functools.lru_cache(maxsize=None)
def load(library):
    """The global parameters, scale option and subcircuits that the library's tt section loads, later cards winning."""
    section = cards(library)
    starts = [index for index, card in enumerate(section) if card.lower().split() == [".lib", SECTION]]
    ends = [index for index, card in enumerate(section) if card.lower().split()[0] == ".endl"]
    if not starts or not [end for end in ends if end > starts[0]]:
        raise KitError(f"{library}: no '.lib {SECTION}' section")
    end = min(end for end in ends if end > starts[0])

    parameters, subcircuits, scale, seen = {}, {}, [], set()

    def take(lines, path):
        inside = None
        for card in lines:
            lower = card.lower()
            keyword = lower.split()[0]
            if inside is not None:
                if keyword == ".ends":
                    subcircuits[inside[0]] = (path, tuple(inside[1]))
                    inside = None
                else:
                    inside[1].append(card)
            elif keyword == ".subckt":
                inside = (lower.split()[1], [card])
            elif keyword == ".param":
                for name, value in PAIR.findall(lower[len(".param"):]):
                    parameters[name] = (value, path)
            elif keyword in (".option", ".options"):
                scale.extend((value, path) for name, value in PAIR.findall(lower) if name == "scale")
            elif keyword == ".include":
                if len(card.split()) < 2:
                    raise KitError(f"{path}: an .include card names no file")
                included = os.path.normpath(Path(path).parent / card.split(None, 1)[1].strip().strip("\"'"))
                if included not in seen:
                    seen.add(included)
                    take(cards(included), included)
            elif keyword == ".lib":
                raise KitError(f"{path}: '{card}' loads a library section, which the Pelgrom reader does not follow")
        if inside is not None:
            raise KitError(f"{path}: subcircuit {inside[0]} has no .ends")

    take(section[starts[0] + 1:end], library)
    if not scale:
        raise KitError(f"{library}: no file of the {SECTION} section sets .option scale, so l and w have no known unit")
    return Loaded(parameters, subcircuits, scale[-1])


class Expressions:
    """Values of a subcircuit's expressions, with one AGAUSS call of the instance drawn at one sigma.

    Each pass evaluates every parameter once, as ngspice draws one sample a parameter and
    instance. AGAUSS calls inside global parameters are never shifted, because ngspice
    draws them once for the whole circuit, so they are not mismatch.
    """

    def __init__(self, fixed, local, parameters, where):
        self.fixed, self.local, self.parameters, self.where = fixed, local, parameters, where

    def sample(self, text, name, shifted=None):
        self.memo, self.busy, self.calls, self.shifted, self.global_depth = {}, set(), 0, shifted, 0
        value = self.expression(text, name, self.where)
        return value, self.calls

    def spread(self, text, name):
        """The change of an expression for a one-sigma draw of each AGAUSS call, summed in squares."""
        nominal, calls = self.sample(text, name)
        return nominal, math.sqrt(sum((self.sample(text, name, call)[0] - nominal) ** 2 for call in range(calls)))

    def value(self, name):
        if name in self.fixed:
            return self.fixed[name]
        if name in self.memo:
            return self.memo[name]
        if name in self.busy:
            raise KitError(f"{self.where}: {name} is defined through itself")
        self.busy.add(name)
        if name in self.local:
            result = self.expression(self.local[name], name, self.where)
        elif name in self.parameters:
            text, path = self.parameters[name]
            self.global_depth += 1
            result = self.expression(text, name, path)
            self.global_depth -= 1
        else:
            raise KitError(f"{self.where}: {name} is used but no file of the {SECTION} section defines it")
        self.busy.discard(name)
        self.memo[name] = result
        return result

    def expression(self, text, name, path):
        if text[0] not in "{'":
            value = number(text)
            if value is None:
                raise KitError(f"{path}: {name} = {text} is not a number")
            return value
        # Every name gets a leading underscore, so that a kit name such as 'as' is not read as a Python keyword
        try:
            tree = ast.parse(re.sub(r"\b([a-z_]\w*)", r"_\1", text[1:-1].lower()), mode="eval")
            return self.node(tree.body, name, path, text)
        except KitError:
            raise
        except (SyntaxError, ArithmeticError, ValueError, TypeError) as error:
            raise KitError(f"{path}: cannot evaluate {name} = {text}") from error

    def node(self, node, name, path, text):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.value(node.id[1:])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self.node(node.operand, name, path, text)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](self.node(node.left, name, path, text), self.node(node.right, name, path, text))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [self.node(argument, name, path, text) for argument in node.args]
            if node.func.id == "_sqrt" and len(arguments) == 1:
                return math.sqrt(arguments[0])
            if node.func.id == "_agauss" and len(arguments) == 3:
                mean, spread, sigmas = arguments
                if self.global_depth:
                    return mean
                call, self.calls = self.calls, self.calls + 1
                return mean + spread / sigmas if call == self.shifted else mean
        raise KitError(f"{path}: cannot read {name} = {text}")


def library_path(root=None):
    root = Path(root if root is not None else os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def bins(model, lines, path):
    """The (least L, greatest L, least W, greatest W) of each .model card of a subcircuit, in um."""
    found = []
    for card in lines:
        words = card.lower().split()
        if words[0] == ".model" and len(words) > 1 and words[1].split(".")[0] == model:
            fields = dict(PAIR.findall(card.lower()))
            edges = []
            for field in ("lmin", "lmax", "wmin", "wmax"):
                value = number(fields.get(field, ""))
                if value is None:
                    raise KitError(f"{path}: {words[1]} has no readable {field} ({fields.get(field, 'missing')})")
                edges.append(value * 1e6)
            found.append(tuple(edges))
    return found


def transistor(name, root=None):
    """The library, model file, cards, transistor card and model name of a kit device's subcircuit."""
    if name not in DEVICES:
        raise KitError(f"{name} is not one of the kit devices ({', '.join(DEVICES)})")
    model = DEVICES[name].model
    library = library_path(root)
    loaded = load(str(library))

    text, where = loaded.scale
    scale = number(text)
    if scale is None or not math.isclose(scale, 1e-6):
        raise KitError(f"{where}: .option scale={text}, but the coefficients take l and w in um (scale=1u)")
    if model not in loaded.subcircuits:
        raise KitError(f"{library}: no file of the {SECTION} section defines subcircuit {model}")
    path, lines = loaded.subcircuits[model]

    instance = None
    for card in lines[1:]:
        if card.lower().startswith("m"):
            if instance is not None:
                raise KitError(f"{path}: {model} holds more than one transistor")
            instance = card.lower()
    if instance is None:
        raise KitError(f"{path}: {model} holds no transistor")
    head = instance.split("=", 1)[0].split()
    if len(head) < 7:
        raise KitError(f"{path}: cannot find the model name of the {model} transistor")
    return library, loaded, path, lines, instance, head[5]


@functools.lru_cache(maxsize=None)
def model_bins(name, root=None):
    """(least L, greatest L, least finger W, greatest finger W) of every model bin of a device, in um."""
    _, _, path, lines, _, model_name = transistor(name, root)
    found = bins(model_name, lines, path)
    if not found:
        raise KitError(f"{path}: no .model card of {model_name}")
    return tuple(sorted(found))


def width_bins(name, root=None):
    return sorted({(least_w, most_w) for _, _, least_w, most_w in model_bins(name, root)})


def length_bins(name, finger, root=None):
    """The length bins that a finger of this width falls in, in um."""
    tolerance = 1e-6
    return sorted({(least_l, most_l) for least_l, most_l, least_w, most_w in model_bins(name, root)
                   if least_w - tolerance <= finger <= most_w + tolerance})


def pelgrom(name, length, finger, fingers=1, root=None):
    """The Pelgrom coefficients of a kit device of this length and finger width, in um.

    sigma(VT) = avt / sqrt(W L) in V and sigma(dbeta/beta) = abeta / sqrt(W L), with the
    total width W = finger * fingers. The width goes in because some devices scale their
    mismatch term by the total width (nfet_03v3_nvt).
    """
    library, loaded, path, lines, instance, model_name = transistor(name, root)
    model = DEVICES[name].model
    local = dict(PAIR.findall(lines[0].lower()))
    for card in lines[1:]:
        lower = card.lower()
        if lower.startswith(".param"):
            local.update(PAIR.findall(lower[len(".param"):]))

    # bin by finger width, as under ngbehavior=hsa
    tolerance = 1e-6
    if not any(least_l - tolerance <= length <= most_l + tolerance and least_w - tolerance <= finger <= most_w + tolerance
               for least_l, most_l, least_w, most_w in bins(model_name, lines, path)):
        raise KitError(f"{path}: no {model_name} bin of {model} covers l = {length:g} um with fingers of {finger:g} um")

    parameters = dict(loaded.parameters, mc_mm_switch=("1", str(library)))
    width = finger * fingers
    expressions = Expressions({"l": float(length), "w": float(width), "nf": float(fingers)}, local, parameters, path)
    area = math.sqrt(length * width)
    avt = abeta = None
    for parameter, text in PAIR.findall(instance.split(None, 6)[6]):
        nominal, spread = expressions.spread(text, parameter)
        if spread == 0:
            continue
        if parameter == "delvto":
            avt = spread * area
        elif parameter == "mulu0" and nominal:
            abeta = spread / abs(nominal) * area
        else:
            raise KitError(f"{path}: {model} draws mismatch in {parameter}, which the Pelgrom reader does not convert")
    if avt is None:
        raise KitError(f"{path}: {model} has no threshold mismatch term (delvto does not vary with MC_MM_SWITCH)")
    return Pelgrom(avt, abeta or 0.0)
