import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tubrel import crossings, netlist, spice

ROOT = Path(__file__).resolve().parent.parent


# points

def test_a_point_reads_process_temperature_and_supply():
    point = crossings.parse_point("sf:0:1.08")
    assert (point.process, point.temp, point.vdd, point.name) == ("sf", 0, 1.08, "sf_0c_1v08")
    assert crossings.parse_point("fs:50:1.2").name == "fs_50c"


@pytest.mark.parametrize("text", ["nokit:0:1.2", "sf:0", "sf:cold:1.2", "sf:0:1.2:3", ""])
def test_a_garbled_point_fails(text):
    with pytest.raises(crossings.CrossingError, match=r"is not PROCESS:TEMP:VDD"):
        crossings.parse_point(text)


def test_a_supply_outside_the_range_fails():
    with pytest.raises(crossings.CrossingError, match=r"outside 0\.5 to 2 V"):
        crossings.parse_point("ss:0:12")


def test_the_header_takes_the_kits_section_of_the_process():
    deck = crossings.point_deck("* title\nxdut a b vga\n", "/tmp/vga.spice", crossings.parse_point("fs:50:1.08"))
    assert re.search(r"^\.lib \"\S+sky130\.lib\.spice\" fs$", deck, re.M)
    assert ".temp 50\n.param vdd=1.08\n" in deck
    assert deck.startswith("* title (fs_50c_1v08)\n")


def test_a_deck_without_a_title_fails():
    with pytest.raises(crossings.CrossingError, match=r"title"):
        crossings.point_deck("vdd vdd 0 1.2\n", "/tmp/vga.spice", crossings.parse_point("sf:0:1.2"))


# least and worst over the points

def test_least_picks_the_smallest_in_either_order():
    assert crossings.least([24.1, 18.0]) == 18.0
    assert crossings.least([18.0, 24.1]) == 18.0
    assert crossings.least([20.01, 19.99, 25]) == 19.99


def test_least_of_nothing_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.least([])


def test_the_summary_names_each_point_and_the_worst():
    points = [crossings.parse_point("sf:0:1.2"), crossings.parse_point("ss:0:1.08")]
    results = [(points[0], {"error_r10_db": -0.7, "range_db": 24.4}), (points[1], {"error_r10_db": -1.01, "range_db": 19.9})]
    lines = crossings.summary(results, ["error_r10_db"], ["range_db"])
    assert "sf_0c_error_r10_db = -0.7" in lines
    assert "ss_0c_1v08_range_db = 19.9" in lines
    assert "error_r10_worst_db = -1.01" in lines
    assert "range_least_db = 19.9" in lines
    reverse = crossings.summary(results[::-1], ["error_r10_db"], ["range_db"])
    assert "error_r10_worst_db = -1.01" in reverse and "range_least_db = 19.9" in reverse


# command line

def test_outside_signoff_it_refuses_to_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert crossings.main(["benches/gain.sp", "--point", "sf:0:1.2", "--worst", "error_r1_db"]) == 2


def test_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert crossings.main([str(ROOT / "benches/gain.sp"), "--point", "sf:0:1.2", "--worst", "error_r1_db"]) == 1
    assert "missing.spice: no such file" in capsys.readouterr().err


def test_a_point_given_twice_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells/vga.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert crossings.main([str(ROOT / "benches/gain.sp"), "--point", "sf:0:1.2", "--point", "sf:0:1.2",
                           "--worst", "error_r1_db"]) == 1
    assert "given twice" in capsys.readouterr().err


def test_no_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells/vga.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert crossings.main([str(ROOT / "benches/gain.sp"), "--point", "sf:0:1.2"]) == 1


# second simulation: one point against signoff sim at a corner it knows

def test_a_point_agrees_with_signoff_sim_at_the_same_corner_and_supply(tmp_path):
    netlist.build(ROOT / "design" / "vga.sizes.yaml", ROOT / "build" / "cells" / "vga.spice")
    result = subprocess.run(["signoff", "sim", "signoff/vga.toml", "gain", "--corner", "ss_0c", "--schematic",
                             "--at", "vdd=1.08"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    theirs = {name: float(value) for name, value in
              re.findall(r"\b(error_r10_db|range_db|bw_least_khz)=(-?[\d.]+)", result.stdout)}
    assert len(theirs) == 3, result.stdout + result.stderr

    environment = {"SIGNOFF_NETLIST": str(ROOT / "build" / "cells" / "vga.spice"), "SIGNOFF_DIR": str(tmp_path)}
    ours = subprocess.run([sys.executable, "-m", "tubrel.crossings", "benches/gain.sp", "--point", "ss:0:1.08",
                           "--worst", "error_r10_db", "--least", "range_db", "--least", "bw_least_khz", "--post",
                           f"{sys.executable} -m tubrel.measure pick least run.log --name bw_least_khz "
                           "bw_r0p5_khz bw_r1_khz bw_r3p16_khz bw_khz"],
                          cwd=ROOT, env={**os.environ, **environment}, capture_output=True, text=True, timeout=300)
    assert ours.returncode == 0, ours.stderr
    figures = spice.figures(ours.stdout, ["ss_0c_1v08_error_r10_db", "ss_0c_1v08_range_db", "ss_0c_1v08_bw_least_khz"])
    assert figures["ss_0c_1v08_error_r10_db"] == pytest.approx(theirs["error_r10_db"], abs=0.01)
    assert figures["ss_0c_1v08_range_db"] == pytest.approx(theirs["range_db"], abs=0.01)
    # the post script's least bandwidth, against signoff's run of the gain bench's post
    assert figures["ss_0c_1v08_bw_least_khz"] == pytest.approx(theirs["bw_least_khz"], rel=0.001)
