import lzma
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import pytest

from tubrel import cli, kit, netlist, sizes, spice, tables

ROOT = Path(__file__).resolve().parent.parent
CORNERS = tables.corners()
HEADER = "".join(f"# {key}: {value}\n" for key, value in
                 (("device", "nfet_01v8_lvt"), ("corner", "tt_0c"), ("process", "tt"), ("temp", 0), ("finger_um", 10)))
COLUMNS = ",".join(f"{name} [{unit}]" for name, unit in tables.COLUMNS)


def exponential_rows(scale=1.0):
    """A weak-inversion sweep with gm/ID = 30 /V, ID multiplied by scale."""
    rows = []
    for step in range(5):
        vgs = 0.1 + 0.02 * step
        drain = 1e-9 * numpy.exp(30 * (vgs - 0.1))
        rows.append([1, 0.2, 0, vgs, drain * scale, 30 * drain, 1e-3 * drain, 6 * drain, 1e-14, 1e-24, 1e-25, 1e-26])
    return rows


def write_text(tmp_path, text, name="table.csv.xz"):
    path = tmp_path / name
    with lzma.open(path, "wt") as handle:
        handle.write(text)
    return path


def body(rows):
    return "".join(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows)


# the committed tables

def test_every_device_corner_and_finger_width_has_a_table():
    swept = tables.swept_corners()
    assert set(CORNERS) < set(swept) and {"sf_0c", "sf_50c", "fs_0c", "fs_50c"} < set(swept)
    for device, fingers in tables.FINGERS.items():
        for finger in fingers:
            for corner in swept:
                table = tables.load(tables.table_path(device, corner, finger))
                assert (table.device, table.corner, table.process) == (device, corner, swept[corner]["process"])
                assert table.temp == swept[corner]["temp"] and table.finger_um == finger
                lengths = tables.committed_lengths(device, finger)
                assert sorted(set(table.data["l"].round(4))) == list(lengths)
                expected = len(lengths) * len(tables.VDS[device]) * len(tables.VSB[device]) * len(tables.gate_values(device))
                assert len(table.data) == expected


def test_the_committed_tables_stay_under_forty_megabytes():
    total = sum(path.stat().st_size for path in tables.OUTPUT.glob(f"*{tables.SUFFIX}"))
    assert len(list(tables.OUTPUT.glob(f"*{tables.SUFFIX}"))) == sum(map(len, tables.FINGERS.values())) * 10
    assert total < 40e6, f"{total / 1e6:.1f} MB"


def test_every_finger_width_of_the_design_has_a_committed_table():
    design = sizes.load(ROOT / "design" / "vga.sizes.yaml")
    fingers = {(size["device"], round(size["w"] / size["nf"], 6)) for group in sizes.GROUPS
               for size in design[group].values() if isinstance(size, dict)}
    assert ("nfet_01v8_lvt", 25) in fingers and ("nfet_01v8_lvt", 0.42) in fingers
    for device, finger in sorted(fingers):
        for corner in tables.swept_corners():
            path = tables.find(device, corner, finger, (tables.OUTPUT,))
            assert path.parent == tables.OUTPUT and path.name.startswith(f"{device}_{corner}_w")


def test_every_length_of_the_design_lies_in_a_committed_bin():
    design = sizes.load(ROOT / "design" / "vga.sizes.yaml")
    drawn = {(size["device"], round(size["w"] / size["nf"], 6), size["l"]) for group in sizes.GROUPS
             for size in design[group].values() if isinstance(size, dict)}
    for device, finger, length in sorted(drawn):
        reader = tables.device(device, "tt_0c", finger, (tables.OUTPUT,))
        assert reader.length_weights(length), (device, finger, length)


@pytest.mark.parametrize("device, finger", sorted(tables.DRAWN_LENGTHS))
def test_a_width_committed_in_some_bins_holds_each_of_them_whole(device, finger):
    lengths = tables.committed_lengths(device, finger)
    grid = tables.LENGTHS[device]
    assert finger in tables.FINGERS[device] and set(lengths) < set(grid)
    for drawn in tables.DRAWN_LENGTHS[device, finger]:
        bins = [(least, most) for least, most in kit.length_bins(device, finger) if least <= drawn <= most]
        assert bins
        for least, most in bins:
            assert {length for length in grid if least <= length <= most} <= set(lengths)
            assert {edge for edge in (least, most) if grid[0] <= edge <= grid[-1]} <= set(lengths)


@pytest.mark.parametrize("device", sorted(tables.LENGTHS))
def test_the_length_grid_holds_every_bin_edge_and_never_spans_one(device):
    lengths = tables.LENGTHS[device]
    top = 20 if device == "nfet_01v8_lvt" else min(12, kit.DEVICES[device].most_l)
    assert lengths[0] == kit.DEVICES[device].least_l and lengths[-1] == top
    for finger in tables.FINGERS[device]:
        bins = kit.length_bins(device, finger)
        edges = {edge for bin_ in bins for edge in bin_ if lengths[0] <= edge <= lengths[-1]}
        assert edges <= set(lengths), sorted(edges - set(lengths))
        for low, high in zip(lengths, lengths[1:]):
            assert any(least - 1e-6 <= low and high <= most + 1e-6 for least, most in bins), (low, high)


def test_a_forty_micron_finger_has_the_gm_over_id_of_four_ten_micron_fingers(tmp_path):
    deck = (f"* finger width\n.lib {spice.library()} tt\n.temp 27\n"
            "vd1 d1 0 0.3\nvd2 d2 0 0.3\nvg g 0 0.3\n"
            "xa d1 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.75 nf=4\n"
            "xb d2 g 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.75 nf=1\n"
            ".control\nop\n"
            "let gm_id_ratio = (@m.xb.msky130_fd_pr__nfet_01v8_lvt[gm]/i(vd2))/(@m.xa.msky130_fd_pr__nfet_01v8_lvt[gm]/i(vd1))\n"
            "print gm_id_ratio\n.endc\n.end\n")
    ratio = spice.figures(spice.run(deck, tmp_path), ["gm_id_ratio"])["gm_id_ratio"]
    assert ratio == pytest.approx(1, abs=0.01)


def test_a_rebuilt_subset_equals_the_committed_tables(tmp_path):
    jobs = [("nfet_03v3_nvt", "ss_0c", 12.5), ("pfet_01v8_lvt", "ff_50c", 0.42)]

    def one(job):
        device, corner, finger = job
        rows = tables.sweep(device, CORNERS[corner], finger, tmp_path / f"{device}_{corner}",
                            lengths=tables.committed_lengths(device, finger))
        tables.write(tables.table_path(device, corner, finger, tmp_path), device, CORNERS[corner], finger, rows)
        return job

    with ThreadPoolExecutor(2) as pool:
        list(pool.map(one, jobs))
    for device, corner, finger in jobs:
        rebuilt = tables.load(tables.table_path(device, corner, finger, tmp_path)).data
        committed = tables.load(tables.table_path(device, corner, finger)).data
        assert rebuilt.shape == committed.shape
        assert numpy.allclose(rebuilt.to_numpy(), committed.to_numpy(), rtol=1e-5, atol=0)


# writing and reading

def test_a_written_table_reads_back(tmp_path):
    path = tmp_path / "round.csv.xz"
    tables.write(path, "nfet_01v8_lvt", CORNERS["tt_0c"], 10, exponential_rows())
    table = tables.load(path)
    assert table.finger_um == 10
    assert table.data["gm"].iloc[2] == pytest.approx(30 * table.data["id"].iloc[2], rel=1e-5)


def test_a_written_table_has_no_time_stamp(tmp_path):
    first, second = tmp_path / "a.csv.xz", tmp_path / "b.csv.xz"
    tables.write(first, "nfet_01v8_lvt", CORNERS["tt_0c"], 10, exponential_rows())
    tables.write(second, "nfet_01v8_lvt", CORNERS["tt_0c"], 10, exponential_rows())
    assert first.read_bytes() == second.read_bytes()


def test_a_table_says_it_is_generated(tmp_path):
    path = tmp_path / "said.csv.xz"
    tables.write(path, "nfet_01v8_lvt", CORNERS["tt_0c"], 10, exponential_rows())
    assert lzma.open(path, "rt").readline().startswith("# Generated by `tubrel tables`")


# failing inputs of the loader

def test_a_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match=r"absent\.csv\.xz: no such table"):
        tables.load(tmp_path / "absent.csv.xz")


def test_a_file_that_is_not_compressed_fails(tmp_path):
    path = tmp_path / "plain.csv.xz"
    path.write_text(HEADER + COLUMNS + "\n")
    with pytest.raises(tables.TableError, match=r"plain\.csv\.xz: not a readable compressed table"):
        tables.load(path)


def test_a_truncated_file_fails(tmp_path):
    path = tmp_path / "cut.csv.xz"
    tables.write(path, "nfet_01v8_lvt", CORNERS["tt_0c"], 10, exponential_rows())
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(tables.TableError, match=r"cut\.csv\.xz: not a readable compressed table"):
        tables.load(path)


REFUSED = [
    ("missing_column", lambda text: text.replace(",gmb [S]", ""), r"column gmb is missing"),
    ("microamp_unit", lambda text: text.replace("id [A]", "id [uA]"), r"column id is in uA, expected A"),
    ("unit_not_bracketed", lambda text: text.replace("gm [S]", "gm_s"), r"column header 'gm_s' is not 'name \[unit\]'"),
    ("missing_temp", lambda text: text.replace("# temp: 0\n", ""), r"header has no 'temp' line"),
    ("temp_not_number", lambda text: text.replace("# temp: 0\n", "# temp: cold\n"), r"header temp or finger_um is not a number"),
    ("short_row", lambda text: text.replace(",1e-26\n", "\n", 1), r"line 7 has 11 fields, expected 12"),
    ("letters_in_a_row", lambda text: text.replace("1e-14", "1e-1x", 1), r"line 7, column cgg: '1e-1x' is not a number"),
    ("nan_in_a_row", lambda text: text.replace("1e-14", "nan", 1), r"line 7, column cgg: 'nan' is not a finite number"),
    ("negative_current", lambda text: text.replace(",1e-09,", ",-1e-09,", 1), r"line 7, column id: a drain current that is not positive"),
    ("no_rows", lambda text: text.split(COLUMNS)[0] + COLUMNS + "\n", r"no rows"),
    ("no_column_line", lambda text: HEADER, r"no column header line"),
]


@pytest.mark.parametrize("change, message", [case[1:] for case in REFUSED], ids=[case[0] for case in REFUSED])
def test_refuses_a_bad_table(tmp_path, change, message):
    path = write_text(tmp_path, change(HEADER + COLUMNS + "\n" + body(exponential_rows())))
    with pytest.raises(tables.TableError, match=message) as error:
        tables.load(path)
    assert str(error.value).startswith(str(path))


@pytest.mark.parametrize("scale", [1e6, 1e-3])
def test_a_current_that_is_not_in_amperes_fails(tmp_path, scale):
    path = write_text(tmp_path, HEADER + COLUMNS + "\n" + body(exponential_rows(scale)))
    with pytest.raises(tables.TableError, match=r"column id is not in amperes"):
        tables.load(path)


def test_a_gm_id_just_past_one_over_ut_fails(tmp_path):
    limit = 1 / (8.617333262e-5 * 273.15)
    rows = exponential_rows()
    rows[2][5] = rows[2][4] * limit * 1.001
    with pytest.raises(tables.TableError, match=r"column id is not in amperes"):
        tables.load(write_text(tmp_path, HEADER + COLUMNS + "\n" + body(rows)))
    rows[2][5] = rows[2][4] * limit * 0.999
    assert tables.load(write_text(tmp_path, HEADER + COLUMNS + "\n" + body(rows), "inside.csv.xz"))


# the sweep deck and its output

def test_a_length_outside_the_model_bins_is_refused():
    with pytest.raises(sizes.SizesError, match=r"nfet_03v3_nvt has no model for l = 1\.2 um"):
        tables.render("nfet_03v3_nvt", CORNERS["tt_0c"], 10, lengths=(0.9, 1.2))


def test_an_unknown_device_is_refused():
    with pytest.raises(tables.TableError, match=r"no sweep for device 'nfet_01v8'"):
        tables.render("nfet_01v8", CORNERS["tt_0c"], 10)


def test_an_unknown_corner_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match=r"no corner 'sf_25c'"):
        tables.build(tmp_path, ["nfet_01v8_lvt"], ["sf_25c"])


def test_the_deck_sweeps_a_pfet_with_negative_voltages():
    deck, biases = tables.render("pfet_01v8_lvt", CORNERS["ss_0c"], 10, lengths=(3.5,), vds_values=(0.2,), vsb_values=(0.4,))
    assert "alter vd dc = -0.2" in deck and "alter vb dc = 0.4" in deck
    assert "dc vg 0.42 -1.2 -0.03" in deck
    assert [line for line in deck.splitlines() if line.startswith(".lib ")][0].endswith(" ss")


def test_a_sweep_file_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "dc_1.txt"
    path.write_text("v-sweep i(vm1)\n0 1e-9\n0.02 2e-9\n")
    with pytest.raises(tables.TableError, match=r"line 2 has 2 columns, expected 6"):
        tables.read_sweep(path, (1,), [0, 0.02])


def test_a_sweep_file_at_other_gate_voltages_fails(tmp_path):
    path = tmp_path / "dc_1.txt"
    path.write_text("v-sweep a b c d e\n0 1 1 1 1 1\n0.03 1 1 1 1 1\n")
    with pytest.raises(tables.TableError, match=r"line 3 is at a gate voltage of 0\.03 V, expected 0\.02 V"):
        tables.read_sweep(path, (1,), [0, 0.02])


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(tables.TableError, match=r"ngspice wrote no sweep"):
        tables.read_sweep(tmp_path / "dc_1.txt", (1,), [0, 0.02])


# model binning by finger width, as signoff runs ngspice

def native_deck(width, fingers):
    return (f"* native at w={width} nf={fingers}\n.lib {spice.library()} tt\n"
            f"vd d 0 0.2\nvg g 0 0.3\n"
            f"x1 d g 0 0 sky130_fd_pr__nfet_03v3_nvt w={width} l=0.9 nf={fingers}\n"
            f".control\nop\nlet drain_a = -i(vd)\nprint drain_a\n.endc\n.end\n")


def test_a_wide_native_in_forty_micron_fingers_runs(tmp_path):
    text = spice.run(native_deck(160, 4), tmp_path / "wide")
    assert spice.figures(text, ["drain_a"])["drain_a"] > 0


def test_a_narrow_native_in_fingers_below_the_bins_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"could not find a valid modelname"):
        spice.run(native_deck(1.2, 4), tmp_path / "narrow")
    with pytest.raises(sizes.SizesError, match=r"no model for a finger of 0\.3 um"):
        sizes.check_device("pair", {"device": "nfet_03v3_nvt", "w": 1.2, "l": 0.9, "nf": 4})


def test_an_operating_point_matches_signoff_sim(tmp_path):
    netlist.build(ROOT / "design" / "vga.sizes.yaml", ROOT / "build" / "cells" / "vga.spice")
    result = subprocess.run(["signoff", "sim", "signoff/vga.toml", "headroom", "--corner", "ss_0c", "--schematic"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    theirs = {name: float(value) for name, value in re.findall(r"\b(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)", result.stdout)}
    assert len(theirs) >= 20

    bench = (ROOT / "benches" / "headroom.sp").read_text().split("\n", 1)[1]
    deck = (f"* headroom at ss_0c\n.lib {spice.library()} ss\n.temp 0\n.param vdd=1.2\n"
            f".include \"{ROOT / 'cells' / 'vga.spice'}\"\n{bench}")
    ours = spice.figures(spice.run(deck, tmp_path), list(theirs))
    for name, value in theirs.items():
        assert ours[name] == pytest.approx(value, abs=1e-3), name


def test_a_run_that_prints_no_noise_fails(tmp_path, monkeypatch):
    gates = tables.gate_values("nfet_03v3_nvt")

    def quiet_run(deck, folder, timeout=0):
        rows = "".join(f"{gate} 1e-9 3e-8 1e-12 6e-9 1e-14\n" for gate in gates)
        (Path(folder) / "dc_1.txt").write_text("v-sweep i(vm1) gm gds gmbs cgg\n" + rows)
        return ""

    monkeypatch.setattr(tables.spice, "run", quiet_run)
    (tmp_path / "run").mkdir()
    with pytest.raises(tables.TableError, match=r"no noise printed at vds 0\.2, vsb 0, l 0\.9, vgs -0\.81"):
        tables.sweep("nfet_03v3_nvt", CORNERS["tt_0c"], 10, tmp_path / "run", lengths=(0.9,), vds_values=(0.2,), vsb_values=(0,))


def test_the_command_line_refuses_an_unknown_device(tmp_path, capsys):
    assert cli.main(["tables", "--device", "nokit_fet", "--output", str(tmp_path)]) == 1
    assert "no sweep for device 'nokit_fet'" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_a_table_under_another_tables_name_is_refused(tmp_path):
    source = tables.table_path("nfet_01v8_lvt", "tt_0c", 10).read_bytes()
    for name, says in (("nfet_01v8_lvt_ff_50c_w10.csv.xz", "nfet_01v8_lvt at ff_50c in 10 um"),
                       ("pfet_01v8_lvt_tt_0c_w10.csv.xz", "pfet_01v8_lvt at tt_0c in 10 um"),
                       ("nfet_01v8_lvt_tt_0c_w25.csv.xz", "nfet_01v8_lvt at tt_0c in 25 um")):
        copied = tmp_path / name
        copied.write_bytes(source)
        with pytest.raises(tables.TableError, match=rf"header holds nfet_01v8_lvt at tt_0c in 10 um fingers, "
                                                   rf"but the file name says {says} fingers"):
            tables.load(copied)


def test_a_failed_sweep_leaves_every_table_as_it_was(tmp_path, monkeypatch):
    output = tmp_path / "tables"
    output.mkdir()
    for device in ("nfet_01v8_lvt", "nfet_03v3_nvt"):
        tables.table_path(device, "tt_0c", 10, output).write_bytes(b"earlier")

    def sweep(device, corner, finger, folder, **keywords):
        if device == "nfet_03v3_nvt":
            raise spice.SpiceError("ngspice failed (a planted failure)")
        return exponential_rows()

    monkeypatch.setattr(tables, "sweep", sweep)
    with pytest.raises(spice.SpiceError, match="planted"):
        tables.build(output, ["nfet_01v8_lvt", "nfet_03v3_nvt"], ["tt_0c"], workers=1, folder=tmp_path / "runs",
                     report=lambda line: None, fingers=[10])
    assert sorted(path.read_bytes() for path in output.iterdir()) == [b"earlier", b"earlier"]


def test_a_finger_outside_the_model_bins_is_refused(tmp_path, capsys):
    assert cli.main(["tables", "--finger", "0.3", "--output", str(tmp_path)]) == 1
    assert "finger width w/nf = 0.3 um is outside the nfet_01v8_lvt model bins" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_another_finger_width_goes_to_build_tables_over_every_length(monkeypatch):
    written, swept = [], []

    def sweep(device, corner, finger, folder, lengths=None, **keywords):
        swept.append(lengths)
        return exponential_rows()

    monkeypatch.setattr(tables, "sweep", sweep)
    monkeypatch.setattr(tables.netlist, "write_all", lambda pairs: written.extend(path for path, _ in pairs))
    tables.build(devices=["nfet_01v8_lvt"], corner_names=["tt_0c"], fingers=[1], report=lambda line: None)
    assert written == [tables.EXTRA / "nfet_01v8_lvt_tt_0c_w1.csv.xz"]
    assert swept == [tables.LENGTHS["nfet_01v8_lvt"]]
    written.clear()
    swept.clear()
    tables.build(devices=["nfet_03v3_nvt"], corner_names=["tt_0c"], report=lambda line: None)
    assert written == [tables.OUTPUT / "nfet_03v3_nvt_tt_0c_w12p5.csv.xz"]
    assert swept == [(0.6, 0.7, 0.8, 0.9)]
    written.clear()
    tables.build(devices=["nfet_03v3_nvt"], corner_names=["tt_0c"], fingers=[12.5], report=lambda line: None)
    assert written == [tables.EXTRA / "nfet_03v3_nvt_tt_0c_w12p5.csv.xz"]
