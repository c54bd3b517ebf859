import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import fine_dc  # noqa: E402
import fold_dc  # noqa: E402

CASES = ROOT / "tests" / "cases"


def folded(vid, crossings, width=15.0):
    """A smooth folder output that changes sign at every given crossing."""
    value = -crossings[0][1] * np.ones_like(vid)
    for position, _ in crossings:
        value = -value * np.tanh((vid - position) / width)
    return value


def sweep(shift=None, scale=1.0):
    """Folders A and B over +-480 mV, crossings moved by shift {(output, ideal mV): mV}."""
    vid = np.arange(-480.0, 480.5, 1.0)
    shift = shift or {}
    data = {"vid": vid}
    for output, comparator in fold_dc.OUTPUTS.items():
        moved = [(scale * position + shift.get((output, position), 0.0), direction)
                 for position, direction in fine_dc.IDEAL[comparator]]
        data[output] = 0.15 * folded(vid, moved)
    return data


def test_ideal_folders_have_nine_crossings_in_place():
    count, error, report = fold_dc.analyse(sweep())
    assert count == 9
    assert error == pytest.approx(0.0, abs=0.01)
    assert report[0] == "a up at -300.000 mV"


def test_known_shift():
    count, error, _ = fold_dc.analyse(sweep({("b", 400): 1.5}))
    assert count == 9
    assert error == pytest.approx(1.5, abs=0.05)


@pytest.mark.parametrize("first, second", [(1.0, 1.7), (1.7, 1.0)])
def test_worst_of_two_shifts_in_either_order(first, second):
    _, error, _ = fold_dc.analyse(sweep({("a", -100): first, ("b", 200): -second}))
    assert error == pytest.approx(max(first, second), abs=0.05)


def test_doubled_scale_fails():
    _, error, _ = fold_dc.analyse(sweep(scale=2.0))
    assert error > 100


def test_scale_error_shows_at_the_outer_crossings():
    # 1 % of full scale moves the +-400 mV crossings of B by 4 mV
    _, error, _ = fold_dc.analyse(sweep(scale=1.01))
    assert error == pytest.approx(4.0, abs=0.05)


def test_swapped_sign_fails():
    data = sweep()
    data["b"] = -data["b"]
    _, error, _ = fold_dc.analyse(data)
    assert error > 100


def test_garbled_tables_raise():
    with pytest.raises(ValueError):
        fold_dc.load(CASES / "fold_dc_no_b.txt")
    with pytest.raises(ValueError):
        fold_dc.load(CASES / "fold_dc_nan.txt")


def test_missing_file_exits_nonzero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "fold_dc.py")], env=env, capture_output=True)
    assert run.returncode != 0
