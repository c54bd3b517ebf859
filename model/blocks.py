"""Model parameters from the block simulations of the model bench."""

import math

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


def channel_curves(table):
    """Each fine channel's preamp output against the input, from the same DC sweep."""
    try:
        vid = m.differential(table, "src")
        curves = {name: (vid.tolist(), m.column(table, f"p{index}").tolist()) for index, name in enumerate(FINE)}
    except m.MeasureError as error:
        raise BlockError(str(error)) from None
    if np.any(np.diff(vid) <= 0):
        raise BlockError("the DC sweep does not rise in input")
    return curves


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


def channel_settling(table, curves, gain, grid_s=1e-12):
    """Delay and time constant by which each fine channel's preamp output follows its DC curve of
    the T/H output, fitted over the large step of the step deck and the two conversions after it."""
    try:
        time = m.column(table, "time")
        _, hold, track, latch = cycles(time, table)
        vid = m.differential(table, "src")
        held_input = at(table, "src", hold[DROOP_CYCLE])
        moved = np.nonzero((time > track[DROOP_CYCLE]) & (np.abs(vid - held_input) > 0.5 * abs(held_input)))[0]
        if not moved.size:
            raise BlockError("the input never steps in track")
        grid = np.arange(time[moved[0]] - 20e-12, latch[REFERENCE_CYCLE], grid_s)
        level = np.interp(grid, time, m.differential(table, "xfront.sh")) / gain
        found = {}
        for index, name in enumerate(FINE):
            volts, outputs = (np.asarray(values) for values in curves[name])
            measured = np.interp(grid, time, m.differential(table, f"xfront.p{index}"))
            static = np.interp(level, volts, outputs)
            best = None
            for delay in np.arange(0.0, 100.1e-12, 2e-12):
                shifted = np.interp(grid - delay, grid, static)
                for tau in np.geomspace(2e-12, 200e-12, 40):
                    lagged = adc.low_pass(shifted[None, :], grid_s, tau)[0]
                    error = float(np.mean((lagged - measured) ** 2))
                    if best is None or error < best[0]:
                        best = (error, delay, tau)
            error, delay, tau = best
            swing = float(np.ptp(measured))
            if swing < 0.02 or math.sqrt(error) > 0.3 * swing:
                raise BlockError(f"channel {name} does not follow its DC curve through a delay and one pole "
                                 f"(rms error {math.sqrt(error) * 1e3:.1f} mV of a {swing * 1e3:.0f} mV swing)")
            found[name] = (float(delay), float(tau), math.sqrt(error))
    except m.MeasureError as error:
        raise BlockError(str(error)) from None
    return found
