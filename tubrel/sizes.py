"""Loads a sizes file and refuses a device that the kit's models do not cover.

A sizes file names each transistor group by kit device, total width, length and finger
count. The model bins are checked per finger, as ngspice bins them under ngbehavior=hsa.
"""

from pathlib import Path

import yaml

from . import kit

KIT = "sky130"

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


class SizesError(ValueError):
    pass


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
    if "kit" not in sizes:
        raise SizesError(f"{source}: 'kit' is missing")
    kit = sizes["kit"]
    if kit != KIT:
        raise SizesError(f"{source}: kit '{kit}' is not supported (only {KIT})")
    for group, names in GROUPS.items():
        if not isinstance(sizes.get(group), dict):
            raise SizesError(f"{source}: section '{group}' is missing")
        for name in names:
            check_device(f"{source}: {group}.{name}", sizes[group].get(name))
    for group, names in COUNTS.items():
        for name in names:
            if name not in sizes[group]:
                raise SizesError(f"{source}: {group}.{name} is missing")
            count = sizes[group][name]
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise SizesError(f"{source}: {group}.{name} = {count!r} is not a whole number of units")
    return sizes


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        sizes = yaml.safe_load(path.read_text())
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not readable as YAML ({error.__class__.__name__})") from error
    return check(sizes, str(path))
