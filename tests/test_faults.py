"""The planted faults of signoff/vga.toml still apply to the present tree."""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = tomllib.loads((ROOT / "signoff" / "vga.toml").read_text()).get("fault", [])


def test_the_configuration_holds_faults():
    assert len(FAULTS) >= 6


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_a_fault_patch_says_what_it_is_and_applies(fault):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith(f"Deliberate test bug, not a fix: {fault['name']}.")
    run = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "fuzz" not in run.stdout, run.stdout
