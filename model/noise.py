"""Noise terms of the model: estimates from .noise of the front end's noise and of efold_clk's jitter."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23

# nominal threshold (V of vid) at which benches/model_noise.sp measures each fine channel
CHANNELS = {"t0": 0.05, "t1": 0.1, "t2": -0.05, "t3": 0.0}
# the deck's search window, 15 mV of vsrcp
WINDOW = 0.03
# the preamp output at the point's own operating point, as in the psrr bench
RESIDUAL = 1e-4
# The spectrum at the top of the band, over its peak. More means that the integral stopped
# before the noise had rolled off.
TOP = 0.1
# rppd's noise power over 4kTR at 1 MHz
RPPD_LOW, RPPD_HIGH = 0.9, 1.1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TEMPERATURE = re.compile(rf"^Doing analysis at TEMP = ({NUMBER})", re.M)
SOLVER = re.compile(r"^Using (KLU|SPARSE 1\.3) as Direct Linear Solver", re.M)
RPPD_DECK = Path(__file__).resolve().parent.parent / "benches" / "rppd_noise.sp"


class NoiseError(Exception):
    pass


def numbers(line, count):
    words = line.split()
    if len(words) != count + 2:
        raise NoiseError(f"cannot read '{line.strip()}'")
    try:
        values = [float(word) for word in words[2:]]
    except ValueError:
        raise NoiseError(f"cannot read '{line.strip()}'") from None
    if not all(math.isfinite(value) for value in values):
        raise NoiseError(f"no finite values in '{line.strip()}'")
    return words[1], values


def check_top(name, top):
    if not 0 <= top <= TOP:
        raise NoiseError(f"the {name} spectrum at the top of the band is {top:.3g} of its peak, so the band stops too early")


def sparse_before(log_text, at, name):
    """Fails unless the last solver that the log names before at is the sparse one."""
    solvers = SOLVER.findall(log_text, 0, at)
    if not solvers or solvers[-1] != "SPARSE 1.3":
        raise NoiseError(f"the {name} analysis did not run on the sparse solver (KLU breaks .noise)")


def rppd_ratio(log_text):
    """rppd's noise power over 4kTR, from the 'rppd DENSITY RESISTANCE' line of benches/rppd_noise.sp
    and the temperature of its analysis."""
    found = list(re.finditer(r"^rppd\b.*$", log_text, re.M))
    if len(found) != 1:
        raise NoiseError(f"{len(found)} rppd lines in the log, not one")
    _, (density, resistance) = numbers(found[0][0].replace("rppd", "rppd check", 1), 2)
    sparse_before(log_text, found[0].start(), "rppd")
    temperatures = [float(match[1]) for match in TEMPERATURE.finditer(log_text, 0, found[0].start())]
    if not temperatures:
        raise NoiseError("no analysis temperature before the rppd line")
    if resistance <= 0:
        raise NoiseError(f"rppd reads {resistance:g} ohm")
    return density ** 2 / (4 * BOLTZMANN * (temperatures[-1] + 273.15) * resistance)


def check_rppd(folder, header):
    """Runs benches/rppd_noise.sp after the corner's header in folder, writes rppd.log there and
    returns the ratio."""
    body = RPPD_DECK.read_text().splitlines()
    deck = Path(folder) / "rppd.sp"
    deck.write_text("\n".join([body[0], f".include {header}", *body[1:]]) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise NoiseError(f"ngspice did not run the rppd check: {error}") from None
    text = done.stdout + done.stderr
    (Path(folder) / "rppd.log").write_text(text)
    if done.returncode != 0:
        raise NoiseError(f"ngspice failed on {deck}; see rppd.log")
    return rppd_ratio(text)


def rppd_verdict(ratio):
    if not RPPD_LOW <= ratio <= RPPD_HIGH:
        raise NoiseError(f"rppd makes {ratio:.3g} of 4kTR in .noise, so a noise figure would read wrong")
    return ratio


def front_end(log_text, channels=CHANNELS):
    """{channel: input-referred rms noise in V} from the 'noise NAME VID RESIDUAL GAIN TOTAL TOP' lines
    of a noise deck, which must hold every one of channels."""
    found = {}
    for match in re.finditer(r"^noise .*$", log_text, re.M):
        line = match[0]
        name, (vid, residual, gain, total, top) = numbers(line, 5)
        sparse_before(log_text, match.start(), name)
        if name not in channels:
            raise NoiseError(f"unknown channel in '{line.strip()}'")
        if name in found:
            raise NoiseError(f"channel {name} appears twice")
        if not abs(vid - channels[name]) <= WINDOW:
            raise NoiseError(f"{name}: threshold {vid * 1e3:.1f} mV lies outside the search window")
        if not abs(residual) <= RESIDUAL:
            raise NoiseError(f"{name}: the preamp output is {residual * 1e3:.3g} mV off zero at its operating point")
        if gain <= 0 or total <= 0:
            raise NoiseError(f"{name}: no positive gain and noise in '{line.strip()}'")
        check_top(name, top)
        found[name] = total / gain
    missing = sorted(set(channels) - set(found))
    if missing:
        raise NoiseError(f"no noise line for {', '.join(missing)}")
    return found


def read_edges(path):
    """(time, th, cm) columns of the wrdata table of benches/model_clock_noise.sp."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["time", "th", "cm"]:
        raise NoiseError(f"{path} has no 'time th cm' header")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise NoiseError(f"{path} holds a line that is not three numbers") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 10:
        raise NoiseError(f"{path} does not hold a record of three columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError(f"{path} holds a value that is not finite or a time that does not rise")
    return table[:, 0], table[:, 1], table[:, 2]


def edge_slopes(time, signal, rising, reach=3e-12):
    """[(crossing time, slope in V/s)] of every crossing of zero in the given direction. The slope is
    that of a quadratic through the points within reach of the crossing."""
    found = []
    for index in range(len(signal) - 1):
        low, high = signal[index], signal[index + 1]
        if (rising and low < 0 <= high) or (not rising and low > 0 >= high):
            at = time[index] + (time[index + 1] - time[index]) * low / (low - high)
            near = np.abs(time - at) <= reach
            if np.count_nonzero(near) < 4:
                raise NoiseError(f"too few points around the edge at {at * 1e12:.1f} ps")
            curve = np.polyfit(time[near] - at, signal[near], 2)
            found.append((at, curve[1]))
    return found


def settled_slope(name, time, signal, rising):
    """Slope of the last edge, which must agree with the edge before it within 5 %."""
    edges = edge_slopes(time, signal, rising)
    if len(edges) < 2:
        raise NoiseError(f"the {name} clock has {len(edges)} {'rising' if rising else 'falling'} edges, not two or more")
    last, before = edges[-1][1], edges[-2][1]
    if (last > 0) != rising or abs(last - before) > 0.05 * abs(last):
        raise NoiseError(f"the {name} clock's last two edges have slopes {before:.4g} and {last:.4g} V/s")
    return abs(last)


def clock(log_text, edges_path):
    """{clock: (rms noise in V, slope in V/s, jitter in s)} from the 'clock NAME TOTAL TOP' lines and the edges
    of benches/model_clock_noise.sp. T/H samples on the rising edge of thp - thn, and the comparator
    masters latch on the falling edge of cmp - cmn."""
    totals = {}
    for match in re.finditer(r"^clock .*$", log_text, re.M):
        line = match[0]
        name, (total, top) = numbers(line, 2)
        sparse_before(log_text, match.start(), name)
        if name not in ("th", "cm") or name in totals:
            raise NoiseError(f"unknown or repeated clock in '{line.strip()}'")
        if total <= 0:
            raise NoiseError(f"{name}: no positive noise in '{line.strip()}'")
        check_top(name, top)
        totals[name] = total
    if set(totals) != {"th", "cm"}:
        raise NoiseError(f"noise lines for {sorted(totals) or 'no clock'}, not th and cm")
    time, th, cm = read_edges(edges_path)
    slopes = {"th": settled_slope("th", time, th, True), "cm": settled_slope("cm", time, cm, False)}
    return {name: (totals[name], slopes[name], totals[name] / slopes[name]) for name in ("th", "cm")}


def run_log(path):
    """The log and its folder from a run folder or its run.log. A relative path lies in $SIGNOFF_DIR
    when that is set, as in a command bench."""
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / path
    log = path / "run.log" if path.is_dir() else path
    try:
        return log.read_text(), log.parent
    except OSError as error:
        raise NoiseError(f"cannot read {log}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise terms of the model, estimates from .noise")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--clock", action="store_true", help="read a run of benches/model_clock_noise.sp")
    group.add_argument("--check-rppd", action="store_true",
                       help="run benches/rppd_noise.sp in $SIGNOFF_DIR with $SIGNOFF_HEADER")
    parser.add_argument("run", nargs="?", help="run folder or its run.log")
    arguments = parser.parse_args(argv)
    if arguments.check_rppd == (arguments.run is not None):
        parser.error("give a run, or --check-rppd alone")
    try:
        if arguments.check_rppd:
            try:
                folder, header = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"]
            except KeyError as error:
                raise NoiseError(f"the signoff environment has no {error}") from None
            ratio = rppd_verdict(check_rppd(folder, header))
            print(f"rppd_noise_ratio = {ratio:.4f} (rppd noise power over 4kTR in .noise)")
            return
        text, folder = run_log(arguments.run)
        if arguments.clock:
            found = clock(text, folder / "clock_edges.txt")
        else:
            # The front end's figures stand only on a passed rppd check of the same run.
            try:
                checked = (folder / "rppd.log").read_text()
            except OSError:
                raise NoiseError(f"no rppd.log in {folder}; run the rppd check first") from None
            ratio = rppd_verdict(rppd_ratio(checked))
            found = front_end(text)
    except NoiseError as error:
        sys.exit(f"model.noise: {error}")

    if arguments.clock:
        for name, (total, slope, jitter) in found.items():
            print(f"clock_noise_{name}_uv = {total * 1e6:.1f} (estimate from .noise)")
            print(f"clock_slope_{name}_mv_per_ps = {slope * 1e-9:.2f}")
            print(f"clock_jitter_{name}_fs = {jitter * 1e15:.1f} (estimate from .noise)")
        print(f"clock_jitter_fs = {found['th'][2] * 1e15:.1f} (estimate from .noise, T/H clock)")
        return
    print(f"rppd_noise_ratio = {ratio:.4f} (rppd noise power over 4kTR in .noise)")
    for name, volts in found.items():
        print(f"noise_{name}_uv = {volts * 1e6:.1f} (estimate from .noise)")
    print(f"noise_uv = {max(found.values()) * 1e6:.1f} (estimate from .noise, largest channel)")


if __name__ == "__main__":
    main()
