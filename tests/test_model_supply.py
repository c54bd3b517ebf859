import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
from model import supply  # noqa: E402

# supply_latched_*.txt: 28 conversions 250 ps apart, VCC = 3.3 V + 50 mV sin(2 pi 250 MHz t).
# +350 mV for 14 conversions, where t2 has slope -3.1 and sits 4 mV off its crossing, then -300 mV,
# where t1 has slope +5.0 and sits 2 mV off. Each carries an input-referred error of
# G x 50 mV x sin(2 pi 250 MHz t + phase), a 12 % memory of the last dither step, and 30 mV more
# in the two conversions after each change of level, which the reader must leave out.
# t2_worst: t2 G = 20 mV/V at -110 deg, t1 G = 15 mV/V at +75 deg; t1_worst: 12 and 30 mV/V.


def run(arguments):
    return subprocess.run([sys.executable, "-m", "model.supply", *arguments], capture_output=True, text=True, cwd=ROOT,
                          env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")})


def values(text):
    return {name: float(value.split()[0]) for name, value in (line.split(" = ") for line in text.splitlines())}


def table(name="supply_latched_t2_worst.txt"):
    return supply.read_table(CASES / name, supply.LATCHED)


def test_known_amplitude_and_phase():
    found = supply.coupling(table())
    t2, t1 = found["t2", 0.35], found["t1", -0.3]
    # the amplitude per volt, not twice it, and the negative slope of t2 does not turn its phase over
    assert t2["gain"] == pytest.approx(0.020, rel=1e-6)
    assert t2["phase_deg"] == pytest.approx(-110.0, abs=1e-4)
    assert t1["gain"] == pytest.approx(0.015, rel=1e-6)
    assert t1["phase_deg"] == pytest.approx(75.0, abs=1e-4)
    assert t2["slope"] == pytest.approx(-3.1) and t1["slope"] == pytest.approx(5.0)
    assert t2["aside"] == pytest.approx(-0.004) and t1["aside"] == pytest.approx(0.002)


@pytest.mark.parametrize("case, worst, phase", [("supply_latched_t2_worst.txt", 0.020, -110.0),
                                                 ("supply_latched_t1_worst.txt", 0.030, 75.0)])
def test_worst_in_either_level(case, worst, phase):
    done = run(["--latched", str(CASES / case)])
    assert done.returncode == 0, done.stderr
    found = values(done.stdout)
    assert found["supply_gain"] == pytest.approx(worst, abs=1e-5)
    assert found["supply_phase_deg"] == pytest.approx(phase, abs=0.1)


def test_inverted_aggressor_turns_the_phase():
    # VCC's ripple taken with the opposite sign: the same error now lags by 180 deg less
    rows = table()
    rows["vcc"] = 6.6 - rows["vcc"]
    assert supply.coupling(rows)["t2", 0.35]["phase_deg"] == pytest.approx(70.0, abs=1e-4)


def test_settling_conversions_left_out():
    rows = table()
    assert [(level, list(indices)) for level, indices in supply.levels(rows)] == \
        [(0.35, list(range(2, 14))), (-0.3, list(range(16, 28)))]


def square(time, rise, fall):
    """+-0.3 V, rising at rise and falling at fall + k x 250 ps, 20 ps edges, low at the start."""
    knots = [(0.0, -0.3)]
    for k in range(6):
        knots += [(rise + 250e-12 * k - 10e-12, -0.3), (rise + 250e-12 * k + 10e-12, 0.3),
                  (fall + 250e-12 * k - 10e-12, 0.3), (fall + 250e-12 * k + 10e-12, -0.3)]
    return np.interp(time, *zip(*knots))


def test_latch_instants_and_samples():
    # the comparator clock falls through zero at 262 ps + k x 250 ps, 140 ps after each rising CLKP edge
    time = np.arange(0, 1300e-12, 5e-12)
    record = {"time": time, "v(vcc)": 3.3 + 0.05 * np.sin(2 * math.pi * 250e6 * time),
              "clock": square(time, 122e-12, 247e-12), "level": np.full_like(time, 0.35),
              "dither": np.where(time % 1000e-12 < 500e-12, -0.005, 0.005), "latch": square(time, 137e-12, 262e-12)}
    record.update({f"p{k}": 0.01 * k + time * 1e9 for k in range(4)})
    rows, delay = supply.latched(record)
    # the first instant has no conversion before it and drops out
    assert rows["time"] * 1e12 == pytest.approx([512, 762, 1012, 1262], abs=1e-6)
    assert rows["p2"] == pytest.approx(0.02 + rows["time"] * 1e9)
    assert list(rows["previous"]) == [-0.005, 0.005, 0.005, -0.005]
    assert delay * 1e12 == pytest.approx(140.0, abs=1e-6)


def test_missing_table_fails(tmp_path):
    done = run([str(tmp_path)])
    assert done.returncode != 0 and "supply.txt" in done.stderr


def test_garbled_table_fails(tmp_path):
    lines = (CASES / "supply_latched_t2_worst.txt").read_text().splitlines()
    for number, change in [(5, lambda line: line.replace(line.split()[6], "nan")),
                           (5, lambda line: " ".join(line.split()[:-1])),
                           (5, lambda line: line.replace(line.split()[2], "x"))]:
        broken = list(lines)
        broken[number] = change(broken[number])
        (tmp_path / "latched.txt").write_text("\n".join(broken) + "\n")
        done = run(["--latched", str(tmp_path / "latched.txt")])
        assert done.returncode != 0 and "line 6" in done.stderr
    (tmp_path / "latched.txt").write_text("\n".join(["time vcc level"] + lines[1:]) + "\n")
    assert run(["--latched", str(tmp_path / "latched.txt")]).returncode != 0


def test_too_few_conversions_fail(tmp_path):
    lines = (CASES / "supply_latched_t2_worst.txt").read_text().splitlines()
    (tmp_path / "latched.txt").write_text("\n".join(lines[:10] + lines[15:]) + "\n")
    done = run(["--latched", str(tmp_path / "latched.txt")])
    assert done.returncode != 0 and "fewer than" in done.stderr


def test_level_off_every_crossing_fails():
    # at 275 mV only t0 (250 mV) and t1 (300 mV) could cross, and neither moves there
    rows = table()
    rows["level"] = np.where(rows["level"] > 0, 0.275, rows["level"])
    with pytest.raises(supply.SupplyError, match="no fine channel"):
        supply.coupling(rows)


def test_channel_far_from_its_crossing_fails():
    # t2 12 mV from its crossing
    rows = table()
    rows["p2"] = rows["p2"] - 3.1 * 0.008
    assert supply.coupling(rows)["t2", 0.35]["aside"] == pytest.approx(-0.004 + 0.008)
    rows["p2"] = rows["p2"] - 3.1 * 0.008
    with pytest.raises(supply.SupplyError, match="crosses zero"):
        supply.coupling(rows)


def test_quiet_supply_fails():
    rows = table()
    rows["vcc"] = np.full_like(rows["vcc"], 3.3)
    with pytest.raises(supply.SupplyError, match="aggressor"):
        supply.coupling(rows)


def first_level(rows):
    """The rows of the first level only (14 conversions at +350 mV)."""
    keep = np.round(rows["level"], 4) == np.round(rows["level"][0], 4)
    return {name: values[keep] for name, values in rows.items()}


def test_one_named_channel():
    found = supply.coupling_of(first_level(table()), "t2")
    assert found["gain"] == pytest.approx(0.020, rel=1e-6)
    assert found["phase_deg"] == pytest.approx(-110.0, abs=1e-4)
    assert found["level"] == pytest.approx(0.35)


def test_one_named_channel_needs_one_level():
    with pytest.raises(supply.SupplyError, match="2 input levels"):
        supply.coupling_of(table(), "t2")


def test_one_named_channel_off_its_crossing_fails():
    with pytest.raises(supply.SupplyError, match="t1"):
        supply.coupling_of(first_level(table()), "t1")
