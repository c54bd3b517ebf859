"""The converter model's terms against known answers, and its readers on written records."""

import json
import math
from dataclasses import replace

import numpy as np
import pytest

from model import adc, blocks

TONE = adc.Tone(cycles=1945, count=4096, phase_rad=0.3)


def test_ideal_quantizer_enob():
    bits = adc.enob_of(adc.ideal_parameters(), TONE, jitter=False)
    assert 3.9 < bits < 4.1


def test_ideal_quantizer_codes_and_otr():
    levels = np.linspace(-0.8, 0.8, 1601) + 1e-6
    codes, otr = adc.quantize(adc.ideal_parameters(), levels)
    expected = np.clip(8 + np.floor(levels / adc.LSB), 0, 15)
    assert np.array_equal(codes, expected)
    assert np.array_equal(otr, (np.abs(levels) >= 0.4).astype(int))


def test_jitter_snr():
    # 1 ps of clock jitter with the source's 200 fs: SNR = -20 log10(2 pi f sigma)
    parameters = replace(adc.ideal_parameters(), clock_jitter_s=1e-12)
    rng = np.random.default_rng(5)
    jittered = adc.sampling_instants(TONE, TONE.count, parameters, rng)
    exact = adc.sampling_instants(TONE, TONE.count, parameters)
    error = adc.source(TONE, jittered) - adc.source(TONE, exact)
    snr = 20 * math.log10(TONE.amplitude / math.sqrt(2) / np.sqrt(np.mean(error ** 2)))
    sigma = math.hypot(1e-12, adc.SOURCE_JITTER)
    assert snr == pytest.approx(-20 * math.log10(2 * math.pi * TONE.frequency * sigma), abs=0.3)


def test_threshold_moved_one_lsb():
    parameters = adc.ideal_parameters()
    parameters.fine_crossings["t2"] = [-0.25, -0.05, 0.15, 0.40]
    codes, otr = adc.quantize(parameters, [0.34, 0.375, 0.41])
    assert list(codes) == [14, 14, 15]
    assert list(otr) == [0, 0, 1]
    clean = adc.enob_of(adc.ideal_parameters(), TONE, jitter=False)
    moved = adc.enob_of(parameters, TONE, jitter=False)
    assert 0.3 < clean - moved < 0.8


def test_droop_and_feedthrough_signs():
    assert adc.droop(0.3, -0.01) == pytest.approx(0.297)
    assert adc.feedthrough(0.1, 0.2, 0.1, 0.05) == pytest.approx(0.105)
    assert adc.late_input(0.1, 0.3, 0.25) == pytest.approx(0.15)


def test_feedthrough_stops_when_the_hold_phase_ends():
    tone = adc.Tone(cycles=61, count=128, phase_rad=0.3)
    parameters = replace(adc.ideal_parameters(), feedthrough=0.1, hold_s=125e-12)
    instants = adc.sampling_instants(tone, 16, parameters)
    for latch, end in ((150e-12, 125e-12), (100e-12, 100e-12)):
        parameters.latch_s = latch
        expected = adc.source(tone, instants) + 0.1 * (adc.source(tone, instants + end) - adc.source(tone, instants))
        assert adc.held_level(parameters, tone, instants) == pytest.approx(expected, abs=1e-5)


def test_track_response():
    # two poles at 10 GHz, damping 0.5: unity gain at DC, 2 (6 dB) at the natural frequency
    assert abs(adc.track_response(1e6, 10e9, 0.5, 0.0)) == pytest.approx(1.0, abs=1e-6)
    assert abs(adc.track_response(10e9, 10e9, 0.5, 0.0)) == pytest.approx(1.0)
    assert abs(adc.track_response(10e9, 10e9, 0.25, 0.0)) == pytest.approx(2.0)
    lag = adc.track_response(1e9, 1e15, 1.0, 10e-12)
    assert np.angle(lag) == pytest.approx(-2 * math.pi * 1e9 * 10e-12, abs=1e-5)


def test_supply_coupling_amplitude_and_phase():
    # 6 % of full scale a volt of VCC: 50 mV on VCC moves a +350 mV level by 1.05 mV
    instants = np.arange(16) / adc.SAMPLE_RATE
    error = adc.supply_coupling(instants, 0.35, 0.06, math.pi / 2)
    assert error[0] == pytest.approx(1.05e-3)
    assert error.max() == pytest.approx(1.05e-3)
    assert adc.supply_coupling(instants, 0.35, 0.06, -math.pi / 2)[0] == pytest.approx(-1.05e-3)
    assert adc.supply_coupling(instants, -0.35, 0.06, math.pi / 2)[0] == pytest.approx(-1.05e-3)


def test_aggressor_costs_enob():
    parameters = replace(adc.ideal_parameters(), supply_gain=2.0)
    clean = adc.enob_of(parameters, TONE, aggressor=False)
    hit = adc.enob_of(parameters, TONE, aggressor=True)
    assert clean - hit > 0.1


def test_noise_costs_enob():
    quiet = adc.enob_of(adc.ideal_parameters(), TONE)
    noisy = adc.enob_of(replace(adc.ideal_parameters(), noise_v=0.02), TONE)
    assert quiet - noisy > 0.2


def test_load_parameters(tmp_path):
    saved = dict(vars(adc.ideal_parameters()))
    saved["natural_hz"] = 15e9
    path = tmp_path / "params.json"
    path.write_text(json.dumps(saved))
    assert adc.load_parameters(path).natural_hz == 15e9


def test_load_parameters_missing(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        adc.load_parameters(tmp_path / "params.json")


def test_load_parameters_garbled(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"fine_below": {"t0": 0}, "natural_hz": ')
    with pytest.raises(ValueError, match="not JSON"):
        adc.load_parameters(path)
    saved = dict(vars(adc.ideal_parameters()))
    del saved["droop"]
    path.write_text(json.dumps(saved))
    with pytest.raises(ValueError, match="parameters"):
        adc.load_parameters(path)
    saved = dict(vars(adc.ideal_parameters()))
    saved["droop"] = "small"
    path.write_text(json.dumps(saved))
    with pytest.raises(ValueError, match="droop"):
        adc.load_parameters(path)


# readers of the block simulations

def levels_table():
    """A written DC sweep whose comparators flip at the nominal levels."""
    vid = np.linspace(-0.46, 0.46, 461)
    table = {"time": vid, "v(srcp)": 2.0 + vid / 2, "v(srcn)": 2.0 - vid / 2}
    fine = adc.ideal_parameters()
    for index, name in enumerate(adc.FINE):
        output = np.full_like(vid, 0.3 if fine.fine_below[name] else -0.3)
        for level in fine.fine_crossings[name]:
            output *= -np.tanh((vid - level) / 0.02)
        table[f"m{index}"] = output
    for name, level in {"mc": 0.1, "md": -0.1, "mg": 0.3, "mh": -0.3}.items():
        table[name] = np.tanh((vid - level) / 0.02)
    return table


def test_levels_reader():
    below, crossings, coarse = blocks.levels(levels_table())
    assert below == {"t0": 0, "t1": 0, "t2": 0, "t3": 1}
    assert crossings["t0"] == pytest.approx([-0.35, -0.15, 0.05, 0.25], abs=1e-3)
    assert crossings["t3"] == pytest.approx([-0.4, -0.2, 0.0, 0.2, 0.4], abs=1e-3)
    assert coarse["g"] == pytest.approx(0.3, abs=1e-3)
    assert coarse["h"] == pytest.approx(-0.3, abs=1e-3)


def test_levels_reader_garbled():
    table = levels_table()
    del table["mg"]
    with pytest.raises(blocks.BlockError, match="mg"):
        blocks.levels(table)
    table = levels_table()
    table["mc"] = -table["mc"]
    with pytest.raises(blocks.BlockError, match="coarse comparator c"):
        blocks.levels(table)
    table = levels_table()
    table["m1"] = np.full_like(table["m1"], -0.3)
    with pytest.raises(blocks.BlockError, match="t1 never crosses"):
        blocks.levels(table)


def test_levels_reader_takes_a_missing_crossing():
    table = levels_table()
    table["m0"] = np.where(table["time"] > 0.15, np.abs(table["m0"]), table["m0"])
    _, crossings, _ = blocks.levels(table)
    assert crossings["t0"] == pytest.approx([-0.35, -0.15, 0.05], abs=1e-3)


def square(time, rising, period=250e-12, high=125e-12, edge=4e-12):
    """A differential clock of 0.3 V crossing zero upwards at `rising` + k periods."""
    phase = np.mod(time - rising + edge / 2, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    return 0.3 * (up - down) - 0.15


def step_table(droop=-0.002, feedthrough=0.03, weight=0.04, natural=15e9, damping=0.6, delay=10e-12):
    """A written record with the step deck's schedule and known answers."""
    time = np.arange(0, 1650e-12, 0.5e-12)
    gain = 0.75
    clock, hold_after, latch_after = 122e-12, 14e-12, 140e-12
    table = {"time": time, "v(clkp)": square(time, clock) / 2, "v(clkn)": -square(time, clock) / 2,
             "v(thp)": square(time, clock + hold_after) / 2, "v(thn)": -square(time, clock + hold_after) / 2,
             "v(cmp)": square(time, clock + hold_after - 1e-12, high=latch_after - hold_after + 1e-12) / 2,
             "v(cmn)": -square(time, clock + hold_after - 1e-12, high=latch_after - hold_after + 1e-12) / 2}
    vid = np.where(time < 522.5e-12, 0.35, 0.0) + np.where(time > 1151e-12, 0.02, 0.0)
    table["v(srcp)"], table["v(srcn)"] = vid / 2, -vid / 2
    held = np.full_like(time, gain * 0.35)
    hold1 = clock + 250e-12 + hold_after
    inside = (time > hold1 + 35e-12) & (time < hold1 + 120e-12)
    held[inside] *= 1 + droop * (time[inside] - hold1 - 35e-12) / 85e-12
    held[time >= hold1 + 120e-12] = gain * 0.35 * (1 + droop)
    after = time >= 522.5e-12
    start = gain * 0.35 * (1 + droop)
    held[after] = start * (1 - blocks.second_order_step(time[after] - 522.5e-12, natural, damping, delay))
    hold4 = clock + 4 * 250e-12 + hold_after
    track4 = hold4 + 125e-12
    held[(time > 1152e-12) & (time < track4)] = gain * 0.02 * feedthrough
    held[time >= track4] = gain * 0.02
    table["v(xfront.shp)"], table["v(xfront.shn)"] = held / 2, -held / 2
    preamp = -5 * held
    latch4 = clock + 4 * 250e-12 + latch_after
    preamp[(time > 1152e-12) & (time < latch4 + 5e-12)] = -5 * gain * 0.02 * weight
    table["v(xfront.p3p)"], table["v(xfront.p3n)"] = preamp / 2, -preamp / 2
    return table


def test_step_reader():
    found = blocks.step(step_table())
    assert found["aperture_s"] == pytest.approx(14e-12, abs=0.5e-12)
    assert found["latch_s"] == pytest.approx(140e-12, abs=0.5e-12)
    assert found["gain"] == pytest.approx(0.75, rel=1e-3)
    assert found["droop"] == pytest.approx(-0.002, rel=0.1)
    assert found["feedthrough"] == pytest.approx(0.03, rel=1e-3)
    assert found["preamp_weight"] == pytest.approx(0.04, rel=1e-3)
    assert found["late_weight"] == pytest.approx(0.01, abs=1e-4)
    assert found["natural_hz"] == pytest.approx(15e9, rel=0.02)
    assert found["damping"] == pytest.approx(0.6, abs=0.02)
    assert found["delay_s"] == pytest.approx(10e-12, abs=0.5e-12)


def test_step_reader_sign_of_droop():
    assert blocks.step(step_table(droop=0.002))["droop"] == pytest.approx(0.002, rel=0.1)


def test_step_reader_garbled():
    table = step_table()
    del table["v(xfront.p3n)"]
    with pytest.raises(blocks.BlockError, match="p3n"):
        blocks.step(table)
    table = step_table()
    short = table["time"] < 1200e-12
    with pytest.raises(blocks.BlockError, match="whole cycles"):
        blocks.step({name: values[short] for name, values in table.items()})


# fine channel settling

def test_low_pass_one_pole():
    step = np.ones((4, 100))
    out = adc.low_pass(step, 1e-12, 50e-12)
    out_zero = adc.low_pass(np.vstack([np.zeros((1, 100)), step]), 1e-12, 50e-12)
    flat = out_zero.ravel()
    # from rest, 50 ps after the step at sample 100: 1 - 1/e
    assert flat[100 + 49] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert flat[100 + 199] == pytest.approx(1 - math.exp(-4), abs=0.01)
    assert np.allclose(out, 1.0)
    assert np.array_equal(adc.low_pass(step * 3, 1e-12, 0.1e-12), step * 3)


def folded_curves():
    """Channel curves that cross zero at the nominal levels, as the folders do."""
    volts = np.linspace(-0.6, 0.6, 1201)
    parameters = adc.ideal_parameters()
    curves = {}
    for name in adc.FINE:
        output = np.full_like(volts, 0.2 if parameters.fine_below[name] else -0.2)
        for level in parameters.fine_crossings[name]:
            output *= -np.tanh((volts - level) / 0.02)
        curves[name] = (volts.tolist(), output.tolist())
    return curves


def dynamic(tau, delay=0.0):
    parameters = adc.ideal_parameters()
    parameters.channel_curves = folded_curves()
    parameters.channel_tau_s = {name: tau for name in adc.FINE}
    parameters.channel_delay_s = {name: delay for name in adc.FINE}
    return parameters


def test_fast_channels_convert_as_the_static_quantizer():
    tone = adc.Tone(cycles=61, count=512, phase_rad=0.3)
    static, _ = adc.convert(adc.ideal_parameters(), tone, jitter=False, noise=False)
    fast, _ = adc.convert(dynamic(0.1e-12), tone, jitter=False, noise=False)
    assert np.array_equal(static, fast)


def test_slow_channels_cost_enob_at_high_frequency():
    tone = adc.Tone(cycles=1945, count=4096, phase_rad=0.3)
    fast = adc.enob_of(dynamic(5e-12), tone, jitter=False, noise=False)
    slow = adc.enob_of(dynamic(150e-12, 40e-12), tone, jitter=False, noise=False)
    assert fast - slow > 0.1


def test_slope_at_nearest_crossing():
    curve = ([-1.0, 0.0, 1.0, 2.0, 3.0], [-2.0, 0.0, 2.0, -4.0, -10.0])
    slopes = adc.slope_at_nearest_crossing(curve, [0.0, 2.5], np.array([1.5, 0.2]))
    assert slopes[0] == pytest.approx(-6.0)
    assert slopes[1] == pytest.approx(2.0)
    slopes = adc.slope_at_nearest_crossing(curve, [0.0, 2.5], np.array([0.1, 1.5]))
    assert slopes[0] == pytest.approx(2.0)
    assert slopes[1] == pytest.approx(-6.0)


def test_channel_through_the_preamp_gain():
    taps = ([-0.1, 0.0, 0.1], [0.02, 0.0, -0.02])
    outputs = ([-0.1, 0.0, 0.1], [-0.1, 0.0, 0.1])
    gain_curve = adc.preamp_gain_curve(taps, outputs)
    assert gain_curve[0].tolist() == [-0.02, 0.0, 0.02]
    assert gain_curve[1].tolist() == [0.1, 0.0, -0.1]
    # 25 mV held at the input makes -5 mV on the tap and +25 mV at the preamp, through a gain of -5
    wave = np.full((3, 100), 0.025)
    curve = ([-0.1, 0.1], [0.02, -0.02])
    assert adc.channel_at_latch(wave, curve, 0.0, 0.1e-12, 50, gain_curve) == pytest.approx([0.025] * 3)


def test_slow_tap_reads_the_previous_sample():
    # a step of the T/H output at the start of row 1 has reached 1 - exp(-1) of the tap after one
    # time constant past the delay, and nothing of it before the delay, which reads into row 0
    wave = np.vstack([np.full((1, 100), -0.1), np.full((1, 100), 0.1)])
    curve = ([-0.1, 0.1], [-0.1, 0.1])
    late = adc.channel_at_latch(wave, curve, 20e-12, 50e-12, 28)
    assert late[1] == pytest.approx(-0.1 + 0.2 * (1 - math.exp(-1)), abs=0.01)
    assert adc.channel_at_latch(wave, curve, 20e-12, 50e-12, 7)[1] == pytest.approx(-0.1, abs=1e-6)


def test_static_enob():
    tone = adc.Tone(cycles=1945, count=4096, phase_rad=0.3)
    ideal = adc.static_enob(adc.ideal_parameters(), tone)
    assert 3.9 < ideal < 4.1
    moved = adc.ideal_parameters()
    moved.fine_crossings["t2"] = [-0.25, -0.05, 0.15, 0.40]
    assert 0.3 < ideal - adc.static_enob(moved, tone) < 0.8
    lost = adc.ideal_parameters()
    lost.fine_crossings["t0"] = [-0.35, -0.15, 0.05]
    assert ideal - adc.static_enob(lost, tone) > 1.0


# the swing deck

SWING_GAIN = 0.75


def tap_and_preamp_curves(tap_peak=0.07):
    """Ring taps of 70 mV folding at the nominal levels, and preamps of gain 1.3 limiting at 200 mV."""
    volts = np.linspace(-0.6, 0.6, 1201)
    parameters = adc.ideal_parameters()
    taps, outputs = {}, {}
    for name in adc.FINE:
        tap = np.full_like(volts, tap_peak if parameters.fine_below[name] else -tap_peak)
        for level in parameters.fine_crossings[name]:
            tap *= -np.tanh((volts - level) / 0.06)
        taps[name] = (volts.tolist(), tap.tolist())
        outputs[name] = (volts.tolist(), (0.2 * np.tanh(tap / 0.15)).tolist())
    return taps, outputs


def swing_parameters():
    parameters = adc.ideal_parameters()
    parameters.natural_hz, parameters.damping, parameters.delay_s = 15e9, 0.6, 10e-12
    parameters.aperture_s, parameters.latch_s, parameters.hold_s = 14e-12, 140e-12, 125e-12
    return parameters


def swing_table(switch=20e-12, retrack=10e-12, delays=(60e-12, 50e-12, 60e-12, 50e-12), taus=(50e-12, 30e-12, 50e-12, 30e-12),
                tap_peak=0.07):
    """A written swing record whose T/H holds `switch` after its clock's crossing and tracks again
    `retrack` after it, and whose ring taps follow their curves by known delays and poles."""
    time = np.arange(0, 5300e-12, 0.5e-12)
    clock = 121e-12
    table = {"time": time, "v(clkp)": square(time, clock) / 2, "v(clkn)": -square(time, clock) / 2,
             "v(thp)": square(time, clock + 14e-12) / 2, "v(thn)": -square(time, clock + 14e-12) / 2,
             "v(cmp)": square(time, clock + 13e-12, high=127e-12) / 2,
             "v(cmn)": -square(time, clock + 13e-12, high=127e-12) / 2}
    tone = adc.Tone(cycles=49, count=128, phase_rad=1.2, first_edge_s=clock)
    vid = adc.source(tone, time)
    table["v(srcp)"], table["v(srcn)"] = vid / 2, -vid / 2
    true = replace(swing_parameters(), aperture_s=14e-12 + switch, hold_s=125e-12 + retrack - switch)
    count = 21
    wave = blocks.hold_waveform(true, tone, count)
    grid = clock + true.aperture_s + np.arange(wave.size) * adc.GRID_S
    held = np.interp(time, grid, wave.ravel())
    table["v(xfront.shp)"], table["v(xfront.shn)"] = SWING_GAIN * held / 2, -SWING_GAIN * held / 2
    taps, outputs = tap_and_preamp_curves(tap_peak)
    for index, name in enumerate(adc.FINE):
        volts, tap = (np.asarray(values) for values in taps[name])
        lagged = adc.low_pass(np.interp(wave, volts, tap), adc.GRID_S, taus[index]).ravel()
        output = 0.2 * np.tanh(np.interp(time, grid + delays[index], lagged) / 0.15)
        table[f"v(xfront.p{index}p)"], table[f"v(xfront.p{index}n)"] = output / 2, -output / 2
    return table, taps, outputs


def test_swing_fit():
    table, taps, outputs = swing_table()
    found = blocks.swing(table, swing_parameters(), taps, outputs, SWING_GAIN)
    assert found["switch_s"] == pytest.approx(20e-12, abs=1e-12)
    assert found["retrack_s"] == pytest.approx(10e-12, abs=1e-12)
    for name, delay, tau in zip(adc.FINE, (60e-12, 50e-12, 60e-12, 50e-12), (50e-12, 30e-12, 50e-12, 30e-12)):
        fitted_delay, fitted_tau, rms = found["channels"][name]
        assert fitted_delay == pytest.approx(delay, abs=2.6e-12)
        assert fitted_tau == pytest.approx(tau, rel=0.1)
        assert rms < 1e-3


def test_swing_fit_with_preamps_mostly_limiting():
    # taps of 210 mV drive the preamps into their limit at most latch instants, and the fit
    # still finds each channel's delay and pole from the rest, within two grid steps of delay
    # traded against the pole
    table, taps, outputs = swing_table(tap_peak=0.21)
    found = blocks.swing(table, swing_parameters(), taps, outputs, SWING_GAIN)
    for name, delay, tau in zip(adc.FINE, (60e-12, 50e-12, 60e-12, 50e-12), (50e-12, 30e-12, 50e-12, 30e-12)):
        fitted_delay, fitted_tau, _ = found["channels"][name]
        assert fitted_delay == pytest.approx(delay, abs=5.1e-12)
        assert fitted_tau == pytest.approx(tau, rel=0.15)


def test_swing_fit_refuses_channels_always_limiting():
    table, taps, outputs = swing_table(tap_peak=3.0)
    with pytest.raises(blocks.BlockError, match="limiting"):
        blocks.swing(table, swing_parameters(), taps, outputs, SWING_GAIN)


def test_swing_fit_takes_each_delay_in_its_own_direction():
    table, taps, outputs = swing_table(switch=5e-12, retrack=20e-12)
    found = blocks.swing(table, swing_parameters(), taps, outputs, SWING_GAIN)
    assert found["switch_s"] == pytest.approx(5e-12, abs=1e-12)
    assert found["retrack_s"] == pytest.approx(20e-12, abs=1e-12)


def test_swing_fit_garbled():
    table, taps, outputs = swing_table()
    del table["v(xfront.p1n)"]
    with pytest.raises(blocks.BlockError, match="p1n"):
        blocks.swing(table, swing_parameters(), taps, outputs, SWING_GAIN)
    table, taps, outputs = swing_table()
    table["v(xfront.p2p)"] = -table["v(xfront.p2p)"]
    table["v(xfront.p2n)"] = -table["v(xfront.p2n)"]
    with pytest.raises(blocks.BlockError, match="channel t2"):
        blocks.swing(table, swing_parameters(), taps, outputs, SWING_GAIN)
    table, taps, outputs = swing_table()
    short = table["time"] < 3000e-12
    with pytest.raises(blocks.BlockError, match="whole cycles"):
        blocks.swing({name: values[short] for name, values in table.items()}, swing_parameters(), taps, outputs, SWING_GAIN)
    table, taps, outputs = swing_table()
    table["v(srcp)"], table["v(srcn)"] = table["v(srcp)"] / 10, table["v(srcn)"] / 10
    with pytest.raises(blocks.BlockError, match="full-scale"):
        blocks.swing(table, swing_parameters(), taps, outputs, SWING_GAIN)


def test_preamp_must_rise_with_its_tap():
    taps, outputs = tap_and_preamp_curves()
    blocks.preamp_is_monotonic(taps, outputs)
    volts, output = outputs["t3"]
    outputs["t3"] = (volts, (-np.asarray(output)).tolist())
    with pytest.raises(blocks.BlockError, match="t3"):
        blocks.preamp_is_monotonic(taps, outputs)
