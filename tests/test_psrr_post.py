import os
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import psrr_post  # noqa: E402


def log(points, residual=2e-5):
    return "\n".join(f"point t{k} {vid:.3f} {supply:.6g} {gain:.6g} {vid + 0.012:.4f} {residual:.6g}"
                     for k, (vid, supply, gain) in enumerate(points)) + "\n"


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run([sys.executable, str(BENCHES / "psrr_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))


def test_known_rejection():
    # input gain 10, supply gain 0.1: 40 dB; supply gain 0.2 halves it to 34 dB
    found = psrr_post.rejection(log([(0.05, 0.1, 10.0), (-0.1, 0.2, 10.0)]))
    assert found[0][2] == pytest.approx(40.0, abs=1e-9)
    assert found[1][2] == pytest.approx(33.98, abs=0.01)
    assert found[1][1] == pytest.approx(-0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picked_in_either_order(tmp_path, order):
    points = [(-0.45 + 0.05 * k, 0.01, 10.0) for k in range(19)]
    points[3] = (points[3][0], 0.2, 10.0)      # 34.0 dB, the worst
    points[12] = (points[12][0], 0.1, 10.0)    # 40.0 dB
    done = run(tmp_path, log(points[::order]))
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["psrr_db"]) == pytest.approx(33.98, abs=0.01)
    assert float(values["psrr_worst_vid_mv"]) == pytest.approx(-300, abs=0.5)


def test_swapped_gains_read_low(tmp_path):
    # supply and input gain swapped: the rejection turns negative, not high
    assert psrr_post.rejection(log([(0.0, 10.0, 0.1)], 2e-6))[0][2] == pytest.approx(-40.0)


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "psrr_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode != 0


def test_too_few_thresholds_fail(tmp_path):
    done = run(tmp_path, log([(0.0, 0.01, 10.0)] * 18))
    assert done.returncode != 0 and "18 thresholds" in done.stderr


def test_garbled_line_fails(tmp_path):
    points = [(0.0, 0.01, 10.0)] * 19
    done = run(tmp_path, log(points) + "point t19 0.0 nan 10 0.01 0\n")
    assert done.returncode != 0
    done = run(tmp_path, log(points[:18]) + "point t18 0.0 0.01 10\n")
    assert done.returncode != 0
    done = run(tmp_path, log(points[:18]) + "point t18 0.0 0.01 10 0.01\n")
    assert done.returncode != 0


def test_threshold_not_found_fails(tmp_path):
    # a failed search leaves the threshold empty or far off, which must not pass as a figure
    points = [(0.0, 0.01, 10.0)] * 18
    done = run(tmp_path, log(points) + "point t18 0.0 0.01 10  0\n")
    assert done.returncode != 0
    done = run(tmp_path, log(points) + "point t18 0.0 0.01 10 0.2 0\n")
    assert done.returncode != 0 and "search window" in done.stderr


@pytest.mark.parametrize("residual", [7.5e-4, -7.5e-4])
def test_residual_is_taken_at_the_input(tmp_path, residual):
    # 0.75 mV at the comparator input is 0.075 mV at the converter input with a gain of 10,
    # and 0.15 mV with a gain of 5
    points = [(0.0, 0.01, 10.0)] * 18
    assert run(tmp_path, log(points) + log([(0.0, 0.01, 10.0)], residual)).returncode == 0
    done = run(tmp_path, log(points) + log([(0.0, 0.01, 5.0)], residual))
    assert done.returncode != 0 and "off zero" in done.stderr


@pytest.mark.parametrize("residual", [1.5e-3, -1.5e-3])
def test_point_off_its_sweep_fails(tmp_path, residual):
    # an operating point that left the comparator input 1.5 mV off zero, 0.15 mV at the input, is not at the threshold
    points = [(0.0, 0.01, 10.0)] * 18
    assert run(tmp_path, log(points) + log([(0.0, 0.01, 10.0)], -8e-5)).returncode == 0
    done = run(tmp_path, log(points) + log([(0.0, 0.01, 10.0)], residual))
    assert done.returncode != 0 and "off zero" in done.stderr
