import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from tubrel import measure, netlist, spice

ROOT = Path(__file__).resolve().parent.parent


def sine(periods=4, points=256, frequency=1e3, second=0.0, third=0.0, offset=0.55, closed=True):
    count = periods * points + (1 if closed else 0)
    times = 2e-3 + numpy.arange(count) / (frequency * points)
    phase = 2 * math.pi * frequency * times
    values = offset + 0.08 * (numpy.sin(phase) + second * numpy.sin(2 * phase + 0.3) + third * numpy.sin(3 * phase + 1.1))
    return times, values


def write_record(path, times, values):
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(times, values)))


# THD of synthetic records

def test_a_one_percent_third_harmonic_reads_one_percent():
    times, values = sine(third=0.01)
    assert 100 * measure.thd(measure.harmonics(times, values, 1e3)) == pytest.approx(1.0, rel=0.02)


def test_a_0p3_percent_second_harmonic_reads_0p3_percent():
    times, values = sine(second=0.003)
    assert 100 * measure.thd(measure.harmonics(times, values, 1e3)) == pytest.approx(0.3, rel=0.02)


def test_both_harmonics_add_in_power():
    times, values = sine(second=0.003, third=0.01)
    assert 100 * measure.thd(measure.harmonics(times, values, 1e3)) == pytest.approx(math.hypot(0.3, 1.0), rel=0.02)


def test_a_record_without_the_closing_sample_reads_the_same():
    times, values = sine(third=0.01, closed=False)
    assert 100 * measure.thd(measure.harmonics(times, values, 1e3)) == pytest.approx(1.0, rel=0.02)


def test_a_record_that_is_not_whole_periods_fails():
    times, values = sine(third=0.01)
    with pytest.raises(measure.MeasureError, match=r"not a whole number"):
        measure.harmonics(times[:-100], values[:-100], 1e3)


def test_a_record_a_ten_thousandth_of_a_period_long_fails():
    times, values = sine(third=0.01)
    with pytest.raises(measure.MeasureError, match=r"not a whole number"):
        measure.harmonics(times * (1 + 1e-4), values, 1e3)


def test_a_record_at_another_frequency_fails():
    times, values = sine(third=0.01)
    with pytest.raises(measure.MeasureError, match=r"not a whole number"):
        measure.harmonics(times, values, 1.1e3)


def test_a_record_of_two_samples_fails():
    times, values = sine()
    with pytest.raises(measure.MeasureError, match=r"too short"):
        measure.harmonics(times[:2], values[:2], 1e3)


def test_a_record_shorter_than_a_period_fails():
    times, values = sine(periods=1, points=256)
    with pytest.raises(measure.MeasureError, match=r"not a whole number|no whole period"):
        measure.harmonics(times[:128], values[:128], 1e3)


def test_too_few_samples_a_period_for_the_harmonics_fail():
    times, values = sine(periods=4, points=20)
    with pytest.raises(measure.MeasureError, match=r"too few for 10 harmonics"):
        measure.harmonics(times, values, 1e3, count=10)
    times, values = sine(periods=4, points=21, third=0.01)
    assert 100 * measure.thd(measure.harmonics(times, values, 1e3, count=10)) == pytest.approx(1.0, rel=0.02)


def test_unevenly_spaced_samples_fail():
    times, values = sine()
    times[10] += 1e-7
    with pytest.raises(measure.MeasureError, match=r"not uniformly spaced"):
        measure.harmonics(times, values, 1e3)


def test_a_flat_record_has_no_thd():
    times, _ = sine()
    with pytest.raises(measure.MeasureError, match=r"fundamental is zero"):
        measure.thd(measure.harmonics(times, numpy.full(len(times), 0.55), 1e3))


# reading wrdata files

def test_the_post_script_prints_thd(tmp_path, monkeypatch, capsys):
    times, values = sine(third=0.01)
    write_record(tmp_path / "thd_out.txt", times, values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd", "thd_out.txt", "--frequency", "1000"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(printed["thd_pct"]) == pytest.approx(1.0, rel=0.02)
    assert float(printed["hd3_dbc"]) == pytest.approx(-40, abs=0.2)


def test_a_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd", "thd_out.txt", "--frequency", "1000"]) == 1
    assert "thd_out.txt: no such file" in capsys.readouterr().err


def test_a_garbled_record_fails_with_its_line(tmp_path, monkeypatch, capsys):
    times, values = sine()
    write_record(tmp_path / "thd_out.txt", times, values)
    lines = (tmp_path / "thd_out.txt").read_text().splitlines()
    lines[7] = " 2.0273e-03  nan(ind) "
    (tmp_path / "thd_out.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd", "thd_out.txt", "--frequency", "1000"]) == 1
    assert "thd_out.txt:8:" in capsys.readouterr().err


def test_a_record_with_a_missing_column_fails(tmp_path):
    (tmp_path / "out.txt").write_text(" 1.0e-03  0.5 \n 2.0e-03 \n")
    with pytest.raises(measure.MeasureError, match=r"out\.txt:2: expected 2 columns, found 1"):
        measure.read_columns(tmp_path / "out.txt", 2)


def test_an_empty_record_fails(tmp_path):
    (tmp_path / "out.txt").write_text("\n")
    with pytest.raises(measure.MeasureError, match=r"no data"):
        measure.read_columns(tmp_path / "out.txt", 2)


def test_a_value_that_is_not_finite_fails(tmp_path):
    (tmp_path / "out.txt").write_text(" 1.0e-03  inf \n")
    with pytest.raises(measure.MeasureError, match=r"not finite"):
        measure.read_columns(tmp_path / "out.txt", 2)


# noise integration

def log_grid(low=100.0, high=1e4, per_decade=20):
    return numpy.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)


def test_a_white_spectrum_integrates_to_the_hand_figure():
    frequencies = log_grid()
    density = numpy.full(len(frequencies), 100e-9)
    # 100 nV/sqrt(Hz) over 9,900 Hz
    assert measure.integrate(frequencies, density, 100, 1e4) == pytest.approx(100e-9 * math.sqrt(9900), rel=1e-9)


def test_a_flicker_spectrum_integrates_to_the_hand_figure():
    frequencies = log_grid()
    density = 1e-6 / numpy.sqrt(frequencies)
    # 1e-12/f V^2/Hz over two decades is 1e-12 ln(100)
    assert measure.integrate(frequencies, density, 100, 1e4) == pytest.approx(math.sqrt(1e-12 * math.log(100)), rel=1e-9)


def test_a_spectrum_short_of_the_band_fails():
    frequencies = log_grid(100, 5e3)
    with pytest.raises(measure.MeasureError, match=r"not over the band 100 to 10000 Hz"):
        measure.integrate(frequencies, numpy.full(len(frequencies), 1e-8), 100, 1e4)


def test_a_spectrum_past_the_band_fails():
    frequencies = log_grid(10, 1e4)
    with pytest.raises(measure.MeasureError, match=r"not over the band"):
        measure.integrate(frequencies, numpy.full(len(frequencies), 1e-8), 100, 1e4)


def test_a_spectrum_out_of_order_fails():
    frequencies = log_grid()[::-1]
    with pytest.raises(measure.MeasureError, match=r"not positive and increasing"):
        measure.integrate(frequencies, numpy.full(len(frequencies), 1e-8), 100, 1e4)


def test_a_negative_density_fails():
    frequencies = log_grid()
    density = numpy.full(len(frequencies), 1e-8)
    density[3] = -1e-8
    with pytest.raises(measure.MeasureError, match=r"negative density"):
        measure.integrate(frequencies, density, 100, 1e4)


def test_the_post_script_prints_the_noise(tmp_path, monkeypatch, capsys):
    frequencies = log_grid()
    write_record(tmp_path / "noise_in.txt", frequencies, numpy.full(len(frequencies), 100e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise", "noise_in.txt", "--band", "100", "10000"]) == 0
    assert re.search(r"^vn_uvrms = 9\.9498", capsys.readouterr().out, re.M)


def test_a_garbled_spectrum_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise_in.txt").write_text(" 1.0e+02  1.0e-07 \n 1.1e+02 Error \n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["noise", "noise_in.txt", "--band", "100", "10000"]) == 1
    assert "noise_in.txt:2:" in capsys.readouterr().err


# per-device contributions

SUMMARY = """inoise_total = 5.0000000000e-06
inoise_total.m.xdut.xota1.xpair_p.msky130_fd_pr__nfet_03v3_nvt = 3.0000000000e-06
inoise_total.m.xdut.xota1.xpair_p.msky130_fd_pr__nfet_03v3_nvt.1overf = 1.0000000000e-06
inoise_total.m.xdut.xota1.xpair_p.msky130_fd_pr__nfet_03v3_nvt.id = 2.8000000000e-06
inoise_total.m.xdut.xota2.xpair_p.msky130_fd_pr__nfet_03v3_nvt = 0.0000000000e+00
inoise_total.m.xdut.xota2.xpair_p.msky130_fd_pr__nfet_03v3_nvt.1overf = 0.0000000000e+00
inoise_total.m.xdut.xota4.xmirror_n.msky130_fd_pr__nfet_01v8_lvt = 4.0000000000e-06
inoise_total.m.xdut.xota4.xmirror_n.msky130_fd_pr__nfet_01v8_lvt.1overf = 5.0000000000e-07
"""


def test_contributions_add_up_to_the_total_and_group_by_device():
    devices, flicker, total = measure.contributions(SUMMARY)
    assert total == 5e-6
    groups = measure.roles(devices)
    assert groups == {"ota1_pair_p": pytest.approx(3e-6), "ota2_mirror_n": pytest.approx(4e-6)}
    assert measure.roles(flicker)["ota1_pair_p"] == pytest.approx(1e-6)


def test_the_largest_contribution_is_printed_first_in_either_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    lines = SUMMARY.splitlines()
    for order in (lines, [lines[0]] + lines[6:] + lines[1:6]):
        (tmp_path / "run.log").write_text("\n".join(order) + "\n")
        assert measure.main(["contributions"]) == 0
        printed = re.findall(r"^(\w+)_uvrms = ", capsys.readouterr().out, re.M)
        assert printed[0] == "ota2_mirror_n"


def test_contributions_that_miss_the_total_fail():
    with pytest.raises(measure.MeasureError, match=r"add up to"):
        measure.contributions(SUMMARY.replace("inoise_total = 5.0", "inoise_total = 5.2"))


def test_a_summary_without_devices_or_total_fails():
    with pytest.raises(measure.MeasureError, match=r"no device contributions"):
        measure.contributions("inoise_total = 1e-6\n")
    with pytest.raises(measure.MeasureError, match=r"no inoise_total"):
        measure.contributions(SUMMARY.split("\n", 1)[1])


def test_a_garbled_contribution_fails():
    with pytest.raises(measure.MeasureError, match=r"is not a number"):
        measure.contributions(SUMMARY.replace("= 4.0000000000e-06", "= 4.0O00e-06"))


# second simulations of the VGA on the schematic at tt_0c

def signoff_sim(bench, corner="tt_0c"):
    netlist.build(ROOT / "design" / "vga.sizes.yaml", ROOT / "build" / "cells" / "vga.spice")
    result = subprocess.run(["signoff", "sim", "signoff/vga.toml", bench, "--corner", corner, "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    # signoff sim exits 1 when a row is missed, so the printed figures decide
    figures = dict(re.findall(r"\b(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)", result.stdout))
    assert figures, result.stdout + result.stderr
    return {name: float(value) for name, value in figures.items()}, ROOT / "build" / "signoff" / f"vga.sim.{bench}" / "spec" / bench / corner


def test_thd_agrees_with_ngspice_fourier_on_the_same_waveform():
    figures, folder = signoff_sim("thd")
    fourier = float(re.search(r"THD:\s*(\S+)\s*%", (folder / "run.log").read_text())[1])
    assert figures["thd_pct"] == pytest.approx(fourier, rel=0.02)


def test_noise_agrees_with_narrower_noise_runs_added_by_hand(tmp_path):
    figures, folder = signoff_sim("noise")
    shutil.copytree(folder, tmp_path / "run")
    deck = (tmp_path / "run" / "run.sp").read_text()
    head = deck[:deck.index(".control")].replace(".include cells.spice", f".include {tmp_path / 'run' / 'cells.spice'}")

    # three bands on a linear grid, each integrated by ngspice, added in power here
    power = 0.0
    for number, (low, high) in enumerate(((100, 1e3), (1e3, 3e3), (3e3, 1e4))):
        control = (f".control\nnoise v(out, vref) vin lin 200 {low} {high} 1\nsetplot noise2\n"
                   f"let band_v = inoise_total\nprint band_v\n.endc\n.end\n")
        text = spice.run(head + control, tmp_path / f"band_{number}")
        power += spice.figures(text, ["band_v"])["band_v"] ** 2
    assert figures["vn_uvrms"] == pytest.approx(1e6 * math.sqrt(power), rel=0.03)


# the least, greatest or worst of printed figures

def test_pick_finds_the_least_greatest_and_worst_in_either_order():
    values = [("a", 16.0), ("b", -36.8), ("c", 84.1)]
    for order in (values, values[::-1]):
        assert measure.pick(order, "least") == ("b", -36.8)
        assert measure.pick(order, "greatest") == ("c", 84.1)
        assert measure.pick(order, "worst") == ("c", 84.1)
    assert measure.pick([("a", 0.6), ("b", -0.7)], "worst") == ("b", -0.7)
    assert measure.pick([("b", -0.7), ("a", 0.6)], "worst") == ("b", -0.7)


def test_a_tie_keeps_the_earlier_figure():
    assert measure.pick([("a", -1.0), ("b", 1.0)], "worst") == ("a", -1.0)
    assert measure.pick([("a", 2.0), ("b", 2.0)], "least") == ("a", 2.0)


def test_pick_of_nothing_or_an_unknown_rule_fails():
    with pytest.raises(measure.MeasureError, match=r"no figures"):
        measure.pick([], "least")
    with pytest.raises(measure.MeasureError, match=r"not least, greatest or worst"):
        measure.pick([("a", 1.0)], "median")


def test_the_pick_post_script_reads_the_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("bw_r0p5_khz = 1.98e+01\nbw_r1_khz = 3.6e+01\nbw_khz = 2.01e+01\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pick", "least", "run.log", "--name", "bw_least_khz", "bw_r1_khz", "bw_khz", "bw_r0p5_khz"]) == 0
    assert capsys.readouterr().out == "bw_least_khz = 19.8\n"


@pytest.mark.parametrize("log, message", [
    ("bw_khz = 20\n", "no value printed for bw_r1_khz"),
    ("bw_khz = 20\nbw_r1_khz = 3.6e+0x\n", "is not a number"),
    ("bw_khz = 20\nbw_r1_khz = 36\nbw_khz = 21\n", "printed more than once"),
    ("bw_khz = 20\nbw_r1_khz = nan\n", "not a finite number"),
])
def test_a_missing_garbled_or_repeated_figure_fails(tmp_path, monkeypatch, capsys, log, message):
    (tmp_path / "run.log").write_text(log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pick", "least", "run.log", "--name", "bw_least_khz", "bw_r1_khz", "bw_khz"]) == 1
    assert message in capsys.readouterr().err


def test_a_missing_log_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pick", "worst", "run.log", "--name", "error_worst_db", "error_r1_db"]) == 1
    assert "run.log: no such file" in capsys.readouterr().err


# THD of several records

def test_the_worst_of_two_records_is_their_greater_thd_in_either_order(tmp_path, monkeypatch, capsys):
    for name, third in (("thd_cm0p45.txt", 0.003), ("thd_cm0p65.txt", 0.01)):
        write_record(tmp_path / name, *sine(third=third))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for order in (["thd_cm0p45.txt", "thd_cm0p65.txt"], ["thd_cm0p65.txt", "thd_cm0p45.txt"]):
        assert measure.main(["thd", *order, "--frequency", "1000"]) == 0
        printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
        assert float(printed["thd_cm0p45_pct"]) == pytest.approx(0.3, rel=0.02)
        assert float(printed["thd_worst_pct"]) == pytest.approx(1.0, rel=0.02)


def test_two_records_of_one_name_fail(tmp_path, monkeypatch, capsys):
    (tmp_path / "a").mkdir()
    write_record(tmp_path / "thd_x.txt", *sine(third=0.01))
    write_record(tmp_path / "a" / "thd_x.txt", *sine(third=0.01))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["thd", "thd_x.txt", "a/thd_x.txt", "--frequency", "1000"]) == 1
    assert "same figure name" in capsys.readouterr().err
