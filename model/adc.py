"""Behavioural model of the errfreefold converter, one function a term.

Volts are input-referred (differential, full scale +-400 mV) throughout, because the
comparator levels come from a DC sweep of the converter's own input."""

import math
from dataclasses import dataclass, field

import numpy as np

from benches.adc_measure import enob

SAMPLE_RATE = 4e9
LSB = 0.05
FULL_SCALE = 0.4
SOURCE_JITTER = 200e-15
AGGRESSOR_VOLTS = 0.05
AGGRESSOR_HZ = 250e6

FINE = ("t0", "t1", "t2", "t3")
COARSE = ("c", "d", "g", "h")


@dataclass
class Parameters:
    """One corner's converter, from its block simulations."""
    # fine comparators: value below the lowest crossing, and the crossings in rising order
    fine_below: dict
    fine_crossings: dict
    # coarse comparators: 1 above the level
    coarse_levels: dict
    natural_hz: float
    damping: float
    delay_s: float
    aperture_s: float
    latch_s: float
    droop: float
    feedthrough: float
    late_weight: float
    noise_v: float = 0.0
    clock_jitter_s: float = 0.0
    supply_gain: float = 0.0
    supply_phase_rad: float = 0.0
    # fine channels from the T/H output to the master inputs: DC curves of the preamp output and
    # of the ring tap against the input (input volts, output volts), and the delay and time
    # constant by which the ring tap lags its curve
    hold_s: float = 125e-12
    channel_curves: dict = field(default_factory=dict)
    channel_delay_s: dict = field(default_factory=dict)
    channel_tau_s: dict = field(default_factory=dict)
    tap_curves: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)


@dataclass
class Tone:
    """A coherent input sine and where its record starts."""
    cycles: int
    count: int
    amplitude: float = FULL_SCALE * 10 ** (-0.5 / 20)
    phase_rad: float = 0.0
    first_edge_s: float = 0.0

    @property
    def frequency(self):
        return self.cycles * SAMPLE_RATE / self.count


# sampling

def sampling_instants(tone, count, parameters, rng=None):
    """Hold edges of the T/H: clock edges, the clock path's delay, and the source's and efold_clk's jitter."""
    edges = tone.first_edge_s + np.arange(count) / SAMPLE_RATE + parameters.aperture_s
    if rng is None:
        return edges
    sigma = math.hypot(SOURCE_JITTER, parameters.clock_jitter_s)
    return edges + rng.normal(0.0, sigma, count)


def track_response(frequency, natural_hz, damping, delay_s):
    """The T/H's track-mode gain at one frequency: two poles and a delay, unity at DC."""
    ratio = frequency / natural_hz
    poles = 1.0 / (1.0 - ratio ** 2 + 2j * damping * ratio)
    return poles * np.exp(-2j * math.pi * frequency * delay_s)


def step_response(time, natural_hz, damping, delay_s):
    """Unit step response of two poles after a delay."""
    t = np.clip(np.asarray(time, float) - delay_s, 0.0, None)
    omega = 2 * math.pi * natural_hz
    if damping < 1:
        damped = omega * math.sqrt(1 - damping ** 2)
        phase = math.acos(damping)
        return 1 - np.exp(-damping * omega * t) * np.sin(damped * t + phase) / math.sqrt(1 - damping ** 2)
    if damping == 1:
        return 1 - np.exp(-omega * t) * (1 + omega * t)
    root = math.sqrt(damping ** 2 - 1)
    fast, slow = omega * (damping + root), omega * (damping - root)
    return 1 - (fast * np.exp(-slow * t) - slow * np.exp(-fast * t)) / (fast - slow)


def tracked(tone, instants, parameters):
    """The input as the T/H output follows it in track mode."""
    response = track_response(tone.frequency, parameters.natural_hz, parameters.damping, parameters.delay_s)
    omega = 2 * math.pi * tone.frequency
    return tone.amplitude * abs(response) * np.sin(omega * instants + tone.phase_rad + np.angle(response))


def source(tone, instants):
    omega = 2 * math.pi * tone.frequency
    return tone.amplitude * np.sin(omega * instants + tone.phase_rad)


# hold

def droop(held, fraction):
    """Held value at the latch instant: the hold capacitor leaks in proportion to its value."""
    return held * (1.0 + fraction)


def feedthrough(held, input_at_latch, input_at_sample, weight):
    """The input's change during hold that couples onto the hold capacitor."""
    return held + weight * (input_at_latch - input_at_sample)


def late_input(held, next_track, weight):
    """The next track value that reaches the preamps before the masters latch (case S1)."""
    return held + weight * (next_track - held)


# at the comparator inputs

def thermal_noise(shape, sigma, rng):
    """Input-referred noise of the front end, drawn apart for every comparator (an estimate from .noise)."""
    if sigma == 0 or rng is None:
        return np.zeros(shape)
    return rng.normal(0.0, sigma, shape)


def supply_coupling(latch_instants, level, gain, phase_rad, volts=AGGRESSOR_VOLTS, frequency=AGGRESSOR_HZ):
    """Input-referred error from a sine on VCC at the latched samples. The transistor transient
    finds it growing with the distance from zero input, as if full scale followed VCC, so gain is
    in volts of error per volt of VCC and per volt of input."""
    return gain * level * volts * np.sin(2 * math.pi * frequency * latch_instants + phase_rad)


# fine channels

GRID_S = 2.5e-12


def hold_track_waveform(tone, count, parameters, levels):
    """The T/H output, input-referred, on a grid of GRID_S from each hold edge: the level held
    until the track edge, then settling from it onto the tracked input."""
    points = int(round(1 / SAMPLE_RATE / GRID_S))
    holding = int(round(parameters.hold_s / GRID_S))
    local = np.arange(points) * GRID_S
    edges = tone.first_edge_s + np.arange(count) / SAMPLE_RATE + parameters.aperture_s
    wave = np.empty((count, points))
    wave[:, :holding] = levels[:, None]
    since = local[holding:] - local[holding]
    start = tracked(tone, edges + local[holding], parameters)
    residual = 1 - step_response(since, parameters.natural_hz, parameters.damping, parameters.delay_s)
    track_time = edges[:, None] + local[None, holding:]
    wave[:, holding:] = tracked(tone, track_time, parameters) + (levels - start)[:, None] * residual[None, :]
    return wave


def low_pass(blocks, step_s, tau_s):
    """One pole over a record cut into rows of equal length, each row following the last."""
    if tau_s <= step_s / 4:
        return blocks.copy()
    decay = math.exp(-step_s / tau_s)
    width = blocks.shape[1]
    powers = decay ** np.arange(width)
    # zero-state response of each row, from running sums scaled to stay in range
    scaled = np.cumsum(blocks / powers[None, :], axis=1) * powers[None, :] * (1 - decay)
    out = np.empty_like(blocks)
    carried = blocks[0, 0]
    for row in range(blocks.shape[0]):
        out[row] = scaled[row] + carried * decay * powers
        carried = out[row, -1]
    return out


def preamp_gain_curve(tap_curve, channel_curve):
    """The preamp's DC transfer from ring tap volts to output volts, from the one sweep that gave both."""
    taps = np.asarray(tap_curve[1], float)
    outputs = np.asarray(channel_curve[1], float)
    order = np.argsort(taps)
    return taps[order], outputs[order]


def channel_at_latch(wave, curve, delay_s, tau_s, latch_index, gain_curve=None):
    """A fine channel's output when the masters latch: its DC curve of the T/H output, delayed and
    lagged, then through the preamp's DC gain where the curve is the ring tap's."""
    volts, outputs = (np.asarray(values, float) for values in curve)
    lagged = low_pass(np.interp(wave, volts, outputs), GRID_S, tau_s)
    read = row_column(lagged, latch_index - int(round(delay_s / GRID_S)))
    if gain_curve is None:
        return read
    return np.interp(read, *gain_curve)


def row_column(blocks, index):
    """Column `index` of every row of a record cut into rows, a negative index reading into the row before."""
    width = blocks.shape[1]
    places = np.arange(blocks.shape[0]) * width + index
    return blocks.ravel()[np.clip(places, 0, None)]


def slope_at_nearest_crossing(curve, crossings, levels):
    """d(output)/d(input) of a channel at its crossing nearest each level."""
    volts, outputs = (np.asarray(values, float) for values in curve)
    crossings = np.asarray(crossings, float)
    slopes = np.interp(crossings, volts, np.gradient(outputs, volts))
    nearest = np.argmin(np.abs(levels[:, None] - crossings[None, :]), axis=1)
    return slopes[nearest]


def dynamic_fine_bits(parameters, tone, count, levels, error, sigma, rng):
    """Fine comparator decisions through each channel's settling; error and noise are input-referred."""
    wave = hold_track_waveform(tone, count, parameters, levels)
    latch_index = int(round((parameters.latch_s - parameters.aperture_s) / GRID_S))
    bits = {}
    for name in FINE:
        curve = parameters.channel_curves[name]
        if name in parameters.tap_curves:
            output = channel_at_latch(wave, parameters.tap_curves[name], parameters.channel_delay_s[name],
                                      parameters.channel_tau_s[name], latch_index,
                                      preamp_gain_curve(parameters.tap_curves[name], curve))
        else:
            output = channel_at_latch(wave, curve, parameters.channel_delay_s[name], parameters.channel_tau_s[name], latch_index)
        slope = slope_at_nearest_crossing(curve, parameters.fine_crossings[name], levels)
        seen = output + slope * (error + thermal_noise(count, sigma, rng))
        bits[name] = (seen > 0).astype(int)
    return bits


# quantizer

def fine_bit(level, below, crossings):
    """A folded comparator flips at each of its crossings."""
    flips = np.searchsorted(np.asarray(crossings), level)
    return (below + flips) % 2


def coarse_bit(level, threshold):
    return (level > threshold).astype(int)


def encode(t0, t1, t2, t3, c, d, g, h):
    """The encoder's equations: Gray-style fine bits, the MSB gate, and the clamp with OTR."""
    b2 = t3
    b1 = t1 ^ t3
    b0 = t0 ^ t2 ^ b1
    msb = ((1 - t3) | c) & d
    high = g & (1 - t3)
    low = (1 - h) & t3
    code = (msb << 3) | (b2 << 2) | (b1 << 1) | b0
    code = np.where(high == 1, 15, code)
    code = np.where(low == 1, 0, code)
    return code, high | low


# the converter

def held_level(parameters, tone, instants):
    """What the T/H holds for each hold edge, as the preamps see it when the masters latch."""
    latch_instants = instants + parameters.latch_s - parameters.aperture_s
    # Feed-through stops when the T/H tracks again, which can come before the latch.
    hold_ends = instants + min(parameters.latch_s - parameters.aperture_s, parameters.hold_s)
    held = tracked(tone, instants, parameters)
    held = droop(held, parameters.droop)
    held = feedthrough(held, source(tone, hold_ends), source(tone, instants), parameters.feedthrough)
    return late_input(held, tracked(tone, latch_instants, parameters), parameters.late_weight)


def convert(parameters, tone, count=None, noise=True, aggressor=False, jitter=True, seed=1):
    """Codes of `count` conversions of the tone, each comparator seeing its own noise."""
    count = tone.count if count is None else count
    rng = np.random.default_rng(seed)
    instants = sampling_instants(tone, count, parameters, rng if jitter else None)
    latch_instants = instants + parameters.latch_s - parameters.aperture_s
    level = held_level(parameters, tone, instants)
    error = np.zeros(count)
    if aggressor:
        error = supply_coupling(latch_instants, level, parameters.supply_gain, parameters.supply_phase_rad)
    sigma = parameters.noise_v if noise else 0.0

    if not parameters.channel_curves:
        return quantize(parameters, level + error, sigma, rng)
    bits = dynamic_fine_bits(parameters, tone, count, level, error, sigma, rng)
    for name in COARSE:
        bits[name] = coarse_bit(level + error + thermal_noise(count, sigma, rng), parameters.coarse_levels[name])
    return encode(**bits)


def quantize(parameters, level, sigma=0.0, rng=None):
    """Codes and OTR of the levels at the comparator inputs."""
    level = np.atleast_1d(np.asarray(level, float))
    bits = {}
    for name in FINE:
        seen = level + thermal_noise(level.shape, sigma, rng)
        bits[name] = fine_bit(seen, parameters.fine_below[name], parameters.fine_crossings[name])
    for name in COARSE:
        seen = level + thermal_noise(level.shape, sigma, rng)
        bits[name] = coarse_bit(seen, parameters.coarse_levels[name])
    return encode(**bits)


def enob_of(parameters, tone, **options):
    codes, _ = convert(parameters, tone, **options)
    return enob(codes, tone.cycles)


def static_enob(parameters, tone):
    """ENOB of the comparator levels alone: the source at the clock edges, quantized at the DC levels."""
    codes, _ = quantize(parameters, source(tone, tone.first_edge_s + np.arange(tone.count) / SAMPLE_RATE))
    return enob(codes, tone.cycles)


def ideal_parameters():
    """A converter with the nominal levels and no impairment."""
    crossings = {
        "t0": [-0.35, -0.15, 0.05, 0.25],
        "t1": [-0.30, -0.10, 0.10, 0.30],
        "t2": [-0.25, -0.05, 0.15, 0.35],
        "t3": [-0.40, -0.20, 0.00, 0.20, 0.40],
    }
    below = {"t0": 0, "t1": 0, "t2": 0, "t3": 1}
    coarse = {"c": 0.1, "d": -0.1, "g": 0.3, "h": -0.3}
    return Parameters(fine_below=below, fine_crossings=crossings, coarse_levels=coarse,
                      natural_hz=1e15, damping=1.0, delay_s=0.0, aperture_s=0.0, latch_s=125e-12,
                      droop=0.0, feedthrough=0.0, late_weight=0.0)


def load_parameters(path):
    """Parameters from the params.json that a model bench run wrote."""
    import json
    from pathlib import Path

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        saved = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from None
    try:
        parameters = Parameters(**saved)
    except TypeError as error:
        raise ValueError(f"{path} does not hold the model's parameters: {error}") from None
    for name in FINE:
        if sorted(parameters.fine_crossings[name]) != list(parameters.fine_crossings[name]):
            raise ValueError(f"{path}: the crossings of {name} are not in rising order")
    for key in ("natural_hz", "damping", "aperture_s", "latch_s", "droop", "feedthrough", "late_weight",
                "noise_v", "clock_jitter_s", "supply_gain", "supply_phase_rad"):
        if not isinstance(getattr(parameters, key), (int, float)) or not math.isfinite(getattr(parameters, key)):
            raise ValueError(f"{path}: {key} is not a finite number")
    return parameters
