# ---------------------------------------------------------------------------
# conftest.py  shared fixtures for the measurement tests
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck of tests/cases with its raw files named by -D variables, and return their paths."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(deck, *names):
        paths = {name: tmp_path / f"{name}.raw" for name in names}
        defines = [f"-D{name}={path}" for name, path in paths.items()]
        done = subprocess.run(["ngspice", "-b", *defines, str(CASES / deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        for path in paths.values():
            assert path.exists(), f"{deck} wrote no {path.name}"
        return paths

    return run
