import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
from model import noise  # noqa: E402

RUN = (CASES / "model_noise_run.log").read_text()
RPPD = (CASES / "rppd_noise.log").read_text()
CLOCK = (CASES / "model_clock_run.log").read_text()


def run(arguments, folder):
    return subprocess.run([sys.executable, "-m", "model.noise", *arguments], capture_output=True, text=True, cwd=ROOT,
                          env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")} |
                          {"SIGNOFF_DIR": str(folder)})


def values(text):
    return {name: float(value.split()[0]) for name, value in (line.split(" = ") for line in text.splitlines())}


def front_folder(tmp_path, log=RUN, rppd=RPPD):
    (tmp_path / "run.log").write_text(log)
    if rppd is not None:
        (tmp_path / "rppd.log").write_text(rppd)
    return tmp_path


def test_known_noise():
    # total over the gain: 1.5 mV / 3 = 500 uV, 3 mV / 5, 1 mV / 2.5, 1.6 mV / 4
    found = noise.front_end(RUN)
    assert found["t0"] == pytest.approx(500e-6)
    assert found["t1"] == pytest.approx(600e-6)
    assert found["t2"] == pytest.approx(400e-6)
    assert found["t3"] == pytest.approx(400e-6)


def test_largest_channel_in_either_order(tmp_path):
    done = run(["run.log"], front_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert values(done.stdout)["noise_uv"] == pytest.approx(600.0)
    assert "estimate" in done.stdout.splitlines()[-1]
    # t3 made the largest and its block moved ahead of the others
    blocks = RUN.split("Note: Simulation executed from .control section \n")
    blocks[3] = blocks[3].replace("0.0016 0.00894122", "0.004 0.00894122")
    reordered = blocks[3] + "Note: Simulation executed from .control section \n" + \
        "Note: Simulation executed from .control section \n".join(blocks[:3]) + blocks[4]
    done = run(["run.log"], front_folder(tmp_path, reordered))
    assert done.returncode == 0, done.stderr
    assert values(done.stdout)["noise_uv"] == pytest.approx(1000.0)


def test_rppd_ratio_at_its_temperature():
    # 2.886 nV/rtHz on 421.2 ohm is 4kTR at 85 C; read at 27 C it would be 19 % high
    assert noise.rppd_ratio(RPPD) == pytest.approx(1.0, abs=1e-4)
    assert noise.rppd_ratio(RPPD.replace("TEMP = 85", "TEMP = 27")) == pytest.approx(1.193, abs=1e-3)


@pytest.mark.parametrize("density", ["0", "5.77248E-09", "1.44312E-09"])
def test_silent_or_wrong_rppd_fails(tmp_path, density):
    done = run(["run.log"], front_folder(tmp_path, rppd=RPPD.replace("2.88624E-09", density)))
    assert done.returncode != 0 and "4kTR" in done.stderr


def test_missing_rppd_check_fails(tmp_path):
    done = run(["run.log"], front_folder(tmp_path, rppd=None))
    assert done.returncode != 0 and "rppd" in done.stderr


def test_missing_log_fails(tmp_path):
    done = run(["run.log"], tmp_path)
    assert done.returncode != 0


def test_missing_channel_fails():
    with pytest.raises(noise.NoiseError, match="t2"):
        noise.front_end(RUN.replace("noise t2", "echo t2"))


@pytest.mark.parametrize("change", [
    ("3.0 0.0015", "3.0 nan"),             # a failed measure
    ("3.0 0.0015", "3.0"),                 # a missing column
    ("3.0 0.0015", "3.0 0.0015 0.011878"),  # an extra column
    ("3.0 0.0015", "three 0.0015"),         # not a number
    ("3.0 0.0015", "-3.0 0.0015"),          # no positive gain
])
def test_garbled_line_fails(change):
    with pytest.raises(noise.NoiseError):
        noise.front_end(RUN.replace(*change))


def test_repeated_channel_fails():
    with pytest.raises(noise.NoiseError, match="twice"):
        noise.front_end(RUN.replace("noise t3", "noise t2"))


def test_klu_fails():
    with pytest.raises(noise.NoiseError, match="sparse"):
        noise.front_end(RUN.replace("Using SPARSE 1.3 as Direct Linear Solver\nnoise t1",
                                    "Using KLU as Direct Linear Solver\nnoise t1"))


def test_band_stopping_early_fails():
    # the spectrum still at 30 % of its peak at 100 GHz
    with pytest.raises(noise.NoiseError, match="band"):
        noise.front_end(RUN.replace("0.003 0.00794946", "0.003 0.3"))


@pytest.mark.parametrize("change", [("-4.26467E-05", "2.0E-04"), ("-4.26467E-05", "-2.0E-04")])
def test_point_off_the_crossing_fails(change):
    with pytest.raises(noise.NoiseError, match="off zero"):
        noise.front_end(RUN.replace(*change))


def test_threshold_outside_window_fails():
    with pytest.raises(noise.NoiseError, match="window"):
        noise.front_end(RUN.replace("noise t1 0.099523", "noise t1 0.14"))


def clock_folder(tmp_path, log=CLOCK, edges=CASES / "clock_edges_known.txt"):
    (tmp_path / "run.log").write_text(log)
    if edges is not None:
        shutil.copy(edges, tmp_path / "clock_edges.txt")
    return tmp_path


def test_known_jitter(tmp_path):
    # th rises at 40 mV/ps and falls at 20, cm rises at 15 and falls at 30: the T/H samples on
    # the rising edge (3 mV / 40 = 75 fs), the masters latch on the falling one (2.4 mV / 30 = 80 fs)
    done = run(["--clock", "run.log"], clock_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    found = values(done.stdout)
    assert found["clock_jitter_th_fs"] == pytest.approx(75.0, abs=0.1)
    assert found["clock_jitter_cm_fs"] == pytest.approx(80.0, abs=0.1)
    assert found["clock_jitter_fs"] == pytest.approx(75.0, abs=0.1)


def test_missing_clock_line_fails(tmp_path):
    done = run(["--clock", "run.log"], clock_folder(tmp_path, CLOCK.replace("clock cm", "clocks cm")))
    assert done.returncode != 0 and "th and cm" in done.stderr


def test_missing_edges_fail(tmp_path):
    done = run(["--clock", "run.log"], clock_folder(tmp_path, edges=None))
    assert done.returncode != 0 and "clock_edges.txt" in done.stderr


def test_garbled_edges_fail(tmp_path):
    folder = clock_folder(tmp_path)
    lines = (folder / "clock_edges.txt").read_text().splitlines()
    lines[300] = lines[300].split()[0] + " nan 0.1"
    (folder / "clock_edges.txt").write_text("\n".join(lines) + "\n")
    done = run(["--clock", "run.log"], folder)
    assert done.returncode != 0 and "finite" in done.stderr


def test_short_record_fails(tmp_path):
    # cut at 250 ps: one rising edge of th is left, and one is too few
    folder = clock_folder(tmp_path)
    lines = (folder / "clock_edges.txt").read_text().splitlines()
    (folder / "clock_edges.txt").write_text("\n".join(lines[:252]) + "\n")
    done = run(["--clock", "run.log"], folder)
    assert done.returncode != 0 and "edges" in done.stderr


def test_unsettled_edges_fail():
    time, th, cm = noise.read_edges(CASES / "clock_edges_known.txt")
    # the last rising edge of th half as steep as the one before
    late = time > 600e-12
    th = th.copy()
    th[late] = (th[late] + 0.5) / 2 - 0.25
    with pytest.raises(noise.NoiseError, match="slopes"):
        noise.settled_slope("th", time, th, True)


def test_rppd_check_needs_the_signoff_environment(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model.noise", "--check-rppd"], capture_output=True, text=True, cwd=ROOT,
                          env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")})
    assert done.returncode != 0 and "SIGNOFF" in done.stderr
