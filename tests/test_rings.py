import klayout.db as db
import pytest

from tubrel import cli

DBU = 0.001

# p ring 24 x 16 um, 1 um wide, with two inner strips that leave three holes
P_RING = [(0, 0, 24, 1), (0, 15, 24, 16), (0, 0, 1, 16), (23, 0, 24, 16), (7, 1, 8, 15), (15, 1, 16, 15)]

# n-well in the third hole, its n ring with one inner strip
NWELL = (16.5, 1.5, 22.5, 14.5)
N_RING = [(17, 2, 22, 2.5), (17, 10.5, 22, 11), (17, 2, 17.5, 11), (21.5, 2, 22, 11), (19.25, 2.5, 19.75, 10.5)]

NMOS = [3, 5, 10, 12]
PMOS = [(18.4, 5), (20.6, 5), (18.4, 8)]


def region(boxes):
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.DBox(*box).to_itype(DBU))
    return shapes


def gate(cell, layers, x, y):
    cell.shapes(layers["diff"]).insert(db.DBox(x - 0.8, y - 1, x + 0.8, y + 1))
    cell.shapes(layers["poly"]).insert(db.DBox(x - 0.15, y - 1.3, x + 0.15, y + 1.3))


def draw(path, name="vga_xota1", p_ring=True, p_gap=None, n_gap=None, stray=None):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("vga")
    cell = layout.create_cell(name)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layers = {key: layout.layer(*layer) for key, layer in (
        ("diff", (65, 20)), ("tap", (65, 44)), ("poly", (66, 20)), ("li1", (67, 20)), ("nwell", (64, 20)),
        ("nsdm", (93, 44)), ("psdm", (94, 20)))}

    # tap rings and their li1
    rings = []
    if p_ring:
        rings.append((region(P_RING) - region([p_gap] if p_gap else []), "psdm"))
    rings.append((region(N_RING) - region([n_gap] if n_gap else []), "nsdm"))
    for ring, implant in rings:
        for layer in ("tap", implant, "li1"):
            cell.shapes(layers[layer]).insert(ring)
    cell.shapes(layers["nwell"]).insert(db.DBox(*NWELL))

    # gates
    for x in NMOS:
        gate(cell, layers, x, 8)
    for x, y in PMOS:
        gate(cell, layers, x, y)
    if stray:
        gate(cell, layers, *stray)
    layout.write(str(path))
    return path


def run(capsys, arguments):
    code = cli.main(["check-rings", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_closed_rings_pass(tmp_path, capsys):
    code, out, err = run(capsys, [draw(tmp_path / "vga.gds")])
    assert code == 0, err
    rows = [line.split() for line in out.splitlines()[1:]]
    assert rows == [["vga_xota1", "p", "1", "3", "1", "7/7", "ok"], ["vga_xota1", "n", "1", "2", "1", "3/3", "ok"]]
    assert err == ""


def test_gap_in_the_p_ring_fails(tmp_path, capsys):
    # The strips still hold the ring in one piece, so the gap shows as an open hole.
    code, out, err = run(capsys, [draw(tmp_path / "vga.gds", p_gap=(11, 15, 11.4, 16))])
    assert code == 1
    assert "vga_xota1: 1.200 um2 of gate area lies outside the holes of its p-tap ring" in err
    assert "fails" in out


def test_ring_in_two_pieces_fails(tmp_path, capsys):
    code, _, err = run(capsys, [draw(tmp_path / "vga.gds", n_gap=(17, 6.4, 22, 6.6))])
    assert code == 1
    assert "vga_xota1: its n-tap ring is in 2 pieces (a gap)" in err
    assert "vga_xota1: the li1 over its n-tap ring is in 2 pieces" in err


def test_missing_ring_fails(tmp_path, capsys):
    code, _, err = run(capsys, [draw(tmp_path / "vga.gds", p_ring=False)])
    assert code == 1
    assert "vga_xota1: has no p-tap ring" in err


@pytest.mark.parametrize("stray, ring", [((27, 8), "p"), ((19.5, 12.5), "n")])
def test_gate_outside_the_ring_fails(tmp_path, capsys, stray, ring):
    code, _, err = run(capsys, [draw(tmp_path / "vga.gds", stray=stray)])
    assert code == 1
    assert f"vga_xota1: 0.600 um2 of gate area lies outside the holes of its {ring}-tap ring" in err


def test_garbled_gds_fails(tmp_path, capsys):
    whole = draw(tmp_path / "whole.gds").read_bytes()
    garbled = tmp_path / "vga.gds"
    garbled.write_bytes(whole[: len(whole) // 2])
    code, out, err = run(capsys, [garbled])
    assert code == 1 and out == ""
    assert err.startswith(f"tubrel: {garbled}: cannot read the GDS")


def test_missing_gds_fails(tmp_path, capsys):
    code, _, err = run(capsys, [tmp_path / "vga.gds"])
    assert code == 1
    assert "no such GDS" in err


def test_no_matching_cell_fails(tmp_path, capsys):
    path = draw(tmp_path / "vga.gds", name="vga_xbank")
    code, _, err = run(capsys, [path])
    assert code == 1
    assert err == f"tubrel: {path}: no cell matches *_xota*\n"

    code, _, err = run(capsys, [path, "--cells", "vga_xbias"])
    assert code == 1
    assert "no cell matches vga_xbias" in err
