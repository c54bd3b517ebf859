import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fold_step  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 0.1e-12


def edge(time, start, height, rise=25e-12):
    return height * np.clip((time - start) / rise, 0.0, 1.0)


def lowpass(time, value, tau):
    """Exact single pole on a uniform grid with linear interpolation."""
    out = np.empty_like(value)
    out[0] = value[0]
    a = np.exp(-STEP / tau)
    for k in range(1, len(value)):
        slope = (value[k] - value[k - 1]) / STEP
        out[k] = value[k] - slope * tau + a * (out[k - 1] - value[k - 1] + slope * tau)
    return out


def synthetic(taus):
    """Steps as fold_step.sp makes them, each stage one pole of the given tau."""
    time = np.arange(0.0, 3.5e-9, STEP)
    source = edge(time, 0.5e-9, 0.01) + edge(time, 1.5e-9, -0.01) + edge(time, 2.5e-9, 0.01)
    data = {"time": time, "in": source}
    data["fa"] = lowpass(time, source, taus["fa"])
    data["fb"] = -lowpass(time, source, taus["fb"])
    data["f0"] = lowpass(time, source, taus["f0"])
    data["t1"] = lowpass(time, data["fa"], taus["t1"])
    data["t3"] = lowpass(time, data["fb"], taus["t3"])
    data["t0"] = lowpass(time, data["f0"], taus["t0"])
    return data


def test_single_pole_known_answer():
    time = np.arange(0.0, 1.2e-9, STEP)
    source = edge(time, 0.5e-9, 0.01)
    for tau in (10e-12, 20e-12):
        delay = fold_step.elmore(time, lowpass(time, source, tau), 0.5e-9) - fold_step.elmore(time, source, 0.5e-9)
        assert delay == pytest.approx(tau, rel=0.02)


def test_falling_step_same_tau():
    time = np.arange(0.0, 1.2e-9, STEP)
    source = -edge(time, 0.5e-9, 0.01)
    delay = fold_step.elmore(time, lowpass(time, source, 15e-12), 0.5e-9) - fold_step.elmore(time, source, 0.5e-9)
    assert delay == pytest.approx(15e-12, rel=0.02)


@pytest.mark.parametrize("first,second", [(10e-12, 14e-12), (14e-12, 10e-12)])
def test_worst_stage_in_either_order(first, second):
    taus = {"fa": first, "fb": second, "f0": 12e-12, "t1": second, "t3": first, "t0": 8e-12}
    worst, _ = fold_step.analyse(synthetic(taus))
    assert worst["fold"] == pytest.approx(14.0, rel=0.03)
    assert worst["preamp"] == pytest.approx(14.0, rel=0.03)
    assert worst["ring"] == pytest.approx(12.0, rel=0.03)


def test_flat_input_raises():
    time = np.arange(0.0, 1.2e-9, STEP)
    with pytest.raises(ValueError):
        fold_step.elmore(time, np.zeros_like(time), 0.5e-9)


def test_short_record_raises():
    time = np.arange(0.0, 0.7e-9, STEP)
    with pytest.raises(ValueError):
        fold_step.elmore(time, edge(time, 0.5e-9, 0.01), 0.5e-9)


def test_nan_table_raises():
    with pytest.raises(ValueError):
        fold_step.load(CASES / "fold_step_nan.txt")


def test_missing_file_exits_nonzero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "fold_step.py")], env=env, capture_output=True)
    assert run.returncode != 0
