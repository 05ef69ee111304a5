import re

import pytest
import yaml

from tubrel import spec

COMMITTED = spec.ROOT / "design" / "vga.yaml"
DROP = object()


def variant(tmp_path, keys, value):
    data = yaml.safe_load(COMMITTED.read_text())
    target = data
    for key in keys[:-1]:
        target = target[key]
    if value is DROP:
        del target[keys[-1]]
    else:
        target[keys[-1]] = value
    path = tmp_path / "vga.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(path, field, reason):
    return pytest.raises(spec.SpecError, match=rf"^{re.escape(str(path))}: {re.escape(field)}: {reason}")


def test_committed_spec_loads():
    loaded = spec.load(COMMITTED)
    assert loaded.i2 == pytest.approx(0.35e-6)
    assert loaded.supply == pytest.approx(1.2)
    assert loaded.load == pytest.approx(5e-12)
    assert loaded.band == pytest.approx((100, 10000))
    assert len(loaded.corners) == 6
    assert len(loaded.crossings) == 6
    assert set(loaded.groups) == set(spec.GROUPS)
    assert set(loaded.fixed) == set(spec.FIXED)
    assert all(loaded.rows[name]["min"] == -1 for name in ("gain_error_r1", "gain_error_r3p16", "gain_error_r10"))


@pytest.mark.parametrize("keys, value, field, reason", [
    # missing or unknown fields
    (("load",), DROP, "load", "missing"),
    (("rows", "thd", "figure"), DROP, "rows.thd.figure", "missing"),
    (("groups", "unit", "ic"), DROP, "groups.unit.ic", "missing"),
    (("control", "ratios"), DROP, "control.ratios", "missing"),
    (("groups", "pair", "nf"), 2, "groups.pair.nf", "unknown field"),

    # units and ranges
    (("control", "i2"), "0.35 uV", "control.i2", "'0.35 uV' is a voltage, expected a current"),
    (("control", "i2"), 3.5e-7, "control.i2", "3.5e-07 has no unit"),
    (("supply",), "1.2 mA", "supply", "'1.2 mA' is a current, expected a voltage"),
    (("control", "i2"), "0.99 nA", "control.i2", "9.9e-10 A lies outside 1 nA to 100 uA"),
    (("control", "i2"), "101 uA", "control.i2", "0.000101 A lies outside 1 nA to 100 uA"),

    # rows against the locked limits
    (("rows", "input_noise", "max"), -20, "rows.input_noise.max", "a negative limit"),
    (("rows", "thd", "max"), 2, "rows.thd.max", "2 differs from 1 in "),
    (("rows", "bandwidth", "unit"), "Hz", "rows.bandwidth.unit", "'Hz' differs from 'kHz' in "),
    (("rows", "area", "figure"), "vga.area_mm2", "rows.area.figure", "'vga.area_mm2' differs from 'vga.area_um2' in "),
    (("rows", "input_noise", "max"), 19.99, "rows.input_noise.max", "19.99 differs from 20 in "),

    # kit, devices and topology
    (("kit",), "nokit", "kit", "'nokit' is not supported"),
    (("groups", "pair", "l"), "1.2 um", "groups.pair", "l = 1.2 um is outside the nfet_03v3_nvt model bins"),
    (("groups", "pair", "device"), "nfet_01v8", "groups.pair.device", "'nfet_01v8' is not a device that Tubrel sizes"),
    (("groups", "pair", "device"), ["nfet_03v3_nvt"], "groups.pair.device", r"\['nfet_03v3_nvt'\] is not a device"),
    (("groups", "pair", "ic"), 0, "groups.pair.ic", "0 must be positive"),
    (("groups", "pair", "ic"), 150, "groups.pair.ic", "150 is past strong inversion"),
    (("topology", "ota1_cells"), 2, "topology.ota1_cells", "2, but the vga template draws 3"),
    (("topology", "ota2_cells"), True, "topology.ota2_cells", "True is not a number"),
    (("topology", "sink_units"), 1.5, "topology.sink_units", "1.5 is not a whole number"),
    (("groups", "pair", "finger_step"), 0, "groups.pair.finger_step", "0 is not a positive whole number of fingers"),
    (("groups", "pair", "finger_step"), -4, "groups.pair.finger_step", "-4 is not a positive whole number"),
    (("groups", "pair", "finger_step"), 2.5, "groups.pair.finger_step", "2.5 is not a positive whole number"),
    (("groups", "pair", "finger_step"), "4", "groups.pair.finger_step", "'4' is not a positive whole number"),
    (("groups", "pair", "finger_step"), True, "groups.pair.finger_step", "True is not a positive whole number"),
    (("fixed", "nmos_triode", "finger_step"), 2, "fixed.nmos_triode.finger_step", "unknown field"),

    # ratios, corners and crossings
    (("control", "ratios"), [0.5, 3.16, 1, 10], "control.ratios", "the ratios must rise"),
    (("control", "ratios"), [0.5, 1, 3, 10], "control.ratios", "the gain error rows need the ratio 3.16"),
    (("corners", "tt_50c", "temp"), 55, "corners.tt_50c.temp", "55 differs from 50 in "),
    (("crossings", 0, "process"), "xx", "crossings[0].process", "'xx' is not a section of the kit"),
    (("crossings", 1), {"process": "sf", "temp": 0, "supply": "1.2 V"}, "crossings[1]", "repeats the point sf_0c_1.2v"),
    (("rows", "psrr", "min"), 40, "rows.psrr.min", "40 differs from 50"),

    # conditions against the locked row or corner that each stands for, and just past them
    (("supply",), "1.1 V", "supply", "1.1 V differs from the corners' 1.2 V"),
    (("supply",), "1.21 V", "supply", "1.21 V differs from the corners' 1.2 V"),
    (("load",), "50 nF", "load", "50 nF differs from the 5 pF of the bandwidth row"),
    (("load",), "5.01 pF", "load", "5.01 pF differs from the 5 pF of the bandwidth row"),
    (("signal",), "2 V", "signal", "2 V differs from the 150 mV peak to peak of the thd row"),
    (("signal",), "151 mV", "signal", "151 mV differs from the 150 mV peak to peak"),
    (("noise_band",), ["10 Hz", "10 kHz"], "noise_band", r"10 Hz to 10 kHz differs from the band of the input_noise row \(100 Hz to 10 kHz\)"),
    (("noise_band",), ["100 Hz", "10.1 kHz"], "noise_band", "100 Hz to 10.1 kHz differs"),
    (("input_common_mode",), "0.56 V", "input_common_mode", "0.56 V differs from the 0.55 V at which the benches drive"),
    (("crossings", 4, "supply"), "1.079 V", "crossings[4].supply", "1.079 V lies more than 10% from the 1.2 V supply"),
    (("crossings", 4, "supply"), "1.321 V", "crossings[4].supply", "1.321 V lies more than 10% from the 1.2 V supply"),
])
def test_refuses_one_changed_field(tmp_path, keys, value, field, reason):
    path = variant(tmp_path, keys, value)
    with refused(path, field, reason):
        spec.load(path)


def test_a_finger_step_is_one_unless_given(tmp_path):
    loaded = spec.load(variant(tmp_path, ("groups", "pair", "finger_step"), DROP))
    assert loaded.groups["pair"].finger_step == 1 and loaded.groups["unit"].finger_step == 1
    assert spec.load(COMMITTED).groups["pair"].finger_step == 4


@pytest.mark.parametrize("i2, amperes", [("1 nA", 1e-9), ("100 uA", 1e-4)])
def test_accepts_i2_at_either_end_of_its_range(tmp_path, i2, amperes):
    assert spec.load(variant(tmp_path, ("control", "i2"), i2)).i2 == pytest.approx(amperes)


def test_check_takes_the_data_itself():
    data = yaml.safe_load(COMMITTED.read_text())
    data["kit"] = "nokit"
    with refused("given.yaml", "kit", "'nokit' is not supported"):
        spec.check(data, "given.yaml")


def test_refuses_garbled_yaml_at_its_line_and_column(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text(COMMITTED.read_text().replace("  i2: 0.35 uA", "  i2: 0.35 uA: 1"))
    line = COMMITTED.read_text().split("\n").index("  i2: 0.35 uA") + 1
    with pytest.raises(spec.SpecError, match=rf"garbled\.yaml:{line}:14: not readable as YAML \(mapping values"):
        spec.load(path)


def test_refuses_a_file_that_is_not_text(tmp_path):
    path = tmp_path / "binary.yaml"
    path.write_bytes(b"kit: \xff\xfe sky130\n")
    with pytest.raises(spec.SpecError, match=r"binary\.yaml: not UTF-8 text \(byte 0xff at offset 5\)"):
        spec.load(path)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match=r"absent\.yaml: no such specification file"):
        spec.load(tmp_path / "absent.yaml")


def test_refuses_a_folder(tmp_path):
    with pytest.raises(spec.SpecError, match=rf"^{re.escape(str(tmp_path))}: is a folder, not a specification file"):
        spec.load(tmp_path)


@pytest.mark.parametrize("text", ["", "- kit: sky130\n"])
def test_refuses_a_top_level_that_is_not_a_mapping(tmp_path, text):
    path = tmp_path / "flat.yaml"
    path.write_text(text)
    with pytest.raises(spec.SpecError, match=r"flat\.yaml: expected a mapping at the top level"):
        spec.load(path)


@pytest.mark.parametrize("keys, value, field, expected", [
    (("load",), "5000 fF", "load", 5e-12),
    (("signal",), "0.15 V", "signal", 0.15),
    (("crossings", 4, "supply"), "1.08 V", "crossings", 1.08),
    (("crossings", 4, "supply"), "1.32 V", "crossings", 1.32),
])
def test_accepts_a_condition_at_its_row_or_edge(tmp_path, keys, value, field, expected):
    loaded = spec.load(variant(tmp_path, keys, value))
    found = loaded.crossings[4]["supply"] if field == "crossings" else getattr(loaded, field)
    assert found == pytest.approx(expected)


def test_reads_an_exponent_without_a_point_as_a_number(tmp_path):
    path = tmp_path / "vga.yaml"
    text = COMMITTED.read_text()
    line = next(line for line in text.splitlines() if line.lstrip().startswith("degeneration:"))
    path.write_text(text.replace(line, re.sub(r"ic: [^}]+", "ic: 5e-4", line)))
    assert spec.load(path).groups["degeneration"].ic == pytest.approx(5e-4)
