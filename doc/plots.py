#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run."""

import argparse
import datetime
import io
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(1, str(ROOT))
import adc_measure as m  # noqa: E402

LIMITS = ROOT / "signoff" / "errfreefold.limits.toml"
CORE = ("efold_fold", "efold_interp", "efold_preamp")
CLOCK_HZ = 4e9
FULL_SCALE_CODES = m.CODES / 2
WIDTH_INCHES, DPI = 6.4, 100


# run folders

def read_limit(path, figure):
    """The [[spec]] row of a limits file that judges the figure."""
    path = Path(path)
    if not path.is_file():
        raise m.MeasureError(f"{path} is missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise m.MeasureError(f"{path} cannot be read: {error}") from None
    for row in rows:
        if row.get("figure") == figure:
            return row
    raise m.MeasureError(f"{path} has no row on {figure}")


def run_info(folder, record):
    """Bench, corner, date and netlist of one run folder, for the plot titles."""
    folder = Path(folder)
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    for path in (header, cells, folder / record):
        if not path.is_file():
            raise m.MeasureError(f"{path} is missing")
    first = header.read_text().splitlines()[:1]
    if not first or not first[0].startswith("* ") or not first[0][2:].strip():
        raise m.MeasureError(f"{header} does not begin with its corner")
    corner = first[0][2:].strip()
    extracted = set(re.findall(r"^\* (\w+), extracted by", cells.read_text(), re.M))
    if not extracted:
        netlist = "schematic"
    elif extracted == set(CORE):
        netlist = "extracted core"
    else:
        netlist = "extracted " + ", ".join(sorted(extracted))
    stamp = (folder / record).stat().st_mtime
    date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()
    return {"bench": folder.parent.name, "corner": corner, "date": date, "netlist": netlist}


def corner_text(corner):
    """'slow temp=85.0' as 'slow, 85 C'."""
    return re.sub(r"\s+temp=(-?\d+)(\.0+)?\b", r", \1 C", corner)


def common(infos, key):
    values = sorted({info[key] for info in infos})
    return " and ".join(values)


def caption(infos):
    return f"{common(infos, 'bench')} bench, {common(infos, 'date')}, {common(infos, 'netlist')}"


# DNL and INL

def read_dnl_samples(folder, samples, corner="tt"):
    """DNL and INL of every mismatch sample of one corner under the dnl bench folder, by sample number."""
    folder = Path(folder)
    found = {}
    for path in folder.glob(f"{corner}_sample_*") if folder.is_dir() else []:
        match = re.fullmatch(r".+_sample_(\d+)", path.name)
        if match and path.is_dir():
            found[int(match[1])] = path
    if len(found) != samples:
        raise m.MeasureError(f"{folder} holds {len(found)} sample folders at {corner}, not {samples}")
    results, infos = [], []
    for number in sorted(found):
        path = found[number]
        table = m.read_table(path / "dnl.txt")
        vid = m.differential(table, "src")
        comparators = {f"t{k}": m.differential(table, f"m{k}") for k in range(4)}
        dnl, inl = m.dnl_inl(m.transition_levels(vid, comparators))
        results.append((number, dnl, inl))
        infos.append(run_info(path, "dnl.txt"))
    return results, infos


def worst_sample(results, which):
    """(sample, value) of the largest |DNL| (which=1) or |INL| (which=2) over every sample."""
    if not results:
        raise m.MeasureError("no samples to take the worst of")
    number, values = max(((entry[0], entry[which]) for entry in results), key=lambda pair: np.max(np.abs(pair[1])))
    return number, abs(m.worst(values))


def plot_dnl(results, infos, dnl_limit, inl_limit, out):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH_INCHES, 5.2), dpi=DPI, sharex=True)
    for number, dnl, inl in results:
        top.plot(np.arange(1, dnl.size + 1), dnl, ".-", color="C0", lw=0.6, ms=3)
        bottom.plot(np.arange(1, inl.size + 1), inl, ".-", color="C0", lw=0.6, ms=3)
    for axis, limit, which, name in ((top, dnl_limit, 1, "DNL"), (bottom, inl_limit, 2, "INL")):
        axis.axhline(limit, color="C3", ls="--", lw=1)
        axis.axhline(-limit, color="C3", ls="--", lw=1)
        axis.axhline(0, color="0.5", lw=0.5)
        axis.set_ylim(-1.4 * limit, 1.4 * limit)
        axis.set_ylabel(f"{name} (LSB)")
        number, value = worst_sample(results, which)
        axis.text(0.01, 0.04, f"worst {value:.3f} LSB (sample {number}), limit {limit} LSB",
                  transform=axis.transAxes, fontsize=8)
        axis.grid(alpha=0.3)
    top.set_xlabel("code")
    top.xaxis.set_tick_params(labelbottom=True)
    bottom.set_xlabel("transition (code k-1 to k)")
    bottom.set_xticks(range(1, m.CODES))
    corner = " and ".join(sorted({corner_text(re.sub(r" sample \d+$", "", info["corner"])) for info in infos}))
    top.set_title(f"DNL and INL of {len(results)} mismatch samples at {corner}\n{caption(infos)}", fontsize=10)
    save(figure, out)


# sine spectrum

def read_sine(folder):
    """Aligned codes of the sine bench's record, with the tone and the count that its command gives."""
    folder = Path(folder)
    command = folder / "command.log.cmd"
    if not command.is_file():
        raise m.MeasureError(f"{command} is missing")
    text = command.read_text()
    count = re.search(r"--count\s+(\d+)", text)
    skip = re.search(r"--skip\s+(\d+)", text)
    tone = re.search(r"--tone\s+(\S+)\s+(\d+)\s+\S+", text)
    if not (count and skip and tone):
        raise m.MeasureError(f"{command} gives no --count, --skip and --tone of sine_post.py")
    count, skip, record, cycles = int(count[1]), int(skip[1]), tone[1], int(tone[2])
    table = m.read_table(folder / record)
    edges = m.capture_edges(table, "clk", skip)
    vid = m.sample(table["time"], m.differential(table, "src"), edges)
    latency, codes, ideal = m.align(m.capture(table, edges), m.ideal_code(vid))
    if len(codes) < count:
        raise m.MeasureError(f"{record} holds {len(codes)} aligned conversions, fewer than {count}")
    return {"codes": codes[:count], "ideal": ideal[:count], "cycles": cycles, "latency": latency,
            "info": run_info(folder, record)}


def spectrum_dbfs(codes):
    """Power of each bin from DC to Nyquist against a full-scale sine, no window (the record is coherent)."""
    codes = np.asarray(codes, float)
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / codes.size
    return 20 * np.log10(np.maximum(amplitude, 1e-9) / FULL_SCALE_CODES)


def plot_sine(sine, out):
    plt = pyplot()
    codes, cycles, info = sine["codes"], sine["cycles"], sine["info"]
    bits, ideal = m.enob(codes, cycles), m.enob(sine["ideal"], cycles)
    tone_mhz = cycles * CLOCK_HZ / codes.size / 1e6
    power = spectrum_dbfs(codes)[1:]
    frequency = np.arange(1, power.size + 1) * CLOCK_HZ / codes.size / 1e9
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 3.6), dpi=DPI)
    floor = -80
    axis.vlines(frequency, floor, power, color="C0", lw=1.2)
    axis.plot(frequency, power, ".", color="C0", ms=3)
    axis.set_ylim(floor, 5)
    axis.set_xlim(0, CLOCK_HZ / 2e9)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dBFS")
    axis.grid(alpha=0.3)
    axis.text(0.98, 0.92, f"ENOB {bits:.2f} bits (ideal 4-bit quantizer {ideal:.2f})",
              transform=axis.transAxes, ha="right", fontsize=8)
    axis.set_title(f"{tone_mhz:.2f} MHz sine at 4 GS/s, {codes.size} conversions, {corner_text(info['corner'])}\n"
                   f"{caption([info])}", fontsize=10)
    save(figure, out)


# track-mode response

def read_bw(folder):
    """Frequency and differential gain in dB of the bw bench's AC record, with the -3 dB point it printed."""
    folder = Path(folder)
    table = m.read_table(folder / "bw.txt")
    frequency, gain = m.column(table, "frequency"), m.column(table, "gain")
    if frequency.size < 10 or frequency[0] <= 0:
        raise m.MeasureError(f"{folder / 'bw.txt'} is too short or starts at no positive frequency")
    printed = m.log_values(folder / "run.log", "f3db_ghz")
    if "f3db_ghz" not in printed:
        raise m.MeasureError(f"{folder / 'run.log'} holds no f3db_ghz")

    # the record must be the run that printed the figure
    falling = [x for x, _ in m.crossings(frequency, gain - gain[0] + 3, direction=-1)]
    if not falling or abs(falling[-1] / 1e9 / printed["f3db_ghz"] - 1) > 0.02:
        raise m.MeasureError(f"{folder / 'bw.txt'} does not fall by 3 dB at the printed {printed['f3db_ghz']} GHz")
    return {"frequency": frequency, "gain": gain, "f3db_ghz": printed["f3db_ghz"], "info": run_info(folder, "bw.txt")}


def plot_bw(responses, limit, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(WIDTH_INCHES, 3.6), dpi=DPI)
    for index, response in enumerate(responses):
        relative = response["gain"] - response["gain"][0]
        label = f"{corner_text(response['info']['corner'])}: {response['f3db_ghz']:.2f} GHz"
        axis.semilogx(response["frequency"] / 1e9, relative, color=f"C{index}", label=label)
        axis.plot(response["f3db_ghz"], -3, "o", color=f"C{index}", ms=4)
    axis.axhline(-3, color="0.5", ls=":", lw=1)
    axis.axvline(limit, color="C3", ls="--", lw=1, label=f"limit {limit} GHz")
    axis.set_ylim(-12, 3)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("gain against 10 MHz (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(loc="lower left", fontsize=8)
    infos = [response["info"] for response in responses]
    axis.set_title(f"Track-mode response, VINP/VINN to the T/H output\n{caption(infos)}", fontsize=10)
    save(figure, out)


# ENOB against input frequency

def read_model(folder):
    """The model's parameters from a model bench run at one corner."""
    from model import adc

    info = run_info(folder, "params.json")
    try:
        parameters = adc.load_parameters(Path(folder) / "params.json")
    except ValueError as error:
        raise m.MeasureError(str(error)) from None
    return parameters, info


def read_agree(folder):
    """ENOB of the transistor converter and of the model on the same 128 samples at the agreement
    bench's two tones, as {"transistor": [(MHz, bits)], "model": [...]}."""
    info = run_info(folder, "command.log")
    values = m.log_values(Path(folder) / "command.log", "")
    points = {"transistor": [], "model": []}
    for label in ("", "_1g9"):
        try:
            points["transistor"].append((values[f"tone{label}_mhz"], values[f"transistor_enob{label}_bits"]))
            points["model"].append((values[f"tone{label}_mhz"], values[f"model_enob{label}_bits"]))
        except KeyError as error:
            raise m.MeasureError(f"{folder}/command.log has no {error}") from None
    return points, info


def enob_curves(parameters, cycles=range(101, 2048, 64), count=4096):
    """Model ENOB over coherent tones: with noise and jitter, with the supply aggressor too,
    and with every noise term off."""
    from model import adc

    frequencies, curves = [], {"noise": [], "aggressor": [], "quiet": []}
    for cycle in cycles:
        tone = adc.Tone(cycles=cycle, count=count, phase_rad=0.3)
        frequencies.append(tone.frequency / 1e6)
        curves["noise"].append(adc.enob_of(parameters, tone))
        curves["aggressor"].append(adc.enob_of(parameters, tone, aggressor=True))
        curves["quiet"].append(adc.enob_of(parameters, tone, noise=False, jitter=False))
    return np.array(frequencies), {name: np.array(values) for name, values in curves.items()}


def plot_enob(model, agree, limit, out):
    (parameters, model_info), (points, agree_info) = model, agree
    frequencies, curves = enob_curves(parameters)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, 3.6), dpi=DPI)
    axes.plot(frequencies, curves["quiet"], color="0.6", label="model, noise terms off")
    axes.plot(frequencies, curves["noise"], color="C0", label="model, noise and jitter (estimates)")
    axes.plot(frequencies, curves["aggressor"], color="C3", label="model, and 50 mV at 250 MHz on VCC")
    axes.plot(*zip(*points["transistor"]), "ko", label="transistor converter, 128 conversions")
    axes.plot(*zip(*points["model"]), "o", color="0.4", markerfacecolor="none",
              label="model on the same 128 samples, noise terms off")
    axes.axhline(limit, color="C3", linestyle=":", linewidth=1)
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("ENOB (bits)")
    axes.set_ylim(3.0, 4.2)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"ENOB at 4 GS/s, -0.5 dBFS, {corner_text(model_info['corner'])}\n"
                   f"model bench and agree bench, {common([model_info, agree_info], 'date')}, {model_info['netlist']}",
                   fontsize=8)
    save(figure, out)


# output

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, out):
    from PIL import Image

    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    pyplot().close(figure)
    # A palette keeps the antialiased overlays of twenty samples well under 100 kB.
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(out, optimize=True)
    print(f"wrote {out} ({Path(out).stat().st_size // 1024} kB)")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dnl", type=Path, help="the dnl bench folder, holding one folder a sample")
    parser.add_argument("--sine", type=Path, help="the run folder of the sine bench")
    parser.add_argument("--bw", type=Path, nargs="+", help="run folders of the bw bench")
    parser.add_argument("--model", type=Path, help="a run folder of the model bench")
    parser.add_argument("--agree", type=Path, help="the run folder of the agree bench")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    if not (arguments.dnl or arguments.sine or arguments.bw or arguments.model):
        parser.error("give at least one of --dnl, --sine, --bw and --model with --agree")
    if bool(arguments.model) != bool(arguments.agree):
        parser.error("--model and --agree go together")
    # read every run before writing any plot, so that a bad folder leaves no mixed set
    try:
        plots = []
        if arguments.dnl:
            dnl_row = read_limit(arguments.limits, "dnl.dnl_max_lsb")
            inl_row = read_limit(arguments.limits, "dnl.inl_max_lsb")
            results, infos = read_dnl_samples(arguments.dnl, dnl_row["samples"])
            plots.append((plot_dnl, (results, infos, dnl_row["max"], inl_row["max"]), "dnl_inl.png"))
        if arguments.sine:
            plots.append((plot_sine, (read_sine(arguments.sine),), "sine_spectrum.png"))
        if arguments.bw:
            row = read_limit(arguments.limits, "bw.f3db_ghz")
            responses = [read_bw(folder) for folder in arguments.bw]
            plots.append((plot_bw, (responses, row["min"]), "track_response.png"))
        if arguments.model:
            row = read_limit(arguments.limits, "model.enob_aggressor_bits")
            plots.append((plot_enob, (read_model(arguments.model), read_agree(arguments.agree), row["min"]), "enob_frequency.png"))
    except (m.MeasureError, KeyError) as error:
        sys.exit(f"plots: {error}")
    for plot, inputs, name in plots:
        plot(*inputs, arguments.out / name)


if __name__ == "__main__":
    main()
