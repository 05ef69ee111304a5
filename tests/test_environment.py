import os
import subprocess
import sys
from pathlib import Path

import tubrel

ROOT = Path(__file__).resolve().parent.parent
VENV = ROOT / ".venv"


def test_tubrel_is_this_checkout():
    assert Path(tubrel.__file__).resolve().parent == ROOT / "tubrel"


def test_tests_run_in_the_checkout_venv():
    assert Path(sys.prefix).resolve() == VENV.resolve(), (
        f"the tests run in {sys.prefix}, not in {VENV}: run them with make test"
    )


def test_second_clone_keeps_the_first_install(tmp_path):
    clone = tmp_path / "second"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)

    # Dry-run this tree's Makefile in the clone, because a real set-up needs the network
    # and the clone's own Makefile is the committed one.
    environment = {key: value for key, value in os.environ.items() if not key.startswith("MAKE")}
    plan = subprocess.run(["make", "--dry-run", "--file", str(ROOT / "Makefile"), "setup"], cwd=clone,
                          env=environment, capture_output=True, text=True, check=True).stdout.splitlines()
    assert any(line.endswith(" -m venv .venv") for line in plan), plan
    assert ".venv/bin/python -m pip install -e '.[test]'" in plan, plan

    # Run from tmp_path, so that the working directory adds no tubrel to sys.path.
    python = VENV / "bin" / "python"
    assert python.exists(), f"{python} is missing: run make setup"
    found = subprocess.run([str(python), "-c", "import tubrel; print(tubrel.__file__)"], cwd=tmp_path,
                           capture_output=True, text=True, check=True).stdout.strip()
    assert Path(found).resolve() == ROOT / "tubrel" / "__init__.py"
