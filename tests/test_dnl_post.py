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


# the drawn ladders' wire resistance, as layout/core.py prints it

import strap_inl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_ladder(folder, extra=None):
    """Printed steps equal to the kit's contact share everywhere, plus `extra` ohm on (side, step)."""
    extra = extra or {}
    lines = []
    for side in "pn":
        lines += [f"efold_fold feed {side}0: 0.2000 ohm", f"efold_fold feed {side}8: 0.3000 ohm"]
        lines += [f"efold_fold step {side}{k}: {strap_inl.KIT_CONTACT_OHM + extra.get((side, k), 0.0):.6f} ohm"
                  for k in range(1, 9)]
    path = folder / "straps.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_with(folder, ladder):
    done = subprocess.run([sys.executable, str(BENCHES / "dnl_post.py"), "--ladder", str(ladder)],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    values = dict(line.split(" = ") for line in done.stdout.splitlines()) if done.returncode == 0 else {}
    return done, {key: float(value) for key, value in values.items()}


def test_schematic_ladder_moves_nothing(tmp_path):
    write_sweep(tmp_path)
    _, plain = run(tmp_path)
    done, values = run_with(tmp_path, write_ladder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert values["ladder_shift_max_mv"] == pytest.approx(0, abs=1e-6)
    assert values["inl_max_lsb"] == pytest.approx(plain["inl_max_lsb"], abs=1e-4)


def hand_levels(moves):
    ideal = -0.35 + 0.05 * np.arange(15)
    return ideal + np.array([moves.get(k, moves.get("rest", 0.0)) for k in range(15)])


@pytest.mark.parametrize("extra, moves", [
    # 3.75 ohm more between p0 and p1 lifts every P tap above p0 by 15 mV, 20 mV of input, and
    # the -350 mV level, halfway between two folder crossings, by 10 mV
    ({("p", 1): 3.75}, {0: 0.010, "rest": 0.020}),
    # the same between n7 and n8 only lowers the -350 mV level, by 10 mV
    ({("n", 8): 3.75}, {0: -0.010}),
])
def test_ladder_step_known_answer(tmp_path, extra, moves):
    write_sweep(tmp_path)
    done, values = run_with(tmp_path, write_ladder(tmp_path, extra))
    assert done.returncode == 0, done.stderr
    dnl, inl = m.dnl_inl(hand_levels(moves))
    assert values["ladder_shift_max_mv"] == pytest.approx(max(abs(v) for v in moves.values()) * 1e3, rel=0.01)
    assert values["inl_max_lsb"] == pytest.approx(abs(m.worst(inl)), abs=0.03)
    assert values["dnl_max_lsb"] == pytest.approx(abs(m.worst(dnl)), abs=0.03)
    assert values["inl_max_lsb"] > 0.1


def test_missing_ladder_fails(tmp_path):
    write_sweep(tmp_path)
    done, _ = run_with(tmp_path, tmp_path / "none.txt")
    assert done.returncode != 0


def test_garbled_ladder_fails(tmp_path):
    write_sweep(tmp_path)
    done, _ = run_with(tmp_path, CASES / "ladder_garbled.txt")
    assert done.returncode != 0
