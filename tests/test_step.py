import math
import re

import numpy
import pytest

from tubrel import measure, spice

# the bench's schedule: ramp up at 0.2 ms, hold, ramp down at 2.7 ms, hold to 5.2 ms
UP = (0.2e-3, 1.2e-3)
DOWN = (2.7e-3, 3.7e-3)
END = 5.2e-3
STEP = 0.5e-6


def control(times, ramps=(UP, DOWN), levels=(1.0, 10.0)):
    low, high = levels
    value = numpy.full(len(times), low)
    for number, (start, end) in enumerate(ramps):
        rising = number % 2 == 0
        frm, to = (low, high) if rising else (high, low)
        inside = (times >= start) & (times <= end)
        value[inside] = frm + (to - frm) * (times[inside] - start) / (end - start)
        value[times > end] = to
    return value


def single_pole(times, ramps, levels, taus):
    """A departure that starts at the first level and moves to the next after each ramp's end,
    with one time constant per ramp."""
    departure = numpy.full(len(times), levels[0])
    for number, ((_, end), tau) in enumerate(zip(ramps, taus)):
        before, after = levels[number % 2], levels[(number + 1) % 2]
        later = times >= end
        departure[later] = after + (before - after) * numpy.exp(-(times[later] - end) / tau)
    return departure


def signal_record(taus=(40e-6, 40e-6), ramps=(UP, DOWN), end=END, levels=(10e-3, 100e-3)):
    times = numpy.arange(0, end + STEP / 2, STEP)
    departure = single_pole(times, ramps, levels, taus)
    return numpy.column_stack([times, control(times, ramps), 0.55 + departure, numpy.full(len(times), 0.55)])


def quiet_record(bump=3e-3, spike=150e-3):
    times = numpy.arange(0, 5.6e-3 + STEP / 2, STEP)
    ramps = (UP, DOWN, (5.2e-3, 5.201e-3), (5.4e-3, 5.401e-3))
    out = numpy.full(len(times), 0.5498)
    out += bump * numpy.exp(-((times - 0.5e-3) / 50e-6) ** 2)
    # a kick that starts at the step and peaks 2 us later
    late = numpy.clip((times - 5.2e-3) / 2e-6, 0, None)
    out += spike * late * numpy.exp(1 - late)
    return numpy.column_stack([times, control(times, ramps), out, numpy.full(len(times), 0.55)])


def hand_settling(ratio, tau):
    """1 dB settling of a single pole moving from ratio times its final level."""
    edge = 10 ** (-1 / 20) if ratio < 1 else 10 ** (1 / 20)
    return tau * math.log((1 - ratio) / (1 - edge))


# settling against a hand calculation

def test_a_single_pole_settles_in_its_hand_figure_up_and_down():
    figures = measure.step_figures(signal_record(), quiet_record())
    assert figures["settle_up_us"] == pytest.approx(1e6 * hand_settling(0.1, 40e-6), rel=0.01)
    assert figures["settle_down_us"] == pytest.approx(1e6 * hand_settling(10, 40e-6), rel=0.01)
    assert figures["settle_us"] == figures["settle_down_us"]


def test_the_slower_ramp_is_the_settling_figure_in_either_order():
    for taus in ((40e-6, 100e-6), (100e-6, 40e-6)):
        figures = measure.step_figures(signal_record(taus=taus), quiet_record())
        assert figures["settle_us"] == pytest.approx(max(figures["settle_up_us"], figures["settle_down_us"]))
    slow_up = measure.step_figures(signal_record(taus=(100e-6, 40e-6)), quiet_record())
    assert slow_up["settle_up_us"] == pytest.approx(1e6 * hand_settling(0.1, 100e-6), rel=0.01)


def test_the_slowest_of_two_ramps_up_is_kept_in_either_order():
    ramps = (UP, DOWN, (5.2e-3, 6.2e-3), (7.7e-3, 8.7e-3))
    for taus in ((40e-6, 40e-6, 80e-6, 40e-6), (80e-6, 40e-6, 40e-6, 40e-6)):
        record = signal_record(taus=taus, ramps=ramps, end=10.2e-3)
        figures = measure.step_figures(record, quiet_record())
        assert figures["settle_up_us"] == pytest.approx(1e6 * hand_settling(0.1, 80e-6), rel=0.01)


def test_a_departure_just_past_one_db_is_unsettled_and_just_inside_is_settled():
    times = numpy.arange(0, 3e-3, STEP)
    final = 0.1
    for db, settled in ((1.02, False), (0.98, True)):
        departure = numpy.where(times < 1e-3, final * 10 ** (db / 20), final)
        seconds = measure.settling(times, departure, 0.5e-3, 3e-3 - STEP)
        assert (seconds == 0) == settled
        if not settled:
            assert seconds == pytest.approx(0.5e-3, abs=STEP)


def test_a_departure_still_outside_at_the_end_reads_the_whole_hold():
    times = numpy.arange(0, 2e-3, STEP)
    departure = 0.1 * numpy.exp(times / 1e-4)
    assert measure.settling(times, departure, 0.5e-3, times[-1]) == pytest.approx(times[-1] - 0.5e-3)


def test_a_departure_of_the_wrong_sign_is_outside_the_band():
    times = numpy.arange(0, 2e-3, STEP)
    departure = numpy.where(times < 1e-3, -0.1, 0.1)
    assert measure.settling(times, departure, 0.5e-3, times[-1]) == pytest.approx(0.5e-3, abs=STEP)


def test_a_departure_that_settles_to_zero_fails():
    times = numpy.arange(0, 2e-3, STEP)
    with pytest.raises(measure.MeasureError, match=r"settles to zero"):
        measure.settling(times, numpy.zeros(len(times)), 0.5e-3, times[-1])


def test_a_hold_shorter_than_two_windows_fails():
    times = numpy.arange(0, 2e-3, STEP)
    with pytest.raises(measure.MeasureError, match=r"too short"):
        measure.settling(times, numpy.ones(len(times)), 0.5e-3, 0.6e-3)


# the output's departure with no input

def test_the_quiet_record_gives_the_ramps_bump_and_the_steps_spike():
    figures = measure.step_figures(signal_record(), quiet_record())
    assert figures["glitch_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["step_glitch_mv"] == pytest.approx(150.0, rel=0.01)


def test_a_downward_bump_reads_as_large_as_an_upward_one():
    figures = measure.step_figures(signal_record(), quiet_record(bump=-3e-3))
    assert figures["glitch_mv"] == pytest.approx(3.0, rel=0.01)


def test_a_quiet_record_without_steps_fails():
    record = quiet_record()
    record[:, 1] = control(record[:, 0])
    with pytest.raises(measure.MeasureError, match=r"needs ramps .* followed by steps"):
        measure.step_figures(signal_record(), record)


def test_a_signal_record_without_a_ramp_down_fails():
    record = signal_record()
    record[:, 1] = control(record[:, 0], ramps=(UP,))
    with pytest.raises(measure.MeasureError, match=r"ramp up and a ramp down"):
        measure.step_figures(record, quiet_record())


def test_a_record_whose_times_go_back_fails():
    record = signal_record()
    record[10, 0] = record[9, 0]
    with pytest.raises(measure.MeasureError, match=r"not increasing"):
        measure.step_figures(record, quiet_record())


# the post script

def write(path, record):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in record))


def test_the_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "step_signal.txt", signal_record())
    write(tmp_path / "step_quiet.txt", quiet_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["step", "step_signal.txt", "step_quiet.txt"]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert set(printed) == {"settle_up_us", "settle_down_us", "settle_us", "glitch_mv", "step_glitch_mv"}


def test_a_missing_or_garbled_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path / "step_signal.txt", signal_record())
    assert measure.main(["step", "step_signal.txt", "step_quiet.txt"]) == 1
    assert "step_quiet.txt: no such file" in capsys.readouterr().err
    write(tmp_path / "step_quiet.txt", quiet_record())
    lines = (tmp_path / "step_quiet.txt").read_text().splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0]
    (tmp_path / "step_quiet.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["step", "step_signal.txt", "step_quiet.txt"]) == 1
    assert "step_quiet.txt:6: expected 4 columns" in capsys.readouterr().err


# a second simulation: an RC low-pass in ngspice, written as the bench writes its record

def test_an_rc_step_in_ngspice_settles_in_the_hand_figure(tmp_path):
    tau = 40e-6
    deck = f"""* RC departure stepping at the ramp ends
vctl ctl 0 pwl(0 1 0.2m 1 1.2m 10 2.7m 10 3.7m 1 5.2m 1)
vstep a 0 pwl(0 10m 1.2m 10m 1.2001m 100m 3.7m 100m 3.7001m 10m)
r1 a b 1k
c1 b 0 {tau / 1e3:g} ic=10m
vref vref 0 0.55
eout out vref b 0 1
.control
set wr_singlescale
tran 0.5u 5.2m 0 0.5u
wrdata step_signal.txt v(ctl) v(out) v(vref)
.endc
.end
"""
    spice.run(deck, tmp_path)
    signal = measure.read_columns(tmp_path / "step_signal.txt", 4)
    figures = measure.step_figures(signal, quiet_record())
    # the departure starts to move 0.1 us after each ramp's end
    assert figures["settle_up_us"] == pytest.approx(1e6 * hand_settling(0.1, tau), abs=0.5)
    assert figures["settle_down_us"] == pytest.approx(1e6 * hand_settling(10, tau), abs=0.5)
