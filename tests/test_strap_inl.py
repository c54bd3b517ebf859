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
SCRIPT = ROOT / "benches" / "strap_inl.py"


def ladders(feeds=(0.0, 0.0), **extra):
    """Ladders whose steps hold the kit's contact share alone, plus extra ohm in named steps."""
    found = {side: {"steps": [strap_inl.KIT_CONTACT_OHM] * 8, "feeds": feeds} for side in "pn"}
    for name, ohm in extra.items():
        found[name[0]]["steps"][int(name[1:]) - 1] += ohm
    return found


def test_ideal_ladders_give_the_ideal_levels():
    levels = strap_inl.levels(ladders())
    assert np.allclose(levels, -0.35 + 0.05 * np.arange(15))


def test_equal_steps_only_scale_full_scale():
    levels = strap_inl.levels(strap_inl.read_ladders((CASES / "ladder_uniform.txt").read_text()))
    dnl, inl = adc_measure.dnl_inl(levels)
    assert abs(adc_measure.worst(inl)) < 1e-9 and abs(adc_measure.worst(dnl)) < 1e-9
    step = strap_inl.STEP_OHM - strap_inl.KIT_CONTACT_OHM + 0.125
    assert levels[-1] - levels[0] == pytest.approx(0.7 * step / strap_inl.STEP_OHM)


def test_four_and_a_half_ohm_in_the_first_p_step():
    # 4.5 ohm x 4 mA / 0.75 = 24 mV on every crossing above -400 mV, and half of it on the
    # -350 mV midpoint
    levels = strap_inl.levels(ladders(p1=4.5))
    assert levels[0] == pytest.approx(-0.338)
    assert levels[1] == pytest.approx(-0.276)
    _, inl = adc_measure.dnl_inl(levels)
    assert adc_measure.worst(inl) == pytest.approx(11.143 / 50.857, abs=1e-3)


def test_same_step_on_the_n_ladder_moves_the_other_way():
    levels = strap_inl.levels(ladders(n1=4.5))
    assert levels[-1] == pytest.approx(0.338)
    assert levels[-2] == pytest.approx(0.276)
    _, inl = adc_measure.dnl_inl(levels)
    assert adc_measure.worst(inl) == pytest.approx(-11.143 / 50.857, abs=1e-3)


def test_last_step_moves_the_top_crossing():
    # the cascode end: step 8 of the P ladder moves only p8, the pair at +400 mV
    levels = strap_inl.levels(ladders(p8=4.5))
    assert levels[-1] == pytest.approx(0.362)
    assert np.allclose(levels[:-1], -0.35 + 0.05 * np.arange(14))


def test_worst_of_unequal_ends_in_both_orders():
    one = adc_measure.dnl_inl(strap_inl.levels(ladders(p1=4.5, n1=2.0)))[1]
    other = adc_measure.dnl_inl(strap_inl.levels(ladders(p1=2.0, n1=4.5)))[1]
    assert abs(adc_measure.worst(one)) == pytest.approx(abs(adc_measure.worst(other)))
    assert adc_measure.worst(one) == pytest.approx(-adc_measure.worst(other))
    assert abs(adc_measure.worst(one)) > abs(adc_measure.worst(adc_measure.dnl_inl(strap_inl.levels(ladders(p1=2.0)))[1]))


def test_feeds_count_in_the_ladder_but_move_no_level():
    plain, fed = ladders(), ladders(feeds=(1.7, 0.3))
    assert np.allclose(strap_inl.levels(plain), strap_inl.levels(fed))
    assert strap_inl.ladder_ohm(fed, "p") - strap_inl.ladder_ohm(plain, "p") == pytest.approx(2.0)
    assert strap_inl.ladder_ohm(plain, "p") == pytest.approx(8 * strap_inl.STEP_OHM)


def test_printed_order_does_not_matter():
    lines = (CASES / "ladder_uniform.txt").read_text().splitlines()
    lines = [line.replace("step n1: 0.1250", "step n1: 0.5000") for line in lines]
    forward = strap_inl.read_ladders("\n".join(lines))
    backward = strap_inl.read_ladders("\n".join(reversed(lines)))
    assert forward == backward
    assert forward["n"]["steps"][0] == 0.5 and forward["p"]["steps"][0] == 0.125
    assert forward["p"]["feeds"] == (0.25, 0.3)


@pytest.mark.parametrize("extra", ["efold_fold step p3: 0.1250 ohm", "efold_fold feed n8: 0.3000 ohm"])
def test_doubled_line_raises(extra):
    text = (CASES / "ladder_uniform.txt").read_text()
    with pytest.raises(ValueError):
        strap_inl.read_ladders(text + extra + "\n")


def test_missing_garbled_or_empty_input_raises():
    with pytest.raises(ValueError):
        strap_inl.read_ladders((CASES / "ladder_no_p5.txt").read_text())
    with pytest.raises(ValueError):
        strap_inl.read_ladders((CASES / "ladder_garbled.txt").read_text())
    text = (CASES / "ladder_uniform.txt").read_text()
    for bad in ("nan", "-0.3000", "inf"):
        with pytest.raises(ValueError):
            strap_inl.read_ladders(text.replace("feed p0: 0.2500", f"feed p0: {bad}"))
    with pytest.raises(ValueError):
        strap_inl.read_ladders("")


def test_script_prints_figures(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "ladder_uniform.txt")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "strap_inl_lsb = 0.0000" in run.stdout
    assert f"ladder_p_ohm = {8 * (strap_inl.STEP_OHM - strap_inl.KIT_CONTACT_OHM + 0.125) + 0.55:.3f}" in run.stdout


@pytest.mark.parametrize("name", ["none.txt", "ladder_garbled.txt"])
def test_missing_or_garbled_file_exits_nonzero(name):
    path = CASES / name if (CASES / name).exists() else Path("/nonexistent") / name
    run = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True)
    assert run.returncode != 0
