"""Model parameters from the block simulations of the model bench."""

import math
from dataclasses import replace

import numpy as np

from benches import adc_measure as m
from model import adc
from model.adc import COARSE, FINE

# the step deck's schedule: vid held at +350 mV through cycle 1, stepped to 0 early in its
# track phase, +20 mV stepped in just after the sampling edge of cycle 4
DROOP_CYCLE = 1
REFERENCE_CYCLE = 3
STEP_CYCLE = 4
SETTLE_AFTER_HOLD = 35e-12
STEP_CHANNEL = "xfront.p3"


class BlockError(Exception):
    """A block simulation's record can't give the parameter."""


# comparator levels, from a DC sweep of the input

def levels(table):
    """Fine crossings with the value below the first, and coarse levels, in input volts."""
    try:
        vid = m.differential(table, "src")
        fine_below, fine_crossings, coarse = {}, {}, {}
        for index, name in enumerate(FINE):
            output = m.column(table, f"m{index}")
            fine_below[name] = int(output[0] > 0)
            fine_crossings[name] = [x for x, _ in m.crossings(vid, output)]
        for name in COARSE:
            output = m.column(table, f"m{name}")
            found = m.crossings(vid, output)
            if len(found) != 1 or found[0][1] != 1:
                raise BlockError(f"coarse comparator {name} crosses {len(found)} times, not once rising")
            coarse[name] = found[0][0]
    except m.MeasureError as error:
        raise BlockError(str(error)) from None
    # A slip can take a crossing away or add one, and the model then converts with what is there.
    for name in FINE:
        if not fine_crossings[name]:
            raise BlockError(f"fine comparator {name} never crosses zero over the sweep")
    return fine_below, fine_crossings, coarse


def channel_curves(table, stem="p"):
    """Each fine channel's preamp output (or ring tap, stem "f") against the input, from the same DC sweep."""
    try:
        vid = m.differential(table, "src")
        curves = {name: (vid.tolist(), m.column(table, f"{stem}{index}").tolist()) for index, name in enumerate(FINE)}
    except m.MeasureError as error:
        raise BlockError(str(error)) from None
    if np.any(np.diff(vid) <= 0):
        raise BlockError("the DC sweep does not rise in input")
    return curves


def preamp_is_monotonic(taps, curves):
    """The preamp's output must rise with its ring tap over the sweep, or the tap cannot stand for it."""
    for name in FINE:
        tap, output = (np.asarray(values) for values in (taps[name][1], curves[name][1]))
        order = np.argsort(tap)
        if np.any(np.diff(output[order]) < -1e-3):
            raise BlockError(f"the preamp of {name} does not rise with its ring tap")


# the step deck

def edges(time, signal, direction):
    found = [x for x, _ in m.crossings(time, signal, direction)]
    if not found:
        raise BlockError("a clock never crosses zero")
    return np.array(found)


def following(instants, after):
    """The first instant after each of `after`, as far as the record reaches."""
    picked = []
    for moment in after:
        later = instants[instants > moment]
        if not later.size:
            break
        picked.append(later[0])
    return np.array(picked)


def cycles(time, table):
    """Clock edge, hold edge, track edge and latch instant of every whole cycle of the record."""
    clock = edges(time, m.differential(table, "clk"), 1)
    hold = following(edges(time, m.differential(table, "th"), 1), clock)
    track = following(edges(time, m.differential(table, "th"), -1), hold)
    latch = following(edges(time, m.differential(table, "cm"), -1), hold)
    count = min(len(track), len(latch))
    if count <= STEP_CYCLE + 1:
        raise BlockError(f"the record holds {count} whole cycles, fewer than {STEP_CYCLE + 2}")
    return clock[:count], hold[:count], track[:count], latch[:count]


def at(table, stem, moment):
    return float(m.sample(table["time"], m.differential(table, stem), [moment])[0])


second_order_step = adc.step_response


def fit_track(time, response):
    """Natural frequency, damping and delay of the normalised track-mode step, by least squares
    on a coarse grid and then a fine one around its best point."""
    def search(dampings, naturals, delays):
        best = None
        for damping in dampings:
            for natural in naturals:
                for delay in delays:
                    error = float(np.sum((second_order_step(time, natural, damping, delay) - response) ** 2))
                    if best is None or error < best[0]:
                        best = (error, natural, damping, delay)
        return best

    _, natural, damping, delay = search(np.arange(0.3, 1.51, 0.1), np.arange(4e9, 60.1e9, 2e9), np.arange(0.0, 30.1e-12, 2e-12))
    error, natural, damping, delay = search(
        np.arange(max(damping - 0.1, 0.2), damping + 0.101, 0.01),
        np.arange(max(natural - 2e9, 1e9), natural + 2.01e9, 0.1e9),
        np.arange(max(delay - 2e-12, 0.0), delay + 2.01e-12, 0.25e-12))
    if error / time.size > 1e-3:
        raise BlockError(f"the track-mode step does not fit two poles (mean square error {error / time.size:.2g})")
    return float(natural), float(damping), float(delay)


def step(table):
    """Timing, droop, feed-through, track response and late-input weight from the step deck."""
    try:
        time = m.column(table, "time")
        clock, hold, track, latch = cycles(time, table)
        vid = m.differential(table, "src")
        held = m.differential(table, "xfront.sh")
        parameters = {
            "aperture_s": float(np.mean(hold - clock)),
            "latch_s": float(np.mean(latch - clock)),
            "hold_s": float(np.mean(track - hold)),
        }

        # droop over the hold phase of cycle 1, relative to the held value
        start = at(table, "xfront.sh", hold[DROOP_CYCLE] + SETTLE_AFTER_HOLD)
        end = at(table, "xfront.sh", track[DROOP_CYCLE] - 2e-12)
        held_input = at(table, "src", hold[DROOP_CYCLE])
        if abs(held_input) < 0.2:
            raise BlockError("the droop cycle holds no large input")
        parameters["gain"] = start / held_input
        parameters["droop"] = (end - start) / start

        # track-mode step to 0, from the input's edge to the next hold
        moved = np.nonzero((time > track[DROOP_CYCLE]) & (np.abs(vid - held_input) > 0.5 * abs(held_input)))[0]
        if not moved.size:
            raise BlockError("the input never steps in track")
        begin = time[moved[0]]
        window = (time >= begin) & (time <= hold[DROOP_CYCLE + 1])
        final = at(table, "xfront.sh", hold[DROOP_CYCLE + 1])
        response = (held[window] - start) / (final - start)
        natural, damping, delay = fit_track(time[window] - begin, response)
        parameters.update(natural_hz=natural, damping=damping, delay_s=delay)

        # +20 mV just after the sampling edge of cycle 4
        stepped = np.nonzero((time > hold[REFERENCE_CYCLE]) & (np.abs(vid - at(table, "src", hold[REFERENCE_CYCLE])) > 0.005))[0]
        if not stepped.size or not hold[STEP_CYCLE] < time[stepped[0]] < latch[STEP_CYCLE]:
            raise BlockError("the small step does not fall inside the hold phase of its cycle")
        before, during, after = (at(table, "xfront.sh", track[c] - 2e-12) for c in (REFERENCE_CYCLE, STEP_CYCLE, STEP_CYCLE + 1))
        parameters["feedthrough"] = (during - before) / (after - before)
        before, during, after = (at(table, STEP_CHANNEL, latch[c]) for c in (REFERENCE_CYCLE, STEP_CYCLE, STEP_CYCLE + 1))
        if abs(after - before) < 0.02:
            raise BlockError(f"the step moves {STEP_CHANNEL} by {abs(after - before) * 1e3:.1f} mV, too little to weigh")
        parameters["preamp_weight"] = (during - before) / (after - before)
        parameters["late_weight"] = parameters["preamp_weight"] - parameters["feedthrough"]
    except m.MeasureError as error:
        raise BlockError(str(error)) from None
    return parameters


# the swing deck: a full-scale sine whose samples cross whole folds

SWING_CYCLES = 49
SWING_COUNT = 128
SWING_SKIP = 4
SWITCH_DELAYS = np.arange(0.0, 40.1e-12, 2.5e-12)
RETRACK_DELAYS = np.arange(-10e-12, 30.1e-12, 2.5e-12)
# A preamp output above this share of its largest is too limited to stand for its tap. The
# preamp's DC curve still rises there, and with the folder gain doubled by the bleeds only 4 or
# 5 of the 24 latch instants stay below 0.7 of it (model bench on the extracted core, 2026-12-21).
PREAMP_LINEAR = 0.9


def swing_tone(table, first_edge_s):
    """The deck's input sine, its amplitude and phase fitted at the known frequency."""
    time = m.column(table, "time")
    vid = m.differential(table, "src")
    tone = adc.Tone(cycles=SWING_CYCLES, count=SWING_COUNT, first_edge_s=first_edge_s)
    omega = 2 * math.pi * tone.frequency
    basis = np.column_stack([np.sin(omega * time), np.cos(omega * time)])
    (a, b), *_ = np.linalg.lstsq(basis, vid, rcond=None)
    if math.hypot(a, b) < 0.2:
        raise BlockError(f"the swing deck's input is {math.hypot(a, b) * 1e3:.0f} mV, not a full-scale sine")
    tone.amplitude = math.hypot(a, b)
    tone.phase_rad = math.atan2(b, a)
    return tone


def hold_waveform(parameters, tone, count):
    instants = adc.sampling_instants(tone, count, parameters)
    return adc.hold_track_waveform(tone, count, parameters, adc.held_level(parameters, tone, instants))


def switch_timing(table, parameters, tone, count, gain):
    """Where the T/H really holds and tracks again: the delays after the clock's crossings that
    bring the model's T/H waveform closest to the transistor's over the sine (least squares)."""
    time = m.column(table, "time")
    held = m.differential(table, "xfront.sh") / gain
    rows = slice(SWING_SKIP, count)
    edge = tone.first_edge_s + parameters.aperture_s
    points = int(round(1 / adc.SAMPLE_RATE / adc.GRID_S))
    grid = edge + np.arange(count)[:, None] / adc.SAMPLE_RATE + np.arange(points)[None, :] * adc.GRID_S
    measured = np.interp(grid, time, held)
    best = None
    for switch in SWITCH_DELAYS:
        for retrack in RETRACK_DELAYS:
            moved = replace(parameters, aperture_s=parameters.aperture_s + switch,
                            hold_s=parameters.hold_s + retrack - switch)
            # the model's grid starts at its own hold edge, so it is compared a switch delay later
            wave = hold_waveform(moved, tone, count)
            shifted = np.interp(grid + switch, time, held) if switch else measured
            error = float(np.mean((wave[rows] - shifted[rows]) ** 2))
            if best is None or error < best[0]:
                best = (error, switch, retrack)
    error, switch, retrack = best
    return float(switch), float(retrack), math.sqrt(error)


def channel_lag(table, parameters, tone, count, taps, curves):
    """Delay and time constant by which each ring tap follows its DC curve of the T/H output, fitted
    at the latch instants of the sine to the ring tap that the transistor preamp output stands
    for through the preamp's DC gain; and the rms that the fit leaves there, in ring tap volts."""
    time = m.column(table, "time")
    _, _, _, latch = cycles(time, table)
    rows = np.arange(SWING_SKIP, count)
    wave = hold_waveform(parameters, tone, count)
    latch_index = int(round((parameters.latch_s - parameters.aperture_s) / adc.GRID_S))
    found = {}
    for index, name in enumerate(FINE):
        output = m.sample(time, m.differential(table, f"xfront.p{index}"), latch[rows])
        volts, tap = (np.asarray(values) for values in taps[name])
        taps_sorted, outputs_sorted = adc.preamp_gain_curve(taps[name], curves[name])
        # The masters decide near the crossing, so the fit is made on the ring tap that the
        # preamp output stands for, where the preamp is not yet limiting.
        linear = np.abs(output) < PREAMP_LINEAR * np.max(np.abs(outputs_sorted))
        if np.count_nonzero(linear) < 6:
            raise BlockError(f"channel {name} is limiting at {np.count_nonzero(~linear)} of {len(output)} latch instants")
        measured = np.interp(output[linear], outputs_sorted, taps_sorted)
        static = np.interp(wave, volts, tap)
        best = None
        for tau in np.geomspace(5e-12, 200e-12, 40):
            lagged = adc.low_pass(static, adc.GRID_S, tau)
            for steps in range(0, int(160e-12 / adc.GRID_S)):
                error = float(np.mean((adc.row_column(lagged, latch_index - steps)[rows][linear] - measured) ** 2))
                if best is None or error < best[0]:
                    best = (error, steps * adc.GRID_S, tau)
        error, delay, tau = best
        spread = float(np.std(measured))
        if math.sqrt(error) > 0.5 * spread:
            raise BlockError(f"channel {name} does not follow its ring tap's DC curve through a delay and one pole "
                             f"(rms error {math.sqrt(error) * 1e3:.1f} mV against {spread * 1e3:.1f} mV rms)")
        found[name] = (float(delay), float(tau), math.sqrt(error))
    return found


def swing(table, parameters, taps, curves, gain):
    """The T/H's switch delays and the fine channels' lag, from the swing deck."""
    try:
        time = m.column(table, "time")
        clock, _, _, latch = cycles(time, table)
        # the last cycle's track phase runs past the record's end
        count = len(latch) - 1
        if count < SWING_SKIP + 12:
            raise BlockError(f"the swing record holds {count} whole cycles, fewer than {SWING_SKIP + 12}")
        tone = swing_tone(table, float(clock[0]))
        switch, retrack, rms = switch_timing(table, parameters, tone, count, gain)
        moved = replace(parameters, aperture_s=parameters.aperture_s + switch, hold_s=parameters.hold_s + retrack - switch)
        lag = channel_lag(table, moved, tone, count, taps, curves)
    except m.MeasureError as error:
        raise BlockError(str(error)) from None
    return {"switch_s": switch, "retrack_s": retrack, "hold_rms_v": rms, "channels": lag}
