import math
import re

import numpy
import pytest

from tubrel import measure, spice

# the bench's schedule: 1 ms ramps up at 0.2 ms and down at 2.7 ms, then 10 us and 1 us edges
UP = (0.2e-3, 1.2e-3)
DOWN = (2.7e-3, 3.7e-3)
EDGES = ((5.2e-3, 5.21e-3), (5.5e-3, 5.51e-3), (5.8e-3, 5.801e-3), (6.1e-3, 6.101e-3))
SCHEDULE = (UP, DOWN) + EDGES
END = 6.4e-3
STEP = 0.5e-6
INPUT = 10e-3
# the law's departure with the 10 mV input at I1/I2 = 1 and 10
LAW = {1.0: 10e-3, 10.0: 100e-3}


def control(times, changes=SCHEDULE, levels=(1.0, 10.0)):
    low, high = levels
    value = numpy.full(len(times), low)
    for number, (start, end) in enumerate(changes):
        frm, to = (low, high) if number % 2 == 0 else (high, low)
        inside = (times >= start) & (times <= end)
        value[inside] = frm + (to - frm) * (times[inside] - start) / (end - start)
        value[times > end] = to
    return value


def times_of(end=END):
    return numpy.arange(0, end + STEP / 2, STEP)


def single_pole(times, changes, levels, taus):
    """A departure that starts at the first level and moves to the next after each change's
    end, with one time constant a change."""
    departure = numpy.full(len(times), levels[0])
    for number, ((_, end), tau) in enumerate(zip(changes, taus)):
        before, after = levels[number % 2], levels[(number + 1) % 2]
        later = times >= end
        departure[later] = after + (before - after) * numpy.exp(-(times[later] - end) / tau)
    return departure


def signal_record(taus=None, changes=SCHEDULE, end=END, levels=(LAW[1.0], LAW[10.0])):
    times = times_of(end)
    taus = taus or (40e-6,) * len(changes)
    departure = single_pole(times, changes, levels, taus)
    return numpy.column_stack([times, control(times, changes), 0.55 + departure, numpy.full(len(times), 0.55)])


def quiet_record(bump=3e-3, spikes=(30e-3, 50e-3), changes=SCHEDULE, end=END):
    """A flat output with a bump during the first ramp and a kick after the first 10 us edge
    and after the first 1 us edge, each peaking 2 us after its edge starts."""
    times = times_of(end)
    out = numpy.full(len(times), 0.5498)
    out += bump * numpy.exp(-((times - 0.5e-3) / 50e-6) ** 2)
    for spike, start in zip(spikes, (EDGES[0][0], EDGES[2][0])):
        late = numpy.clip((times - start) / 2e-6, 0, None)
        out += spike * late * numpy.exp(1 - late)
    return numpy.column_stack([times, control(times, changes), out, numpy.full(len(times), 0.55)])


def dc_record(departures=None, drive=INPUT):
    """The DC sweep as the bench writes it: sweep, control, out, vref and the input."""
    departures = departures or LAW
    return numpy.array([[setting, setting, 0.55 + departure, 0.55, drive]
                        for setting, departure in departures.items()])


def hand_settling(ratio, tau):
    """1 dB settling of a single pole moving from ratio times its final level."""
    edge = 10 ** (-1 / 20) if ratio < 1 else 10 ** (1 / 20)
    return tau * math.log((1 - ratio) / (1 - edge))


def figures(signal=None, quiet=None, dc=None):
    return measure.step_figures(signal_record() if signal is None else signal,
                                quiet_record() if quiet is None else quiet,
                                dc_record() if dc is None else dc)


# settling against a hand calculation

def test_a_single_pole_settles_in_its_hand_figure_up_and_down():
    found = figures()
    assert found["settle_up_us"] == pytest.approx(1e6 * hand_settling(0.1, 40e-6), rel=0.01)
    assert found["settle_down_us"] == pytest.approx(1e6 * hand_settling(10, 40e-6), rel=0.01)
    assert found["settle_us"] == found["settle_down_us"]
    assert found["settle_10us_us"] == pytest.approx(found["settle_down_us"], rel=0.01)
    assert found["settle_1us_us"] == pytest.approx(found["settle_down_us"], rel=0.01)


def test_the_slower_ramp_is_the_settling_figure_in_either_order():
    for ramps in ((40e-6, 100e-6), (100e-6, 40e-6)):
        found = figures(signal_record(taus=ramps + (40e-6,) * len(EDGES)))
        assert found["settle_us"] == pytest.approx(max(found["settle_up_us"], found["settle_down_us"]))
    slow_up = figures(signal_record(taus=(100e-6, 40e-6) + (40e-6,) * len(EDGES)))
    assert slow_up["settle_up_us"] == pytest.approx(1e6 * hand_settling(0.1, 100e-6), rel=0.01)


def test_the_slowest_of_two_ramps_up_is_kept_in_either_order():
    ramps = (UP, DOWN, (5.2e-3, 6.2e-3), (7.7e-3, 8.7e-3))
    for taus in ((40e-6, 40e-6, 80e-6, 40e-6), (80e-6, 40e-6, 40e-6, 40e-6)):
        found = figures(signal_record(taus=taus, changes=ramps, end=10.2e-3),
                        quiet_record(spikes=(), changes=ramps, end=10.2e-3))
        assert found["settle_up_us"] == pytest.approx(1e6 * hand_settling(0.1, 80e-6), rel=0.01)


def test_settling_just_inside_and_just_past_500_us():
    per_second = math.log((1 - 0.1) / (1 - 10 ** (-1 / 20)))
    for microseconds in (499.0, 501.0):
        tau = microseconds * 1e-6 / per_second
        found = figures(signal_record(taus=(tau,) + (40e-6,) * (len(SCHEDULE) - 1)))
        assert found["settle_us"] == pytest.approx(microseconds, abs=0.5)
        assert (found["settle_us"] <= 500) == (microseconds < 500)


def test_a_departure_just_past_one_db_is_unsettled_and_just_inside_is_settled():
    times = numpy.arange(0, 3e-3, STEP)
    final = 0.1
    for db, settled in ((1.02, False), (0.98, True)):
        departure = numpy.where(times < 1e-3, final * 10 ** (db / 20), final)
        seconds = measure.settling(times, departure, 0.5e-3, 3e-3 - STEP, final)
        assert (seconds == 0) == settled
        if not settled:
            assert seconds == pytest.approx(0.5e-3, abs=STEP)


def test_a_departure_still_outside_at_the_end_reads_the_whole_hold():
    times = numpy.arange(0, 2e-3, STEP)
    departure = 0.1 * numpy.exp(times / 1e-4)
    assert measure.settling(times, departure, 0.5e-3, times[-1], 0.1) == pytest.approx(times[-1] - 0.5e-3)


def test_a_departure_of_the_wrong_sign_is_outside_the_band():
    times = numpy.arange(0, 2e-3, STEP)
    departure = numpy.where(times < 1e-3, -0.1, 0.1)
    assert measure.settling(times, departure, 0.5e-3, times[-1], 0.1) == pytest.approx(0.5e-3, abs=STEP)


def test_a_departure_that_settles_to_zero_fails():
    times = numpy.arange(0, 2e-3, STEP)
    with pytest.raises(measure.MeasureError, match=r"settles to zero"):
        measure.settling(times, numpy.zeros(len(times)), 0.5e-3, times[-1], 0.0)


# the DC operating point against the law

def test_a_dc_point_just_inside_one_db_of_the_law_settles_and_just_past_does_not():
    for db, settled in ((-0.98, True), (-1.02, False), (0.98, True), (1.02, False)):
        departures = {1.0: LAW[1.0], 10.0: LAW[10.0] * 10 ** (db / 20)}
        levels = (LAW[1.0], departures[10.0])
        found = figures(signal_record(levels=levels), dc=dc_record(departures))
        assert found["dc_r10_mv"] == pytest.approx(1e3 * departures[10.0])
        assert found["law_r10_mv"] == pytest.approx(100.0)
        if settled:
            assert found["settle_up_us"] == pytest.approx(1e6 * hand_settling(levels[0] / levels[1], 40e-6), rel=0.01)
        else:
            assert found["settle_up_us"] == pytest.approx(1e6 * (DOWN[0] - UP[1]))
            assert found["settle_us"] > 500


def test_the_law_is_held_at_the_setting_after_each_change_in_either_direction():
    departures = {1.0: LAW[1.0] * 10 ** (1.5 / 20), 10.0: LAW[10.0]}
    found = figures(signal_record(levels=(departures[1.0], LAW[10.0])), dc=dc_record(departures))
    assert found["settle_down_us"] == pytest.approx(1e6 * (EDGES[0][0] - DOWN[1]))
    assert found["settle_up_us"] < 500


def test_an_output_stuck_where_it_was_reads_not_settled():
    # the departure stays at the 10 mV it had at I1/I2 = 1, and so does the DC point
    stuck = {1.0: LAW[1.0], 10.0: LAW[1.0]}
    found = figures(signal_record(levels=(LAW[1.0], LAW[1.0])), dc=dc_record(stuck))
    assert found["settle_up_us"] == pytest.approx(1e6 * (DOWN[0] - UP[1]))
    # the DC point follows the law but the transient does not move
    found = figures(signal_record(levels=(LAW[1.0], LAW[1.0])))
    assert found["settle_up_us"] == pytest.approx(1e6 * (DOWN[0] - UP[1]))


def test_an_output_stuck_at_the_rail_reads_not_settled():
    rail = {1.0: 0.61, 10.0: 0.61}
    found = figures(signal_record(levels=(0.61, 0.61)), dc=dc_record(rail))
    assert found["settle_up_us"] == pytest.approx(1500.0)
    assert found["settle_down_us"] == pytest.approx(1500.0)
    assert found["settle_us"] > 500


def test_a_dc_record_without_the_new_setting_fails():
    with pytest.raises(measure.MeasureError, match=r"no operating point at I1/I2 = 10"):
        figures(dc=dc_record({1.0: LAW[1.0]}))


def test_a_dc_record_with_no_input_fails():
    with pytest.raises(measure.MeasureError, match=r"DC input is zero"):
        figures(dc=dc_record(drive=0.0))


# the output's departure with no input

def test_the_quiet_record_gives_the_ramps_bump_and_each_edges_kick():
    found = figures()
    assert found["glitch_mv"] == pytest.approx(3.0, rel=0.01)
    assert found["glitch_10us_mv"] == pytest.approx(30.0, rel=0.01)
    assert found["glitch_1us_mv"] == pytest.approx(50.0, rel=0.01)


def test_a_downward_bump_reads_as_large_as_an_upward_one():
    assert figures(quiet=quiet_record(bump=-3e-3))["glitch_mv"] == pytest.approx(3.0, rel=0.01)


def test_a_quiet_record_whose_control_differs_fails():
    record = quiet_record()
    record[:, 1] = control(record[:, 0], changes=(UP, DOWN))
    with pytest.raises(measure.MeasureError, match=r"does not follow the signal record"):
        figures(quiet=record)


def test_a_signal_record_without_a_ramp_down_fails():
    record = signal_record()
    record[:, 1] = control(record[:, 0], changes=(UP,))
    with pytest.raises(measure.MeasureError, match=r"ramp up and a ramp down"):
        figures(signal=record)


def test_a_record_whose_times_go_back_fails():
    record = signal_record()
    record[10, 0] = record[9, 0]
    with pytest.raises(measure.MeasureError, match=r"not increasing"):
        figures(signal=record)


# the post script

def write(path, record):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in record))


def records(folder, signal=None, dc=None):
    write(folder / "step_signal.txt", signal_record() if signal is None else signal)
    write(folder / "step_quiet.txt", quiet_record())
    write(folder / "step_dc.txt", dc_record() if dc is None else dc)


ARGUMENTS = ["step", "step_signal.txt", "step_quiet.txt", "step_dc.txt"]


def test_the_post_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    records(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(ARGUMENTS) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert set(printed) == {"settle_up_us", "settle_down_us", "settle_us", "settle_10us_us", "settle_1us_us",
                            "glitch_mv", "glitch_10us_mv", "glitch_1us_mv",
                            "dc_r1_mv", "dc_r10_mv", "law_r1_mv", "law_r10_mv"}


def test_the_post_script_says_which_dc_point_is_off_the_law(tmp_path, monkeypatch, capsys):
    records(tmp_path, signal=signal_record(levels=(0.61, 0.61)), dc=dc_record({1.0: 0.61, 10.0: 0.61}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(ARGUMENTS) == 0
    out = capsys.readouterr().out
    assert "settle_us = 1500" in out
    assert "not settled: the DC departure at I1/I2 = 10 is 610 mV against 100 mV of the law" in out
    assert "not settled: the DC departure at I1/I2 = 1 is 610 mV against 10 mV of the law" in out


@pytest.mark.parametrize("name", ["step_signal.txt", "step_quiet.txt", "step_dc.txt"])
def test_a_missing_record_fails(tmp_path, monkeypatch, capsys, name):
    records(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(ARGUMENTS) == 1
    assert f"{name}: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("name, columns", [("step_quiet.txt", 4), ("step_dc.txt", 5)])
def test_a_record_with_a_missing_column_fails(tmp_path, monkeypatch, capsys, name, columns):
    records(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[1] = lines[1].rsplit(" ", 1)[0]
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(ARGUMENTS) == 1
    assert f"{name}:2: expected {columns} columns" in capsys.readouterr().err


def test_a_garbled_dc_record_fails(tmp_path, monkeypatch, capsys):
    records(tmp_path)
    lines = (tmp_path / "step_dc.txt").read_text().splitlines()
    lines[0] = lines[0].replace("e-02", "e-0x", 1)
    (tmp_path / "step_dc.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(ARGUMENTS) == 1
    assert "step_dc.txt:1:" in capsys.readouterr().err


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
    quiet = quiet_record(spikes=(), changes=(UP, DOWN), end=5.2e-3)
    found = measure.step_figures(signal, quiet, dc_record())
    # the departure starts to move 0.1 us after each ramp's end
    assert found["settle_up_us"] == pytest.approx(1e6 * hand_settling(0.1, tau), abs=0.5)
    assert found["settle_down_us"] == pytest.approx(1e6 * hand_settling(10, tau), abs=0.5)
