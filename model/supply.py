"""Supply coupling of the model, from the fine comparator inputs at each master latch instant."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

AGGRESSOR_HZ = 250e6
COLUMNS = ["time", "v(vcc)", "clock", "level", "dither", "latch", "p0", "p1", "p2", "p3"]
LATCHED = ["time", "vcc", "level", "dither", "previous", "p0", "p1", "p2", "p3"]
# nominal zero crossings of each fine channel (V of vid), from the block contract
CROSSINGS = {
    "t0": (-0.35, -0.15, 0.05, 0.25),
    "t1": (-0.3, -0.1, 0.1, 0.3),
    "t2": (-0.25, -0.05, 0.15, 0.35),
    "t3": (-0.4, -0.2, 0.0, 0.2, 0.4),
}
# conversions left out after each change of level, while the T/H and the self-heating settle
SKIP = 2
# the fewest conversions at a level that the fit takes
FEWEST = 8
# The channel measured at a level is the one among those with a nominal crossing within NEAR of
# it that the fit puts closest to its actual crossing, and no further than ASIDE. Further out, the
# folder and preamp gains, which follow VCC, multiply the distance and read as supply coupling
# (about 0.8 mV/V for each mV at tt).
NEAR = 0.03
ASIDE = 0.01


class SupplyError(Exception):
    pass


def read_table(path, names):
    """The numeric columns of a wrdata-style table whose header line is names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SupplyError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != names:
        raise SupplyError(f"{path} has no header '{' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SupplyError(f"{path}, line {number}: not a number") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise SupplyError(f"{path}, line {number}: {len(row)} values, not {len(names)} finite ones")
        rows.append(row)
    table = np.array(rows).reshape(-1, len(names))
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise SupplyError(f"{path} holds no record whose time rises")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, signal, rising):
    """Times at which signal crosses zero in the given direction, on a straight line between points."""
    low, high = signal[:-1], signal[1:]
    index = np.nonzero((low < 0) & (high >= 0) if rising else (low > 0) & (high <= 0))[0]
    return time[index] + (time[index + 1] - time[index]) * low[index] / (low[index] - high[index])


def latched(record):
    """The latched-sample table, a row for each master latch instant (the falling crossing of
    cmp - cmn, which ends the masters' transparency), with the dither of the conversion before."""
    time = record["time"]
    instants = crossings(time, record["latch"], rising=False)
    if len(instants) < 2:
        raise SupplyError(f"the comparator clock has {len(instants)} latch instants")
    at = lambda name: np.interp(instants, time, record[name])
    dither = at("dither")
    rows = {"time": instants, "vcc": at("v(vcc)"), "level": at("level"), "dither": dither,
            "previous": np.r_[np.nan, dither[:-1]]}
    rows.update({f"p{k}": at(f"p{k}") for k in range(4)})
    clock_edges = crossings(time, record["clock"], rising=True)
    delays = [instant - clock_edges[clock_edges < instant][-1] for instant in instants if np.any(clock_edges < instant)]
    if not delays:
        raise SupplyError("no rising CLKP edge before a latch instant")
    return {name: rows[name][1:] for name in LATCHED}, float(np.median(delays))


def write_latched(path, rows):
    lines = [" ".join(LATCHED)] + [" ".join(f"{rows[name][index]:.10g}" for name in LATCHED) for index in range(len(rows["time"]))]
    Path(path).write_text("\n".join(lines) + "\n")


def levels(rows):
    """[(level in V, indices of its conversions after SKIP)] for every run of one input level."""
    level = np.round(rows["level"], 4)
    runs, first = [], 0
    for index in range(1, len(level) + 1):
        if index == len(level) or level[index] != level[first]:
            runs.append((float(level[first]), np.arange(first + SKIP, index)))
            first = index
    return runs


def phasor(time, values, extra=()):
    """Least-squares fit of values to a constant, the extra columns and sin and cos of the aggressor:
    (coefficients, phasor of the sin and cos terms, rms residual)."""
    omega = 2 * math.pi * AGGRESSOR_HZ
    design = np.column_stack([np.ones_like(time), *extra, np.sin(omega * time), np.cos(omega * time)])
    found, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise SupplyError("the conversions at a level do not determine the fit")
    residual = float(np.sqrt(np.mean((values - design @ found) ** 2)))
    return found, complex(found[-2], found[-1]), residual


def fit(rows, level, indices, channel, aggressor):
    """Input-referred coupling of one channel at one level: {slope, aside (V of vid from the crossing),
    gain (V/V), phase_deg (the error's lead on the VCC ripple at the latch instants), residual (V)}."""
    time, dither, previous = rows["time"][indices], rows["dither"][indices], rows["previous"][indices]
    found, error, residual = phasor(time, rows[f"p{channel[1]}"][indices], (dither, dither - previous))
    slope = found[1]
    if not abs(slope) > 0.1:
        raise SupplyError(f"{channel} has a slope of {slope:.3g} at the {level * 1e3:g} mV level")
    error /= slope
    return {"slope": slope, "aside": found[0] / slope, "gain": abs(error) / abs(aggressor),
            "phase_deg": math.degrees(math.remainder(np.angle(error) - np.angle(aggressor), 2 * math.pi)),
            "residual": residual / abs(slope)}


def level_aggressor(rows, level, indices):
    """The aggressor's phasor on VCC over one level's conversions, after checking them."""
    if len(indices) < FEWEST:
        raise SupplyError(f"{len(indices)} conversions at the {level * 1e3:g} mV level, fewer than {FEWEST}")
    _, aggressor, _ = phasor(rows["time"][indices], rows["vcc"][indices])
    if abs(aggressor) < 1e-3:
        raise SupplyError(f"no aggressor on VCC at the {level * 1e3:g} mV level")
    previous = rows["previous"][indices]
    if not np.all(np.isfinite(previous)) or np.ptp(rows["dither"][indices]) <= 0:
        raise SupplyError(f"no dither at the {level * 1e3:g} mV level")
    return aggressor


def coupling_of(rows, channel):
    """The fit of one named channel held at its crossing for the whole record, as the model bench
    holds it. Its crossing may lie anywhere, since a slip can move it."""
    runs = levels(rows)
    if len(runs) != 1:
        raise SupplyError(f"the record holds {len(runs)} input levels, not one")
    level, indices = runs[0]
    result = fit(rows, level, indices, channel, level_aggressor(rows, level, indices))
    if abs(result["aside"]) > ASIDE:
        raise SupplyError(f"{channel} lies {result['aside'] * 1e3:.1f} mV from its crossing at the {level * 1e3:g} mV level")
    return dict(result, level=level)


def coupling(rows):
    """{(channel, nominal threshold): fit} of the channel at its crossing at every level, the fit
    holding the level too."""
    found = {}
    for level, indices in levels(rows):
        aggressor = level_aggressor(rows, level, indices)
        near = {}
        for channel, places in CROSSINGS.items():
            if any(abs(level - place) <= NEAR for place in places):
                try:
                    result = fit(rows, level, indices, channel, aggressor)
                except SupplyError:
                    continue
                if abs(result["aside"]) <= ASIDE:
                    near[channel] = dict(result, level=level, nominal=min(places, key=lambda place: abs(level - place)))
        if not near:
            raise SupplyError(f"no fine channel crosses zero within {ASIDE * 1e3:g} mV of the {level * 1e3:g} mV level")
        channel = min(near, key=lambda name: abs(near[name]["aside"]))
        found[channel, near[channel]["nominal"]] = near[channel]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="supply coupling at the fine comparators, input-referred")
    parser.add_argument("--latched", action="store_true", help="read a latched-sample table instead of a run")
    parser.add_argument("run", help="run folder or its supply.txt, or a latched-sample table; a relative path lies "
                                    "in $SIGNOFF_DIR when that is set")
    arguments = parser.parse_args(argv)
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / arguments.run
    try:
        if arguments.latched:
            rows, delay = read_table(path, LATCHED), None
        else:
            record = read_table(path / "supply.txt" if path.is_dir() else path, COLUMNS)
            rows, delay = latched(record)
            write_latched((path if path.is_dir() else path.parent) / "latched.txt", rows)
        found = coupling(rows)
    except SupplyError as error:
        sys.exit(f"model.supply: {error}")

    for (channel, nominal), result in found.items():
        name = f"supply_{channel}_at_{nominal * 1e3:+.0f}mv".replace("+", "p").replace("-", "m")
        print(f"{name}_level_mv = {result['level'] * 1e3:.2f}")
        print(f"{name}_mv_per_v = {result['gain'] * 1e3:.2f}")
        print(f"{name}_phase_deg = {result['phase_deg']:.1f}")
        print(f"{name}_slope = {result['slope']:.4f}")
        print(f"{name}_aside_mv = {result['aside'] * 1e3:.2f}")
        print(f"{name}_residual_uv = {result['residual'] * 1e6:.1f}")
    (channel, nominal), worst = max(found.items(), key=lambda item: item[1]["gain"])
    if delay is not None:
        print(f"supply_latch_after_clkp_rise_ps = {delay * 1e12:.1f}")
    print(f"supply_gain_rms = {math.sqrt(np.mean([result['gain'] ** 2 for result in found.values()])):.5f}")
    print(f"supply_gain = {worst['gain']:.5f} (worst, {channel} at its {nominal * 1e3:+.0f} mV threshold)")
    print(f"supply_phase_deg = {worst['phase_deg']:.1f} (of the worst, at the master latch instants)")


if __name__ == "__main__":
    main()
