import hashlib
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from tubrel import cli, size

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "design" / "vga.yaml"
SIZES = ROOT / "design" / "vga.sizes.yaml"
NETLIST = ROOT / "cells" / "vga.spice"


def checksums(folder):
    return {path.relative_to(folder).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(Path(folder).rglob("*")) if path.is_file()}


@pytest.fixture
def outputs(tmp_path):
    folder = tmp_path / "outputs"
    folder.mkdir()
    (folder / "vga.sizes.yaml").write_text(SIZES.read_text())
    (folder / "vga.spice").write_text(NETLIST.read_text())
    return folder


def specification(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "vga.yaml"
    path.write_text(text.replace(old, new, 1))
    return path


def refused(capsys, arguments):
    assert cli.main(arguments) == 1
    return capsys.readouterr().err.strip().splitlines()[-1]


def no_work(monkeypatch):
    def fail(*arguments, **keywords):
        raise AssertionError("the sizing work began")

    monkeypatch.setattr(size, "run", fail)


# a failed command changes nothing

def test_a_headroom_miss_writes_nothing(tmp_path, outputs, capsys):
    crossing = "  - {process: ff, temp: 50, supply: 1.08 V}\n"
    path = specification(tmp_path, crossing, crossing + "  - {process: sf, temp: 0, supply: 1.08 V}\n")
    before = checksums(tmp_path)
    candidate = tmp_path.parent / f"{tmp_path.name}_candidate"
    error = refused(capsys, ["size", str(path), "--sizes", str(outputs / "vga.sizes.yaml"), "--netlist", str(outputs / "vga.spice"),
                             "--no-bench", "--candidate", str(candidate)])
    assert "predicted misses of headroom" in error and "left as they were" in error
    assert checksums(tmp_path) == before
    assert sorted(path.name for path in candidate.iterdir()) == ["vga.sizes.yaml", "vga.spice"]


def test_an_unwritable_netlist_leaves_the_sizes_file(outputs, monkeypatch, capsys):
    no_work(monkeypatch)
    before = checksums(outputs)
    error = refused(capsys, ["size", str(SPEC), "--sizes", str(outputs / "vga.sizes.yaml"), "--netlist", "/proc/vga.spice"])
    assert error == "tubrel: /proc/vga.spice: No such file or directory"
    assert checksums(outputs) == before


def test_a_failed_second_write_leaves_both_outputs(outputs, monkeypatch, sized):
    # the netlist's folder passes the probe, then its write fails
    monkeypatch.setattr(size, "run", lambda *arguments, **keywords: sized)
    before = checksums(outputs)
    real = Path.write_text

    def failing(path, text, *arguments, **keywords):
        if path.parent == outputs and path.name.startswith("vga.spice"):
            raise PermissionError(13, "Permission denied", str(path))
        return real(path, text, *arguments, **keywords)

    monkeypatch.setattr(Path, "write_text", failing)
    with pytest.raises(PermissionError):
        size.build(SPEC, outputs / "vga.sizes.yaml", outputs / "vga.spice", bench=False, candidate=outputs.parent / "candidate")
    monkeypatch.undo()
    assert checksums(outputs) == before
    assert sorted(path.name for path in outputs.iterdir()) == ["vga.sizes.yaml", "vga.spice"]


@pytest.mark.parametrize("order", ["sizes", "netlist"])
def test_two_outputs_on_one_path_are_refused(outputs, monkeypatch, capsys, order):
    no_work(monkeypatch)
    before = checksums(outputs)
    target = outputs / ("vga.sizes.yaml" if order == "sizes" else "vga.spice")
    error = refused(capsys, ["size", str(SPEC), "--sizes", str(target), "--netlist", str(target)])
    assert error == f"tubrel: {target}: named as both the sizes file and the netlist"
    assert checksums(outputs) == before


def test_the_specification_file_is_no_output(tmp_path, outputs, monkeypatch, capsys):
    no_work(monkeypatch)
    path = specification(tmp_path, "cell: vga", "cell: vga")
    before = checksums(tmp_path)
    error = refused(capsys, ["size", str(path), "--sizes", str(path), "--netlist", str(outputs / "vga.spice")])
    assert error == f"tubrel: {path}: is the specification file, not an output"
    assert checksums(tmp_path) == before


def test_an_output_that_is_not_a_regular_file_is_refused(tmp_path, outputs, monkeypatch, capsys):
    no_work(monkeypatch)
    pipe = tmp_path / "pipe"
    os.mkfifo(pipe)
    error = refused(capsys, ["size", str(SPEC), "--sizes", str(pipe), "--netlist", str(outputs / "vga.spice")])
    assert error == f"tubrel: {pipe}: exists and is not a regular file"
    assert pipe.is_fifo() and not (tmp_path / "pipe.partial").exists()


def test_the_netlist_command_refuses_a_special_file(tmp_path, capsys):
    pipe = tmp_path / "pipe"
    os.mkfifo(pipe)
    error = refused(capsys, ["netlist", "--sizes", str(SIZES), "--output", str(pipe)])
    assert error == f"tubrel: {pipe}: exists and is not a regular file"
    assert pipe.is_fifo()


# refused before the work, naming the field

# the PMOS loads' length, finger and target as the specification file writes them
LOADS = re.search(r"^  pmos_load: +\{device: pfet_01v8_lvt, (l: [^,]+, finger: 15\.5 um, finger_step: 4, ic: [^}]+)\}",
                  SPEC.read_text(), re.M)[1]

BEFORE_WORK = [
    ("crossing_temperature", "{process: sf, temp: 0, supply: 1.2 V}", "{process: sf, temp: 25, supply: 1.2 V}",
     "crossings[0]: groups.pair.finger: nfet_03v3_nvt at sf_25c: no table answers for fingers of 12.5 um"),
    ("length_past_the_tables", LOADS, re.sub(r"^l: [^,]+", "l: 15 um", LOADS),
     "groups.pmos_load.l: pfet_01v8_lvt at tt_0c in 15.5 um fingers"),
    ("finger_with_no_table", LOADS, LOADS.replace("finger: 15.5 um", "finger: 1 um"),
     "corners.tt_0c: groups.pmos_load.finger: pfet_01v8_lvt at tt_0c: no table answers for fingers of 1 um"),
    ("supply", "supply: 1.2 V", "supply: 3.3 V", "supply: 3.3 V differs from the corners' 1.2 V"),
    ("input_common_mode", "input_common_mode: 0.55 V", "input_common_mode: 1.0 V",
     "input_common_mode: 1 V differs from the 0.55 V at which the benches drive the inputs"),
    ("crossing_supply", "{process: ss, temp: 0, supply: 1.08 V}", "{process: ss, temp: 0, supply: 0.9 V}",
     "crossings[4].supply: 0.9 V lies more than 10% from the 1.2 V supply"),
    ("load", "load: 5 pF", "load: 5 uF", "load: 5 uF differs from the 5 pF of the bandwidth row"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in BEFORE_WORK], ids=[case[0] for case in BEFORE_WORK])
def test_a_bad_condition_is_refused_before_the_work(tmp_path, outputs, monkeypatch, capsys, old, new, message):
    no_work(monkeypatch)
    path = specification(tmp_path, old, new)
    before = checksums(outputs)
    error = refused(capsys, ["size", str(path), "--sizes", str(outputs / "vga.sizes.yaml"), "--netlist", str(outputs / "vga.spice")])
    assert error.startswith(f"tubrel: {path}: ") and message in error
    assert checksums(outputs) == before


def test_a_missing_table_is_refused_before_the_work(tmp_path, outputs, monkeypatch):
    no_work(monkeypatch)
    folder = tmp_path / "tables"
    folder.mkdir()
    for table in (ROOT / "tests" / "cases" / "tables").glob("*.csv.xz"):
        if "_sf_" not in table.name:
            (folder / table.name).symlink_to(table)
    with pytest.raises(size.spec.SpecError, match=r"crossings\[0\]: groups\.pair\.finger: nfet_03v3_nvt at sf_0c: "
                                                  r"no table answers for fingers of 12\.5 um"):
        size.build(SPEC, outputs / "vga.sizes.yaml", outputs / "vga.spice", folders=(str(folder),), bench=False,
                   candidate=tmp_path / "candidate")


# an interrupt

def children(pid):
    found = []
    for entry in Path("/proc").iterdir():
        if entry.name.isdigit():
            try:
                fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            except OSError:
                continue
            if int(fields[1]) == pid:
                found.append(int(entry.name))
    return found


def test_an_interrupt_ends_the_workers_and_writes_nothing(outputs):
    before = checksums(outputs)
    command = [sys.executable, "-m", "tubrel.cli", "size", str(SPEC), "--no-bench", "--candidate", str(outputs.parent / "candidate"),
               "--sizes", str(outputs / "vga.sizes.yaml"), "--netlist", str(outputs / "vga.spice")]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True)

    # Ctrl-C as a terminal sends it, to the whole group, once the workers run
    for _ in range(600):
        if len(children(process.pid)) >= 2 or process.poll() is not None:
            break
        time.sleep(0.05)
    assert len(children(process.pid)) >= 2, "no workers started"
    os.killpg(process.pid, signal.SIGINT)
    _, error = process.communicate(timeout=120)

    assert process.returncode == 130
    assert error == "tubrel: interrupted\n"
    with pytest.raises(ProcessLookupError):
        os.killpg(process.pid, 0)
    assert checksums(outputs) == before


# a bandwidth outside the search grid

def test_a_bandwidth_below_or_above_the_grid_is_refused():
    cell = size.Cell(tail=1e-6, branch=3e-7, bump=2e-7, source=0.3, tail_vds=0.2, pair_vds=0.2, gm=1.4e-6,
                     output_conductance=0.0, noise=None, poles_a=[1e13], poles_b=[1e13])
    # single pole (Gm2 + Go)/(2 pi C) by hand: 1.4 uS over 2 pi 5 pF is 44.56 kHz
    assert size.bandwidth(cell, cell, 5e-12, 1e-9, 3, 1) == pytest.approx(44.56e3, rel=0.002)
    with pytest.raises(size.SizeError, match=r"outside the 10 Hz to 1e\+08 Hz grid \(Gm2/\(2 pi C\) is 0.0446 Hz into 5e-06 F\)"):
        size.bandwidth(cell, cell, 5e-6, 1e-9, 3, 1)
    with pytest.raises(size.SizeError, match=r"outside the 10 Hz to 1e\+08 Hz grid \(Gm2/\(2 pi C\) is 2.23e\+08 Hz"):
        size.bandwidth(cell, cell, 1e-15, 1e-9, 3, 1)
