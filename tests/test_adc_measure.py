import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import adc_measure as m  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# reading

def test_reads_wrdata_case():
    table = m.read_table(CASES / "wrdata_two_columns.txt")
    assert set(table) == {"time", "v(a)", "d"}
    assert table["d"][2] == pytest.approx(2 * table["v(a)"][2])


def test_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_table(tmp_path / "absent.txt")


def test_garbled_file_fails():
    with pytest.raises(m.MeasureError):
        m.read_table(CASES / "wrdata_garbled.txt")


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(a)\n0 1\n1e-12\n2e-12 3\n")
    with pytest.raises(m.MeasureError):
        m.read_table(path)


def test_missing_column_fails(tmp_path):
    table = m.read_table(write_table(tmp_path / "t.txt", {"time": np.arange(4.0), "v(ap)": np.ones(4), "v(an)": np.zeros(4)}))
    assert m.differential(table, "a") == pytest.approx(np.ones(4))
    with pytest.raises(m.MeasureError):
        m.differential(table, "b")


# crossings

def test_crossing_position_and_direction():
    x = np.linspace(0, 1, 101)
    y = np.sin(2 * np.pi * x) + 0.5
    found = m.crossings(x, y)
    assert [sign for _, sign in found] == [-1, 1]
    assert found[0][0] == pytest.approx(7 / 12, abs=2e-3)
    assert found[1][0] == pytest.approx(11 / 12, abs=2e-3)
    assert [x for x, _ in m.crossings(x, y, direction=1)] == pytest.approx([11 / 12], abs=2e-3)


def test_sample_outside_record_fails():
    with pytest.raises(m.MeasureError):
        m.sample([0, 1], [0, 1], [1.5])


# ideal code and latency

def test_ideal_code_edges():
    vid = np.array([-0.9, -0.4, -0.35, -0.001, 0.0, 0.049, 0.05, 0.399, 0.4, 0.9])
    assert m.ideal_code(vid).tolist() == [0, 0, 1, 7, 8, 8, 9, 15, 15, 15]


def test_align_finds_two_cycles():
    ideal = np.array([0, 1, 2, 3, 5, 8, 13, 2, 7, 1, 4, 9, 11, 6, 3, 0])
    codes = np.concatenate([[7, 7], ideal[:-2]])
    latency, late, early = m.align(codes, ideal)
    assert latency == 2
    assert late.tolist() == early.tolist()


# ramp figures

def test_clean_ramp():
    codes = np.repeat(np.arange(16), 5)
    assert m.ramp_figures(codes, codes, 80) == {"missing_codes": 0, "reversals": 0, "max_error_lsb": 0}


def test_missing_code_and_reversal_counted():
    ideal = np.repeat(np.arange(16), 5)
    codes = ideal.copy()
    codes[codes == 9] = 10
    codes[30] = 3
    figures = m.ramp_figures(codes, ideal, 80)
    assert figures["missing_codes"] == 1
    assert figures["reversals"] == 1
    assert figures["max_error_lsb"] == 3


def test_error_worst_either_order():
    ideal = np.full(10, 8)
    first = ideal.copy()
    first[2], first[7] = 10, 7
    second = ideal.copy()
    second[2], second[7] = 7, 10
    assert m.ramp_figures(first, ideal, 10)["max_error_lsb"] == 2
    assert m.ramp_figures(second, ideal, 10)["max_error_lsb"] == 2


def test_short_ramp_fails():
    with pytest.raises(m.MeasureError):
        m.ramp_figures([1, 2], [1, 2], 80)


# ENOB

def test_enob_of_ideal_four_bit_quantizer():
    count, cycles = 4096, 1021
    vid = 0.4 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)
    bits = m.enob(m.ideal_code(vid), cycles)
    assert 3.8 < bits < 4.1


def test_enob_known_noise():
    count, cycles = 1024, 67
    phase = 2 * np.pi * cycles * np.arange(count) / count
    noise = np.where(np.arange(count) % 2, 0.01, -0.01)
    bits = m.enob(np.sin(phase) + 5 + noise, cycles)
    expected = (20 * math.log10((1 / math.sqrt(2)) / 0.01) - 1.76) / 6.02
    assert bits == pytest.approx(expected, abs=0.05)


def test_enob_halved_amplitude_costs_a_bit():
    count, cycles = 1024, 67
    phase = 2 * np.pi * cycles * np.arange(count) / count
    noise = np.where(np.arange(count) % 2, 0.01, -0.01)
    full = m.enob(np.sin(phase) + noise, cycles)
    half = m.enob(0.5 * np.sin(phase) + noise, cycles)
    assert full - half == pytest.approx(1.0, abs=0.05)


def test_enob_wrong_frequency_fails():
    with pytest.raises(m.MeasureError):
        m.enob(np.zeros(128), 70)


# transitions, DNL and INL

FOLDED = dict(m.FINE_THRESHOLDS, t3=[(-0.40, -1), *m.FINE_THRESHOLDS["t3"], (0.40, -1)])


def comparator_waves(vid, shift=None):
    """Square folded waves with the crossings of the threshold table, one shifted where asked."""
    shift = shift or {}
    waves = {}
    for name, thresholds in FOLDED.items():
        value = np.full_like(vid, 0.2 if name == "t3" else -0.2)
        for level, sign in thresholds:
            level += shift.get((name, level), 0.0)
            value = np.where(vid > level, sign * 0.2, value)
        waves[name] = value
    return waves


def test_transition_levels_of_ideal_folder():
    vid = np.linspace(-0.48, 0.48, 961)
    levels = m.transition_levels(vid, comparator_waves(vid))
    assert levels == pytest.approx(-0.4 + 0.05 * np.arange(1, 16), abs=1.1e-3)
    dnl, inl = m.dnl_inl(levels)
    assert max(abs(dnl)) < 0.05 and max(abs(inl)) < 0.05


def test_shifted_threshold_shows_in_dnl_and_inl():
    vid = np.linspace(-0.48, 0.48, 961)
    levels = m.transition_levels(vid, comparator_waves(vid, {("t1", 0.1): 0.01}))
    dnl, inl = m.dnl_inl(levels)
    assert m.worst(inl) == pytest.approx(0.2, abs=0.03)
    assert m.worst(dnl) == pytest.approx(-0.2, abs=0.03) or m.worst(dnl) == pytest.approx(0.2, abs=0.03)
    assert dnl[9 - 1] == pytest.approx(0.2, abs=0.03)
    assert dnl[10 - 1] == pytest.approx(-0.2, abs=0.03)


def test_swapped_comparator_fails():
    vid = np.linspace(-0.48, 0.48, 961)
    waves = comparator_waves(vid)
    waves["t0"] = -waves["t0"]
    with pytest.raises(m.MeasureError):
        m.transition_levels(vid, waves)


def test_missing_comparator_fails():
    vid = np.linspace(-0.48, 0.48, 961)
    waves = comparator_waves(vid)
    del waves["t2"]
    with pytest.raises(m.MeasureError):
        m.transition_levels(vid, waves)


def test_worst_picks_magnitude_both_orders():
    assert m.worst([0.1, -0.3, 0.2]) == -0.3
    assert m.worst([-0.1, 0.3, -0.2]) == 0.3


# Vce

def test_vce_max_both_orders(tmp_path):
    time = np.arange(5.0)
    table = m.read_table(write_table(tmp_path / "v.txt", {"time": time, "v(a)": np.array([1, 2, 1.2, 1, 1.0]),
                                                            "v(b)": np.array([0.2] * 5), "v(c)": np.array([1, 1, 1, 1.9, 1])}))
    assert m.vce_max(table, [("q1", "a", "b"), ("q2", "c", "b")]) == (pytest.approx(1.8), "q1")
    assert m.vce_max(table, [("q2", "c", "b"), ("q1", "a", "b")]) == (pytest.approx(1.8), "q1")


def test_log_values_reads_and_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vce_0              =  1.2e+00 at= 3e-9\nvce_1 = 1.4\nother = 2\n")
    assert m.log_values(log, "vce_") == {"vce_0": 1.2, "vce_1": 1.4}
    log.write_text("vce_0 = nan(x)\n")
    with pytest.raises(m.MeasureError):
        m.log_values(log, "vce_")
    with pytest.raises(m.MeasureError):
        m.log_values(tmp_path / "none.log", "vce_")


# clocked records

def test_capture_and_window(tmp_path):
    time = np.arange(0, 2e-9, 1e-12)
    clock = np.sin(2 * np.pi * 4e9 * time)
    bit = np.where(((time + 125e-12) % 500e-12) < 250e-12, 0.3, -0.3)
    table = m.read_table(write_table(tmp_path / "c.txt", {"time": time, "v(clkp)": clock, "v(clkn)": -clock,
                                                            "v(d3p)": bit, "v(d3n)": -bit}))
    edges = m.capture_edges(table, "clk")
    assert np.diff(edges) == pytest.approx(250e-12, rel=1e-3)
    codes = m.capture(table, edges, bits=("d3",))
    assert codes.tolist()[:4] == [0, 1, 0, 1] or codes.tolist()[:4] == [1, 0, 1, 0]
    setup, hold = m.valid_window(table, edges, pins=("d3",))
    assert setup == pytest.approx(125e-12, abs=2e-12)
    assert hold == pytest.approx(125e-12, abs=2e-12)


@pytest.mark.parametrize("offset", [0.04, -0.04])
def test_common_offset_is_followed(offset):
    # a T/H offset of 0.8 LSB moves every level alike and leaves DNL and INL at zero
    vid = np.linspace(-0.48, 0.48, 961)
    shift = {(name, level): offset for name, thresholds in FOLDED.items() for level, _ in thresholds}
    levels = m.transition_levels(vid, comparator_waves(vid, shift))
    assert levels == pytest.approx(-0.4 + offset + 0.05 * np.arange(1, 16), abs=1.1e-3)
    dnl, inl = m.dnl_inl(levels)
    assert max(abs(dnl)) < 0.05 and max(abs(inl)) < 0.05


def test_no_middle_crossing_fails():
    vid = np.linspace(-0.48, 0.48, 961)
    waves = comparator_waves(vid, {("t3", 0.0): 0.15})
    with pytest.raises(m.MeasureError):
        m.transition_levels(vid, waves)


@pytest.mark.parametrize("scale", [1.07, 0.93])
@pytest.mark.parametrize("offset", [0.03, -0.03])
def test_stretched_full_scale_is_followed(scale, offset):
    # full scale 7 % wide or narrow with an offset, and one level 0.3 LSB off on top: the outer
    # levels sit 1 LSB from their ideal places, beyond a window around them alone
    vid = np.linspace(-0.48, 0.48, 961)
    shift = {(name, level): level * (scale - 1) + offset for name, thresholds in FOLDED.items() for level, _ in thresholds}
    shift[("t2", 0.35)] += 0.015 * scale
    levels = m.transition_levels(vid, comparator_waves(vid, shift))
    expected = offset + scale * (-0.4 + 0.05 * np.arange(1, 16))
    expected[14] += 0.015 * scale
    assert levels == pytest.approx(expected, abs=1.1e-3)
    dnl, inl = m.dnl_inl(levels)
    # the last level moves the endpoint line: INL -0.3 x 13/14 and DNL +0.3, both over a step 0.3/14 wide
    assert m.worst(inl) == pytest.approx(-0.27, abs=0.03)
    assert m.worst(dnl) == pytest.approx(0.27, abs=0.03)


def test_missing_full_scale_crossing_fails():
    vid = np.linspace(-0.48, 0.48, 961)
    waves = comparator_waves(vid, {("t3", 0.2): 0.15})
    with pytest.raises(m.MeasureError):
        m.transition_levels(vid, waves)
