import datetime
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

loader = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(loader)
loader.loader.exec_module(plots)
m = plots.m

FOLDED = dict(m.FINE_THRESHOLDS, t3=[(-0.40, -1), *m.FINE_THRESHOLDS["t3"], (0.40, -1)])


def make_run(folder, corner, extracted=plots.CORE):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* {corner}\n.temp 27\n")
    lines = ["* The cells of bench test"] + [f"* {cell}, extracted by Magic" for cell in extracted] + ["* efold_th"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    return folder


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_sweep(folder, shift=None):
    """A dnl.txt as the dnl deck writes it, with one transition level moved by shift = (comparator, level, volts)."""
    half = np.arange(-0.24, 0.2405, 0.001)
    vid = 2 * half
    columns = {"v(srcp)": 2.0 + half, "v(srcn)": 2.0 - half}
    for k in range(4):
        name = f"t{k}"
        value = np.full_like(vid, 0.2 if name == "t3" else -0.2)
        for level, sign in FOLDED[name]:
            moved = shift[2] if shift and shift[:2] == (name, level) else 0.0
            value = np.where(vid > level + moved, sign * 0.2, value)
        columns[f"m{k}"] = value
    columns["th"] = 0.75 * vid
    write_table(folder / "dnl.txt", columns)


# run folders

def test_run_info_extracted_core(tmp_path):
    folder = make_run(tmp_path / "bw" / "slow_temp_85", "slow temp=85")
    (folder / "bw.txt").write_text("x\n")
    info = plots.run_info(folder, "bw.txt")
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    assert info == {"bench": "bw", "corner": "slow temp=85", "date": today, "netlist": "extracted core"}


def test_run_info_schematic_and_partial(tmp_path):
    folder = make_run(tmp_path / "sine" / "tt", "tt", extracted=())
    (folder / "sine.txt").write_text("x\n")
    assert plots.run_info(folder, "sine.txt")["netlist"] == "schematic"
    make_run(folder, "tt", extracted=("efold_preamp",))
    assert plots.run_info(folder, "sine.txt")["netlist"] == "extracted efold_preamp"


def test_run_info_missing_header_fails(tmp_path):
    folder = make_run(tmp_path / "bw" / "tt", "tt")
    (folder / "bw.txt").write_text("x\n")
    (folder / "header.spice").unlink()
    with pytest.raises(m.MeasureError):
        plots.run_info(folder, "bw.txt")


def test_run_info_header_without_corner_fails(tmp_path):
    folder = make_run(tmp_path / "bw" / "tt", "tt")
    (folder / "bw.txt").write_text("x\n")
    (folder / "header.spice").write_text(".temp 27\n")
    with pytest.raises(m.MeasureError):
        plots.run_info(folder, "bw.txt")


@pytest.mark.parametrize("corner, text", [("slow temp=85.0", "slow, 85 C"), ("slow temp=-20", "slow, -20 C"),
                                          ("tt sample 3", "tt sample 3")])
def test_corner_text(corner, text):
    assert plots.corner_text(corner) == text


def test_reads_limit_case():
    assert plots.read_limit(CASES / "limits_small.toml", "dnl.dnl_max_lsb")["max"] == 0.25
    assert plots.read_limit(CASES / "limits_small.toml", "bw.f3db_ghz")["min"] == 4


def test_limit_without_row_fails():
    with pytest.raises(m.MeasureError):
        plots.read_limit(CASES / "limits_small.toml", "dnl.inl_max_lsb")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nfigure = \"dnl.dnl_max_lsb\"\n")
    with pytest.raises(m.MeasureError):
        plots.read_limit(path, "dnl.dnl_max_lsb")


# DNL and INL

def dnl_run(tmp_path, shifts, corner="tt"):
    for number, shift in enumerate(shifts, start=1):
        folder = make_run(tmp_path / "dnl" / f"{corner}_sample_{number}", f"{corner} sample {number}")
        write_sweep(folder, shift)
    return tmp_path / "dnl"


def test_dnl_samples_of_one_corner(tmp_path):
    # the same sample numbers at tt and at fast, where the +100 mV level is moved by 10 mV
    dnl_run(tmp_path, [None, None])
    folder = dnl_run(tmp_path, [None, ("t1", 0.10, 0.01)], corner="fast")
    tt, _ = plots.read_dnl_samples(folder, 2)
    fast, infos = plots.read_dnl_samples(folder, 2, "fast")
    assert max(np.max(np.abs(inl)) for _, _, inl in tt) < 0.05
    assert fast[1][2][10 - 1] == pytest.approx(0.2, abs=0.03)
    assert infos[0]["corner"] == "fast sample 1"
    with pytest.raises(m.MeasureError):
        plots.read_dnl_samples(folder, 2, "slow")


@pytest.mark.parametrize("move", [0.01, -0.01])
def test_dnl_samples_known_answer(tmp_path, move):
    # the +100 mV level moved by 10 mV (0.2 LSB) widens code 9 and narrows code 10, or the reverse
    results, infos = plots.read_dnl_samples(dnl_run(tmp_path, [None, ("t1", 0.10, move)]), 2)
    assert [number for number, _, _ in results] == [1, 2]
    _, dnl, inl = results[0]
    assert np.max(np.abs(dnl)) < 0.05 and np.max(np.abs(inl)) < 0.05
    _, dnl, inl = results[1]
    sign = np.sign(move)
    assert dnl[9 - 1] == pytest.approx(sign * 0.2, abs=0.03)
    assert dnl[10 - 1] == pytest.approx(-sign * 0.2, abs=0.03)
    assert inl[10 - 1] == pytest.approx(sign * 0.2, abs=0.03)
    assert infos[1]["corner"] == "tt sample 2" and infos[1]["netlist"] == "extracted core"


def test_dnl_sample_count_must_match(tmp_path):
    with pytest.raises(m.MeasureError):
        plots.read_dnl_samples(dnl_run(tmp_path, [None, None]), 3)


def test_dnl_missing_record_fails(tmp_path):
    folder = dnl_run(tmp_path, [None, None])
    (folder / "tt_sample_2" / "dnl.txt").unlink()
    with pytest.raises(m.MeasureError):
        plots.read_dnl_samples(folder, 2)


def test_dnl_garbled_record_fails(tmp_path):
    folder = dnl_run(tmp_path, [None, None])
    shutil.copy(CASES / "wrdata_garbled.txt", folder / "tt_sample_1" / "dnl.txt")
    with pytest.raises(m.MeasureError):
        plots.read_dnl_samples(folder, 2)


def test_dnl_missing_folder_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        plots.read_dnl_samples(tmp_path / "absent", 20)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_either_order(order):
    small = (np.array([0.05, -0.1]), np.array([0.0, 0.12, 0.0]))
    large = (np.array([0.02, -0.27]), np.array([0.0, -0.21, 0.0]))
    pair = [small, large]
    results = [(number, *pair[index]) for number, index in zip((4, 9), order)]
    large_number = 4 if order[0] == 1 else 9
    assert plots.worst_sample(results, 1) == (large_number, pytest.approx(0.27))
    assert plots.worst_sample(results, 2) == (large_number, pytest.approx(0.21))


# sine

def sine_run(folder, amplitude=0.3776, latency=2, command=True, count=32, cycles=5, skip=4):
    make_run(folder, "tt")
    clock = 4e9
    tone = cycles * clock / count
    time = np.arange(0, (skip + count + latency + 6) * 250e-12, 12.5e-12)
    src = amplitude / 2 * np.sin(2 * np.pi * tone * time + 0.3)
    rising = 100e-12 + 250e-12 * np.arange(time.size // 20 + 2)
    held = m.ideal_code(2 * amplitude / 2 * np.sin(2 * np.pi * tone * rising + 0.3))
    # pins change at the falling edges, to the code of the sample taken `latency` edges earlier
    taken = np.searchsorted(rising, time - 125e-12 + 1e-15, side="right") - latency
    code = np.where(taken >= 0, held[np.clip(taken, 0, None)], 8)
    columns = {"time": time, "v(clkp)": 2.0 + 0.15 * np.sin(2 * np.pi * clock * (time - 100e-12)),
               "v(clkn)": 2.0 - 0.15 * np.sin(2 * np.pi * clock * (time - 100e-12)),
               "v(srcp)": 2.0 + src, "v(srcn)": 2.0 - src}
    for bit in range(3, -1, -1):
        level = 0.15 * (2 * ((code >> bit) & 1) - 1)
        columns[f"v(d{bit}p)"], columns[f"v(d{bit}n)"] = 3.0 + level, 3.0 - level
    write_table(folder / "sine.txt", columns)
    if command:
        (folder / "command.log.cmd").write_text(
            f"cd /x && bash -c 'python3 benches/tempstart.py benches/sine.sp && python3 benches/sine_post.py "
            f"--count {count} --skip {skip} --tone sine.txt {cycles} enob_bits'\n")
    return folder


def test_sine_known_answer(tmp_path):
    sine = plots.read_sine(sine_run(tmp_path / "sine" / "tt"))
    assert sine["latency"] == 2 and sine["cycles"] == 5
    assert len(sine["codes"]) == 32
    assert np.array_equal(sine["codes"], sine["ideal"])
    assert sine["codes"].min() <= 1 and sine["codes"].max() >= 14
    power = plots.spectrum_dbfs(sine["codes"])
    assert int(np.argmax(power)) == 5
    assert power[5] == pytest.approx(-0.5, abs=0.4)


@pytest.mark.parametrize("amplitude, dbfs", [(8.0, 0.0), (4.0, -6.02), (2.0, -12.04)])
def test_spectrum_full_scale_known_answer(amplitude, dbfs):
    codes = 7.5 + amplitude * np.sin(2 * np.pi * 3 * np.arange(64) / 64)
    power = plots.spectrum_dbfs(codes)
    assert int(np.argmax(power)) == 3
    assert power[3] == pytest.approx(dbfs, abs=0.01)


def test_sine_without_command_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        plots.read_sine(sine_run(tmp_path / "sine" / "tt", command=False))


def test_sine_command_without_tone_fails(tmp_path):
    folder = sine_run(tmp_path / "sine" / "tt")
    (folder / "command.log.cmd").write_text("python3 benches/sine_post.py --count 32 --skip 4\n")
    with pytest.raises(m.MeasureError):
        plots.read_sine(folder)


def test_sine_garbled_record_fails(tmp_path):
    folder = sine_run(tmp_path / "sine" / "tt")
    shutil.copy(CASES / "wrdata_garbled.txt", folder / "sine.txt")
    with pytest.raises(m.MeasureError):
        plots.read_sine(folder)


# track-mode response

def bw_run(folder, printed="f3db_ghz = 1.0000000000e+01", record="bw_pole_10ghz.txt"):
    make_run(folder, "slow temp=85")
    shutil.copy(CASES / record, folder / "bw.txt")
    (folder / "run.log").write_text(f"dc_db = -3.0\n{printed}\npeaking_db = 0\n")
    return folder


def test_bw_known_answer(tmp_path):
    response = plots.read_bw(bw_run(tmp_path / "bw" / "slow_temp_85"))
    assert response["f3db_ghz"] == 10.0
    assert response["frequency"][0] == pytest.approx(1e7)
    assert response["gain"][0] == pytest.approx(-3.0, abs=1e-4)
    assert response["frequency"].size == 23


@pytest.mark.parametrize("printed", ["f3db_ghz = 20.0", "f3db_ghz = 5.0"])
def test_bw_figure_from_another_run_fails(tmp_path, printed):
    with pytest.raises(m.MeasureError):
        plots.read_bw(bw_run(tmp_path / "bw" / "slow_temp_85", printed=printed))


def test_bw_without_printed_figure_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        plots.read_bw(bw_run(tmp_path / "bw" / "slow_temp_85", printed="max_db = -2.8"))


def test_bw_garbled_record_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        plots.read_bw(bw_run(tmp_path / "bw" / "slow_temp_85", record="bw_garbled.txt"))


def test_bw_missing_record_fails(tmp_path):
    folder = bw_run(tmp_path / "bw" / "slow_temp_85")
    (folder / "bw.txt").unlink()
    with pytest.raises(m.MeasureError):
        plots.read_bw(folder)


# ENOB against frequency

AGREE_LOG = """tone_mhz = 531.25
transistor_enob_bits = 3.805
model_enob_bits = 3.985
tone_1g9_mhz = 1906.25
transistor_enob_1g9_bits = 3.620
model_enob_1g9_bits = 3.863
"""


def test_read_agree(tmp_path):
    folder = make_run(tmp_path / "agree" / "tt", "tt")
    (folder / "command.log").write_text(AGREE_LOG)
    points, info = plots.read_agree(folder)
    assert points["transistor"] == [(531.25, 3.805), (1906.25, 3.62)]
    assert points["model"] == [(531.25, 3.985), (1906.25, 3.863)]
    assert info["bench"] == "agree"


def test_read_agree_missing_tone_fails(tmp_path):
    folder = make_run(tmp_path / "agree" / "tt", "tt")
    (folder / "command.log").write_text(AGREE_LOG.replace("transistor_enob_1g9_bits = 3.620\n", ""))
    with pytest.raises(m.MeasureError, match="transistor_enob_1g9_bits"):
        plots.read_agree(folder)


def test_read_model_garbled_fails(tmp_path):
    folder = make_run(tmp_path / "model" / "tt", "tt")
    (folder / "params.json").write_text('{"natural_hz": ')
    with pytest.raises(m.MeasureError, match="not JSON"):
        plots.read_model(folder)


def test_enob_curves_of_an_ideal_converter():
    from model import adc

    frequencies, curves = plots.enob_curves(adc.ideal_parameters(), cycles=(101, 1945))
    assert frequencies == pytest.approx([98.63, 1899.41], abs=0.01)
    assert np.all((curves["quiet"] > 3.9) & (curves["quiet"] < 4.1))
