#!/usr/bin/env python3
"""Run a bench from an operating point reached by a sweep of temperature.

usage: tempstart.py [--nodeset | --per-point] [--quick] [--set NAME=VALUE ...] [--start FILE] DECK

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, prints the deck's log
(run.log) and exits non-zero when a simulation fails. The solution of the last sweep point
holds the deck's own operating point, as .ic lines for a transient and as .nodeset lines
(--nodeset) for a DC or AC deck. With --per-point each block of the deck's control is run
on its own, from a DC sweep of the source that it sets, at a value or at the zero of a node
difference found on that sweep. --set replaces the value of the deck's own '.param NAME=...'
line, so that one deck serves several benches. --start takes the start.ic of another deck of the
same circuit. --quick settles by Newton's method alone."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

STARTS = (27, 45, -20, 0, 60, 10, 35)
# With ff devices at 3.6 V only the 35 C start has reached the converter's operating point (ramp
# at fast, -20 and 85 C, CI of 2026-12-20), after six failed starts of 20 to 60 CPU-s each. The
# encoder alone (logic deck) reaches its own only from 45 C, after 15 CPU-s of failed starts at 35 and 27 C.
# A failed start leaves nothing behind, so trying the one that works first gives the same start.
FIRST_START = {"ff": 35, ("ff", "logic"): 45}
STEP = 3
# Each ladder starts the sweep at its first shunt and settles through the rest to the run's own.
# The second is tried only when every start of the first fails, as with ff devices and wcs
# rppd at 3.6 V, where the 10 nS start still meets NaN in the self-heating network.
SHUNT_LADDERS = ((1e8, 1e9), (1e6, 2e6, 5e6, 1e7, 2e7, 5e7, 1e8, 1e9))
# gate lines and cascode bases behind large filters, with the inner nodes of their capacitors
BIAS_LINE = re.compile(r"(^|\.)(nb|nbq|nbi|iref|vcasqf|votf)$|(^|\.)(xbias\.xc[fq]|xbias\.xccq|xth\.xcti|xth\.xcotf)\.")
SWEEP_STEP = 0.005
# a --per-point block's source setting, to a value or to a zero of a node difference
SETTING = re.compile(r"^[ \t]*alter[ \t]+(\w+)[ \t]+dc[ \t]*=[ \t]*(.*?)[ \t]*$", re.I | re.M)
ZERO = re.compile(r"zero\(\s*v\(([^()\s]+)\)\s*-\s*v\(([^()\s]+)\)\s*,\s*([^,\s]+)\s*,\s*([^,\s)]+)\s*\)", re.I)
CPU_SECONDS = {}
# A failed operating point silently falls back to a transient one, which leaves latches
# undecided, so that fallback counts as a failure too.
FAILED = re.compile(r"simulation\(s\) aborted|Timestep too small|could not be simulated|Transient op started|"
                    r"solution failed|operating point failed|^Error",
                    re.M | re.I)


class StartError(Exception):
    pass


def localise(text, root, netlist):
    """The deck with its own copies of the netlist's cells dropped and other includes made
    absolute, since it runs in the run folder."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.I | re.M)}
    lines = []
    for line in text.splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found and Path(found.group(1)).stem.lower() in defined:
            continue
        if found and not Path(found.group(1)).is_absolute():
            line = f".include {root / found.group(1)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def set_params(text, settings):
    """The deck with each '.param NAME=VALUE' line of settings given its new value."""
    for setting in settings:
        name, equals, value = setting.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or not value:
            raise StartError(f"cannot read the setting '{setting}'")
        pattern = re.compile(rf"^(\s*\.param\s+{name}\s*=\s*)\S+\s*$", re.I | re.M)
        text, count = pattern.subn(lambda found: found.group(1) + value, text)
        if count != 1:
            raise StartError(f"the deck has {count} '.param {name}=' lines, not one")
    return text


def split_deck(text):
    """(title, circuit lines, control blocks) of a plain deck."""
    lines = text.splitlines()
    circuit, control, inside = [], [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
            control.append([])
            continue
        if word.startswith(".endc"):
            inside = False
            continue
        if inside:
            control[-1].append(line)
        elif word != ".end":
            circuit.append(line)
    return lines[0], circuit, control


def bare(circuit):
    """The circuit without its saves, measures, initial conditions and probes, continuation lines too."""
    kept, dropping = [], False
    for line in circuit:
        if line.lstrip().startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = bool(re.match(r"\s*\.(save|meas|ic)\b", line, re.I)) or "build/probes" in line
        if not dropping:
            kept.append(line)
    return kept


def sweep_deck(title, circuit, header, netlist, start, temp):
    """Operating point at start, then a temperature sweep to the corner, written whole to start.raw."""
    if abs(temp - start) < 1e-9:
        analysis = f"op"
    else:
        step = STEP if temp > start else -STEP
        analysis = f"dc temp {start} {temp} {step}"
    return "\n".join([title, f".include {header}", f".include {netlist}", *bare(circuit),
                      ".control", "set filetype=ascii", analysis, "write start.raw", ".endc", ".end"]) + "\n"


def with_shunt(header_text, rshunt):
    """The header with its rshunt option set to rshunt."""
    if re.search(r"\brshunt=\S+", header_text):
        return re.sub(r"\brshunt=\S+", f"rshunt={rshunt:g}", header_text)
    return header_text.rstrip("\n") + f"\n.option rshunt={rshunt:g}\n"


# A settle only refines a nearby point, so it goes without source stepping and without a transient
# op (a step of 0). A failing settle of the ramp at tt and 85 C took 192 CPU-s with ngspice's own
# source stepping and transient op, and 103 with neither (2026-12-21). Of the settles that
# succeeded in that CI run only the logic bench's at fast needed source stepping; it now starts
# from its sweep, as the hot ramps do. A settle that reaches the transient op counts as failed
# whatever it gives, so the 2 ps one it had until now only cost time.
SETTLE_OP = "optran 1 1 0 0 2p 0"
# --quick: Newton's method alone, for long transients that leave their first nanosecond out and
# so need no settled start.
QUICK_SETTLE_OP = "optran 1 0 0 0 2p 0"
SETTLE_HOW = [SETTLE_OP]
# A run from the sweep itself goes straight to gmin stepping. Newton's method has failed there in
# every such run seen (ramp at tt and fast 85 C, logic and the model's step and clock decks at
# fast), and dynamic gmin stepping starts from zero whatever Newton left, so the operating point is
# the same to the last bit. It saves about 100 iterations of 0.2 CPU-s each, the time ngspice takes
# to clear the row of every .ic node against every node of the matrix.
FROM_SWEEP_OPTIONS = [".option noopiter"]


def settle_deck(title, circuit, header, netlist, volts, how=SETTLE_OP):
    """An operating point from the nodesets of a nearby one."""
    return "\n".join([title, f".include {header}", f".include {netlist}", *bare(circuit), nodes("nodeset", volts).rstrip(),
                      ".control", "set filetype=ascii", how, "op", "write settle.raw", ".endc", ".end"]) + "\n"


def raw_points(raw):
    """[(sweep value, {node: volts})] of every point of an ascii rawfile, circuit nodes only."""
    lines = raw.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables")).split()[-1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise StartError("the rawfile has no header") from None
    variables = [lines[names_at + index].split()[1:3] for index in range(count)]
    numbers = [word for line in lines[values_at:] for word in line.split()]
    width = count + 1
    if not numbers or len(numbers) % width:
        raise StartError("the rawfile's values do not fill whole points")
    points = []
    for first in range(0, len(numbers), width):
        values = [float(word) for word in numbers[first + 1:first + width]]
        volts = {}
        for (name, kind), value in zip(variables, values):
            if kind == "voltage" and "#" not in name:
                volts[name[2:-1] if name.startswith("v(") else name] = value
        if not volts:
            raise StartError("the rawfile holds no node voltage")
        points.append((values[0], volts))
    return points


def last_point(raw):
    """{node: volts} at the last point of an ascii rawfile."""
    return raw_points(raw)[-1][1]


# Self-heating nodes of npn13G2 (t) and rppd (dt). In the psrr points a nodeset on them sends
# the npn13G2 temperature limiter NaN in the first Newton step, so the op falls into gmin
# stepping or fails. The settle steps of a hot start need them, so only the points leave them out.
THERMAL_NODE = re.compile(r"\.d?t$")


def nodes(kind, volts, thermal=True):
    return "".join(f".{kind} v({node})={value:.10g}\n" for node, value in sorted(volts.items())
                   if thermal or not THERMAL_NODE.search(node))


def crossing(points, positive, negative, nominal, window):
    """The swept value nearest nominal, and within window of it, at which v(positive) - v(negative)
    crosses zero. Points are [(value, {node: volts})] in rising order."""
    values = [value for value, _ in points]
    try:
        differences = [volts[positive] - volts[negative] for _, volts in points]
    except KeyError as error:
        raise StartError(f"the sweep holds no node {error}") from None
    found = []
    for index in range(len(points) - 1):
        low, high = differences[index], differences[index + 1]
        if low == high == 0:
            found.append(values[index])
        elif low == 0 or low * high < 0:
            found.append(inverse(values, differences, index))
    near = [value for value in found if abs(value - nominal) <= window]
    if not near:
        raise StartError(f"v({positive}) - v({negative}) does not cross zero within {window:g} of {nominal:g}")
    return min(near, key=lambda value: abs(value - nominal))


def inverse(values, differences, index):
    """Where the differences cross zero between points index and index + 1. We fit the value as a
    cubic in the difference through the two points either side, which is far closer than a straight
    line at the sweep's 5 mV step, and take the line where the four do not rise or fall together."""
    around = range(max(index - 1, 0), min(index + 3, len(values)))
    steps = [differences[at + 1] - differences[at] for at in around[:-1]]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        around = range(index, index + 2)
    value = 0.0
    for at in around:
        term = values[at]
        for other in around:
            if other != at:
                term *= differences[other] / (differences[other] - differences[at])
        value += term
    if not values[index] <= value <= values[index + 1]:
        low, high = differences[index], differences[index + 1]
        value = values[index] + (values[index + 1] - values[index]) * low / (low - high)
    return value


def volts_at(points, value):
    """{node: volts} at value, on a straight line between the sweep points either side of it."""
    values = [point for point, _ in points]
    if value <= values[0]:
        return points[0][1]
    if value >= values[-1]:
        return points[-1][1]
    index = max(at for at, point in enumerate(values) if point <= value)
    (low, below), (high, above) = points[index], points[index + 1]
    weight = (value - low) / (high - low)
    return {node: volts + weight * (above[node] - volts) for node, volts in below.items() if node in above}


def point_settings(blocks):
    """[(source, value or None, (positive, negative, nominal, window) or None)] of each block's first
    'alter SOURCE dc = ...' line."""
    settings = []
    for block in blocks:
        found = SETTING.search(block)
        if not found:
            raise StartError("every block must start with 'alter SOURCE dc = ...'")
        target = ZERO.fullmatch(found[2])
        try:
            if target:
                settings.append((found[1], None, (target[1], target[2], float(target[3]), float(target[4]))))
            else:
                settings.append((found[1], float(found[2]), None))
        except ValueError:
            raise StartError(f"cannot read '{found[0].strip()}'") from None
    if not settings or len({source.lower() for source, _, _ in settings}) != 1:
        raise StartError("every block must set the same source")
    return settings


def per_point(title, circuit, control, header, netlist, folder, start):
    """Run each block of the deck's control, split at 'destroy all', as its own deck. A block
    starts by setting a source, either to a value ('alter NAME dc = VALUE') or to where a node
    difference crosses zero ('alter NAME dc = zero(v(A)-v(B), NOMINAL, WINDOW)'). One DC sweep of
    that source, run both ways from the start point, finds each zero and holds each block's
    operating point as .nodeset lines taken between its two nearest sweep points."""
    blocks = [block.strip() for block in "\n".join(control[0]).split("destroy all") if block.strip()]
    try:
        settings = point_settings(blocks)
    except StartError as error:
        sys.exit(f"tempstart: {error}")
    source = settings[0][0]
    reach = SWEEP_STEP + max(abs(value) if target is None else abs(target[2]) + target[3] + SWEEP_STEP
                             for _, value, target in settings)
    deck = "\n".join([title, f".include {header}", f".include {netlist}", *circuit, nodes("nodeset", start).rstrip(),
                      ".control", "set filetype=ascii", f"dc {source} 0 {reach:.6g} {SWEEP_STEP:.6g}", "write sweep_up.raw",
                      f"dc {source} 0 {-reach:.6g} {-SWEEP_STEP:.6g}", "write sweep_down.raw", ".endc", ".end"]) + "\n"
    code, text = ngspice(deck, folder, "sweep.log")
    if code != 0 or FAILED.search(text) or not all((folder / f"sweep_{way}.raw").is_file() for way in ("up", "down")):
        sys.exit(f"tempstart: the sweep of {source} failed; see {folder}/sweep.log")
    try:
        up, down = (raw_points((folder / f"sweep_{way}.raw").read_text()) for way in ("up", "down"))
        points = sorted(down[1:] + up, key=lambda point: point[0])
        values = [value if target is None else crossing(points, *target) for _, value, target in settings]
    except StartError as error:
        sys.exit(f"tempstart: {error}")

    logs = []
    for index, (block, value) in enumerate(zip(blocks, values)):
        block = SETTING.sub(f"alter {source} dc = {value:.9g}", block, count=1)
        deck = "\n".join([title, f".include {header}", f".include {netlist}", *circuit,
                          nodes("nodeset", volts_at(points, value), thermal=False).rstrip(), ".control", block, ".endc", ".end"]) + "\n"
        code, text = ngspice(deck, folder, f"point_{index}.log")
        logs.append(text)
        if code != 0 or FAILED.search(text):
            print("".join(logs))
            sys.exit(f"tempstart: block {index} ({source} = {value:g}) failed; see {folder}/point_{index}.log")
    (folder / "run.log").write_text("".join(logs))
    print("".join(logs))
    points_cpu = sum(seconds for log, seconds in CPU_SECONDS.items() if log.startswith("point_"))
    print(f"start_cpu_s = {sum(CPU_SECONDS.values()) - points_cpu:.1f}")
    print(f"run_cpu_s = {points_cpu:.1f}")


def ngspice(deck, folder, log):
    (folder / log).with_suffix(".sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", str((folder / log).with_suffix(".sp"))], cwd=folder,
                          capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    CPU_SECONDS[log] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return done.returncode, text


def start_order(process, deck=""):
    """Start temperatures in the order they are tried for this process corner and deck name."""
    first = FIRST_START.get((process, deck), FIRST_START.get(process))
    return STARTS if first is None else (first, *[start for start in STARTS if start != first])


def start_points(title, circuit, header, header_text, netlist, folder, temp, hold, ladder_index, ladder, deck="",
                 settle=True):
    """({node: volts}, how) from each start temperature that reaches temp on this shunt ladder,
    in the order they are tried. Without settle the swept point itself is given."""
    shunts = []
    for index, value in enumerate(ladder):
        path = f"{folder}/header_shunt_{ladder_index}_{index}.spice"
        Path(path).write_text(with_shunt(header_text, value))
        shunts.append(path)
    tag = "" if ladder_index == 0 else f"{ladder_index}_"
    for start in start_order(os.environ.get("SIGNOFF_PROCESS", ""), deck):
        raw = folder / "start.raw"
        raw.unlink(missing_ok=True)
        code, text = ngspice(sweep_deck(title, circuit, shunts[0], netlist, start, temp), folder, f"start_{tag}{start}.log")
        if code != 0 or not raw.is_file() or FAILED.search(text):
            continue
        try:
            swept = last_point(raw.read_text())
        except StartError as error:
            print(f"tempstart: start at {start} C: {error}", file=sys.stderr)
            continue
        if not settle:
            yield swept, 0
            continue
        try:
            point = swept
            for step, path in enumerate(shunts[1:] + [header]):
                settled = folder / "settle.raw"
                settled.unlink(missing_ok=True)
                code, text = ngspice(settle_deck(title, circuit, path, netlist, point, SETTLE_HOW[0]), folder,
                                     f"settle_{tag}{start}_{step}.log")
                if code != 0 or not settled.is_file() or FAILED.search(text):
                    raise StartError(f"settling step {step} failed")
                point = last_point(settled.read_text())
            yield point, 1
            continue
        except StartError as error:
            print(f"tempstart: start at {start} C: {error}", file=sys.stderr)
        if hold == "ic":
            # A transient can start from the sweep itself: its own operating point then solves
            # the bias line, left free, with the other nodes held at the sweep's values, which
            # settle in the first nanosecond of the run.
            yield {node: value for node, value in swept.items() if not BIAS_LINE.search(node)}, 0


def main(argv):
    hold = "ic"
    if len(argv) >= 3 and argv[1] in ("--nodeset", "--per-point"):
        hold, argv = argv[1][2:], argv[1:]
    settings, shared = [], None
    while len(argv) >= 3 and argv[1] == "--quick":
        SETTLE_HOW[0] = QUICK_SETTLE_OP
        argv = argv[:1] + argv[2:]
    while len(argv) >= 4 and argv[1] in ("--set", "--start"):
        if argv[1] == "--set":
            settings.append(argv[2])
        else:
            shared = Path(argv[2])
        argv = argv[:1] + argv[3:]
    if len(argv) != 2:
        sys.exit(__doc__.strip())
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"tempstart: the signoff environment is incomplete: {error}")
    deck_path = Path(argv[1])
    if not deck_path.is_file():
        sys.exit(f"tempstart: no deck {deck_path}")
    try:
        deck_text = set_params(localise(deck_path.read_text(), Path.cwd(), Path(netlist).read_text()), settings)
    except StartError as error:
        sys.exit(f"tempstart: {error}")
    title, circuit, control = split_deck(deck_text)

    # Another deck of the same circuit can lend its start (--start FILE, its start.ic), which
    # saves the sweep of temperature; the search below follows only if the run fails from it.
    if shared is not None and shared.is_file():
        (folder / "start.ic").write_text(shared.read_text())
        if ran_as_it_stands(deck_text, header, netlist, folder, True, "shared", f"from {shared}"):
            return

    # A DC deck runs as it stands first: its own operating point needs no start at tt and at
    # slow (dnl bench at tt: the same levels to 1e-9 V, with 24 CPU-s less a seed; at slow about
    # 10 CPU-s against 75 for a start), and at fast it fails within about 8 CPU-s. The start
    # follows only if that run fails.
    if hold == "nodeset":
        if ran_as_it_stands(deck_text, header, netlist, folder, False, "direct", f"as it stands at {temp:g} C"):
            return

    # operating point by temperature continuation
    # The sweep runs with a 10 nS shunt on every node (1 uS where that fails), which helps it
    # converge but starves the bias line through its filter resistor, so the shunt is then
    # lowered in steps to the run's own.
    # A DC deck first runs from the swept point itself, with its own operating point doing the
    # settling: the settles' operating points fall into gmin stepping as the deck's own does, so
    # they only cost time (dnl bench at fast, seed 14: the same levels, 63 CPU-s less). The
    # settled start follows only if that run fails.
    # A deck that fails from one start runs again from the next start temperature or shunt
    # ladder that reaches the corner (dnl bench at fast, one seed of 20: the settled run from
    # the first start stopped with "timestep too small").
    header_text = Path(header).read_text()
    failures = []
    for settle in (False, True) if hold == "nodeset" else (True,):
        for ladder_index, ladder in enumerate(SHUNT_LADDERS):
            for volts, how in start_points(title, circuit, header, header_text, netlist, folder, temp, hold,
                                           ladder_index, ladder, deck_path.stem, settle):
                if hold == "per-point":
                    per_point(title, circuit, control, header, netlist, folder, volts)
                    return
                (folder / "start.ic").write_text(nodes(hold, volts))

                # the deck itself, held at that point for its own operating point
                code, text = run_deck(deck_text, header, netlist, folder, with_start=True,
                                      options=[] if how else FROM_SWEEP_OPTIONS)
                if code == 0 and not FAILED.search(text):
                    report(text, f"start_settled = {how}")
                    return
                failed = "swept.log" if not settle else f"failed_{len(failures) + 1}.log"
                (folder / "run.log").replace(folder / failed)
                CPU_SECONDS[failed] = CPU_SECONDS.pop("run.log")
                failures.append(failed)
                print(f"tempstart: the deck failed from this start ({failed}); trying the next", file=sys.stderr)
                if not settle:
                    break
            else:
                continue
            break
    if not failures:
        sys.exit(f"tempstart: no start temperature of {STARTS} reached {temp} C on any shunt ladder; see {folder}/start_*.log")
    print(text)
    sys.exit(f"tempstart: the deck failed at {temp} C from every start; see {', '.join(failures)} in {folder}")


def ran_as_it_stands(deck_text, header, netlist, folder, with_start, how, where):
    """Whether the deck ran and was reported without a start of its own; a failed run's log and
    CPU are kept under how."""
    code, text = run_deck(deck_text, header, netlist, folder, with_start)
    if code == 0 and not FAILED.search(text):
        report(text, f"start_{how} = 1")
        return True
    (folder / "run.log").replace(folder / f"{how}.log")
    CPU_SECONDS[f"{how}.log"] = CPU_SECONDS.pop("run.log")
    print(f"tempstart: the deck does not run {where}; starting from a sweep", file=sys.stderr)
    return False


def run_deck(deck_text, header, netlist, folder, with_start, options=()):
    """(exit code, log) of the deck itself, after the header and netlist, start.ic if with_start
    and the option lines given."""
    body = deck_text.splitlines()
    deck = [body[0], f".include {header}", f".include {netlist}", *([".include start.ic"] if with_start else []),
            *options, *body[1:]]
    return ngspice("\n".join(deck) + "\n", folder, "run.log")


def report(text, how):
    """The deck's log, how it started, and the CPU of the start and of the run."""
    print(text)
    print(how)
    print(f"start_cpu_s = {sum(CPU_SECONDS.values()) - CPU_SECONDS['run.log']:.1f}")
    print(f"run_cpu_s = {CPU_SECONDS['run.log']:.1f}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "cpu.txt").write_text("".join(f"{log} {seconds:.1f}\n" for log, seconds in CPU_SECONDS.items()))

if __name__ == "__main__":
    main(sys.argv)
