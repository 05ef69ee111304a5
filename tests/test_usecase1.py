"""Use case 1: gm predicted from the tables, the slope factor, and one absolute drain current."""

import os
from pathlib import Path

import pytest

from tubrel import acceptance, ekv, spice, tables

CORNERS = tables.corners()
WORKERS = min(4, os.cpu_count() or 1)


@pytest.fixture(scope="module")
def loaded():
    return {(device, corner): tables.load(tables.table_path(device, corner)) for device in tables.LENGTHS for corner in CORNERS}


# the acceptance figures

def test_gm_at_ten_sizing_points_is_within_ten_percent(tmp_path):
    results = acceptance.gm_points(tmp_path, workers=WORKERS)
    for prediction, simulated, error in results:
        print(f"{prediction.point.label()}: ID {prediction.drain:.4g} A, gm {prediction.gm:.4g} S predicted, "
              f"{simulated:.4g} S simulated, {100 * error:+.2f} %")
    assert len(results) == 10
    assert acceptance.misses([(p.point.label(), error) for p, _, error in results], acceptance.GM_LIMIT) == []


def test_weak_inversion_gm_id_is_within_five_percent_of_the_limit(loaded):
    results = []
    for (device, corner), table in loaded.items():
        for length, vds, vsb, n, peak, error in acceptance.slope_checks(table):
            results.append((f"{device} {corner} l {length:g} vds {vds:g} vsb {vsb:g} n {n:.3f} peak {peak:.2f} /V", error))
    assert len(results) == sum(len(lengths) * len(tables.body_biases(device)) for device, lengths in tables.LENGTHS.items()) * len(CORNERS) * len(tables.VDS)
    assert acceptance.misses(results, acceptance.SLOPE_LIMIT) == []


@pytest.mark.parametrize("corner", ["tt_0c", "tt_50c"])
def test_the_absolute_drain_current_is_within_five_percent(loaded, corner, tmp_path):
    from_table, direct = acceptance.absolute_current(loaded["nfet_01v8_lvt", corner], CORNERS[corner], tmp_path)
    print(f"{corner}: {from_table:.4g} A from the table, {direct:.4g} A direct")
    assert acceptance.misses([(corner, acceptance.relative_error(from_table, direct))], acceptance.ABSOLUTE_LIMIT) == []


# second simulations of the reported figures

def test_the_slope_factor_matches_a_fine_direct_sweep(loaded, tmp_path):
    table = loaded["nfet_01v8_lvt", "tt_0c"]
    _, n, _ = acceptance.curve_and_slope(table, 1.5, 0.2, 0)
    deck = (f"* fine sweep\n.lib {spice.library()} tt\n.temp 0\nvg g 0 0\nvd d 0 0.2\n"
            f"x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5 nf=1\n"
            f".control\nset wr_singlescale\ndc vg 0 0.4 0.001\nwrdata fine.txt -i(vd)\n.endc\n.end\n")
    spice.run(deck, tmp_path)
    rows = [line.split() for line in (tmp_path / "fine.txt").read_text().splitlines()]
    direct = ekv.slope_factor([float(row[0]) for row in rows], [float(row[1]) for row in rows], 0)
    assert n == pytest.approx(direct, rel=0.02)


@pytest.mark.parametrize("device, corner, length", [("nfet_01v8_lvt", "tt_0c", 1.5), ("pfet_01v8_lvt", "ss_50c", 3.5)])
def test_a_device_at_the_specific_current_sits_at_ic_one(loaded, tmp_path, device, corner, length):
    table = loaded[device, corner]
    _, n, _ = acceptance.curve_and_slope(table, length, 0.2, 0)
    point = acceptance.Point(device, corner, length, 0.2, 0, 4, 1.0)
    prediction = acceptance.predict(point, table)
    gm = acceptance.simulate(prediction, CORNERS[corner], tmp_path)
    normalised = gm / prediction.drain * n * ekv.thermal_voltage(table.temp)
    assert normalised == pytest.approx(2 / (1 + 5 ** 0.5), rel=0.10)


# the picker and the limit

def test_the_ten_points_cover_every_device_corner_and_inversion_region():
    points = acceptance.sizing_points(list(CORNERS))
    assert len(points) == 10
    assert {point.device for point in points} == set(tables.LENGTHS)
    assert {point.corner for point in points} == set(CORNERS)
    assert min(point.level for point in points) <= 0.01 and max(point.level for point in points) >= 10
    for device in tables.LENGTHS:
        levels = [point.level for point in points if point.device == device]
        assert min(levels) < 0.1 and max(levels) > 1
    for point in points:
        assert point.length in tables.LENGTHS[point.device]
        assert point.vds in tables.VDS and point.vsb in tables.VSB
    assert acceptance.sizing_points(list(CORNERS)) == points


def test_too_few_points_for_the_corners_fail():
    with pytest.raises(acceptance.AcceptanceError, match="cannot cover"):
        acceptance.sizing_points(list(CORNERS), count=5)


@pytest.mark.parametrize("error, missed", [(0.1001, True), (-0.1001, True), (0.0999, False), (-0.0999, False)])
def test_a_miss_just_past_the_limit_on_either_side(error, missed):
    assert bool(acceptance.misses([("point", error)], 0.10)) == missed


def test_misses_keep_every_point_past_the_limit_in_order():
    results = [("a", 0.2), ("b", 0.01), ("c", -0.3)]
    assert acceptance.misses(results, 0.1) == [("a", 0.2), ("c", -0.3)]
    assert acceptance.misses(results[::-1], 0.1) == [("c", -0.3), ("a", 0.2)]


def test_a_sweep_that_does_not_reach_the_current_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("0.1 1e-9 3e-8\n0.2 2e-9 6e-8\n")
    with pytest.raises(acceptance.AcceptanceError, match="does not cross"):
        acceptance.gm_at_current(path, 1, 5e-9)


def test_a_garbled_point_sweep_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("0.1 1e-9\n0.2 2e-9\n")
    with pytest.raises(acceptance.AcceptanceError, match="expected rows"):
        acceptance.gm_at_current(path, 1, 1.5e-9)
    with pytest.raises(acceptance.AcceptanceError, match="no sweep"):
        acceptance.gm_at_current(tmp_path / "absent.txt", 1, 1.5e-9)
