import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tempstart  # noqa: E402

SWEEP = """Title: * two-point temperature sweep, written for the test of tempstart.py
Date: Sun Dec 20 00:53:03  2026
Plotname: DC transfer characteristic
Flags: real
No. Variables: 5
No. Points: 2
Variables:
	0	temp-sweep	temp-sweep
	1	v(a)	voltage
	2	v(x1.b)	voltage
	3	v(x1.q1#base)	voltage
	4	i(vcc)	current
Values:
 0	27
	1.5
	2.25
	0.7
	-0.01
 1	30
	1.4
	2.5
	0.72
	-0.011
"""


def test_last_point_of_sweep():
    # the last point, not the first; internal (#) nodes and currents left out
    volts = tempstart.last_point(SWEEP)
    assert volts == {"a": 1.4, "x1.b": 2.5}


def test_truncated_rawfile_fails():
    with pytest.raises(tempstart.StartError):
        tempstart.last_point("\n".join(SWEEP.splitlines()[:-2]))


def test_rawfile_without_header_fails():
    with pytest.raises(tempstart.StartError):
        tempstart.last_point("Values:\n 0\t1.0\n")


def test_sweep_runs_toward_the_corner_both_ways():
    up = tempstart.sweep_deck("* t", ["r1 a 0 1k", ".save v(a)"], "h.spice", "n.spice", 27, 85)
    down = tempstart.sweep_deck("* t", ["r1 a 0 1k"], "h.spice", "n.spice", 27, -20)
    assert "\ndc temp 27 85 3\n" in up
    assert "\ndc temp 27 -20 -3\n" in down
    assert ".save" not in up
    assert "\nop\n" in tempstart.sweep_deck("* t", [], "h", "n", 27, 27)


def test_localise_drops_netlist_cells_only(tmp_path):
    deck = "* t\n.include cells/efold_top.spice\n.include cells/efold_bias.spice\n.include build/p.inc\n"
    text = tempstart.localise(deck, tmp_path, ".subckt efold_bias a b\n.ends\n")
    assert ".include cells/efold_bias.spice" not in text
    assert f".include {tmp_path / 'cells/efold_top.spice'}" in text
    assert f".include {tmp_path / 'build/p.inc'}" in text


def test_every_point_of_sweep():
    points = tempstart.raw_points(SWEEP)
    assert [value for value, _ in points] == [27.0, 30.0]
    assert points[0][1] == {"a": 1.5, "x1.b": 2.25}


def test_failed_operating_point_is_caught():
    assert tempstart.FAILED.search("Note: Starting dynamic gmin stepping\nDC solution failed -\n")
    assert tempstart.FAILED.search("AC operating point failed -")
    assert not tempstart.FAILED.search("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")


def test_shunt_is_replaced_or_added():
    header = ".lib a\n.option seed=1 klu rshunt=1e10\n.temp 85\n"
    assert ".option seed=1 klu rshunt=1e+08\n" in tempstart.with_shunt(header, 1e8)
    assert tempstart.with_shunt(".temp 27\n", 1e9).endswith(".option rshunt=1e+09\n")


def test_bias_line_is_left_free():
    names = ["nb", "xadc.nb", "iref", "xadc.nbx", "xadc.xbias.xcf.1", "vcc", "xadc.nbq", "xadc.xfront.xth.nbi",
             "xadc.xbias.vcasqf", "xadc.xbias.xccq.1", "xadc.xfront.xth.xcotf.1", "xadc.vcasq", "xadc.xfront.xth.xchp.1"]
    assert [name for name in names if tempstart.BIAS_LINE.search(name)] == [
        "nb", "xadc.nb", "iref", "xadc.xbias.xcf.1", "xadc.nbq", "xadc.xfront.xth.nbi", "xadc.xbias.vcasqf",
        "xadc.xbias.xccq.1", "xadc.xfront.xth.xcotf.1"]


def test_setting_replaces_one_param_line():
    deck = "* t\n.param cycles=17\nv1 a 0 sin(0 1 {cycles*31.25meg})\n"
    assert ".param cycles=61\n" in tempstart.set_params(deck, ["cycles=61"])
    assert tempstart.set_params(deck, []) == deck


def test_setting_without_its_param_line_fails():
    with pytest.raises(tempstart.StartError):
        tempstart.set_params("* t\n.param cycle=17\n", ["cycles=61"])
    with pytest.raises(tempstart.StartError):
        tempstart.set_params("* t\n.param cycles=17\n.param cycles=3\n", ["cycles=61"])
    with pytest.raises(tempstart.StartError):
        tempstart.set_params("* t\n.param cycles=17\n", ["cycles"])


def test_shunt_ladders_settle_toward_the_run():
    # each ladder lowers the shunt conductance step by step, the fallback from a larger one
    for ladder in tempstart.SHUNT_LADDERS:
        assert list(ladder) == sorted(ladder)
        assert ladder[-1] < 1e10
    assert tempstart.SHUNT_LADDERS[1][0] < tempstart.SHUNT_LADDERS[0][0]


def sweep(difference, step=0.005, reach=0.1):
    """Sweep points from -reach to reach, with v(a) - v(b) = difference(value)."""
    count = round(reach / step)
    return [(index * step, {"a": 1.0 + difference(index * step), "b": 1.0, "c": 2 * index * step})
            for index in range(-count, count + 1)]


def test_zero_found_between_sweep_points():
    # a folding-like input with zeros every 100 mV, one at 12.3 mV
    points = sweep(lambda value: 0.3 * math.sin(math.pi * (value - 0.0123) / 0.1) + 0.02)
    exact = 0.0123 + 0.1 / math.pi * math.asin(-0.02 / 0.3)
    # a straight line between the two sweep points would be 0.24 uV off
    assert tempstart.crossing(points, "a", "b", 0.0, 0.04) == pytest.approx(exact, abs=5e-8)
    assert tempstart.crossing(points, "b", "a", 0.0, 0.04) == pytest.approx(exact, abs=5e-8)


def test_zero_nearest_the_nominal():
    points = sweep(lambda value: math.sin(math.pi * (value + 0.03) / 0.1))
    assert tempstart.crossing(points, "a", "b", 0.05, 0.04) == pytest.approx(0.07, abs=2e-6)
    assert tempstart.crossing(points, "a", "b", -0.01, 0.04) == pytest.approx(-0.03, abs=2e-6)


def test_zero_outside_the_window_fails():
    points = sweep(lambda value: math.sin(math.pi * (value + 0.03) / 0.1))
    with pytest.raises(tempstart.StartError):
        tempstart.crossing(points, "a", "b", 0.02, 0.04)
    with pytest.raises(tempstart.StartError):
        tempstart.crossing(points, "a", "x", 0.07, 0.04)


def test_nodesets_between_sweep_points():
    points = sweep(lambda value: value)
    volts = tempstart.volts_at(points, 0.0121)
    assert volts["c"] == pytest.approx(0.0242)
    assert volts["a"] == pytest.approx(1.0121)
    assert tempstart.volts_at(points, 0.5) == points[-1][1]


def test_point_settings():
    blocks = ["* t0\nalter vsrcp dc = zero(v(x.p0p)-v(x.p0n), -0.1750, 0.04)\nac lin 1 1 1",
              "alter VSRCP dc = 0.025\nac lin 1 1 1"]
    assert tempstart.point_settings(blocks) == [("vsrcp", None, ("x.p0p", "x.p0n", -0.175, 0.04)),
                                                ("VSRCP", 0.025, None)]
    for garbled in ["alter vsrcp dc = zero(v(x.p0p)-v(x.p0n), -0.1750)", "alter vsrcp dc = 0.1 V",
                    "ac lin 1 1 1"]:
        with pytest.raises(tempstart.StartError):
            tempstart.point_settings([garbled])
    with pytest.raises(tempstart.StartError):
        tempstart.point_settings(blocks + ["alter vcc dc = 3.3"])


def test_points_set_no_nodeset_on_self_heating_nodes():
    volts = {"xfront.xfold.xqa0p1.t": 1.5, "xbias.xrcas.dt": 0.0, "xfront.t0p": 2.9, "nb": 1.06}
    nodeset = tempstart.nodes("nodeset", volts, thermal=False)
    assert ".t)" not in nodeset and ".dt)" not in nodeset
    assert "v(xfront.t0p)=2.9" in nodeset and "v(nb)=1.06" in nodeset
    settle = tempstart.nodes("nodeset", volts)
    assert "v(xfront.xfold.xqa0p1.t)=1.5" in settle and "v(xbias.xrcas.dt)=0" in settle


def fake_run(monkeypatch, tmp_path, temp, outcomes, extra=(), hold="--nodeset", how=1):
    """main() on a one-line DC deck with ngspice replaced by outcomes, a list of (code, log)
    taken in turn, and the temperature start replaced by a fixed point reached as how says;
    returns the logs run."""
    deck = tmp_path / "deck.sp"
    deck.write_text("* test deck\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    (tmp_path / "h.spice").write_text(".option rshunt=1e10\n")
    (tmp_path / "n.spice").write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    ran = []

    def ngspice(text, folder, log):
        code, out = outcomes.pop(0)
        (folder / log).with_suffix(".sp").write_text(text)
        (folder / log).write_text(out)
        tempstart.CPU_SECONDS[log] = 1.0
        ran.append((log, ".include start.ic" in text))
        return code, out

    monkeypatch.setattr(tempstart, "ngspice", ngspice)
    monkeypatch.setattr(tempstart, "start_points", lambda *args: iter([({"a": 1.0}, how)]))
    tempstart.CPU_SECONDS.clear()
    tempstart.main(["tempstart.py", *([hold] if hold else []), *extra, str(deck)])
    return ran


def test_dc_deck_at_the_start_temperature_runs_as_it_stands(monkeypatch, tmp_path, capsys):
    ran = fake_run(monkeypatch, tmp_path, 27, [(0, "done\n")])
    assert ran == [("run.log", False)]
    assert "start_direct = 1" in capsys.readouterr().out


def test_failed_direct_run_falls_back_to_the_start(monkeypatch, tmp_path, capsys):
    ran = fake_run(monkeypatch, tmp_path, 27, [(0, "Error: operating point failed\n"), (0, "done\n")])
    assert ran == [("run.log", False), ("run.log", True)]
    assert (tmp_path / "direct.log").is_file()
    out = capsys.readouterr().out
    assert "start_settled = 1" in out and "start_cpu_s = 1.0" in out


def test_dc_deck_at_another_temperature_runs_as_it_stands_first(monkeypatch, tmp_path, capsys):
    ran = fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")])
    assert ran == [("run.log", False)]
    assert "start_direct = 1" in capsys.readouterr().out
    ran = fake_run(monkeypatch, tmp_path, 85, [(0, "Error: operating point failed\n"), (0, "done\n")])
    assert ran == [("run.log", False), ("run.log", True)]


def fake_start(monkeypatch, calls):
    """start_points replaced by one that records whether it was asked to settle; the swept
    point is {a: 1} (how 0), the settled ones {a: 2} and then {a: 3} (how 1)."""
    def start_points(*args):
        calls.append(args[-1])
        return iter([({"a": 2.0}, 1), ({"a": 3.0}, 1)] if args[-1] else [({"a": 1.0}, 0)])
    monkeypatch.setattr(tempstart, "start_points", start_points)


def test_dc_deck_runs_from_the_swept_point_without_settling(monkeypatch, tmp_path, capsys):
    calls = []
    fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")])
    outcomes = [(0, "Error: operating point failed\n"), (0, "done\n")]
    ran = []

    def ngspice(text, folder, log):
        code, out = outcomes.pop(0)
        (folder / log).with_suffix(".sp").write_text(text)
        (folder / log).write_text(out)
        tempstart.CPU_SECONDS[log] = 1.0
        ran.append((log, text))
        return code, out

    monkeypatch.setattr(tempstart, "ngspice", ngspice)
    fake_start(monkeypatch, calls)
    tempstart.CPU_SECONDS.clear()
    tempstart.main(["tempstart.py", "--nodeset", str(tmp_path / "deck.sp")])
    assert calls == [False]
    assert [log for log, _ in ran] == ["run.log", "run.log"]
    assert (tmp_path / "start.ic").read_text() == ".nodeset v(a)=1\n"
    assert ".option noopiter" in ran[1][1]
    assert "start_settled = 0" in capsys.readouterr().out


def test_failed_run_from_the_swept_point_settles_first(monkeypatch, tmp_path, capsys):
    calls = []
    fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")])
    outcomes = [(0, "Error: operating point failed\n"), (0, "Timestep too small\n"), (0, "done\n")]
    ran = []

    def ngspice(text, folder, log):
        code, out = outcomes.pop(0)
        (folder / log).write_text(out)
        tempstart.CPU_SECONDS[log] = 1.0
        ran.append((log, text))
        return code, out

    monkeypatch.setattr(tempstart, "ngspice", ngspice)
    fake_start(monkeypatch, calls)
    tempstart.CPU_SECONDS.clear()
    tempstart.main(["tempstart.py", "--nodeset", str(tmp_path / "deck.sp")])
    assert calls == [False, True]
    assert len(ran) == 3 and "noopiter" not in ran[2][1]
    assert (tmp_path / "swept.log").read_text() == "Timestep too small\n"
    assert (tmp_path / "start.ic").read_text() == ".nodeset v(a)=2\n"
    assert "start_settled = 1" in capsys.readouterr().out


def test_transient_deck_settles_before_its_run(monkeypatch, tmp_path):
    calls = []
    fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")], hold=None)
    fake_start(monkeypatch, calls)
    outcomes = [(0, "done\n")]
    monkeypatch.setattr(tempstart, "ngspice", lambda text, folder, log: outcomes.pop(0))
    tempstart.CPU_SECONDS.clear()
    tempstart.CPU_SECONDS["run.log"] = 1.0
    tempstart.main(["tempstart.py", str(tmp_path / "deck.sp")])
    assert calls == [True]


def test_start_without_settling_returns_the_sweep(monkeypatch, tmp_path):
    settles = []

    def ngspice(text, folder, log):
        if log.startswith("start_"):
            (folder / "start.raw").write_text(SWEEP)
        else:
            (folder / "settle.raw").write_text(SWEEP)
            settles.append(log)
        return 0, "done\n"

    monkeypatch.setattr(tempstart, "ngspice", ngspice)
    header = tmp_path / "h.spice"
    header.write_text(".option rshunt=1e10\n")
    args = ("* t", ["r1 a 0 1k"], str(header), header.read_text(), "n.spice", tmp_path, 85, "nodeset", 0, (1e8, 1e9))
    assert next(tempstart.start_points(*args, "dnl", False)) == ({"a": 1.4, "x1.b": 2.5}, 0)
    assert settles == []
    next(tempstart.start_points(*args, "dnl", True))
    assert len(settles) == 2


def test_bare_drops_continuations_of_dropped_lines():
    circuit = ["x1 a b c sub", "+ d e", ".save v(a)", "+ v(b) v(c)", "r1 a 0 1k", ".ic v(a)=1", "c1 a 0 1p"]
    assert tempstart.bare(circuit) == ["x1 a b c sub", "+ d e", "r1 a 0 1k", "c1 a 0 1p"]


def test_start_order():
    assert tempstart.start_order("tt") == tempstart.STARTS
    assert tempstart.start_order("ff")[0] == 35
    assert sorted(tempstart.start_order("ff")) == sorted(tempstart.STARTS)
    assert tempstart.start_order("ff", "ramp") == tempstart.start_order("ff")


def test_start_order_of_one_deck():
    # the logic deck at ff first, every other deck and process as before
    assert tempstart.start_order("ff", "logic")[0] == 45
    assert sorted(tempstart.start_order("ff", "logic")) == sorted(tempstart.STARTS)
    assert tempstart.start_order("tt", "logic") == tempstart.STARTS
    assert tempstart.start_order("ss", "logic") == tempstart.STARTS


def test_shared_start_saves_the_sweep(monkeypatch, tmp_path, capsys):
    lent = tmp_path / "lent.ic"
    lent.write_text(".nodeset v(a)=0.5\n")
    ran = fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")], ["--start", str(lent)])
    assert ran == [("run.log", True)]
    assert (tmp_path / "start.ic").read_text() == ".nodeset v(a)=0.5\n"
    assert "start_shared = 1" in capsys.readouterr().out


def test_failed_shared_start_falls_back_to_the_sweep(monkeypatch, tmp_path, capsys):
    lent = tmp_path / "lent.ic"
    lent.write_text(".nodeset v(a)=0.5\n")
    ran = fake_run(monkeypatch, tmp_path, 85, [(0, "Timestep too small\n"), (0, "Timestep too small\n"), (0, "done\n")],
                   ["--start", str(lent)])
    assert ran == [("run.log", True), ("run.log", False), ("run.log", True)]
    assert (tmp_path / "shared.log").is_file()
    assert (tmp_path / "start.ic").read_text() == ".nodeset v(a)=1\n"
    assert "start_settled = 1" in capsys.readouterr().out


def test_missing_shared_start_is_the_normal_start(monkeypatch, tmp_path):
    ran = fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")], ["--start", str(tmp_path / "none.ic")])
    assert ran == [("run.log", False)]
    ran = fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")], ["--start", str(tmp_path / "none.ic")], hold=None)
    assert ran == [("run.log", True)]


def test_quick_settles_by_newton_alone(monkeypatch, tmp_path):
    monkeypatch.setattr(tempstart, "SETTLE_HOW", [tempstart.SETTLE_OP])
    fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")], ["--quick"])
    assert tempstart.SETTLE_HOW[0] == tempstart.QUICK_SETTLE_OP
    deck = tempstart.settle_deck("* t", ["r1 a 0 1k"], "h", "n", {"a": 1.0}, tempstart.SETTLE_HOW[0])
    assert "optran 1 0 0 0 2p 0" in deck and "optran 1 1 0" not in deck
    assert "optran 1 1 0 0 2p 0" in tempstart.settle_deck("* t", ["r1 a 0 1k"], "h", "n", {"a": 1.0})


def optran_fields(deck):
    lines = [line.split() for line in deck.splitlines() if line.startswith("optran")]
    assert len(lines) == 1 and len(lines[0]) == 7
    return lines[0][1:]


def test_settles_leave_the_transient_op_out():
    # a step of 0 deselects it; Newton's method stays on, gmin stepping only without --quick
    for how, gmin in ((tempstart.SETTLE_OP, "1"), (tempstart.QUICK_SETTLE_OP, "0")):
        first, stepping, sources, step, _, _ = optran_fields(tempstart.settle_deck("* t", [], "h", "n", {"a": 1.0}, how))
        assert (first, stepping, sources, step) == ("1", gmin, "0", "0")


def test_run_from_the_sweep_goes_straight_to_gmin_stepping(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")], hold=None, how=0)
    lines = (tmp_path / "run.sp").read_text().splitlines()
    assert lines.index(".option noopiter") == lines.index(".include start.ic") + 1
    assert lines.index(".option noopiter") < lines.index("r1 a 0 1k")
    fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")], hold=None, how=1)
    assert "noopiter" not in (tmp_path / "run.sp").read_text()


def test_direct_and_shared_runs_keep_newton(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, 27, [(0, "done\n")], how=0)
    assert "noopiter" not in (tmp_path / "run.sp").read_text()
    lent = tmp_path / "lent.ic"
    lent.write_text(".ic v(a)=0.5\n")
    fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")], ["--start", str(lent)], hold=None, how=0)
    assert "noopiter" not in (tmp_path / "run.sp").read_text()


def run_with_outcomes(monkeypatch, tmp_path, outcomes, hold="--nodeset"):
    """main() on the fake deck with start_points faked, ngspice giving outcomes in turn; the decks run."""
    calls, ran = [], []
    fake_run(monkeypatch, tmp_path, 85, [(0, "done\n")], hold=None)

    def ngspice(text, folder, log):
        code, out = outcomes.pop(0)
        (folder / log).write_text(out)
        tempstart.CPU_SECONDS[log] = 1.0
        ran.append(text)
        return code, out

    monkeypatch.setattr(tempstart, "ngspice", ngspice)
    fake_start(monkeypatch, calls)
    tempstart.CPU_SECONDS.clear()
    tempstart.main(["tempstart.py", *([hold] if hold else []), str(tmp_path / "deck.sp")])
    return calls, ran


def test_failed_settled_run_tries_the_next_start(monkeypatch, tmp_path, capsys):
    failed = (0, "Timestep too small\n")
    calls, ran = run_with_outcomes(monkeypatch, tmp_path, [failed, failed, failed, (0, "done\n")])
    assert calls == [False, True]
    assert len(ran) == 4
    assert (tmp_path / "failed_2.log").read_text() == "Timestep too small\n"
    assert (tmp_path / "start.ic").read_text() == ".nodeset v(a)=3\n"
    assert "start_settled = 1" in capsys.readouterr().out


def test_transient_deck_tries_the_next_start(monkeypatch, tmp_path, capsys):
    calls, ran = run_with_outcomes(monkeypatch, tmp_path, [(0, "Timestep too small\n"), (0, "done\n")], hold=None)
    assert calls == [True]
    assert (tmp_path / "start.ic").read_text() == ".ic v(a)=3\n"
    assert (tmp_path / "failed_1.log").is_file()


def test_deck_failing_from_every_start_fails(monkeypatch, tmp_path):
    failed = (0, "Timestep too small\n")
    with pytest.raises(SystemExit) as stop:
        run_with_outcomes(monkeypatch, tmp_path, [failed] * 9)
    assert "from every start" in str(stop.value)
    assert (tmp_path / "swept.log").is_file() and (tmp_path / "failed_4.log").is_file()
