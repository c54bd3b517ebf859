import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import matching  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The core layout built afresh by the script, with what it printed."""
    out = tmp_path_factory.mktemp("gds")
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, KLAYOUT_PATH=os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout"))
    run = subprocess.run(
        ["klayout", "-zz", "-rd", f"out={out}", "-r", str(ROOT / "layout" / "core.py")],
        env=env, capture_output=True, text=True, cwd=ROOT,
    )
    assert run.returncode == 0, run.stdout + run.stderr
    return out, run.stdout


def test_preamp_pair_shares_its_centroid(built):
    out, _ = built
    found = matching.pairs(out / "efold_preamp.gds", "efold_preamp")
    assert len(found) == 1
    (sides,) = found.values()
    assert sorted(sides) == ["inn", "inp"]
    assert [len(points) for points in sides.values()] == [8, 8]
    assert matching.check(found) == []


def test_preamp_miller_caps_mirrored(built):
    out, _ = built
    layout = db.Layout()
    layout.read(str(out / "efold_preamp.gds"))
    top = layout.cell("efold_preamp")
    caps = [inst.dbbox() for inst in top.each_inst() if inst.cell.name.startswith("cmim")]
    assert len(caps) == 2
    left, right = sorted(caps, key=lambda box: box.center().x)
    assert left.center().x == pytest.approx(-right.center().x, abs=0.001)
    assert left.center().y == pytest.approx(right.center().y, abs=0.001)
    assert left.width() == pytest.approx(right.width(), abs=0.001)


def folder_pairs():
    """Units of each of the folder's pairs, by emitter net, from its schematic."""
    pairs = Counter()
    for line in (ROOT / "cells" / "efold_fold.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "npn13G2" in words and "Nx=1" in words:
            pairs[words[3]] += 1
    return pairs


def folder_tail_units():
    """Width in um and number of the folder's tail units, the sg13_hv_nmos size on nb that most tails use."""
    widths = Counter()
    for line in (ROOT / "cells" / "efold_fold.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and "sg13_hv_nmos" in words and words[2] == "nb":
            widths[next(word for word in words if word.startswith("w="))] += 1
    width, count = widths.most_common(1)[0]
    return float(width[2:-1]), count


def test_folder_tails_drawn_as_separate_units(built):
    out, _ = built
    layout = db.Layout()
    layout.read(str(out / "efold_fold.gds"))
    top = layout.cell("efold_fold")
    ends = [inst.cell for inst in top.each_inst() if inst.cell.name.startswith("efold_tail_")]

    # one gate of the unit's whole width (1 um long) a unit, so that the extraction gives one device a unit
    width, units = folder_tail_units()
    gates = 0
    for cell in ends:
        poly = db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
        active = db.Region(cell.begin_shapes_rec(layout.layer(1, 0)))
        for gate in (poly & active).merged().each():
            box = gate.bbox()
            assert min(box.width(), box.height()) == pytest.approx(1000, abs=10)
            if max(box.width(), box.height()) == pytest.approx(width * 1000, abs=10):
                gates += 1
    assert gates == units >= 40


def test_folder_ports_labelled_as_in_schematic(built):
    out, _ = built
    layout = db.Layout()
    layout.read(str(out / "efold_fold.gds"))
    top = layout.cell("efold_fold")
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == 25:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    text = (ROOT / "cells" / "efold_fold.spice").read_text()
    ports = re.search(r"^\.subckt efold_fold (.*)$", text, re.MULTILINE).group(1).split()
    assert labels == set(ports)


def test_every_folder_pair_shares_its_centroid(built):
    out, _ = built
    found = matching.pairs(out / "efold_fold.gds", "efold_fold")
    pairs = folder_pairs()
    assert len(found) == len(pairs) >= 10
    (units,) = set(pairs.values())
    for sides in found.values():
        assert [len(points) for points in sides.values()] == [units // 2, units // 2]
    assert matching.check(found) == []


def test_folder_bleeds_mirrored(built):
    out, _ = built
    layout = db.Layout()
    layout.read(str(out / "efold_fold.gds"))
    top = layout.cell("efold_fold")
    text = (ROOT / "cells" / "efold_fold.spice").read_text()
    lengths = set(re.findall(r"^xrb\w+ vcc e\w+ vss rppd w=\S+ l=(\S+)u$", text, re.MULTILINE))
    assert len(lengths) == 1
    length = float(lengths.pop())
    # a resistor's length is the height of its PolyRes body
    bodies = [(inst, db.Region(inst.cell.begin_shapes_rec(layout.layer(128, 0))).bbox())
              for inst in top.each_inst() if inst.cell.name.startswith("rppd")]
    bleeds = [inst.dbbox() for inst, body in bodies if body.height() == pytest.approx(length * 1000, abs=10)]
    assert len(bleeds) == 4
    left = sorted((box for box in bleeds if box.center().x < 0), key=lambda box: -box.center().x)
    right = sorted((box for box in bleeds if box.center().x > 0), key=lambda box: box.center().x)
    assert len(left) == len(right) == 2
    for a, b in zip(left, right):
        assert a.center().x == pytest.approx(-b.center().x, abs=0.001)
        assert a.center().y == pytest.approx(b.center().y, abs=0.001)
        assert a.height() == pytest.approx(b.height(), abs=0.001)


@pytest.mark.parametrize("cell", ["efold_preamp", "efold_fold"])
def test_misplaced_unit_is_seen(built, tmp_path, cell):
    out, _ = built
    layout = db.Layout()
    layout.read(str(out / f"{cell}.gds"))
    top = layout.cell(cell)
    unit = next(inst for inst in top.each_inst() if inst.cell.name == "npn13G2")
    unit.transform(db.DTrans(0.5, 0.0))
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    problems = matching.check(matching.pairs(moved, cell))
    assert len(problems) == 1 and "centroid" in problems[0]


def test_cell_without_units_fails(built):
    out, _ = built
    with pytest.raises(ValueError):
        matching.pairs(out / "efold_interp.gds", "efold_interp")


def test_ring_straps_and_taps_alike(built):
    _, printed = built
    straps = dict(re.findall(r"efold_interp strap (\w+): ([0-9.]+) ohm", printed))
    taps = dict(re.findall(r"efold_interp tap (\w+): ([0-9.]+) ohm", printed))
    nets = ["ap", "an", "bp", "bn", "f0p", "f0n", "f2p", "f2n"]
    assert sorted(straps) == sorted(nets) and sorted(taps) == sorted(nets)
    assert len(set(straps.values())) == 1 and len(set(taps.values())) == 1
    assert 0.0 < float(next(iter(straps.values()))) < 1.0


def test_ladder_straps_alike(built):
    _, printed = built
    straps = dict(re.findall(r"efold_fold strap (\w+): ([0-9.]+) ohm", printed))
    nets = [f"{side}{k}" for side in "pn" for k in range(9)]
    assert sorted(straps) == sorted(nets)
    assert len(set(straps.values())) == 1
    assert 0.0 < float(next(iter(straps.values()))) < 0.2


def test_ladder_steps_alike_and_end_taps_off_the_feeds(built):
    _, printed = built
    steps = {net: float(ohm) for net, ohm in re.findall(r"efold_fold step (\w+): ([0-9.-]+) ohm", printed)}
    feeds = {net: float(ohm) for net, ohm in re.findall(r"efold_fold feed (\w+): ([0-9.-]+) ohm", printed)}
    assert sorted(steps) == sorted(f"{side}{k}" for side in "pn" for k in range(1, 9))
    assert sorted(feeds) == ["n0", "n8", "p0", "p8"]

    # the N ladder is the P ladder turned, so its steps are the same
    for k in range(1, 9):
        assert steps[f"p{k}"] == steps[f"n{k}"]
    inner = {steps[f"p{k}"] for k in range(2, 8)}
    assert len(inner) == 1

    # An end tap on the follower's or cascode's side of its via stack would carry the feed in
    # its step; a tap on the strap reads at most 0.06 ohm off the inner steps.
    (middle,) = inner
    for end, feed in (("p1", "p0"), ("p8", "p8")):
        assert feeds[feed] > 0.1
        assert abs(steps[end] - middle) < 0.06 < feeds[feed]


def test_drawn_ladders_imply_no_inl(built, tmp_path):
    _, printed = built
    (tmp_path / "printed.txt").write_text(printed)
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "strap_inl.py"), str(tmp_path / "printed.txt")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    inl = float(re.search(r"strap_inl_lsb = ([0-9.]+)", run.stdout).group(1))
    assert 0.0 < inl < 0.01
