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
    with pytest.raises(sizes.SizesError, match=r"template vga\.spice\.j2 not found"):
        netlist.render(committed, templates=tmp_path / "absent")


def test_garbled_template(tmp_path, committed):
    (tmp_path / "vga.spice.j2").write_text("* top\n{% for k in range(2) %}\nx{{ k }}\n")
    with pytest.raises(sizes.SizesError, match=r"vga\.spice\.j2:\d+: "):
        netlist.render(committed, templates=tmp_path)


def test_committed_netlist_is_current(committed):
    rendered = netlist.render(committed, "design/vga.sizes.yaml")
    assert NETLIST.read_text() == rendered, "cells/vga.spice differs from the sizes, run make views"
