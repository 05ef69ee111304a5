import re
import subprocess
from pathlib import Path

import pytest

from tubrel import netlist, simulate, spice

ROOT = Path(__file__).resolve().parent.parent

WINDOW = simulate.Row("gain_error_r1", "gain", -1.0, 1.0, "dB", True, False)
FLOOR = simulate.Row("bandwidth", "gain", 20.0, None, "kHz", True, False)
CEILING = simulate.Row("input_noise", "noise", None, 20.0, "uVrms", True, False)
OWN = simulate.Row("bandwidth_least", "gain", 20.0, None, "kHz", False, False)
STRETCH = simulate.Row("psrr", "psrr", 50.0, None, "dB", False, True)


# rows and margins

def test_the_rows_come_from_the_configuration_and_its_locked_limits():
    table = {row.name: row for row in simulate.rows()}
    assert table["supply_current"].binding and table["supply_current"].bench == "supply"
    assert table["psrr"].stretch and not table["psrr"].binding
    assert not table["bandwidth_least"].binding and not table["bandwidth_least"].stretch
    assert "area" not in table
    assert "crossings" in simulate.without_corners()


def test_a_figure_just_past_each_limit_has_a_negative_margin():
    assert WINDOW.margin(1.01) == pytest.approx(-0.01) and WINDOW.margin(0.99) == pytest.approx(0.01)
    assert WINDOW.margin(-1.01) == pytest.approx(-0.01) and WINDOW.margin(-0.99) == pytest.approx(0.01)
    assert FLOOR.margin(19.99) == pytest.approx(-0.01) and FLOOR.margin(20.01) == pytest.approx(0.01)
    assert CEILING.margin(20.01) == pytest.approx(-0.01) and CEILING.margin(19.99) == pytest.approx(0.01)


def test_the_tightest_figure_of_a_corner_is_kept_in_either_order():
    values = [("tt_0c ratio=1", 64.5), ("tt_0c ratio=10", 81.3)]
    assert simulate.tightest(STRETCH, values) == ("tt_0c ratio=1", 64.5)
    assert simulate.tightest(STRETCH, values[::-1]) == ("tt_0c ratio=1", 64.5)
    assert simulate.tightest(WINDOW, [("a", 0.6), ("b", -0.7)]) == ("b", -0.7)
    assert simulate.tightest(WINDOW, [("b", -0.7), ("a", 0.6)]) == ("b", -0.7)
    assert simulate.tightest(WINDOW, [("a", -0.7), ("b", 0.7)]) == ("a", -0.7)
    with pytest.raises(simulate.SimulateError, match=r"no figures"):
        simulate.tightest(WINDOW, [])


# the model's tolerance

def test_a_prediction_just_past_a_quarter_misses_the_model():
    assert simulate.model_miss(FLOOR, 126, 100) and not simulate.model_miss(FLOOR, 124, 100)
    assert simulate.model_miss(FLOOR, 74, 100) and not simulate.model_miss(FLOOR, 76, 100)
    # a quarter of a window of 2 dB
    assert simulate.model_miss(WINDOW, 0.45, -0.06) and not simulate.model_miss(WINDOW, 0.45, -0.04)


def test_a_prediction_that_cannot_be_compared_fails():
    with pytest.raises(simulate.SimulateError, match=r"cannot be compared"):
        simulate.model_miss(FLOOR, float("nan"), 100)
    with pytest.raises(simulate.SimulateError, match=r"no scale"):
        simulate.model_miss(FLOOR, 10, 0)


def test_each_miss_is_sorted_by_its_kind():
    table = [WINDOW, FLOOR, OWN, STRETCH]
    corners = ["tt_0c"]
    figures = {("gain_error_r1", "tt_0c"): ("tt_0c", 1.02), ("bandwidth", "tt_0c"): ("tt_0c", 90.0),
               ("bandwidth_least", "tt_0c"): ("tt_0c", 16.0), ("psrr", "tt_0c"): ("tt_0c ratio=1", 49.0)}
    predictions = {("gain_error_r1", "tt_0c"): 0.95, ("bandwidth", "tt_0c"): 60.0}
    verdict = simulate.compare(table, predictions, figures, corners)
    assert verdict.binding == ["gain_error_r1 at tt_0c: simulated 1.02 dB, at least -1, at most 1 (binding row)"]
    assert verdict.model == ["bandwidth at tt_0c: predicted 60 kHz against 90 simulated"]
    assert [text.split(":")[0] for text in verdict.own] == ["bandwidth_least at tt_0c", "psrr at tt_0c ratio=1"]
    assert sum("not predicted" in line for line in verdict.lines) == 2


def test_a_binding_row_that_only_the_prediction_misses_is_a_miss():
    figures = {("bandwidth", "tt_0c"): ("tt_0c", 22.0)}
    verdict = simulate.compare([FLOOR], {("bandwidth", "tt_0c"): 19.0}, figures, ["tt_0c"])
    assert verdict.binding == ["bandwidth at tt_0c: predicted 19 kHz, at least 20"]
    assert simulate.predicted_misses([FLOOR, OWN], {("bandwidth_least", "tt_0c"): 10.0}) == []


# values.csv

def test_values_are_read_by_row(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\npsrr,tt_0c ratio=1,64.5,dB,schematic\n"
                                         "psrr,tt_0c ratio=10,81.3,dB,schematic\n")
    assert simulate.read_values(tmp_path / "values.csv") == {"psrr": [("tt_0c ratio=1", 64.5), ("tt_0c ratio=10", 81.3)]}


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "expected the columns"),
    ("name,value\n", "expected the columns"),
    ("row,where,value,unit,netlist\npsrr,tt_0c\n", ":2: expected at least 3 columns"),
    ("row,where,value,unit,netlist\npsrr,tt_0c,6x.5,dB,schematic\n", ":2: '6x.5' is not a number"),
    ("row,where,value,unit,netlist\npsrr,tt_0c,nan,dB,schematic\n", "not a finite number"),
])
def test_a_missing_or_garbled_values_file_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "values.csv").write_text(text)
    with pytest.raises(simulate.SimulateError, match=re.escape(message)):
        simulate.read_values(tmp_path / "values.csv")


# the runs

def test_cores_held_by_a_heavy_job_are_given_back():
    cores = simulate.Cores(2)
    assert cores.take(3) == 2 and cores.free == 0
    cores.give(2)
    assert cores.take(1) == 1 and cores.free == 1


def test_a_failing_signoff_sim_fails_with_its_message(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "command", lambda *arguments: ["sh", "-c", "echo 'nokit: no such kit' >&2; exit 2"])
    with pytest.raises(simulate.SimulateError, match=r"signoff sim \w+ at tt_0c failed \(nokit: no such kit\)"):
        simulate.run(ROOT / "cells" / "vga.spice", ["tt_0c"], tmp_path, 2, report=lambda line: None)


def test_nothing_to_run_fails(tmp_path):
    with pytest.raises(simulate.SimulateError, match=r"no bench and corner"):
        simulate.run(ROOT / "cells" / "vga.spice", ["tt_0c"], tmp_path, 2, benches=["nokit_bench"])
    with pytest.raises(simulate.SimulateError, match=r"no bench and corner"):
        simulate.run(ROOT / "cells" / "vga.spice", [], tmp_path, 2)


def test_a_run_that_leaves_no_values_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "command", lambda *arguments: ["true"])
    with pytest.raises(simulate.SimulateError, match=r"values.csv: no such file"):
        simulate.run(ROOT / "cells" / "vga.spice", ["tt_0c"], tmp_path, 2, report=lambda line: None)


# second simulation: the supply bench through signoff sim against the same deck run here

def test_the_supply_figure_equals_a_direct_run_of_its_deck(tmp_path):
    candidate = tmp_path / "vga.spice"
    netlist.build(ROOT / "design" / "vga.sizes.yaml", candidate)
    lines = []
    figures = simulate.run(candidate, ["ss_0c"], tmp_path / "sim", 1, report=lines.append, benches=["supply"])
    assert lines == [line for line in lines if re.fullmatch(r"\[1/1\] supply at ss_0c, \d+ s", line)] and lines

    bench = (ROOT / "benches" / "supply.sp").read_text().split("\n", 1)[1]
    deck = f"* direct\n.lib \"{spice.library()}\" ss\n.temp 0\n.param vdd=1.2\n.include \"{candidate}\"\n{bench}"
    direct = spice.figures(spice.run(deck, tmp_path / "direct"), ["idd_ua"])["idd_ua"]
    assert figures["supply_current", "ss_0c"] == ("ss_0c", pytest.approx(direct, rel=1e-4))
