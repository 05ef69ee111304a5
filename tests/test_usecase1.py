"""Use case 1: gm predicted from the tables at ten points and at random points, the slope factor, and one
absolute drain current."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tubrel import acceptance, ekv, spice, tables

CORNERS = tables.corners()
WORKERS = os.cpu_count() or 1


@pytest.fixture(scope="module")
def loaded():
    return {(device, finger, corner): tables.load(tables.table_path(device, corner, finger))
            for device, fingers in tables.FINGERS.items() for finger in fingers for corner in CORNERS}


@pytest.fixture(scope="module")
def random_scores(tmp_path_factory):
    return acceptance.random_scores(tmp_path_factory.mktemp("random"), workers=WORKERS)


# Random points beyond the limit, each with its cause. None miss at present.
KNOWN_MISSES = {}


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
    for (device, finger, corner), table in loaded.items():
        for length, vds, vsb, n, peak, error in acceptance.slope_checks(table):
            results.append((f"{device} {finger:g} um {corner} l {length:g} vds {vds:g} vsb {vsb:g} n {n:.3f} "
                             f"peak {peak:.2f} /V", error))
    assert len(results) == sum(len(tables.committed_lengths(device, finger)) * len(tables.VDS[device])
                               * len(tables.VSB[device]) for device, finger, _ in loaded)
    worst = max(results, key=lambda result: abs(result[1]))
    print(f"{len(results)} sweeps, worst {worst[0]}: {100 * worst[1]:+.2f} %")
    assert acceptance.misses(results, acceptance.SLOPE_LIMIT) == []


def test_the_absolute_drain_current_is_within_five_percent(tmp_path):
    # The committed 5 um table holds only the NMOS mirror's bin, so the point's length is swept here.
    point = acceptance.ABSOLUTE_POINT

    def one(corner):
        rows = tables.sweep(point["device"], CORNERS[corner], point["w"], tmp_path / corner / "sweep",
                            lengths=(point["l"],), vds_values=(point["vds"],), vsb_values=(0,))
        tables.write(tables.table_path(point["device"], corner, point["w"], tmp_path / corner), point["device"],
                     CORNERS[corner], point["w"], rows)
        reader = tables.device(point["device"], corner, point["w"], (tmp_path / corner,))
        return acceptance.absolute_current(reader, CORNERS[corner], tmp_path / corner / "direct")

    corners = ("tt_0c", "tt_50c")
    with ThreadPoolExecutor(len(corners)) as pool:
        results = dict(zip(corners, pool.map(one, corners)))
    for corner, (from_table, direct) in results.items():
        print(f"{corner}: {from_table:.4g} A from the table, {direct:.4g} A direct")
        assert acceptance.misses([(corner, acceptance.relative_error(from_table, direct))], acceptance.ABSOLUTE_LIMIT) == []


def test_random_points_are_within_ten_percent_or_listed(random_scores):
    print()
    for index, score in enumerate(random_scores):
        print(f"{index:2d} {score.point.label()} {score.point.finger:g} um fingers: gm at ID {100 * score.gm_error:+.2f} %, "
              f"ID at VGS {100 * score.id_error:+.2f} %, gm at VGS {100 * score.gm_gate_error:+.2f} % {score.cause}")
    print(acceptance.summary(random_scores))
    assert len(random_scores) >= 60
    missed = {index: score.cause or "beyond 10 %" for index, score in enumerate(random_scores) if score.missed}
    assert set(missed) == set(KNOWN_MISSES), missed


def test_random_points_cover_every_width_corner_and_region():
    points = acceptance.random_points(list(CORNERS))
    assert points == acceptance.random_points(list(CORNERS))
    assert {(point.device, point.finger) for point in points} == {
        (device, finger) for device, fingers in tables.FINGERS.items() for finger in fingers}
    assert {point.corner for point in points} == set(CORNERS)
    assert {point.region for point in points} == {"weak", "moderate", "strong"}
    assert min(point.level for point in points) >= 0.01 and max(point.level for point in points) <= 30
    off_grid = [point for point in points if point.length not in tables.LENGTHS[point.device]]
    assert len(off_grid) > 50
    for point in points:
        lengths = tables.committed_lengths(point.device, point.finger)
        assert lengths[0] <= point.length <= lengths[-1]
        if point.finger == 0.42:
            assert point.fingers == 1


def test_the_batch_deck_reads_what_a_deck_of_its_own_reads(tmp_path):
    point = acceptance.random_points(list(CORNERS))[2]
    reader = tables.device(point.device, point.corner, point.finger)
    prediction = acceptance.predict(point, reader)
    with ThreadPoolExecutor(2) as pool:
        alone = pool.submit(acceptance.simulate, prediction, CORNERS[point.corner], tmp_path / "alone")
        batch = pool.submit(acceptance.corner_sweeps, {0: prediction}, tmp_path / "batch")
        alone, values = alone.result(), batch.result()[0]
    score = acceptance.score(prediction, values, reader, "batch")
    assert prediction.gm / (1 + score.gm_error) == pytest.approx(alone, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_error_is_the_largest_in_either_order_and_sign(order):
    errors = [0.02, -0.07, 0.05][::order]
    assert acceptance.worst(errors) == -0.07
    median, ninetieth, worst, beyond = acceptance.statistics(errors, 0.06)
    assert (median, worst, beyond) == (pytest.approx(0.05), -0.07, 1)
    assert ninetieth == pytest.approx(0.066)


def test_statistics_of_no_errors_or_a_missing_one_fail():
    for errors in ([], [0.01, float("nan")]):
        with pytest.raises(acceptance.AcceptanceError, match="at least one finite error"):
            acceptance.statistics(errors)


@pytest.mark.parametrize("errors, missed", [((0.1001, 0, 0), True), ((0, -0.1001, 0), True), ((0, 0, 0.1001), True),
                                            ((0.0999, -0.0999, 0.0999), False)])
def test_a_random_point_misses_just_past_the_limit_on_any_figure(errors, missed):
    point = acceptance.random_points(list(CORNERS))[0]
    assert acceptance.Score(point, *errors).missed == missed
    assert acceptance.Score(point, cause="refused: no table").missed


def test_a_refused_point_counts_as_a_miss_in_the_summary():
    points = acceptance.random_points(list(CORNERS))[:2]
    scores = [acceptance.Score(points[0], 0.01, 0.02, 0.01), acceptance.Score(points[1], cause="refused: no table")]
    last = acceptance.summary(scores).splitlines()[-1]
    assert last.startswith("| all | |  | 2 |") and last.endswith("| 1 | 1 |")


def test_a_garbled_batch_sweep_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("-0.06 1e-9 3e-8 2e-9\n0.06 2e-9 6e-8 4e-9\n")
    with pytest.raises(acceptance.AcceptanceError, match=r"expected rows of 5 columns \(gate voltage, then ID and gm of each device\)"):
        acceptance.read_point(path, 5)


# second simulations of the reported figures

def test_the_slope_factor_matches_a_fine_direct_sweep(loaded, tmp_path):
    table = loaded["nfet_01v8_lvt", 10, "tt_0c"]
    _, n, _ = acceptance.curve_and_slope(tables.Device(table), 1.5, 0.2, 0)
    deck = (f"* fine sweep\n.lib {spice.library()} tt\n.temp 0\nvg g 0 0\nvd d 0 0.2\n"
            f"x1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5 nf=1\n"
            f".control\nset wr_singlescale\ndc vg 0 0.4 0.001\nwrdata fine.txt -i(vd)\n.endc\n.end\n")
    spice.run(deck, tmp_path)
    rows = [line.split() for line in (tmp_path / "fine.txt").read_text().splitlines()]
    direct = ekv.slope_factor([float(row[0]) for row in rows], [float(row[1]) for row in rows], 0)
    print(f"n {n:.4f} from the table, {direct:.4f} from a direct sweep")
    assert n == pytest.approx(direct, rel=0.02)


@pytest.mark.parametrize("device, corner, length", [("nfet_01v8_lvt", "tt_0c", 1.5), ("pfet_01v8_lvt", "ss_50c", 3.5)])
def test_a_device_at_the_specific_current_sits_at_ic_one(loaded, tmp_path, device, corner, length):
    reader = tables.Device(loaded[device, 10, corner])
    _, n, _ = acceptance.curve_and_slope(reader, length, 0.2, 0)
    point = acceptance.Point(device, corner, length, 0.2, 0, 4, 1.0)
    prediction = acceptance.predict(point, reader)
    gm = acceptance.simulate(prediction, CORNERS[corner], tmp_path)
    normalised = gm / prediction.drain * n * ekv.thermal_voltage(reader.temp)
    print(f"{device} {corner}: gm n UT/ID {normalised:.3f} at IC 1")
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
        assert point.finger in tables.FINGERS[point.device]
        assert point.length in tables.committed_lengths(point.device, point.finger)
        assert point.vds in tables.VDS[point.device] and point.vsb in acceptance.TEN_VSB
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
