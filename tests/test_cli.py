import shutil
from pathlib import Path

import pytest
import yaml

from tubrel import cli

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "vga.sizes.yaml"
NETLIST = ROOT / "cells" / "vga.spice"


def sizes_file(tmp_path, change):
    data = yaml.safe_load(SIZES.read_text())
    change(data)
    path = tmp_path / "vga.sizes.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def refused(capsys, arguments):
    assert cli.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("tubrel: ") and captured.err.count("\n") == 1
    return captured.err.rstrip("\n")


BAD_SIZES = [
    ("unknown_key", lambda s: s["ota"]["pair"].update(m=2), "ota.pair: unknown key 'm'"),
    ("unknown_section", lambda s: s.update(otaa=s.pop("ota")), "unknown section 'otaa'"),
    ("zero_reference_units", lambda s: s["bank"].update(iin1_reference_units=0), "bank.iin1_reference_units = 0 is not"),
    ("zero_sink_units", lambda s: s["bias"].update(sink_units=0), "bias.sink_units = 0 is not"),
    ("zero_width", lambda s: s["ota"]["degeneration"].update(w=0), "ota.degeneration: w = 0 is not"),
    ("zero_fingers", lambda s: s["bias"]["pmos_diode"].update(nf=0), "bias.pmos_diode: nf = 0 is not"),
    ("unknown_cell", lambda s: s.update(cell="amp"), "cell 'amp': template amp.spice.j2 not found"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in BAD_SIZES], ids=[case[0] for case in BAD_SIZES])
def test_netlist_refuses_bad_sizes(tmp_path, capsys, change, message):
    path = sizes_file(tmp_path, change)
    output = tmp_path / "out" / "vga.spice"
    error = refused(capsys, ["netlist", "--sizes", str(path), "--output", str(output)])
    assert error.startswith(f"tubrel: {path}: ") and message in error
    assert not (tmp_path / "out").exists()


def test_netlist_refuses_garbled_yaml(tmp_path, capsys):
    path = tmp_path / "garbled.yaml"
    path.write_text("kit: sky130\ncell: vga\nota: [pair\n")
    error = refused(capsys, ["netlist", "--sizes", str(path), "--output", str(tmp_path / "vga.spice")])
    assert error.startswith(f"tubrel: {path}:4:1: not readable as YAML (")
    assert list(tmp_path.iterdir()) == [path]


def test_netlist_refuses_binary_sizes(tmp_path, capsys):
    path = tmp_path / "binary.yaml"
    path.write_bytes(b"\x00\xff\xfe\x00")
    error = refused(capsys, ["netlist", "--sizes", str(path), "--output", str(tmp_path / "vga.spice")])
    assert error == f"tubrel: {path}: not UTF-8 text (byte 0xff at offset 1)"
    assert list(tmp_path.iterdir()) == [path]


def test_netlist_output_that_is_a_folder(tmp_path, capsys):
    error = refused(capsys, ["netlist", "--sizes", str(SIZES), "--output", str(tmp_path)])
    assert error == f"tubrel: {tmp_path}: Is a directory"
    assert list(tmp_path.iterdir()) == []


def test_netlist_output_under_a_file(tmp_path, capsys):
    plain = tmp_path / "build"
    plain.write_text("kept\n")
    error = refused(capsys, ["netlist", "--sizes", str(SIZES), "--output", str(plain / "cells" / "vga.spice")])
    assert error == f"tubrel: {plain}: Not a directory"
    assert plain.read_text() == "kept\n" and list(tmp_path.iterdir()) == [plain]


def test_layout_refuses_binary_netlist(tmp_path, capsys):
    path = tmp_path / "vga.spice"
    path.write_bytes(b"* vga\n\xff\n")
    error = refused(capsys, ["layout", "--netlist", str(path), "--output", str(tmp_path / "layout")])
    assert error == f"tubrel: {path}: not UTF-8 text (byte 0xff at offset 6)"
    assert list(tmp_path.iterdir()) == [path]


@pytest.mark.parametrize("spelling", ["design/vga.sizes.yaml", "./design/vga.sizes.yaml", str(SIZES)])
def test_netlist_header_for_every_spelling(tmp_path, monkeypatch, spelling):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "vga.spice"
    assert cli.main(["netlist", "--sizes", spelling, "--output", str(output)]) == 0
    assert output.read_text() == NETLIST.read_text()


def test_defaults_follow_make(tmp_path, monkeypatch, capsys):
    (tmp_path / "design").mkdir()
    shutil.copy(SIZES, tmp_path / "design")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["netlist"]) == 0
    assert (tmp_path / "build" / "cells" / "vga.spice").is_file()
    assert not (tmp_path / "cells").exists()

    (tmp_path / "build" / "cells" / "vga.spice").unlink()
    assert cli.main(["layout"]) == 1
    assert "build/cells/vga.spice: no such netlist" in capsys.readouterr().err


@pytest.mark.parametrize("count", ["0", "-2"])
def test_size_refuses_a_worker_count_below_one(capsys, tmp_path, count):
    error = refused(capsys, ["size", str(ROOT / "design" / "vga.yaml"), "--workers", count,
                             "--sizes", str(tmp_path / "vga.sizes.yaml"), "--netlist", str(tmp_path / "vga.spice")])
    assert error == f"tubrel: size: --workers {count} is not a positive count"
    assert list(tmp_path.iterdir()) == []
