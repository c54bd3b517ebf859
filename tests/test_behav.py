"""Icarus runs of the behavioural view and its testbench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "behav" / "errfreefold.sv"
BENCH = ROOT / "tests" / "behav" / "errfreefold_tb.sv"
CASES = ROOT / "tests" / "cases"

# 433 capture edges after the first two, three views
CONVERSIONS = 1299


def run_bench(directory, fault="none", view=VIEW, path=None):
    """Compile and run the testbench, giving vvp's return code and printout."""
    iverilog = shutil.which("iverilog", path=path)
    vvp = shutil.which("vvp", path=path)
    assert iverilog and vvp, "iverilog or vvp is not on PATH"

    image = directory / f"{fault}.vvp"
    build = subprocess.run(
        [iverilog, "-g2012", "-Wall", f'-Perrfreefold_tb.FAULT="{fault}"',
         "-o", str(image), str(view), str(BENCH)],
        capture_output=True, text=True,
    )
    # Warnings fail the build too, because Icarus only warns about an initialised
    # static variable in a procedural block, which is then set once at time 0.
    assert build.returncode == 0 and not build.stderr, build.stdout + build.stderr

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def verdict(text):
    """Conversions checked by a run that passed."""
    assert not re.search(r"^FAIL", text, re.M), text
    passed = re.findall(r"^PASS (\d+) conversions checked$", text, re.M)
    assert len(passed) == 1, text
    return int(passed[0])


def failures(text):
    """Mismatches and unknown outputs of a run that failed."""
    assert not re.search(r"^PASS", text, re.M), text
    found = re.findall(
        r"^FAIL (\d+) mismatches \((\d+) unknown\) in (\d+) conversions checked$", text, re.M)
    assert len(found) == 1, text
    mismatches, unknown, checked = map(int, found[0])
    assert checked == CONVERSIONS, text
    return mismatches, unknown


def test_view_passes(tmp_path):
    code, text = run_bench(tmp_path)
    assert code == 0, text
    assert verdict(text) == CONVERSIONS


# The ramp has 20 samples from 350 to 400 mV, and 375 mV is held for two
# conversions as a code centre and two as a step: 24 codes read 14 for 15.
def test_moved_threshold_is_caught(tmp_path):
    code, text = run_bench(tmp_path, "moved_threshold")
    assert code != 0
    assert failures(text) == (24, 0)


def test_swapped_inputs_miss_every_conversion(tmp_path):
    code, text = run_bench(tmp_path, "swapped_inputs")
    assert code != 0
    assert failures(text) == (CONVERSIONS // 3, 0)


def test_missed_edges_leave_unknown_outputs(tmp_path):
    code, text = run_bench(tmp_path, "late_clock")
    assert code != 0
    assert failures(text) == (3, 3)


@pytest.mark.parametrize("fault, after_fall", [("late_output", "130.000"), ("inverted_clock", "145.000")])
def test_wrong_output_timing_is_caught(tmp_path, fault, after_fall):
    code, text = run_bench(tmp_path, fault)
    assert code != 0
    mismatches, _ = failures(text)
    assert mismatches > 0
    assert f"output changed {after_fall} ps after the falling edge" in text


def test_missing_iverilog_fails(tmp_path):
    with pytest.raises(AssertionError, match="not on PATH"):
        run_bench(tmp_path, path=str(tmp_path))


@pytest.mark.parametrize("view", [CASES / "behav_truncated.sv", CASES / "no_such_view.sv"])
def test_broken_view_fails_to_compile(tmp_path, view):
    with pytest.raises(AssertionError):
        run_bench(tmp_path, view=view)


@pytest.mark.parametrize("name", ["behav_no_pass.txt", "behav_pass_and_fail.txt",
                                  "behav_garbled_count.txt"])
def test_verdict_rejects_a_bad_printout(name):
    with pytest.raises(AssertionError):
        verdict((CASES / name).read_text())
