import copy
import re
from pathlib import Path

import pytest

from tubrel import netlist, sizes

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "vga.sizes.yaml"
NETLIST = ROOT / "cells" / "vga.spice"


@pytest.fixture
def committed():
    return sizes.load(SIZES)


def instances(text):
    return [line for line in text.splitlines() if line.startswith("x")]


def test_top_subckt(committed):
    lines = netlist.render(committed).splitlines()
    assert ".subckt vga vdd vss inp inn vref out iin1 iin2" in lines


def test_four_ota_cells(committed):
    cells = [line for line in instances(netlist.render(committed)) if line.split()[-1] == "vga_ota"]
    assert len(cells) == 4


def test_no_multiplier(committed):
    assert [line for line in instances(netlist.render(committed)) if re.search(r"\sm=", line)] == []


def test_tail_units_follow_sizes(committed):
    changed = copy.deepcopy(committed)
    changed["bank"]["ota2_tail_units"] = 8
    tails = [line for line in netlist.render(changed).splitlines() if line.startswith("xtail4_")]
    assert len(tails) == 8


def test_missing_templates(tmp_path, committed):
    with pytest.raises(sizes.SizesError, match=r"^design/vga\.sizes\.yaml: cell 'vga': template vga\.spice\.j2 not found"):
        netlist.render(committed, templates=tmp_path / "absent")


def test_cell_picks_the_top_template(tmp_path, committed):
    (tmp_path / "amp.spice.j2").write_text("* amp\n.subckt amp a b\n.ends amp\n")
    assert netlist.render(dict(committed, cell="amp"), templates=tmp_path).startswith("* amp\n")


def test_top_template_must_hold_its_cell(tmp_path, committed):
    (tmp_path / "vga.spice.j2").write_text("* top\n.subckt amp a b\n.ends amp\n")
    with pytest.raises(sizes.SizesError, match=r"vga\.spice\.j2: no \.subckt vga, which design/vga\.sizes\.yaml names"):
        netlist.render(committed, templates=tmp_path)


def test_undefined_name_in_an_included_template(tmp_path, committed):
    (tmp_path / "vga.spice.j2").write_text('* top\n{% include "ota.spice.j2" %}\n.subckt vga a\n.ends vga\n')
    (tmp_path / "ota.spice.j2").write_text("* ota\nxpair {{ s.ota.pairr.w }}\n")
    with pytest.raises(sizes.SizesError) as error:
        netlist.render(committed, templates=tmp_path)
    assert str(error.value) == f"{tmp_path / 'ota.spice.j2'}:2: 'dict object' has no attribute 'pairr'"


def test_undefined_name_in_a_macro(tmp_path, committed):
    (tmp_path / "vga.spice.j2").write_text('{% from "macros.j2" import fet %}\n{{ fet(s.ota.pair) }}\n')
    (tmp_path / "macros.j2").write_text("{% macro fet(size) %}\n{{ size.m }}\n{% endmacro %}\n")
    with pytest.raises(sizes.SizesError, match=rf"^{re.escape(str(tmp_path / 'macros.j2'))}:2: .*'m'"):
        netlist.render(committed, templates=tmp_path)


def test_binary_template(tmp_path, committed):
    (tmp_path / "vga.spice.j2").write_text('* top\n{% include "ota.spice.j2" %}\n')
    (tmp_path / "ota.spice.j2").write_bytes(b"* ota \xff\n")
    with pytest.raises(sizes.SizesError, match=rf"^{re.escape(str(tmp_path / 'ota.spice.j2'))}: not UTF-8 text"):
        netlist.render(committed, templates=tmp_path)


def test_garbled_template(tmp_path, committed):
    (tmp_path / "vga.spice.j2").write_text("* top\n{% for k in range(2) %}\nx{{ k }}\n")
    with pytest.raises(sizes.SizesError, match=r"vga\.spice\.j2:\d+: "):
        netlist.render(committed, templates=tmp_path)


def test_committed_netlist_is_current(committed):
    rendered = netlist.render(committed, "design/vga.sizes.yaml")
    assert NETLIST.read_text() == rendered, "cells/vga.spice differs from the sizes, run make views"


@pytest.mark.parametrize("spelling", ["design/vga.sizes.yaml", "./design/vga.sizes.yaml", "design/../design//vga.sizes.yaml", str(SIZES)])
def test_header_names_the_sizes_from_the_root(tmp_path, monkeypatch, spelling):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "vga.spice"
    netlist.build(spelling, output)
    assert output.read_text() == NETLIST.read_text()


def test_header_from_another_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT / "design")
    assert netlist.repository_path("vga.sizes.yaml") == "design/vga.sizes.yaml"


def test_output_that_is_a_folder(tmp_path):
    with pytest.raises(IsADirectoryError) as error:
        netlist.write(tmp_path, "* vga\n")
    assert error.value.filename == str(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_output_under_a_file(tmp_path):
    plain = tmp_path / "plain"
    plain.write_text("kept\n")
    with pytest.raises(NotADirectoryError) as error:
        netlist.write(plain / "cells" / "vga.spice", "* vga\n")
    assert error.value.filename == str(plain)
    assert plain.read_text() == "kept\n"


def test_failed_write_leaves_nothing(tmp_path, monkeypatch):
    def refuse(self, target):
        raise PermissionError(13, "Permission denied", str(self))

    monkeypatch.setattr(Path, "replace", refuse)
    with pytest.raises(OSError) as error:
        netlist.write(tmp_path / "vga.spice", "* vga\n")
    assert error.value.filename == str(tmp_path / "vga.spice")
    assert list(tmp_path.iterdir()) == []
