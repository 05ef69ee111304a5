import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from tubrel import mismatch, spice

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = spice.library()


def section(name):
    """The cards of one section of the kit's library, with whole paths, as signoff's header holds them."""
    text = LIBRARY.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in body.splitlines():
        if line.startswith(".include "):
            lines.append(f".include {LIBRARY.parent / line.split()[1]}")
        elif line.startswith(".param"):
            lines.append(line)
    return "\n".join(lines) + "\n"


# worst of the samples

def test_worst_picks_the_value_farthest_from_zero_in_either_order():
    assert mismatch.worst([0.5, -0.9]) == -0.9
    assert mismatch.worst([-0.9, 0.5]) == -0.9
    assert mismatch.worst([0.2, 0.7, -0.3]) == 0.7


def test_worst_sees_a_sample_just_past_the_limit():
    assert mismatch.worst([0.99, -1.01, 0.5]) == -1.01
    assert mismatch.worst([-0.99, 1.01]) == 1.01


def test_worst_of_no_samples_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst([])


def test_summary_names_and_spread():
    lines = mismatch.summary([{"error_r1_db": 0.4}, {"error_r1_db": -0.6}], ["error_r1_db"])
    assert lines == ["error_r1_worst_db = -0.6", "error_r1_sigma_db = 0.5", "samples = 2"]


# header rewrite

def test_mismatch_switch_and_seed_are_set():
    header = ".param MC_MM_SWITCH=0\n.include models.spice\n.option seed=1 reltol=1e-4\n.temp 0\n"
    text = mismatch.with_mismatch(header, 17)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=17 reltol=1e-4" in text
    assert "seed=1 " not in text


def test_a_header_without_a_seed_line_gets_one():
    text = mismatch.with_mismatch(".param MC_MM_SWITCH=0\n.temp 0\n", 7)
    assert text.rstrip().endswith(".option seed=7")
    assert text.count(".option seed") == 1


def test_a_switch_on_the_last_line_keeps_its_line_end_and_the_seed():
    # the switch's line end once went with the 0, which joined the seed to it and lost it
    text = mismatch.with_mismatch(".lib models.spice tt\n.param MC_MM_SWITCH=0\n", 11)
    assert text.splitlines() == [".lib models.spice tt", ".param MC_MM_SWITCH=1", ".option seed=11"]


def test_a_tie_in_worst_keeps_the_earlier_sample():
    assert mismatch.worst([0.8, -0.8]) == 0.8
    assert mismatch.worst([-0.8, 0.8]) == -0.8


def test_a_header_without_the_switch_fails():
    with pytest.raises(mismatch.MismatchError, match="MC_MM_SWITCH"):
        mismatch.with_mismatch(".include models.spice\n", 1)


def test_a_deck_without_a_title_fails():
    with pytest.raises(mismatch.MismatchError, match="title"):
        mismatch.sample_deck("vdd vdd 0 1.2\n", ".param MC_MM_SWITCH=0\n", "vga.spice", 1)


# printed figures

def test_figures_are_read():
    assert spice.figures("gain = 3.5e-01\nerror_r1_db = -2.0e-01\n", ["error_r1_db"]) == {"error_r1_db": -0.2}


@pytest.mark.parametrize("text", ["gain = 1\n", "error_r1_db = abc\n", "error_r1_db = nan\n", ""])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(spice.SpiceError):
        spice.figures(text, ["error_r1_db"])


# command line

def test_outside_signoff_it_refuses_to_run(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert mismatch.main(["benches/gain.sp", "--figure", "error_r1_db"]) == 2


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mismatch.main([str(ROOT / "benches/gain.sp"), "--figure", "error_r1_db", "--samples", "1"]) == 1


@pytest.fixture
def as_signoff(monkeypatch, tmp_path):
    """The environment that signoff gives a command bench, with a header that has the switch."""
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(ROOT / "cells/vga.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_zero_samples_fail(as_signoff, capsys):
    assert mismatch.main([str(ROOT / "benches/gain.sp"), "--figure", "error_r1_db", "--samples", "0"]) == 1
    assert "--samples 0 is not a positive count" in capsys.readouterr().err


def test_a_seed_under_one_fails(as_signoff, capsys):
    assert mismatch.main([str(ROOT / "benches/gain.sp"), "--figure", "error_r1_db", "--first-seed", "0"]) == 1
    assert "--first-seed 0 is not a positive seed" in capsys.readouterr().err


@pytest.mark.parametrize("arguments, seeds", [([], [1, 2, 3]), (["--first-seed", "1001"], [1001, 1002, 1003])])
def test_the_samples_run_the_seeds_from_the_first(as_signoff, monkeypatch, capsys, arguments, seeds):
    decks = []

    def run(deck, folder):
        decks.append(deck)
        return f"error_r1_db = {len(decks) / 10}\n"

    monkeypatch.setattr(spice, "run", run)
    assert mismatch.main([str(ROOT / "benches/gain.sp"), "--figure", "error_r1_db", "--samples", "3",
                          "--workers", "1", *arguments]) == 0
    assert [int(re.search(r"^\.option seed=(\d+)$", deck, re.M)[1]) for deck in decks] == seeds
    assert "samples = 3" in capsys.readouterr().out


# second simulation: the kit's own mismatch section with the same seed

def test_one_sample_equals_the_kits_mismatch_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(section("tt") + ".option seed=1\n.temp 27\n.param vdd=1.2\n")
    netlist = ROOT / "cells/vga.spice"
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "runs"))
    result = subprocess.run([sys.executable, "-m", "tubrel.mismatch", str(ROOT / "benches/supply.sp"), "--samples", "1",
                             "--figure", "idd_ua"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    ours = spice.figures(result.stdout, ["idd_worst_ua"])

    bench = (ROOT / "benches/supply.sp").read_text().split("\n", 1)[1]
    deck = f"* kit mismatch corner\n.lib {LIBRARY} tt_mm\n.option seed=1\n.temp 27\n.param vdd=1.2\n.include \"{netlist}\"\n{bench}"
    kit = spice.figures(spice.run(deck, tmp_path / "kit"), ["idd_ua"])["idd_ua"]
    nominal_deck = f"* nominal\n.lib {LIBRARY} tt\n.temp 27\n.param vdd=1.2\n.include \"{netlist}\"\n{bench}"
    nominal = spice.figures(spice.run(nominal_deck, tmp_path / "nominal"), ["idd_ua"])["idd_ua"]

    assert ours["idd_worst_ua"] == pytest.approx(kit, abs=1e-4)
    assert abs(kit - nominal) > 1e-4


# post scripts on each sample

def test_a_post_script_adds_its_figures(tmp_path):
    text = mismatch.post(f"{sys.executable} -c \"import os; print('thd_pct = 0.4'); print(os.environ['SIGNOFF_DIR'])\"", tmp_path)
    assert spice.figures(text, ["thd_pct"]) == {"thd_pct": 0.4}
    assert str(tmp_path) in text


def test_a_failing_post_script_fails_with_its_message(tmp_path):
    with pytest.raises(mismatch.MismatchError, match=r"failed \(measure: .*thd_out\.txt: no such file"):
        mismatch.post(f"{sys.executable} -m tubrel.measure thd thd_out.txt --frequency 1000", tmp_path)


def test_a_missing_post_program_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match=r"nokit_post"):
        mismatch.post("nokit_post --frequency 1000", tmp_path)
