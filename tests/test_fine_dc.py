import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fine_dc  # noqa: E402

CASES = ROOT / "tests" / "cases"


def folded(vid, crossings, width=15.0):
    """A smooth folder-like wave that changes sign at every given crossing."""
    value = -crossings[0][1] * np.ones_like(vid)
    for position, _ in crossings:
        value = -value * np.tanh((vid - position) / width)
    return value


def synthetic(shift=None, fold=1.6, preamp=4.4):
    vid = np.arange(-480.0, 480.5, 1.0)
    shift = shift or {}
    data = {"vid": vid, "in": 0.75 * vid / 1000.0}
    for name, ideal in fine_dc.IDEAL.items():
        moved = [(position + shift.get((name, position), 0.0), direction) for position, direction in ideal]
        wave = folded(vid, moved)
        assert len(fine_dc.find_crossings(vid, wave, 0.0)) == len(ideal)
        data[fine_dc.INPUTS[name]] = 0.1 * wave
        data[name] = preamp * 0.1 * wave
    return data


def test_ideal_crossings_and_directions():
    vid = np.arange(-480.0, 480.5, 1.0)
    for name, ideal in fine_dc.IDEAL.items():
        found = fine_dc.find_crossings(vid, folded(vid, ideal), 0.002)
        assert [d for _, d in found] == [d for _, d in ideal]
        assert np.allclose([p for p, _ in found], [p for p, _ in ideal], atol=0.05)


def test_known_shift_and_gain():
    results, _ = fine_dc.analyse(synthetic({("t1", 100): 5.0}))
    assert results["crossings"] == 17
    assert results["error_mv"] == pytest.approx(5.0, abs=0.1)
    assert results["preamp_gain"] == pytest.approx(4.4, rel=0.01)


def test_fold_gain_factor():
    data = synthetic()
    slope = fine_dc.slope_at(data["vid"], data["f1"], 100.0) / fine_dc.slope_at(data["vid"], data["in"], 100.0)
    results, _ = fine_dc.analyse(data)
    assert results["fold_gain"] <= abs(slope) + 1e-9
    data["f1"] = 2 * data["f1"]
    data["f3"] = 2 * data["f3"]
    data["f0"] = 2 * data["f0"]
    data["f2"] = 2 * data["f2"]
    doubled, _ = fine_dc.analyse(data)
    assert doubled["fold_gain"] == pytest.approx(2 * results["fold_gain"], rel=0.01)
    assert doubled["preamp_gain"] == pytest.approx(results["preamp_gain"] / 2, rel=0.01)


@pytest.mark.parametrize("first,second", [(8.0, 3.0), (3.0, 8.0)])
def test_worst_error_in_either_order(first, second):
    results, _ = fine_dc.analyse(synthetic({("t0", -350): first, ("t3", 400): second}))
    assert results["error_mv"] == pytest.approx(8.0, abs=0.1)


def test_swapped_polarity_fails():
    data = synthetic()
    data["t2"] = -data["t2"]
    results, _ = fine_dc.analyse(data)
    assert results["error_mv"] > 100
    assert results["preamp_gain"] < 0


def test_chatter_counts_once():
    x = np.linspace(-10, 10, 201)
    y = 0.01 * x + 0.0015 * np.sin(40 * x) * (abs(x) < 1)
    assert len(fine_dc.find_crossings(x, y, 0.002)) == 1
    assert fine_dc.find_crossings(x, y, 0.002)[0][0] == pytest.approx(0.0, abs=0.5)


def test_missing_crossing_counts_full_span():
    ideal = [(0.0, 1), (100.0, -1)]
    assert fine_dc.threshold_error([(0.0, 1)], ideal, 960.0) == 960.0


def test_garbled_table_raises():
    with pytest.raises(ValueError):
        fine_dc.load(CASES / "fine_dc_no_t3.txt")


def test_missing_file_exits_nonzero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "fine_dc.py")], env=env, capture_output=True)
    assert run.returncode != 0
