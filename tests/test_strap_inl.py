import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import adc_measure  # noqa: E402
import strap_inl  # noqa: E402

CASES = ROOT / "tests" / "cases"


def straps(value=0.0, **changed):
    found = {"p": [value] * 9, "n": [value] * 9}
    for name, ohm in changed.items():
        found[name[0]][int(name[1:])] = ohm
    return found


def test_ideal_ladders_give_the_ideal_levels():
    levels = strap_inl.levels(straps())
    assert np.allclose(levels, -0.35 + 0.05 * np.arange(15))


def test_equal_straps_only_widen_full_scale():
    levels = strap_inl.levels(strap_inl.read_straps((CASES / "straps_uniform.txt").read_text()))
    dnl, inl = adc_measure.dnl_inl(levels)
    assert abs(adc_measure.worst(inl)) < 1e-9 and abs(adc_measure.worst(dnl)) < 1e-9
    assert levels[-1] - levels[0] == pytest.approx(0.7 * (1 + 0.065 / strap_inl.STEP_OHM))


def test_four_and_a_half_ohm_in_the_first_p_step():
    # half of a 9 ohm end strap lies in step 1: 4.5 ohm x 4 mA / 0.75 = 24 mV on every
    # crossing above -400 mV, and half of it on the -350 mV midpoint
    levels = strap_inl.levels(straps(p0=9.0))
    assert levels[0] == pytest.approx(-0.338)
    assert levels[1] == pytest.approx(-0.276)
    _, inl = adc_measure.dnl_inl(levels)
    assert adc_measure.worst(inl) == pytest.approx(11.143 / 50.857, abs=1e-3)


def test_same_strap_on_the_n_ladder_moves_the_other_way():
    levels = strap_inl.levels(straps(n0=9.0))
    assert levels[-1] == pytest.approx(0.338)
    assert levels[-2] == pytest.approx(0.276)
    _, inl = adc_measure.dnl_inl(levels)
    assert adc_measure.worst(inl) == pytest.approx(-11.143 / 50.857, abs=1e-3)


def test_printed_order_does_not_matter():
    lines = (CASES / "straps_uniform.txt").read_text().splitlines()
    lines[1] = lines[1].replace("0.065", "0.500")
    forward = strap_inl.read_straps("\n".join(lines))
    backward = strap_inl.read_straps("\n".join(reversed(lines)))
    assert forward == backward and forward["n"][0] == 0.5


def test_missing_or_doubled_strap_raises():
    with pytest.raises(ValueError):
        strap_inl.read_straps((CASES / "straps_no_p5.txt").read_text())
    text = (CASES / "straps_uniform.txt").read_text()
    with pytest.raises(ValueError):
        strap_inl.read_straps(text + "efold_fold strap p3: 0.070 ohm\n")
    with pytest.raises(ValueError):
        strap_inl.read_straps("")


def test_missing_file_exits_nonzero(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "strap_inl.py"), str(tmp_path / "none.txt")],
                         capture_output=True)
    assert run.returncode != 0

