import hashlib
import re
from dataclasses import replace
from pathlib import Path

import pytest

from tubrel import layout, netlist, sizes
from tubrel.layout import LayoutError, cells, floorplan, reader

ROOT = Path(__file__).resolve().parent.parent

NESTED = """* two levels
.subckt inner a b vss
xn a b vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2
.ends inner
.subckt outer p q vss vdd
xleft p mid vss inner
xright mid q vss inner
xp q p vdd
+ vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1
.ends outer
"""


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    design = sizes.load(ROOT / "design" / "vga.sizes.yaml")
    path = tmp_path_factory.mktemp("netlist") / "vga.spice"
    path.write_text(netlist.render(design))
    return design, reader.read(path)


def by_name(devices):
    return {device.name: device for device in devices}


def test_device_count_follows_sizes(rendered):
    design, read = rendered
    bank = design["bank"]
    expected = (
        4 * 20
        + bank["iin1_reference_units"]
        + bank["iin2_reference_units"]
        + 3 * bank["ota1_tail_units"]
        + bank["ota2_tail_units"]
        + 2 * design["bias"]["sink_units"]
        + 6
    )
    assert read.top == "vga"
    assert read.ports == ["vdd", "vss", "inp", "inn", "vref", "out", "iin1", "iin2"]
    assert len(read.devices) == expected


def test_nets_of_some_devices(rendered):
    devices = by_name(rendered[1].devices)
    pair = devices["xota1/xpair_p"]
    assert (pair.drain, pair.gate, pair.source, pair.bulk) == ("xota1/da", "inp", "xota1/sa", "vss")
    assert pair.thick and pair.group == "xota1"
    assert devices["xota4/xpair_p"].gate == "vref"
    assert devices["xota4/xpair_n"].gate == "out"
    assert devices["xota1/xdeg_p"].source == "tail1"
    tail = devices["xbank/xtail1_0"]
    assert (tail.drain, tail.gate, tail.source, tail.group) == ("tail1", "iin1", "vss", "xbank")
    load = devices["xota2/xload_p"]
    assert (load.polarity, load.bulk) == ("p", "vdd")


def test_nested_subcircuits_and_continuation(tmp_path):
    path = tmp_path / "nested.spice"
    path.write_text(NESTED)
    read = reader.read(path)
    assert read.top == "outer"
    devices = by_name(read.devices)
    assert sorted(devices) == ["xleft/xn", "xp", "xright/xn"]
    assert devices["xleft/xn"].gate == "mid"
    assert devices["xright/xn"].drain == "mid"
    assert (devices["xp"].w, devices["xp"].nf) == (4.0, 1)


def test_missing_netlist(tmp_path):
    with pytest.raises(LayoutError, match=r"vga\.spice: no such netlist"):
        reader.read(tmp_path / "vga.spice")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no .subckt"),
        (".subckt top a\nxa a a a a sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n", "has no .ends"),
        (".subckt top a\nr1 a 0 1k\n.ends\n", "cannot read 'r1 a 0 1k'"),
        (".subckt top a\nxa a a a a sky130_fd_pr__nfet_01v8_lvt w= l=1\n.ends\n", "has no value"),
        (".subckt top a\nxa a a a a sky130_fd_pr__nfet_01v8_lvt l=1\n.ends\n", "has no w"),
        (".subckt top a\nxa a a a a sky130_fd_pr__nfet_01v8_lvt w=big l=1\n.ends\n", "not a number"),
        (".subckt top a\nxa a a missing\n.ends\n", "neither defined nor a kit transistor"),
        (".subckt cell a b\n.ends\n.subckt top a\nxa a cell\n.ends\n", "1 nodes, cell has 2 ports"),
    ],
)
def test_garbled_netlist(tmp_path, text, message):
    path = tmp_path / "vga.spice"
    path.write_text(text)
    with pytest.raises(LayoutError, match=message):
        reader.read(path)


def one_device(tmp_path, model, w, l, nf):
    path = tmp_path / "vga.spice"
    path.write_text(f".subckt top d g s b\nxa d g s b sky130_fd_pr__{model} w={w} l={l} nf={nf}\n.ends\n")
    return path


def refused(path, line, reason):
    with pytest.raises(LayoutError) as error:
        reader.read(path)
    prefix = f"{path}:{line}: " if line else f"{path}: "
    assert re.fullmatch(re.escape(prefix) + reason, str(error.value)), str(error.value)


@pytest.mark.parametrize(
    "w, l, nf, reason",
    [
        (100.04, 1, 10, r"xa: finger width w/nf = 100\.04/10 = 10\.004 um is not on the 10 nm drawing grid"),
        (10, 1.005, 1, r"xa: l = 1\.005 um is not on the 10 nm drawing grid"),
        (0, 1, 1, r"xa: w = 0 um is not a positive width"),
        (10, 1, 0, r"xa: nf = 0 is not a whole number of fingers"),
        (10, 1, 2.5, r"xa: nf = 2\.5 is not a whole number of fingers"),
        ("nan", 1, 1, r"xa has w=nan, not a finite number"),
        (10, 0.15, 2, r"xa: fingers shorter than 0\.26 um are not laid out \(l = 0\.15 um\)"),
    ],
)
def test_refuses_size(tmp_path, w, l, nf, reason):
    refused(one_device(tmp_path, "nfet_01v8_lvt", w, l, nf), 2, reason)


def test_accepts_ten_nanometre_fingers(tmp_path):
    device = reader.read(one_device(tmp_path, "nfet_01v8_lvt", 40.6, 12, 4)).devices[0]
    assert (device.w, device.l, device.nf) == (40.6, 12.0, 4)


# device, field, value just past a bin edge, value at the edge
BIN_EDGES = [
    (model, field, past, inside)
    for model, short, long in (("nfet_01v8_lvt", 0.15, 20), ("pfet_01v8_lvt", 0.35, 20), ("nfet_03v3_nvt", 0.5, 0.9))
    for field, past, inside in (
        ("l", round(short - 0.01, 2), short),
        ("l", round(long + 0.01, 2), long),
        ("finger", 0.41, 0.42),
        ("finger", 100.01, 100),
    )
]


@pytest.mark.parametrize("model, field, past, inside", BIN_EDGES)
def test_model_bins(tmp_path, model, field, past, inside):
    def device(value):
        if field == "l":
            return one_device(tmp_path, model, 1, value, 1)
        return one_device(tmp_path, model, round(2 * value, 2), 0.5 if model == "nfet_03v3_nvt" else 1, 2)

    if field == "l":
        reason = rf"xa: l = {past:g} um is outside the {model} model bins \(.*\)"
    else:
        reason = rf"xa: finger width w/nf = {past:g} um is outside the {model} model bins \(.*\)"
    refused(device(past), 2, reason)
    assert len(reader.read(device(inside)).devices) == 1


def test_refuses_binary_netlist(tmp_path):
    path = tmp_path / "vga.spice"
    path.write_bytes(b".subckt top a\n\xff\xfe\x00\x01\n.ends\n")
    refused(path, None, r"not a text netlist \(byte 14 is not UTF-8\)")


def checksums(folder):
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted(folder.iterdir())}


def layout_files(folder):
    return sorted(path.name for path in folder.glob("*") if path.suffix in (".gds", ".mag"))


@pytest.mark.parametrize("stage", ["netlist", "floorplan"])
def test_failed_run_leaves_the_earlier_layout_as_it_was(tmp_path, monkeypatch, stage):
    good = tmp_path / "vga.spice"
    good.write_text(netlist.render(sizes.load(ROOT / "design" / "vga.sizes.yaml")))
    output = tmp_path / "layout"
    layout.build(good, output)
    assert "vga.gds" in layout_files(output)
    before = checksums(output)

    if stage == "netlist":
        garbled = tmp_path / "garbled.spice"
        garbled.write_text(".subckt vga vdd\nxa vdd vdd vdd vdd sky130_fd_pr__nfet_01v8_lvt w=10 l=1\n")
        with pytest.raises(LayoutError, match="has no .ends"):
            layout.build(garbled, output)
    else:
        def fail(*arguments):
            raise LayoutError("port vdd reaches no transistor")

        monkeypatch.setattr(floorplan, "plan", fail)
        with pytest.raises(LayoutError, match="reaches no transistor"):
            layout.build(good, output)
    assert checksums(output) == before


def test_refuses_a_folder_it_did_not_write(tmp_path):
    output = tmp_path / "layout"
    output.mkdir()
    (output / "notes.txt").write_text("keep\n")
    with pytest.raises(LayoutError, match=r"layout: holds files that tubrel layout did not write"):
        layout.build(tmp_path / "vga.spice", output)
    assert (output / "notes.txt").read_text() == "keep\n"


def blocks(read):
    grouped = {}
    for device in read.devices:
        grouped.setdefault(device.group, []).append(device)
    return [cells.draw_block(read.top, group, devices) for group, devices in grouped.items()]


def test_tail_reaches_ota_by_one_via(rendered):
    read = rendered[1]
    drawn = blocks(read)
    plan = floorplan.plan(read, drawn)
    member = next(member for row in plan.rows for member in row.members if member.device.group == "xota1")
    x, _ = member.pin("tail1")
    row = next(row for row in plan.rows if member in row.members)
    vias = [(rect.center_x, rect.center_y) for layer, rect in plan.shapes.paint if layer == "via3"]
    assert vias.count((x, row.tracks["tail1"].y)) == 1
    assert [label[0] for label in plan.labels] == read.ports


def test_ota_cells_hold_every_finger_once(rendered):
    read = rendered[1]
    for cell in blocks(read):
        drawn = [finger for row in cell.rows for finger, _ in row.fingers if not finger.dummy]
        group = cell.name.split("_", 1)[1]
        expected = sum(device.nf for device in read.devices if device.group == group)
        assert len(drawn) == expected, cell.name


@pytest.mark.parametrize("name, nf", [("xdeg_n", 23), ("xbump1_lo", 48), ("xdiode_n", 4), ("xpair_p", 5)])
def test_unequal_devices_of_a_matched_set_are_drawn_whole(rendered, name, nf):
    read = rendered[1]
    devices = [device for device in read.devices if device.group == "xota1"]
    changed = [replace_nf(device, nf) if device.name.endswith(name) else device for device in devices]
    cell = cells.draw_block(read.top, "xota1", changed)
    drawn = [finger.device for row in cell.rows for finger, _ in row.fingers]
    assert drawn.count(name) == nf


def test_an_arrangement_that_misses_a_finger_is_refused(rendered):
    read = rendered[1]
    devices = [device for device in read.devices if device.group == "xota1"]
    items, parts = cells.ota(devices, "xota1")
    items[0].segments[0].remove("xdiode_n")
    with pytest.raises(LayoutError, match="draws 1 fingers of xota1/xdiode_n, which has nf = 2"):
        cells.count(items, parts, devices, "xota1")


def replace_nf(device, nf):
    return replace(device, nf=nf, w=device.w / device.nf * nf)
