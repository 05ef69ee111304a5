import klayout.db as db
import pytest

from tubrel import cli

PITCH = 3.0

NETLIST = """* two pair devices of one OTA
.subckt vga_ota inp inn vdd vss
xpair_p da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2
xpair_n db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2
xcasc da vss vdd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
.ends vga_ota
.subckt vga vdd vss inp inn
xota1 inp inn vdd vss vga_ota
.ends vga
"""

A = ("inp", "da", "sa")
B = ("inn", "sb", "db")
DUMMY = ("vss", "vss", "vss")
CASCODE = ("vss", "da", "vdd")


def finger(cell, layers, label, x, y, nets):
    """One finger 4 um wide and 0.5 um long, its gate centred at (x, y + 2), each terminal on its own li1."""
    gate, drain, source = nets
    cell.shapes(layers["diff"]).insert(db.DBox(x - 1, y, x + 1, y + 4))
    cell.shapes(layers["poly"]).insert(db.DBox(x - 0.25, y - 0.2, x + 0.25, y + 5))
    pads = [(x, y + 4.7, 0.1, 0.2, gate), (x - 0.75, y + 2, 0.1, 1, drain), (x + 0.75, y + 2, 0.1, 1, source)]
    for px, py, half, tall, net in pads:
        cell.shapes(layers["licon"]).insert(db.DBox(px - half, py - tall + 0.1, px + half, py + tall - 0.1))
        cell.shapes(layers["li1"]).insert(db.DBox(px - half - 0.05, py - tall, px + half + 0.05, py + tall))
        if label[0] == 68:
            cell.shapes(layers["mcon"]).insert(db.DBox(px - 0.08, py - 0.08, px + 0.08, py + 0.08))
            cell.shapes(layers["met1"]).insert(db.DBox(px - 0.15, py - 0.15, px + 0.15, py + 0.15))
        cell.shapes(layers["label"]).insert(db.DText(net, px, py))


def draw(path, fingers, name="vga_xota1", label=(67, 5)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vga")
    cell = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layers = {key: layout.layer(*layer) for key, layer in (
        ("diff", (65, 20)), ("poly", (66, 20)), ("licon", (66, 44)), ("li1", (67, 20)), ("mcon", (67, 44)),
        ("met1", (68, 20)), ("label", label))}
    for x, y, nets in fingers:
        finger(cell, layers, label, x, y, nets)
    layout.write(str(path))
    return path


def row(*nets, y=0.0):
    return [(index * PITCH, y, each) for index, each in enumerate(nets)]


def run(tmp_path, capsys, fingers, *options, **drawing):
    gds = draw(tmp_path / "vga.gds", fingers, **drawing)
    netlist = tmp_path / "vga.spice"
    netlist.write_text(NETLIST)
    code = cli.main(["centroids", str(gds), str(netlist), *options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table(out):
    rows = {}
    for line in out.splitlines():
        fields = line.split()
        if len(fields) == 8 and fields[0] == "vga_xota1":
            rows[fields[2]] = (int(fields[3]), *map(float, fields[4:]))
    return rows


@pytest.mark.parametrize("label", [(67, 5), (67, 20), (68, 5)])
def test_abba_row_has_both_devices_at_the_centre(tmp_path, capsys, label):
    # Four equal fingers at pitch p = 3 um, A B B A at x = 0, 3, 6, 9, and a dummy at x = 12.
    # The centre is (0 + 3 + 6 + 9) / 4 = 4.5, A sits at (0 + 9) / 2 = 4.5 and B at (3 + 6) / 2 = 4.5,
    # so both offsets are 0. Each finger has 4 x 0.5 = 2 um2 of gate, each device 4 um2.
    code, out, err = run(tmp_path, capsys, row(A, B, B, A, DUMMY), label=label)
    assert code == 0, err
    assert table(out) == {"xpair_p": (2, 4.0, 0.0, 0.0, 0.0), "xpair_n": (2, 4.0, 0.0, 0.0, 0.0)}
    assert "vga_xota1: worst offset 0.000 um (xpair_p of pair), 1 dummy finger, bound 0.5 um" in out


def test_abab_row_puts_each_device_half_a_pitch_off(tmp_path, capsys):
    # A B A B at x = 0, 3, 6, 9: A sits at (0 + 6) / 2 = 3 and B at (3 + 9) / 2 = 6, which are
    # p / 2 = 1.5 um either side of the centre 4.5.
    code, out, err = run(tmp_path, capsys, row(A, B, A, B), "--bound", "2")
    assert code == 0, err
    assert table(out) == {"xpair_p": (2, 4.0, -1.5, 0.0, 1.5), "xpair_n": (2, 4.0, 1.5, 0.0, 1.5)}

    code, _, err = run(tmp_path, capsys, row(A, B, A, B))
    assert code == 1
    assert "vga_xota1: xpair_p sits 1.500 um from the centre of the pair group, over the 0.5 um bound" in err


@pytest.mark.parametrize("rise, passes", [(0.98, True), (1.02, False)])
def test_bound_is_held_to_the_nanometre(tmp_path, capsys, rise, passes):
    # B's fingers raised by h put the centre at h / 2 and each device h / 2 from it.
    fingers = [(0, 0, A), (PITCH, rise, B), (2 * PITCH, rise, B), (3 * PITCH, 0, A)]
    code, out, err = run(tmp_path, capsys, fingers)
    offset = rise / 2
    assert table(out)["xpair_n"] == (2, 4.0, 0.0, offset, offset)
    assert code == (0 if passes else 1)
    assert ("over the 0.5 um bound" in err) != passes


@pytest.mark.parametrize("heavy, light", [(A, B), (B, A)])
def test_worst_offset_is_reported_in_either_order(tmp_path, capsys, heavy, light):
    # Two fingers of one device at x = 0 and 3, one of the other at 6: the centre is 3, so the
    # two-finger device sits 1.5 um off and the single finger 3 um.
    code, out, err = run(tmp_path, capsys, row(heavy, heavy, light), "--bound", "5")
    assert code == 0, err
    single = "xpair_p" if light is A else "xpair_n"
    assert f"vga_xota1: worst offset 3.000 um ({single} of pair)" in out


def test_cascode_fingers_are_matched_and_left_out(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys, row(A, B, CASCODE, B, A))
    assert code == 0, err
    assert set(table(out)) == {"xpair_p", "xpair_n"}


def test_device_without_a_finger_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, row(A, A))
    assert code == 1
    assert "vga_xota1: xpair_n of the pair group has no finger" in err


def test_finger_of_no_device_fails(tmp_path, capsys):
    code, _, err = run(tmp_path, capsys, row(A, B, ("inn", "da", "sb")))
    assert code == 1
    assert "with gate inn between da and sb matches no device of xota1" in err


def test_garbled_gds_fails(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds", row(A, B)).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[: len(whole) // 2])
    netlist = tmp_path / "vga.spice"
    netlist.write_text(NETLIST)
    assert cli.main(["centroids", str(garbled), str(netlist)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"tubrel: {garbled}: cannot read the GDS")


def test_unreadable_netlist_fails(tmp_path, capsys):
    gds = draw(tmp_path / "vga.gds", row(A, B))
    assert cli.main(["centroids", str(gds), str(tmp_path / "missing.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
