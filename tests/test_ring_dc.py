import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ring_dc  # noqa: E402

CASES = ROOT / "tests" / "cases"


def quadrature(vid_mv, scale=1.0):
    """Folder A and B as -cos and -sin over 400 mV, and the ring's midpoints between them."""
    phase = np.pi * vid_mv * scale / 200.0
    a = -np.cos(phase)
    b = -np.sin(phase)
    return {"vid": vid_mv, "f0": (a - b) / 2, "f1": a, "f2": (a + b) / 2, "f3": b}


def test_ideal_ring_has_every_crossing_in_place():
    count, error, _ = ring_dc.analyse(quadrature(np.arange(-420.0, 420.5, 1.0)))
    assert count == 17
    assert error == pytest.approx(0.0, abs=0.01)


def test_unequal_weights_move_the_midpoint():
    # 0.52 A + 0.48 B crosses atan(0.04) of phase, 2.55 mV, away from the midpoint
    data = quadrature(np.arange(-420.0, 420.5, 1.0))
    data["f2"] = 0.52 * data["f1"] + 0.48 * data["f3"]
    _, error, _ = ring_dc.analyse(data)
    assert error == pytest.approx(200 / np.pi * np.arctan(0.04 / 1.0), abs=0.05)


def test_doubled_scale_fails():
    _, error, _ = ring_dc.analyse(quadrature(np.arange(-420.0, 420.5, 1.0), scale=2.0))
    assert error > 40


def test_swapped_sign_fails():
    data = quadrature(np.arange(-420.0, 420.5, 1.0))
    data["f0"] = -data["f0"]
    _, error, _ = ring_dc.analyse(data)
    assert error > 100


def test_garbled_tables_raise():
    with pytest.raises(ValueError):
        ring_dc.load(CASES / "ring_dc_no_f3.txt")
    with pytest.raises(ValueError):
        ring_dc.load(CASES / "ring_dc_nan.txt")


def test_missing_file_exits_nonzero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "ring_dc.py")], env=env, capture_output=True)
    assert run.returncode != 0
