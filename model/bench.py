#!/usr/bin/env python3
"""The model's command bench: block simulations at this corner, then conversions in the model.

usage: python3 -m model.bench model | agree | static

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each simulation in a folder of
its own. 'model' prints enob_aggressor_bits and enob_bits at 1.9 GHz over 4096 conversions;
'agree' runs the transistor converter and the model without noise on the same sine; 'static'
runs the levels deck alone and prints enob_static_bits, the same sine on the DC levels."""

import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from benches import adc_measure as m
from model import adc, blocks, noise, supply

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
COUNT = 4096
CYCLES_1G9 = 1945
# the transistor sine bench's record: 128 conversions after 4 skipped edges
SINE_COUNT = 128
SINE_SKIP = 4


class BenchError(Exception):
    pass


def simulate(name, deck, *options):
    """Run one deck through tempstart in its own folder; the folder."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    command = [sys.executable, str(BENCHES / "tempstart.py"), *options, str(BENCHES / deck)]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "tempstart.log").write_text(done.stdout + done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith(("start_cpu_s", "run_cpu_s")):
            print(f"{name}_{line.strip()}")
    if done.returncode:
        raise BenchError(f"{deck} failed at this corner; see {folder}/tempstart.log")
    return folder


def table(folder, name):
    try:
        return m.read_table(folder / name)
    except m.MeasureError as error:
        raise BenchError(str(error)) from None


def converter_parameters():
    """Levels, timing and hold terms of this corner, from its own DC sweep and step."""
    levels = table(simulate("levels", "model_levels.sp", "--nodeset"), "levels.txt")
    fine_below, fine_crossings, coarse = blocks.levels(levels)
    curves = blocks.channel_curves(levels)
    taps = blocks.channel_curves(levels, "f")
    blocks.preamp_is_monotonic(taps, curves)
    stepped = table(simulate("step", "model_step.sp"), "step.txt")
    found = blocks.step(stepped)
    parameters = adc.Parameters(
        fine_below=fine_below, fine_crossings=fine_crossings, coarse_levels=coarse,
        natural_hz=found["natural_hz"], damping=found["damping"], delay_s=found["delay_s"],
        aperture_s=found["aperture_s"], latch_s=found["latch_s"], hold_s=found["hold_s"],
        droop=found["droop"], feedthrough=found["feedthrough"], late_weight=found["late_weight"],
        channel_curves=curves, tap_curves=taps,
        notes={"th_gain": found["gain"], "preamp_weight": found["preamp_weight"],
               "hold_crossing_s": found["aperture_s"], "track_crossing_s": found["aperture_s"] + found["hold_s"]})

    # The swing deck shares the step deck's circuit and starts near its start.
    start = Path(os.environ["SIGNOFF_DIR"]) / "step" / "start.ic"
    swung = table(simulate("swing", "model_swing.sp", *(["--start", str(start)] if start.is_file() else [])), "swing.txt")
    fitted = blocks.swing(swung, parameters, taps, curves, found["gain"])
    parameters.aperture_s += fitted["switch_s"]
    parameters.hold_s += fitted["retrack_s"] - fitted["switch_s"]
    channels = fitted["channels"]
    parameters.channel_delay_s = {name: delay for name, (delay, _, _) in channels.items()}
    parameters.channel_tau_s = {name: tau for name, (_, tau, _) in channels.items()}
    parameters.notes.update(switch_s=fitted["switch_s"], retrack_s=fitted["retrack_s"], hold_fit_rms_v=fitted["hold_rms_v"],
                            tap_fit_rms_v={name: rms for name, (_, _, rms) in channels.items()})
    return parameters


def noise_terms(parameters):
    """Front-end noise at the comparators and efold_clk's jitter, estimates from .noise, and the
    supply coupling from the transient with the aggressor on VCC."""
    start = Path(os.environ["SIGNOFF_DIR"]) / "levels" / "start.ic"
    shared = ["--start", str(start)] if start.is_file() else []
    folder = simulate("noise", "model_noise.sp", "--nodeset", *shared)
    ratio = noise.rppd_verdict(noise.check_rppd(folder, os.environ["SIGNOFF_HEADER"]))
    front = noise.front_end((folder / "run.log").read_text(), {"t3": 0.0})
    parameters.noise_v = front["t3"]
    parameters.notes["rppd_noise_ratio"] = ratio

    folder = simulate("clock", "model_clock_noise.sp")
    clocks = noise.clock((folder / "run.log").read_text(), folder / "clock_edges.txt")
    parameters.clock_jitter_s = clocks["th"][2]

    # The supply deck is the step deck's circuit with the aggressor on VCC, and both start near
    # +350 mV, so it starts from the step deck's start. Full scale moves with the corner, and a
    # level 20 mV beside its crossing reads the folder and preamp gains, which follow VCC, times
    # that distance as coupling (15 mV/V at tt), so the level is T2's crossing from the DC sweep.
    start = Path(os.environ["SIGNOFF_DIR"]) / "step" / "start.ic"
    level = max(parameters.fine_crossings["t2"])
    folder = simulate("supply", "model_supply.sp", "--set", f"level={level / 2:.6f}",
                      *(["--start", str(start)] if start.is_file() else []))
    rows, _ = supply.latched(supply.read_table(folder / "supply.txt", supply.COLUMNS))
    found = supply.coupling_of(rows, "t2")
    # The error grows with the level, so the figure is scaled to a volt of input.
    parameters.supply_gain = found["gain"] / abs(found["level"])
    parameters.supply_phase_rad = math.radians(found["phase_deg"]) + (math.pi if found["level"] < 0 else 0.0)
    parameters.notes["supply"] = {"level_v": found["level"], "gain": found["gain"], "phase_deg": found["phase_deg"]}


def print_levels(parameters):
    for name in adc.FINE:
        for index, level in enumerate(parameters.fine_crossings[name]):
            print(f"level_{name}_{index}_mv = {level * 1e3:.2f}")
    for name in adc.COARSE:
        print(f"level_{name}_mv = {parameters.coarse_levels[name] * 1e3:.2f}")


def report(parameters):
    """The parameters as figures, and as params.json in the run folder."""
    print(f"aperture_ps = {parameters.aperture_s * 1e12:.2f}")
    print(f"switch_delay_ps = {parameters.notes['switch_s'] * 1e12:.1f}")
    print(f"retrack_delay_ps = {parameters.notes['retrack_s'] * 1e12:.1f}")
    print(f"hold_fit_rms_mv = {parameters.notes['hold_fit_rms_v'] * 1e3:.1f}")
    print(f"latch_ps = {parameters.latch_s * 1e12:.2f}")
    print(f"track_natural_ghz = {parameters.natural_hz / 1e9:.2f}")
    print(f"track_damping = {parameters.damping:.3f}")
    print(f"track_delay_ps = {parameters.delay_s * 1e12:.1f}")
    print(f"droop_percent = {parameters.droop * 100:.4f}")
    print(f"feedthrough_percent = {parameters.feedthrough * 100:.3f}")
    print(f"late_weight_percent = {parameters.late_weight * 100:.3f}")
    if parameters.noise_v:
        print(f"noise_uv = {parameters.noise_v * 1e6:.1f} (estimate from .noise, T3 at zero input)")
        print(f"clock_jitter_fs = {parameters.clock_jitter_s * 1e15:.1f} (estimate from .noise, T/H clock)")
        print(f"supply_gain_percent_per_v = {parameters.supply_gain * 100:.3f}")
        print(f"supply_phase_deg = {math.degrees(parameters.supply_phase_rad):.1f}")
    for name in adc.FINE:
        print(f"channel_{name}_delay_ps = {parameters.channel_delay_s[name] * 1e12:.1f}")
        print(f"channel_{name}_tau_ps = {parameters.channel_tau_s[name] * 1e12:.1f}")
        print(f"channel_{name}_tap_fit_mv = {parameters.notes['tap_fit_rms_v'][name] * 1e3:.1f}")
    print_levels(parameters)
    saved = {key: value for key, value in vars(parameters).items()}
    Path(os.environ["SIGNOFF_DIR"], "params.json").write_text(json.dumps(saved, indent=1, default=float) + "\n")


def model_bench():
    parameters = converter_parameters()
    noise_terms(parameters)
    report(parameters)
    tone = adc.Tone(cycles=CYCLES_1G9, count=COUNT, phase_rad=0.3)
    print(f"tone_mhz = {tone.frequency / 1e6:.2f}")
    print(f"enob_bits = {adc.enob_of(parameters, tone, aggressor=False):.3f}")
    print(f"enob_aggressor_bits = {adc.enob_of(parameters, tone, aggressor=True):.3f}")


def static_bench():
    levels = table(simulate("levels", "model_levels.sp", "--nodeset"), "levels.txt")
    fine_below, fine_crossings, coarse = blocks.levels(levels)
    parameters = replace(adc.ideal_parameters(), fine_below=fine_below, fine_crossings=fine_crossings,
                         coarse_levels=coarse)
    print_levels(parameters)
    tone = adc.Tone(cycles=CYCLES_1G9, count=COUNT, phase_rad=0.3)
    print(f"tone_mhz = {tone.frequency / 1e6:.2f}")
    print(f"enob_static_bits = {adc.static_enob(parameters, tone):.3f}")


def transistor_enob(name, cycles):
    """ENOB of the transistor converter's own sine run, with the record's first captured edge."""
    folder = simulate(name, "sine.sp", "--set", f"cycles={cycles}")
    record = table(folder, "sine.txt")
    try:
        edges = m.capture_edges(record, "clk", SINE_SKIP)
        vid = m.sample(record["time"], m.differential(record, "src"), edges)
        _, codes, _ = m.align(m.capture(record, edges), m.ideal_code(vid))
        if len(codes) < SINE_COUNT:
            raise BenchError(f"{name}: {len(codes)} aligned conversions, fewer than {SINE_COUNT}")
        return m.enob(codes[:SINE_COUNT], cycles), float(edges[0])
    except m.MeasureError as error:
        raise BenchError(f"{name}: {error}") from None


def agree_bench():
    # The two transistor runs take most of the time, so they run beside the block simulations.
    tones = (("", 17), ("_1g9", 61))
    with ThreadPoolExecutor(max_workers=len(tones)) as pool:
        runs = {cycles: pool.submit(transistor_enob, f"sine{cycles}", cycles) for _, cycles in tones}
        parameters = converter_parameters()
        report(parameters)
        results = {cycles: run.result() for cycles, run in runs.items()}
    for label, cycles in tones:
        transistors, first_edge = results[cycles]
        tone = adc.Tone(cycles=cycles, count=SINE_COUNT, phase_rad=math.radians(cycles), first_edge_s=first_edge)
        model = adc.enob_of(parameters, tone, noise=False, jitter=False, aggressor=False)
        print(f"tone{label}_mhz = {tone.frequency / 1e6:.2f}")
        print(f"transistor_enob{label}_bits = {transistors:.3f}")
        print(f"model_enob{label}_bits = {model:.3f}")
        print(f"enob_delta{label}_bits = {abs(model - transistors):.3f}")


def main():
    benches = {"model": model_bench, "agree": agree_bench, "static": static_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit("usage: python3 -m model.bench model | agree | static")
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            sys.exit(f"model.bench: ${variable} is not set")
    try:
        benches[sys.argv[1]]()
    except (BenchError, blocks.BlockError, noise.NoiseError, supply.SupplyError) as error:
        sys.exit(f"model.bench: {error}")


if __name__ == "__main__":
    main()
