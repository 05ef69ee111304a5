from pathlib import Path

import pytest
import yaml

from tubrel import sizes

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "design" / "vga.sizes.yaml"


@pytest.fixture
def committed():
    return yaml.safe_load(COMMITTED.read_text())


def write(tmp_path, data):
    path = tmp_path / "vga.sizes.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def set_pair(data, **values):
    data["ota"]["pair"].update(device="nfet_03v3_nvt", **values)


def test_accepts_committed_sizes():
    assert sizes.load(COMMITTED)["kit"] == "sky130"


def test_refuses_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError, match=r"absent\.yaml: no such sizes file"):
        sizes.load(tmp_path / "absent.yaml")


def test_refuses_garbled_yaml_at_its_line_and_column(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("kit: sky130\nota:\n  pair: {device: nfet_01v8_lvt, w: 10]\n")
    with pytest.raises(sizes.SizesError, match=r"garbled\.yaml:3:38: not readable as YAML \(expected ',' or '\}'"):
        sizes.load(path)


def test_refuses_a_control_character_at_its_line_and_column(tmp_path):
    path = tmp_path / "control.yaml"
    path.write_text("kit: sky130\ncell: v\x01ga\n")
    with pytest.raises(sizes.SizesError, match=r"control\.yaml:2:8: not readable as YAML \(special characters"):
        sizes.load(path)


def test_refuses_a_key_given_twice(tmp_path):
    path = tmp_path / "twice.yaml"
    path.write_text(COMMITTED.read_text().replace("  unit:", "  ota2_tail_units: 8\n  unit:", 1))
    with pytest.raises(sizes.SizesError, match=r"twice\.yaml:\d+:3: not readable as YAML \(key 'ota2_tail_units' is given twice\)"):
        sizes.load(path)


def test_refuses_a_file_that_is_not_text(tmp_path):
    path = tmp_path / "binary.yaml"
    path.write_bytes(b"kit: \xff\xfe sky130\n")
    with pytest.raises(sizes.SizesError, match=r"binary\.yaml: not UTF-8 text \(byte 0xff at offset 5\)"):
        sizes.load(path)


def test_refuses_a_folder(tmp_path):
    with pytest.raises(sizes.SizesError, match=r": is a folder, not a sizes file"):
        sizes.load(tmp_path)


def test_refuses_top_level_list(tmp_path):
    path = tmp_path / "list.yaml"
    path.write_text("- kit: sky130\n")
    with pytest.raises(sizes.SizesError, match=r"list\.yaml: expected a mapping at the top level"):
        sizes.load(path)


def rename(mapping, old, new):
    items = [(new if key == old else key, value) for key, value in mapping.items()]
    mapping.clear()
    mapping.update(items)


REFUSED = [
    ("unknown_device_key", lambda s: s["ota"]["pair"].update(m=2), r": ota\.pair: unknown key 'm'$"),
    ("misspelt_section", lambda s: rename(s, "ota", "otaa"), r": unknown section 'otaa'$"),
    ("misspelt_group", lambda s: rename(s["ota"], "pair", "pairr"), r": ota: unknown key 'pairr'$"),
    ("misspelt_count", lambda s: rename(s["bias"], "sink_units", "sink_unit"), r": bias: unknown key 'sink_unit'$"),
    ("section_not_mapping", lambda s: s.update(bias=[1]), r"section 'bias' is not a mapping"),
    ("missing_group", lambda s: s["bias"].pop("nmos_stack"), r"bias\.nmos_stack is missing"),
    ("missing_cell", lambda s: s.pop("cell"), r"'cell' is missing"),
    ("cell_not_a_name", lambda s: s.update(cell="../vga"), r"cell = '\.\./vga' is not a cell name"),
    ("zero_width", lambda s: s["ota"]["pair"].update(w=0), r"ota\.pair: w = 0 is not a positive number"),
    ("zero_length", lambda s: s["bias"]["nmos_triode"].update(l=0), r"bias\.nmos_triode: l = 0 is not a positive number"),
    ("zero_nf", lambda s: s["bank"]["unit"].update(nf=0), r"bank\.unit: nf = 0 is not a whole number of fingers"),
    *[
        (f"zero_{name}", lambda s, group=group, name=name: s[group].update({name: 0}),
         rf"{group}\.{name} = 0 is not a whole number of units")
        for group, names in sizes.COUNTS.items() for name in names
    ],
    ("missing_section", lambda s: s.pop("bank"), r"section 'bank' is missing"),
    ("missing_key", lambda s: s["ota"]["pair"].pop("l"), r"ota\.pair: 'l' is missing"),
    ("negative_width", lambda s: s["ota"]["bump"].update(w=-10), r"ota\.bump: w = -10 is not a positive number"),
    ("fractional_nf", lambda s: s["ota"]["pmos_load"].update(nf=2.5), r"ota\.pmos_load: nf = 2\.5 is not a whole number of fingers"),
    ("fractional_units", lambda s: s["bank"].update(ota1_tail_units=2.5), r"bank\.ota1_tail_units = 2\.5 is not a whole number of units"),
    ("wrong_kit", lambda s: s.update(kit="nokit"), r"kit 'nokit' is not supported"),
    ("missing_kit", lambda s: s.pop("kit"), r"'kit' is missing"),
    ("missing_count", lambda s: s["bank"].pop("ota2_tail_units"), r"bank\.ota2_tail_units is missing"),
    ("device_not_text", lambda s: s["ota"]["pair"].update(device=["x"]), r"ota\.pair: '\['x'\]' is not a device"),
    ("lvt_too_long", lambda s: s["bank"]["unit"].update(l=25), r"bank\.unit: nfet_01v8_lvt has no model for l = 25 um"),
    ("native_length", lambda s: set_pair(s, w=100, l=1.0, nf=10), r"ota\.pair: nfet_03v3_nvt has no model for l = 1\.0 um"),
    ("native_finger", lambda s: set_pair(s, w=120, l=0.9, nf=1), r"ota\.pair: nfet_03v3_nvt has no model for a finger of 120 um"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in REFUSED], ids=[case[0] for case in REFUSED])
def test_refuses_bad_sizes(tmp_path, committed, change, message):
    change(committed)
    path = write(tmp_path, committed)
    with pytest.raises(sizes.SizesError, match=message) as error:
        sizes.load(path)
    assert str(error.value).startswith(str(path))


def test_accepts_native_forty_micron_fingers(tmp_path, committed):
    # the models cover them, though no committed table does
    set_pair(committed, w=160, l=0.9, nf=4)
    loaded = sizes.check(committed, str(tmp_path / "vga.sizes.yaml"))
    assert loaded["ota"]["pair"]["w"] / loaded["ota"]["pair"]["nf"] == 40


def test_refuses_a_finger_width_with_no_table(tmp_path, committed):
    set_pair(committed, w=50, l=0.9, nf=10)
    with pytest.raises(sizes.SizesError, match=r"ota\.pair: nfet_03v3_nvt at tt_0c: no table answers for fingers of 5 um "
                                               r"\(tables hold 12\.5 um"):
        sizes.load(write(tmp_path, committed), folders=(sizes_tables(),))


def test_accepts_a_finger_within_five_percent_of_a_table(tmp_path, committed):
    set_pair(committed, w=52, l=0.9, nf=4)
    assert sizes.load(write(tmp_path, committed), folders=(sizes_tables(),))["ota"]["pair"]["w"] == 52


def sizes_tables():
    return ROOT / "tests" / "cases" / "tables"
