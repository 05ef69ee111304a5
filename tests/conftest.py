from pathlib import Path

import pytest

from tubrel import size, spec

SPEC = Path(__file__).resolve().parent.parent / "design" / "vga.yaml"


@pytest.fixture(scope="session")
def sized():
    """One run of the sizing step on the committed specification, shared by the tests that write it out."""
    return size.run(spec.load(SPEC))
