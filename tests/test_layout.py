from pathlib import Path

import pytest

from tubrel import netlist, sizes
from tubrel.layout import LayoutError, floorplan, reader
from tubrel.layout.devices import Template
from tubrel.layout.geometry import Rect, Shapes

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
    with pytest.raises(LayoutError, match="not found"):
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


def stand_in(device):
    pins = {"b": (0, 200), "d": (160, 380), "s": (320, 20), "g": (480, 300)}
    return Template(f"cell_{device.model}", Shapes(), pins, Rect(-60, 0, 540, 400), device.thick, device.polarity)


def test_tail_reaches_ota_by_one_via(rendered):
    read = rendered[1]
    plan = floorplan.plan(read, {device.name: stand_in(device) for device in read.devices})
    tail = next(trunk for trunk in plan.trunks if trunk.net == "tail1")
    assert sorted({track.row.block for track in tail.tracks}) == ["xbank", "xota1"]
    assert [track.row.block for track in tail.tracks].count("xota1") == 1
    vias = [(rect.center_x, rect.center_y) for layer, rect in plan.shapes.paint if layer == "via3"]
    for track in tail.tracks:
        assert vias.count((tail.x, track.y)) == 1
    assert [label[0] for label in plan.labels] == read.ports
