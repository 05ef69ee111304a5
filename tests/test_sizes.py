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


def test_refuses_garbled_yaml(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("ota:\n  pair: {device: nfet_01v8_lvt, w: [10\n")
    with pytest.raises(sizes.SizesError, match=r"garbled\.yaml: not readable as YAML"):
        sizes.load(path)


def test_refuses_a_file_that_is_not_text(tmp_path):
    path = tmp_path / "binary.yaml"
    path.write_bytes(b"kit: \xff\xfe sky130\n")
    with pytest.raises(sizes.SizesError, match=r"binary\.yaml: not readable as YAML"):
        sizes.load(path)


def test_refuses_top_level_list(tmp_path):
    path = tmp_path / "list.yaml"
    path.write_text("- kit: sky130\n")
    with pytest.raises(sizes.SizesError, match=r"list\.yaml: expected a mapping at the top level"):
        sizes.load(path)


REFUSED = [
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
    set_pair(committed, w=160, l=0.9, nf=4)
    loaded = sizes.load(write(tmp_path, committed))
    assert loaded["ota"]["pair"]["w"] / loaded["ota"]["pair"]["nf"] == 40
