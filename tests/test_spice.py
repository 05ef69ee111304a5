import os
import stat
from pathlib import Path

import pytest

from tubrel import spice


def fake_ngspice(folder, body):
    """A stand-in ngspice on PATH that prints or does what a failing run would."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.fixture
def on_path(monkeypatch, tmp_path):
    def install(body):
        folder = fake_ngspice(tmp_path / "bin", body)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install


def test_an_error_line_fails_with_its_text(on_path, tmp_path):
    on_path("echo 'Error: unknown subckt: xdut'; exit 0")
    with pytest.raises(spice.SpiceError, match=r"ngspice failed \(Error: unknown subckt: xdut\)"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_a_nonzero_exit_fails(on_path, tmp_path):
    on_path("echo 'all quiet'; exit 3")
    with pytest.raises(spice.SpiceError, match=r"ngspice failed \(exit 3\)"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_a_run_past_its_time_fails(on_path, tmp_path):
    on_path("sleep 5")
    with pytest.raises(spice.SpiceError, match=r"ran past 1 s"):
        spice.run("* deck\n.end\n", tmp_path / "run", timeout=1)


def test_a_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match=r"ngspice is not on PATH"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_a_clean_run_returns_its_output_and_writes_the_start_up_lines(on_path, tmp_path):
    on_path("echo 'gain_db = 1.5'")
    text = spice.run("* deck\n.end\n", tmp_path / "run")
    assert spice.figures(text, ["gain_db"]) == {"gain_db": 1.5}
    assert "set ngbehavior=hsa" in Path(tmp_path / "run" / ".spiceinit").read_text()
