"""The table reader: lengths inside one model bin, biases inside the sweep, and the table that
answers for a finger width."""

import math

import pytest

from tubrel import spice, tables

CORNERS = tables.corners()


@pytest.fixture(scope="module")
def pfet():
    return tables.device("pfet_01v8_lvt", "tt_0c", 10)


@pytest.fixture(scope="module")
def bump():
    return tables.device("nfet_01v8_lvt", "tt_0c", 25, (tables.OUTPUT,))


def direct_current(corner, device, width, length, fingers, vgs, vds, vsb, folder):
    """ID of one device from a direct operating point, in A."""
    sign = tables.POLARITY[device]
    deck = (f"* direct point\n.lib {spice.library()} {CORNERS[corner]['process']}\n.temp {CORNERS[corner]['temp']}\n"
            f"vg g 0 {sign * vgs:g}\nvd d 0 {sign * vds:g}\nvb b 0 {-sign * vsb:g}\n"
            f"x1 d g 0 b sky130_fd_pr__{device} w={width:g} l={length:g} nf={fingers}\n"
            f".control\nop\nlet drain_a = {-sign}*i(vd)\nprint drain_a\n.endc\n.end\n")
    return spice.figures(spice.run(deck, folder), ["drain_a"])["drain_a"]


# points of the grid and between them

def test_a_point_on_the_grid_reads_the_table_row():
    table = tables.load(tables.table_path("nfet_01v8_lvt", "tt_0c", 10))
    row = table.sweep(6, 0.2, 0).iloc[30]
    reader = tables.Device(table)
    point = reader.point(6, row["vgs"], 0.2, 0)
    for name in ("id", "gm", "gds", "cgg", "sid_1khz"):
        assert point[name] * table.finger_um == pytest.approx(row[name], rel=1e-9), name
    assert reader.vgs_for(6, row["id"] / table.finger_um, 0.2, 0) == pytest.approx(row["vgs"], abs=1e-9)


def test_a_length_between_two_swept_lengths_is_weighed_in_ln_l(pfet):
    assert pfet.length_weights(math.sqrt(2 * 3)) == [(2, pytest.approx(0.5)), (3, pytest.approx(0.5))]
    assert pfet.length_weights(3) == [(3, 1.0)]


def test_the_drain_current_scales_as_one_over_l_between_two_lengths(pfet):
    # ID/W in weak inversion goes nearly as 1/L, which ln L interpolation keeps exactly
    low, high = pfet.point(2, 0.1, 0.2, 0, ("id",))["id"], pfet.point(3, 0.1, 0.2, 0, ("id",))["id"]
    middle = pfet.point(math.sqrt(6), 0.1, 0.2, 0, ("id",))["id"]
    assert middle == pytest.approx(math.sqrt(low * high), rel=1e-9)


def test_two_lengths_of_different_bins_are_never_mixed():
    table = tables.load(tables.table_path("nfet_01v8_lvt", "tt_0c", 10))
    table.data = table.data[table.data["l"] != 0.5]
    reader = tables.Device(table)
    with pytest.raises(tables.TableError, match=r"nfet_01v8_lvt at tt_0c in 10 um fingers .*: l = 0\.4 um lies between "
                                                r"0\.35 and 0\.75 um, which are not in one model bin"):
        reader.point(0.4, 0.3, 0.2, 0)
    assert reader.point(0.75, 0.3, 0.2, 0)["id"] > 0


@pytest.mark.parametrize("device, finger, length", [("nfet_01v8_lvt", 25, 1), ("nfet_01v8_lvt", 5, 6),
                                                    ("pfet_01v8_lvt", 15.5, 1.2), ("nfet_03v3_nvt", 12.5, 0.55)])
def test_a_length_in_a_bin_that_is_not_committed_names_the_command_that_sweeps_it(device, finger, length):
    reader = tables.device(device, "tt_0c", finger, (tables.OUTPUT,))
    with pytest.raises(tables.TableError, match=rf"{device} at tt_0c in {finger:g} um fingers .*: l = {length:g} um lies "
                                                rf"outside the swept lengths .* which no committed or built table holds; "
                                                rf"`python -m tubrel\.cli tables --device {device} --finger {finger:g}` "
                                                rf"\(make tables FINGER={finger:g}\) sweeps every bin into build/tables"):
        reader.point(length, 0.3, 0.2, 0)


def test_a_whole_table_in_build_tables_answers_beside_a_committed_one(tmp_path):
    committed, built = tmp_path / "committed", tmp_path / "built"
    committed.mkdir()
    built.mkdir()
    name = tables.table_path("nfet_01v8_lvt", "tt_0c", 25).name
    (committed / name).symlink_to(tables.table_path("nfet_01v8_lvt", "tt_0c", 25))
    # the rows of a wider table, as a sweep of more bins would hold them
    data = tables.load(tables.table_path("nfet_01v8_lvt", "tt_0c", 10)).data
    data = data[data["l"].isin((0.25, 0.35, 0.5, 0.75, 1))]
    tables.write(built / name, "nfet_01v8_lvt", CORNERS["tt_0c"], 25, data.to_numpy().tolist())
    assert tables.device("nfet_01v8_lvt", "tt_0c", 25, (committed,)).lengths == [0.25, 0.35, 0.5]
    reader = tables.device("nfet_01v8_lvt", "tt_0c", 25, (committed, built))
    assert reader.path == built / name and reader.lengths == [0.25, 0.35, 0.5, 0.75, 1]
    assert reader.point(0.8, 0.3, 0.2, 0)["id"] > 0


@pytest.mark.parametrize("length", [0.349, 12.01])
def test_a_length_just_past_the_sweep_is_refused(pfet, length):
    with pytest.raises(tables.TableError, match=rf"pfet_01v8_lvt at tt_0c in 10 um fingers .*: l = {length:g} um lies "
                                                r"outside the swept lengths \(0\.35, .*, 12 um\)"):
        pfet.point(length, 0.3, 0.2, 0)


@pytest.mark.parametrize("vds, vsb, label", [(0.049, 0, "VDS of 0.049 V"), (1.201, 0, "VDS of 1.201 V"),
                                             (0.2, -0.001, "VSB of -0.001 V"), (0.2, 0.401, "VSB of 0.401 V")])
def test_a_bias_just_past_the_sweep_is_refused(pfet, vds, vsb, label):
    with pytest.raises(tables.TableError, match=rf"pfet_01v8_lvt at tt_0c .*: {label} lies outside the swept"):
        pfet.point(3.5, 0.3, vds, vsb)


def test_the_edges_of_the_sweep_are_answered(pfet):
    for vds, vsb in ((0.05, 0), (1.2, 0.4)):
        assert pfet.point(3.5, 0.3, vds, vsb)["id"] > 0
    assert pfet.point(3.5, -0.42, 0.2, 0)["id"] > 0 and pfet.point(3.5, 1.2, 0.2, 0)["id"] > 0


def test_a_gate_voltage_or_current_past_the_sweep_is_refused(pfet):
    with pytest.raises(tables.TableError, match=r"VGS of 1\.201 V lies outside the swept -0\.42 to 1\.2 V"):
        pfet.point(3.5, 1.201, 0.2, 0)
    with pytest.raises(tables.TableError, match=r"1 A/um at l = 3\.5 um, VDS 0\.2 V, VSB 0 V lies outside the sweep"):
        pfet.vgs_for(3.5, 1.0, 0.2, 0)


# second simulations of points between the swept ones

def test_the_lower_bump_device_in_triode_agrees_with_a_direct_run(bump, tmp_path):
    # 20 mV of VDS lies between the swept 10 and 30 mV, where the drain factor carries ID
    per_micron = bump.point(0.35, 0.25, 0.02, 0.2, ("id",))["id"]
    direct = direct_current("tt_0c", "nfet_01v8_lvt", 25, 0.35, 1, 0.25, 0.02, 0.2, tmp_path)
    assert per_micron * 25 == pytest.approx(direct, rel=0.02)


def test_the_trimmed_tail_finger_is_answered_by_the_ten_micron_table(tmp_path):
    assert tables.find("nfet_01v8_lvt", "tt_0c", 10.13) == tables.table_path("nfet_01v8_lvt", "tt_0c", 10)
    reader = tables.device("nfet_01v8_lvt", "tt_0c", 10.13)
    vgs = reader.vgs_for(12, 30e-9 / 10.13, 0.2, 0)
    direct = direct_current("tt_0c", "nfet_01v8_lvt", 40.52, 12, 4, vgs, 0.2, 0, tmp_path)
    assert reader.point(12, vgs, 0.2, 0, ("id",))["id"] * 40.52 == pytest.approx(direct, rel=0.01)


def test_each_lengths_noise_share_equals_a_lone_devices_noise(tmp_path):
    table = tables.load(tables.table_path("pfet_01v8_lvt", "tt_0c", 10))
    row = table.sweep(3.5, 0.2, 0)
    row = row[row["vgs"].round(6) == 0.3].iloc[0]
    deck = (f"* lone device\n.lib {spice.library()} tt\n.temp 0\nvg g 0 dc -0.3 ac 1\nvd d 0 -0.2\nvb b 0 0\n"
            f"vm d d1 0\nx1 d1 g 0 b sky130_fd_pr__pfet_01v8_lvt w=10 l=3.5 nf=1\nh1 o 0 vm 1\n"
            f".control\nnoise v(o) vg dec 1 100 10k\nlet at1k = noise1.onoise_spectrum[1]^2\nprint at1k\n.endc\n.end\n")
    lone = spice.figures(spice.run(deck, tmp_path), ["at1k"])["at1k"]
    assert row["sid_1khz"] == pytest.approx(lone, rel=1e-3)


# the table that answers for a finger width

@pytest.mark.parametrize("finger, answered", [(10.49, True), (9.51, True), (10.51, False), (9.49, False)])
def test_a_finger_just_past_five_percent_has_no_table(finger, answered):
    if answered:
        assert tables.find("nfet_01v8_lvt", "tt_0c", finger) == tables.table_path("nfet_01v8_lvt", "tt_0c", 10)
    else:
        with pytest.raises(tables.TableError, match=rf"nfet_01v8_lvt at tt_0c: no table answers for fingers of "
                                                    rf"{finger:g} um \(tables hold 0\.42, 5, 10, 25 um"):
            tables.find("nfet_01v8_lvt", "tt_0c", finger, (tables.OUTPUT,))


@pytest.mark.parametrize("names", [("w10", "w10p4"), ("w10p4", "w10")])
def test_the_nearest_of_two_tables_answers_in_either_order(tmp_path, names):
    for name in names:
        (tmp_path / f"nfet_01v8_lvt_tt_0c_{name}.csv.xz").write_bytes(b"")
    assert tables.find("nfet_01v8_lvt", "tt_0c", 10.3, (tmp_path,)).name == "nfet_01v8_lvt_tt_0c_w10p4.csv.xz"
    assert tables.find("nfet_01v8_lvt", "tt_0c", 10.1, (tmp_path,)).name == "nfet_01v8_lvt_tt_0c_w10.csv.xz"


def test_a_table_in_another_width_bin_does_not_answer(tmp_path):
    # 7.2 um fingers lie in the bin from 7 um up, 6.9 um fingers in the one below it
    (tmp_path / "nfet_01v8_lvt_tt_0c_w7p2.csv.xz").write_bytes(b"")
    with pytest.raises(tables.TableError, match=r"no table answers for fingers of 6\.9 um \(tables hold 7\.2 um"):
        tables.find("nfet_01v8_lvt", "tt_0c", 6.9, (tmp_path,))
    assert tables.find("nfet_01v8_lvt", "tt_0c", 7.1, (tmp_path,)).name == "nfet_01v8_lvt_tt_0c_w7p2.csv.xz"


def test_a_width_with_no_table_names_the_command_that_sweeps_it():
    with pytest.raises(tables.TableError, match=r"fingers of 1 um .*`make tables FINGER=1` sweeps one"):
        tables.find("pfet_01v8_lvt", "ss_0c", 1, (tables.OUTPUT,))


def test_a_table_with_a_missing_sweep_or_other_gate_voltages_is_refused():
    table = tables.load(tables.table_path("nfet_03v3_nvt", "tt_0c", 12.5))
    data = table.data
    table.data = data[~((data["l"] == 0.7) & (data["vds"] == 0.2) & (data["vsb"] == 0))]
    with pytest.raises(tables.TableError, match=r"1 sweeps of the grid of lengths, VDS and VSB are missing"):
        tables.Device(table)
    table.data = data[~((data["l"] == 0.7) & (data["vds"] == 0.2) & (data["vsb"] == 0) & (data["vgs"] > 1.1))]
    with pytest.raises(tables.TableError, match=r"the sweeps are not at the same gate voltages"):
        tables.Device(table)
