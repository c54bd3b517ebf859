"""Tests of the logic bench post script on made-up waveforms."""

import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(BENCHES))

import logic_check  # noqa: E402
import logic_patterns as patterns  # noqa: E402

PERIOD = patterns.PERIOD_PS
STEP = 1.0


def ramp_wave(time, levels, centres, width):
    """Piecewise-linear wave from levels[0], stepping to levels[i] at centres[i]."""
    wave = np.full(time.shape, float(levels[0]))
    for level, previous, centre in zip(levels[1:], levels[:-1], centres):
        fraction = np.clip((time - centre) / width + 0.5, 0.0, 1.0)
        wave += (level - previous) * fraction
    return wave


def make_run(next_delay=None, probe_rise=10.0, probe_fall=10.0, latency=2,
             late_cycle=None):
    """Waveforms of a clean run, in ps, as the deck would write them."""
    sequence = patterns.sequence()
    words = [patterns.IDLE] + sequence
    cycles = len(sequence) + 3
    time = np.arange(0.0, cycles * PERIOD + 20.0 + STEP / 2, STEP)
    data = {"time": time}

    edges = []
    levels = [0.3]
    for cycle in range(cycles):
        edges += [(cycle + 0.5) * PERIOD, (cycle + 1) * PERIOD]
        levels += [-0.3, 0.3]
    data["clock"] = ramp_wave(time, levels, edges, patterns.CLOCK_EDGE_PS)

    launch = [(cycle + 0.5) * PERIOD for cycle in range(len(sequence))]
    for column, key in zip(logic_check.INPUTS, patterns.INPUTS):
        levels = [0.3 if word["bits"][key] else -0.3 for word in words]
        centres = [t + patterns.DATA_DELAY_PS for t in launch]
        data[column] = ramp_wave(time, levels, centres, patterns.DATA_EDGE_PS)

    next_delay = next_delay or {}
    for bit, column in enumerate(logic_check.NEXT):
        def level(word):
            if bit == 4:
                return 0.3 if word["otr"] else -0.3
            return 0.3 if word["code"] >> (3 - bit) & 1 else -0.3
        levels = [level(word) for word in words]
        centres = []
        for cycle, t in enumerate(launch):
            delay = next_delay.get(column, 60.0)
            if late_cycle is not None and cycle == late_cycle[0] and column == late_cycle[1]:
                delay = late_cycle[2]
            centres.append(t + delay)
        data[column] = ramp_wave(time, levels, centres, 30.0)
        out_centres = [t + (latency - 1) * PERIOD + 15.0 for t in launch]
        data[logic_check.OUTPUTS[bit]] = ramp_wave(time, levels, out_centres, 20.0)

    toggles = [1000.0, 1500.0, 2000.0, 2500.0]
    probe = [-0.3, 0.3, -0.3, 0.3, -0.3]
    data["probe_d"] = ramp_wave(time, probe, toggles, 20.0)
    shifted = [t + (probe_rise if i % 2 == 0 else probe_fall) for i, t in enumerate(toggles)]
    data["probe_q"] = ramp_wave(time, probe, shifted, 20.0)
    return data


def write_run(directory, data):
    columns = logic_check.COLUMNS
    table = np.column_stack([data["time"] * 1e-12] + [data[name] for name in columns[1:]])
    path = pathlib.Path(directory) / "logic.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, table, fmt="%.7e")
    return path


def run_check(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    result = subprocess.run([sys.executable, str(BENCHES / "logic_check.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_clean_run_known_answer(tmp_path):
    write_run(tmp_path, make_run())
    code, figures = run_check(tmp_path)
    assert code == 0
    assert figures["errors"] == 0
    assert figures["latency_cycles"] == 2
    assert figures["setup_ps"] == pytest.approx(10.0, abs=0.2)
    assert figures["slack_ps"] == pytest.approx(PERIOD - 60.0 - 10.0, abs=0.5)


@pytest.mark.parametrize("late", ["next3", "next0"])
def test_slack_takes_the_latest_bit(tmp_path, late):
    write_run(tmp_path, make_run(next_delay={late: 110.0}))
    code, figures = run_check(tmp_path)
    assert code == 0
    assert figures["slack_ps"] == pytest.approx(PERIOD - 110.0 - 10.0, abs=0.5)


@pytest.mark.parametrize("cycle", [2, 30])
def test_slack_takes_the_latest_cycle(tmp_path, cycle):
    write_run(tmp_path, make_run(late_cycle=(cycle, "next1", 150.0)))
    code, figures = run_check(tmp_path)
    assert code == 0
    assert figures["slack_ps"] == pytest.approx(PERIOD - 150.0 - 10.0, abs=0.5)


@pytest.mark.parametrize("rise, fall", [(8.0, 25.0), (25.0, 8.0)])
def test_setup_takes_the_slower_edge(tmp_path, rise, fall):
    write_run(tmp_path, make_run(probe_rise=rise, probe_fall=fall))
    code, figures = run_check(tmp_path)
    assert code == 0
    assert figures["setup_ps"] == pytest.approx(25.0, abs=0.2)
    assert figures["slack_ps"] == pytest.approx(PERIOD - 60.0 - 25.0, abs=0.5)


def test_latency_follows_the_outputs(tmp_path):
    write_run(tmp_path, make_run(latency=3))
    code, figures = run_check(tmp_path)
    assert code == 0
    assert figures["latency_cycles"] == 3
    assert figures["errors"] == 0


@pytest.mark.parametrize("column", ["out0", "out_otr"])
def test_wrong_output_is_counted(tmp_path, column):
    data = make_run()
    sample = (10 + 2) * PERIOD
    window = np.abs(data["time"] - sample) < 40.0
    data[column][window] = -data[column][window]
    write_run(tmp_path, data)
    code, figures = run_check(tmp_path)
    assert code == 0
    assert figures["errors"] == 1


def test_undecided_output_is_an_error(tmp_path):
    data = make_run()
    window = np.abs(data["time"] - (20 + 2) * PERIOD) < 40.0
    data["out2"][window] = 0.05
    write_run(tmp_path, data)
    code, figures = run_check(tmp_path)
    assert code == 0
    assert figures["errors"] == 1


def test_missing_file_fails(tmp_path):
    code, figures = run_check(tmp_path)
    assert code != 0
    assert "errors" not in figures


@pytest.mark.parametrize("case", ["logic_garbled.txt", "logic_missing_column.txt"])
def test_bad_file_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "logic.txt")
    code, figures = run_check(tmp_path)
    assert code != 0
    assert "errors" not in figures


def test_short_run_fails(tmp_path):
    data = make_run()
    keep = data["time"] < 30 * PERIOD
    write_run(tmp_path, {name: values[keep] for name, values in data.items()})
    code, _ = run_check(tmp_path)
    assert code != 0


def test_wrong_stimulus_fails(tmp_path):
    data = make_run()
    window = np.abs(data["time"] - (5 + 1) * PERIOD) < 60.0
    data["coarse_g"][window] = -data["coarse_g"][window]
    write_run(tmp_path, data)
    code, _ = run_check(tmp_path)
    assert code != 0


def test_probe_without_edges_fails(tmp_path):
    data = make_run()
    data["probe_d"] = np.full(data["time"].shape, 0.3)
    write_run(tmp_path, data)
    code, _ = run_check(tmp_path)
    assert code != 0


def test_patterns_match_the_encoder_equations():
    for word in patterns.sequence():
        assert patterns.encode(word["bits"]) == (word["code"], word["otr"])


def test_patterns_cover_every_case():
    sequence = patterns.sequence()
    codes = [word["code"] for word in sequence]
    assert set(codes) == set(range(16))
    assert {word["flipped"] for word in sequence} == {None, "c", "d", "g", "h"}
    assert {word["vid_mv"] > 0 for word in sequence if word["otr"]} == {True, False}
    jumps = set(zip(codes[:-1], codes[1:]))
    assert (7, 8) in jumps and (0, 15) in jumps and (15, 0) in jumps
    words = {tuple(sorted(word["bits"].items())) for word in sequence}
    assert len(words) == 34


def test_deck_stimulus_is_current():
    deck = (BENCHES / "logic.sp").read_text().splitlines()
    start = deck.index("* comparator words") + 1
    end = deck.index("* end of comparator words")
    assert deck[start:end] == patterns.stimulus_lines()
