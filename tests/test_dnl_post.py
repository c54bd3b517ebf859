import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import adc_measure as m  # noqa: E402

FOLDED = dict(m.FINE_THRESHOLDS, t3=[(-0.40, -1), *m.FINE_THRESHOLDS["t3"], (0.40, -1)])


def write_sweep(folder, shift=None, drop=None, held_offset=0.0):
    """A dnl.txt as the deck writes it: srcp, srcn (vid = srcp - srcn), the masters' outputs and the T/H output."""
    shift = shift or {}
    half = np.arange(-0.24, 0.2405, 0.001)
    vid = 2 * half
    columns = {"v(srcp)": 2.0 + half, "v(srcn)": 2.0 - half}
    for k in range(4):
        name = f"t{k}"
        value = np.full_like(vid, 0.2 if name == "t3" else -0.2)
        for level, sign in FOLDED[name]:
            value = np.where(vid > level + shift.get((name, level), 0.0), sign * 0.2, value)
        columns[f"v(m{k}p)"] = 2.5 + value / 2
        columns[f"v(m{k}n)"] = 2.5 - value / 2
    columns["th"] = 0.75 * (vid - held_offset)
    if drop:
        del columns[drop]
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    text = [" ".join(names)] + [" ".join(f"{v:.9e}" for v in row) for row in rows]
    (folder / "dnl.txt").write_text("\n".join(text) + "\n")


def run(folder):
    done = subprocess.run([sys.executable, str(BENCHES / "dnl_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    values = dict(line.split(" = ") for line in done.stdout.splitlines()) if done.returncode == 0 else {}
    return done, {key: float(value) for key, value in values.items()}


def test_ideal_sweep(tmp_path):
    write_sweep(tmp_path)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["dnl_max_lsb"] < 0.05 and values["inl_max_lsb"] < 0.05
    assert values["lsb_mv"] == pytest.approx(50, abs=0.2)


@pytest.mark.parametrize("move", [0.01, -0.01])
def test_moved_threshold_known_answer(tmp_path, move):
    # one level moved by 10 mV (0.2 LSB) up or down reads 0.2 LSB of INL and DNL either way
    write_sweep(tmp_path, {("t1", 0.1): move})
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["inl_max_lsb"] == pytest.approx(0.2, abs=0.03)
    assert values["dnl_max_lsb"] == pytest.approx(0.2, abs=0.03)


def test_missing_record_fails(tmp_path):
    done, _ = run(tmp_path)
    assert done.returncode != 0


def test_missing_comparator_fails(tmp_path):
    write_sweep(tmp_path, drop="v(m2n)")
    done, _ = run(tmp_path)
    assert done.returncode != 0


@pytest.mark.parametrize("offset", [0.0123, -0.0231])
def test_held_offset_known_answer(tmp_path, offset):
    write_sweep(tmp_path, held_offset=offset)
    done, values = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert values["th_offset_mv"] == pytest.approx(offset * 1e3, abs=0.6)


def test_missing_held_output_fails(tmp_path):
    write_sweep(tmp_path, drop="th")
    done, _ = run(tmp_path)
    assert done.returncode != 0
