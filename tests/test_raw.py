# ---------------------------------------------------------------------------
# test_raw.py  raw file reader on good and damaged files
# ---------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from measure import raw
from measure.raw import MeasureError


@pytest.fixture
def step_raw(ngspice):
    return ngspice("rc_step.cir", "rawfile")["rawfile"]


def test_reads_named_traces(step_raw):
    traces = raw.load(step_raw, ["v(amp_ref)", "V(ERR)"])
    assert np.isclose(np.interp(0.5e-6, traces["scale"], traces["v(amp_ref)"]), 0.1)
    assert np.isclose(np.interp(2.9e-6, traces["scale"], traces["v(amp_ref)"]), 0.6)
    assert np.isclose(traces["v(err)"][-1], 2.0, atol=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        raw.load(tmp_path / "absent.raw", ["v(err)"])


def test_missing_trace_fails(step_raw):
    with pytest.raises(MeasureError, match="no trace v\\(env_ref\\)"):
        raw.load(step_raw, ["v(env_ref)"])


def test_garbled_file_fails(tmp_path, step_raw):
    damaged = tmp_path / "garbled.raw"
    data = bytearray(step_raw.read_bytes())
    data[:40] = b"\x00\xff" * 20
    damaged.write_bytes(bytes(data))
    with pytest.raises(MeasureError):
        raw.load(damaged, ["v(err)"])


@pytest.mark.parametrize("keep", [0.97, 0.5, 0.02])
def test_truncated_file_fails(tmp_path, step_raw, keep):
    data = step_raw.read_bytes()
    damaged = tmp_path / "truncated.raw"
    damaged.write_bytes(data[: int(len(data) * keep)])
    with pytest.raises(MeasureError):
        raw.load(damaged, ["v(err)"])


def test_post_script_exits_nonzero_on_bad_raw(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.step", str(tmp_path / "absent.raw")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "measurement failed" in done.stderr
    assert "settle_us" not in done.stdout
