"""tubrel size --search: the choice between points, the walk, the refusal when no point meets,
and the specification it writes. The sizing of each point is replaced by a stub that reads
its figures from a fixed table, except in the margin tests on a real sizing run."""

import math
from pathlib import Path

import pytest

from tubrel import cli, search, size, spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "design" / "vga.yaml"


def point(choice, gate, tightest, check="noise"):
    return search.Point(choice, gate, ((check, tightest), ("other", tightest + 1)))


A = (("pmos_load", 2.0, 0.03),)
B = (("pmos_load", 3.0, 0.01),)
C = (("pmos_load", 1.0, 0.1),)


# the choice between points

def test_the_least_area_of_the_points_that_meet_wins_in_either_order():
    small, large = point(A, 100.0, 0.01), point(B, 200.0, 0.5)
    assert search.better([small, large]) == small
    assert search.better([large, small]) == small


def test_a_point_just_past_its_limit_does_not_meet_and_loses_to_a_larger_one():
    missed, met = point(C, 50.0, -1e-9), point(B, 200.0, 0.0)
    assert not missed.meets() and met.meets()
    assert search.better([missed, met]) == met
    assert search.better([met, missed]) == met


def test_a_tie_in_area_is_broken_the_same_way_in_both_orders():
    first, second = point(A, 100.0, 0.2), point(B, 100.0, 0.2)
    assert search.better([first, second]) == search.better([second, first]) == first
    wider = point(B, 100.0, 0.3)
    assert search.better([first, wider]) == search.better([wider, first]) == wider


def test_while_none_meets_the_greatest_tightest_margin_wins_in_either_order():
    near, far = point(A, 100.0, -0.1), point(B, 50.0, -0.4)
    assert search.better([near, far]) == near
    assert search.better([far, near]) == near


def test_a_point_that_could_not_be_sized_never_meets():
    refused = search.Point(A, refused="no operating point")
    assert refused.tightest() == ("not sized", -math.inf)
    assert search.better([refused, point(B, 900.0, -0.5)]).choice == B


def test_the_tightest_check_is_the_least_margin_in_either_order():
    one = search.Point(A, 1.0, (("noise", 0.3), ("gain", 0.1)))
    other = search.Point(A, 1.0, (("gain", 0.1), ("noise", 0.3)))
    assert one.tightest() == other.tightest() == ("gain", 0.1)


def test_the_front_keeps_points_that_no_other_beats_in_both():
    points = [point(A, 100.0, 0.1), point(B, 200.0, 0.05), point(C, 300.0, 0.4)]
    assert [each.gate_um2 for each in search.front(points)] == [100.0, 300.0]
    assert [each.gate_um2 for each in search.front(points[::-1])] == [100.0, 300.0]


# the walk, with a stub for the sizing

LOAD_LENGTHS = (1.0, 2.0, 3.0)


class Stub:
    """Figures of each point from a formula: area grows with L squared over IC, and the noise
    margin with the area, so that the least area that meets lies at a known point."""

    def __init__(self, need):
        self.need = need
        self.calls = []

    def __call__(self, job):
        _, choice, _ = job
        self.calls.append(choice)
        area = sum(length ** 2 / ic for _, length, ic in choice)
        return search.Point(choice, area, (("input_noise at tt_0c", area / self.need - 1),
                                           ("gain_error_r1 at ff_0c", 0.5)))


@pytest.fixture
def specification(monkeypatch):
    monkeypatch.setattr(search, "lengths", lambda specification, name, folders=None: list(LOAD_LENGTHS))
    return spec.load(SPEC)


def test_the_walk_keeps_the_least_area_that_meets(specification):
    stub = Stub(need=40.0)
    found = search.run(specification, workers=1, report=lambda line: None, grid=(0.1, 0.3), groups=("pmos_load",),
                       evaluate_one=stub)
    # areas: L^2/IC over L in (1, 2, 3) and IC in (0.1, 0.3); the least at or above 40 is 3^2/0.1 = 90
    # or 2^2/0.1 = 40
    assert found.met()
    assert found.chosen.choice == (("pmos_load", 2.0, 0.1),)
    assert found.chosen.tightest() == ("input_noise at tt_0c", 0.0)


def test_the_walk_is_the_same_in_any_order_of_the_grid(specification):
    one = search.run(specification, workers=1, report=lambda line: None, grid=(0.1, 0.3), groups=("pmos_load",),
                     evaluate_one=Stub(need=13.0))
    other = search.run(specification, workers=1, report=lambda line: None, grid=(0.3, 0.1), groups=("pmos_load",),
                       evaluate_one=Stub(need=13.0))
    # 3^2/0.3 = 30 and 2^2/0.3 = 13.3 meet 13; the least is 13.3
    assert one.chosen.choice == other.chosen.choice == (("pmos_load", 2.0, 0.3),)


def test_a_limit_just_past_the_best_points_margin_is_refused(specification):
    # the starting point's loads are longer than any on the stub's grid of (1, 2, 3) um and
    # at IC (0.1, 0.3), so their area is the largest: a need of that area is met with no
    # margin left and a need just past it is not
    group = specification.groups["pmos_load"]
    start = (("pmos_load", group.length, group.ic),)
    largest = group.length ** 2 / group.ic
    assert largest > 3.0 ** 2 / 0.1
    met = search.run(specification, workers=1, report=lambda line: None, grid=(0.1, 0.3), groups=("pmos_load",),
                     evaluate_one=Stub(need=largest))
    assert met.met() and met.chosen.choice == start
    assert met.chosen.tightest()[1] == 0
    missed = search.run(specification, workers=1, report=lambda line: None, grid=(0.1, 0.3), groups=("pmos_load",),
                        evaluate_one=Stub(need=largest * (1 + 1e-9)))
    assert not missed.met()
    assert missed.chosen.choice == start
    lines = search.report_lines(missed, 40000)
    assert lines[-1].startswith("no point meets every check: the best misses input_noise at tt_0c by 0.0 %")


def test_a_specification_no_point_can_meet_is_refused_naming_the_row(specification, monkeypatch, tmp_path, capsys):
    stub = Stub(need=1e9)
    monkeypatch.setattr(search, "evaluate", stub)
    monkeypatch.setattr(size, "check_tables", lambda *arguments: None)
    output = tmp_path / "search.yaml"
    status = cli.main(["size", str(SPEC), "--search", "--workers", "1", "--passes", "1", "--output", str(output)])
    captured = capsys.readouterr()
    assert status == 1
    assert "no point meets every check: the best misses input_noise at tt_0c" in captured.out
    assert "was not written" in captured.err
    assert not output.exists()
    assert stub.calls


def test_the_search_stops_after_a_pass_that_changes_nothing(specification):
    stub = Stub(need=40.0)
    found = search.run(specification, workers=1, report=lambda line: None, grid=(0.1, 0.3), groups=("pmos_load",),
                       evaluate_one=stub, passes=5)
    assert found.passes == 2 and found.converged
    assert "the last pass moved no group" in search.report_lines(found, 40000)[0]
    # each point is sized once
    assert len(stub.calls) == len(set(stub.calls))


def test_a_search_stopped_by_its_pass_limit_says_so(specification):
    found = search.run(specification, workers=1, report=lambda line: None, grid=(0.1, 0.3), groups=("pmos_load",),
                       evaluate_one=Stub(need=40.0), passes=1)
    assert found.passes == 1 and not found.converged
    assert "a further pass may find less area" in search.report_lines(found, 40000)[0]


def test_the_trade_is_written_as_a_table_a_plot_and_every_point(specification, tmp_path, monkeypatch):
    monkeypatch.setattr(search, "evaluate", Stub(need=40.0))
    monkeypatch.setattr(size, "check_tables", lambda *arguments: None)
    found, lines = search.build(SPEC, tmp_path / "search.yaml", tmp_path / "trade", workers=1, report=lambda line: None,
                                passes=1)
    table = (tmp_path / "trade.md").read_text()
    assert table.startswith("<!-- Generated by `tubrel size")
    assert "(chosen)" in table
    assert (tmp_path / "trade.png").stat().st_size > 0
    rows = (tmp_path / "trade.csv").read_text().splitlines()
    assert rows[0].startswith("gate_um2,tightest,binds,refused,pmos_load")
    assert len(rows) == 1 + len(found.points)
    assert (tmp_path / "search.yaml").exists()


# the specification it writes

def test_the_chosen_lengths_and_targets_are_written_and_marked():
    text = SPEC.read_text()
    written = search.written(text, (("pmos_load", 2.0, 0.03), ("unit", 8.0, 0.1)))
    lines = {line.split(":")[0].strip(): line for line in written.splitlines()
             if line.lstrip().startswith(("pmos_load:", "unit:"))}
    assert all(line.endswith(search.MARK) for line in lines.values())
    assert "{device: pfet_01v8_lvt, l: 2 um, finger: 15.5 um, finger_step: 4, ic: 0.03}" in lines["pmos_load"]
    assert "{device: nfet_01v8_lvt, l: 8 um, finger: 10 um, ic: 0.1}" in lines["unit"]
    # every other line stays as it was
    assert [line for line in written.splitlines() if not line.lstrip().startswith(("pmos_load:", "unit:"))] == \
        [line for line in text.splitlines() if not line.lstrip().startswith(("pmos_load:", "unit:"))]


def test_a_written_specification_loads_with_the_chosen_values(tmp_path):
    path = tmp_path / "vga.yaml"
    path.write_text(search.written(SPEC.read_text(), (("pmos_load", 1.5, 0.01), ("nmos_cascode", 0.25, 0.1))))
    loaded = spec.load(path)
    assert (loaded.groups["pmos_load"].length, loaded.groups["pmos_load"].ic) == (1.5, 0.01)
    assert loaded.groups["pmos_load"].finger_step == 4 and loaded.groups["nmos_cascode"].finger_step == 1


def test_a_finger_step_anywhere_in_the_group_is_kept():
    text = "groups:\n  pair: {device: nfet_03v3_nvt, finger_step: 4, l: 0.9 um, finger: 12.5 um, ic: 0.02}\n"
    assert search.written(text, (("pair", 0.8, 0.03),)) == (
        "groups:\n  pair: {device: nfet_03v3_nvt, finger_step: 4, l: 0.8 um, finger: 12.5 um, ic: 0.03}  " + search.MARK + "\n")


def test_a_group_with_no_line_to_replace_fails():
    with pytest.raises(search.SearchError, match="pmos_load"):
        search.written("groups:\n  pair: {device: nfet_03v3_nvt, l: 0.9 um, finger: 10 um, ic: 0.02}\n",
                       (("pmos_load", 2.0, 0.03),))


def test_the_search_will_not_write_over_its_specification(tmp_path):
    with pytest.raises(search.SearchError, match="is the specification file"):
        search.build(SPEC, SPEC)


# the margins of a real sizing run

@pytest.fixture(scope="module")
def sized():
    return size.run(spec.load(SPEC))


def test_margins_are_shares_of_each_limit(sized):
    found = dict(search.margins(sized))
    rows = sized.specification.rows
    corner = sized.corners["tt_0c"]
    noise = found["input_noise at tt_0c"]
    assert noise == pytest.approx((0.8 * rows["input_noise"]["max"] - corner.noise_uvrms) / rows["input_noise"]["max"])
    least = found["least bandwidth at tt_0c"]
    assert least == pytest.approx((corner.least_bandwidth_khz() - 24.0) / 20.0)
    offset = found["offset_sigma at tt_0c"]
    assert offset == pytest.approx(((1 - search.OFFSET_MARGIN) * 2.0 - corner.offset_mv) / 2.0)
    assert search.OFFSET_MARGIN == pytest.approx(0.1132, abs=1e-4)
    tail_vds, pair_vds, ut = sized.headroom["sf_0c_1.2v"]
    assert found["pair VDS at sf_0c_1.2v"] == pytest.approx(pair_vds / (4 * ut) - 1)
    spread = size.expected_greatest()
    error, sigma = corner.errors[1], corner.sigma_db[1]
    expected = min(0.8 - (error + spread * sigma), (error - spread * sigma) + 0.8)
    assert found["gain_error_r1 at tt_0c, 2.16 sigma out"] == pytest.approx(expected)


def test_the_hand_sizes_file_that_the_search_started_from_still_loads():
    hand = spec.load(ROOT / "tests" / "cases" / "vga_hand.yaml")
    assert search.choice_of(hand)[0] == ("pmos_load", 3.5, 0.04)
