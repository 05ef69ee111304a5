"""Loads a sizes file and refuses a device that the kit's models or the device tables do not
cover, or a key that nothing reads.

A sizes file names each transistor group by kit device, total width, length and finger
count. The model bins are checked per finger, as ngspice bins them under ngbehavior=hsa.
"""

import re
from pathlib import Path

import yaml

from . import kit

KIT = "sky130"
CELL_NAME = re.compile(r"[a-z][a-z0-9_]*")

# device: (least L, greatest L, least finger W, greatest finger W), in um
DEVICES = {
    name: (device.least_l, device.most_l, device.least_finger, device.most_finger)
    for name, device in kit.DEVICES.items()
}

GROUPS = {
    "ota": ("pair", "degeneration", "bump", "pmos_load", "pmos_cascode", "nmos_mirror", "nmos_cascode"),
    "bank": ("unit", "ota1_tail_unit"),
    "bias": ("pmos_diode", "pmos_stack", "pmos_triode", "nmos_stack", "nmos_triode"),
}

COUNTS = {
    "bank": ("iin1_reference_units", "iin2_reference_units", "ota1_tail_units", "ota2_tail_units"),
    "bias": ("sink_units",),
}

SIZE_KEYS = ("device", "w", "l", "nf")


class SizesError(ValueError):
    pass


# PyYAML keeps the last of two equal keys, which would drop a size as silently as a misspelt key.
class UniqueKeyLoader(yaml.SafeLoader):
    def construct_mapping(self, node, deep=False):
        seen = set()
        for key_node, _ in node.value:
            key = self.construct_object(key_node, deep=deep)
            if not isinstance(key, str):
                continue
            if key in seen:
                raise yaml.constructor.ConstructorError(None, None, f"key {key!r} is given twice", key_node.start_mark)
            seen.add(key)
        return super().construct_mapping(node, deep=deep)


# PyYAML follows YAML 1.1, which reads 5e-4 (no point in the mantissa) as a string. Numbers
# are resolved as YAML 1.2 reads them, so an inversion coefficient can be written so.
UniqueKeyLoader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(r"^[-+]?(?:[0-9][0-9_]*(?:\.[0-9_]*)?|\.[0-9_]+)[eE][-+]?[0-9]+$"),
    list("-+0123456789."),
)


def undecodable(path, error):
    return f"{path}: not UTF-8 text (byte {error.object[error.start]:#04x} at offset {error.start})"


def refuse_unknown(where, mapping, known, kind="key"):
    for key in mapping:
        if key not in known:
            raise SizesError(f"{where}: unknown {kind} {key!r}")


def check_device(where, size):
    if not isinstance(size, dict):
        raise SizesError(f"{where}: expected a mapping of device, w, l and nf")
    for key in ("device", "w", "l", "nf"):
        if key not in size:
            raise SizesError(f"{where}: '{key}' is missing")
    device = size["device"]
    if not isinstance(device, str) or device not in DEVICES:
        raise SizesError(f"{where}: '{device}' is not a device that Tubrel sizes ({', '.join(DEVICES)})")
    for key in ("w", "l"):
        if isinstance(size[key], bool) or not isinstance(size[key], (int, float)) or size[key] <= 0:
            raise SizesError(f"{where}: {key} = {size[key]!r} is not a positive number of um")
    if isinstance(size["nf"], bool) or not isinstance(size["nf"], int) or size["nf"] < 1:
        raise SizesError(f"{where}: nf = {size['nf']!r} is not a whole number of fingers")

    least_l, most_l, least_w, most_w = DEVICES[device]
    finger = size["w"] / size["nf"]
    if not least_l <= size["l"] <= most_l:
        raise SizesError(f"{where}: {device} has no model for l = {size['l']} um (modelled {least_l} to {most_l} um)")
    if not least_w <= finger <= most_w:
        raise SizesError(f"{where}: {device} has no model for a finger of {finger:g} um (modelled {least_w} to {most_w} um)")


def check(sizes, source="sizes"):
    if not isinstance(sizes, dict):
        raise SizesError(f"{source}: expected a mapping at the top level")
    refuse_unknown(source, sizes, ("kit", "cell", *GROUPS), "section")

    for key in ("kit", "cell"):
        if key not in sizes:
            raise SizesError(f"{source}: '{key}' is missing")
    kit = sizes["kit"]
    if kit != KIT:
        raise SizesError(f"{source}: kit '{kit}' is not supported (only {KIT})")
    cell = sizes["cell"]
    if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
        raise SizesError(f"{source}: cell = {cell!r} is not a cell name (lower case letters, digits and _)")

    for group, names in GROUPS.items():
        if group not in sizes:
            raise SizesError(f"{source}: section '{group}' is missing")
        section = sizes[group]
        if not isinstance(section, dict):
            raise SizesError(f"{source}: section '{group}' is not a mapping")
        refuse_unknown(f"{source}: {group}", section, (*names, *COUNTS.get(group, ())))
        for name in (*names, *COUNTS.get(group, ())):
            if name not in section:
                raise SizesError(f"{source}: {group}.{name} is missing")
        for name in names:
            where = f"{source}: {group}.{name}"
            if isinstance(section[name], dict):
                refuse_unknown(where, section[name], SIZE_KEYS)
            check_device(where, section[name])
        for name in COUNTS.get(group, ()):
            count = section[name]
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise SizesError(f"{source}: {group}.{name} = {count!r} is not a whole number of units")
    return sizes


def where_in(text, error):
    # a reader error holds a character position in place of a mark
    mark = getattr(error, "problem_mark", None) or getattr(error, "context_mark", None)
    if mark is not None:
        return mark.line + 1, mark.column + 1
    position = getattr(error, "position", None)
    if position is None:
        return None
    return text.count("\n", 0, position) + 1, position - text.rfind("\n", 0, position)


def read_yaml(path, kind, error=SizesError):
    """The data of a YAML file, refusing a folder, a missing or undecodable file and garbled YAML."""
    path = Path(path)
    if path.is_dir():
        raise error(f"{path}: is a folder, not a {kind}")
    if not path.is_file():
        raise error(f"{path}: no such {kind}")
    try:
        text = path.read_bytes().decode("utf-8")
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from failure
    except UnicodeDecodeError as failure:
        raise error(undecodable(path, failure)) from failure

    try:
        return yaml.load(text, Loader=UniqueKeyLoader)
    except yaml.YAMLError as failure:
        reason = getattr(failure, "problem", None) or getattr(failure, "reason", None) or failure.__class__.__name__
        place = where_in(text, failure)
        prefix = f"{path}:{place[0]}:{place[1]}" if place else str(path)
        raise error(f"{prefix}: not readable as YAML ({reason})") from failure


def check_tables(sizes, source, folders=None):
    """Every finger width of the file has a table at every swept corner, naming the widths there are."""
    from . import tables  # imported here, because the tables module checks sizes with this one

    folders = (tables.OUTPUT, tables.EXTRA) if folders is None else folders
    held = tables.catalogue(folders)
    seen = set()
    for group, names in GROUPS.items():
        for name in names:
            size = sizes[group][name]
            key = (size["device"], round(size["w"] / size["nf"], 6))
            if key in seen:
                continue
            seen.add(key)
            for corner in tables.swept_corners():
                try:
                    tables.find(key[0], corner, key[1], folders, held)
                except tables.TableError as error:
                    raise SizesError(f"{source}: {group}.{name}: {error}") from None


def load(path, folders=None):
    sizes = check(read_yaml(path, "sizes file"), str(path))
    check_tables(sizes, str(path), folders)
    return sizes
