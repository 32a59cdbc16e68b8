#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress.py: largest terminal voltage of every IP device
# ------------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from netlist import ROOT, SPICE_ERROR, TOP_CELL, TOP_FILE, BenchError, cards, environment, top_cell

# ---- Project files -----------------------------------------------------------

LIB = ROOT / "benches" / "lib"
SEQUENCER = ROOT / "build" / "sequencer.vvp"
SEQUENCER_SOURCE = ROOT / "rtl" / "sequencer.sv"

# ---- Runs --------------------------------------------------------------------

# The test-mode run ends in the hold after OUTN's short track, so both short
# tracks are judged, one at each input polarity.
# Every run keeps the default charge tolerance. With chgtol raised tenfold the
# sine run stopped at slow_1p08V_m40C halfway up the supply ramp, where no
# bench event falls, and in the test-mode run a rejected step reverses time in
# the Icarus co-simulation.
RUNS = (
    ("sine_leak_in",   "stress_sine.spice",     3.5e-6),
    ("steps_leak_out", "stress_steps.spice",    4.5e-6),
    ("test_mode",      "stress_testmode.spice", 24.5e-6),
)
# The configuration solves at reltol 1e-3. The stack-node and timer kicks last
# tens of picoseconds, and at 1e-3 the drain-source kick of XTRN read 6 to 7 mV
# low, so every run here solves at --reltol (1e-4 in the configuration).
STEP = "2n"
MAXIMUM_STEP = "10n"
SETTLED = 1e-6

# ---- Devices and pairs -------------------------------------------------------

MOS = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
KIT_DEVICE = re.compile(r"sg13_\w+|cap_\w*cmim|rfcmim|cparasitic|rppd|rsil|rhigh|dp?antenna|npn13g2\w*|"
                        r"pnpmpa|[np]tap1|schottky_nbl1|isolbox|bondpad|inductor\d?", re.I)
GROUND = {"0", "gnd"}
RATED_PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s")}
JUNCTION_PAIRS = {"vgb": ("g", "b"), "vdb": ("d", "b"), "vsb": ("s", "b")}

# ---- ngspice -----------------------------------------------------------------

SAVE_CHUNK = 8


def expand(text):
    return re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)


def included(path, line):
    parts = line.split(None, 1)
    if len(parts) < 2:
        raise BenchError(f"{path}: '{line}' names no file")
    name = expand(parts[1].strip().strip("'\""))
    target = (path.parent / name).resolve()
    if not target.is_file():
        raise BenchError(f"{path}: '{line}': there is no file {target}")
    return target


def with_includes(path, parents=()):
    lines = []
    for line in cards(path):
        if line.split()[0].lower() in (".include", ".inc"):
            target = included(path, line)
            if target in (*parents, path):
                raise BenchError(f"{path} includes itself through {target}")
            lines += with_includes(target, (*parents, path))
        else:
            lines.append(line)
    return lines


def inline(path, dropped, parents=()):
    # The cells below the top level come from $SIGNOFF_NETLIST, so the top
    # file gives only its own subcircuit and a cell defined there is skipped.
    lines, skipping = [], False
    for line in cards(path):
        words = line.split()
        key = words[0].lower()
        if skipping:
            skipping = key != ".ends"
        elif key in (".include", ".inc"):
            target = included(path, line)
            if target in (*parents, path):
                raise BenchError(f"{path} includes itself through {target}")
            lines += top_cell() if target == TOP_FILE.resolve() else inline(target, dropped, (*parents, path))
        elif key == ".lib":
            raise BenchError(f"{path}: '{line}': the models come from $SIGNOFF_HEADER")
        elif key == ".subckt" and len(words) > 1 and words[1].lower() in dropped:
            skipping = True
        else:
            lines.append(expand(line))
    return lines


# ---- Hierarchy ---------------------------------------------------------------

def parse(lines, where):
    subcircuits, top, names, inside = {}, [], set(), None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".global":
            names.update(word.lower() for word in words[1:])
        elif key == ".subckt":
            if len(words) < 2:
                raise BenchError(f"{where}: '{line}' names no subcircuit")
            if inside:
                raise BenchError(f"{where}: .subckt {words[1]} lies inside .subckt {inside[0]}")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word.lower())
            inside = (words[1].lower(), ports, [])
        elif key == ".ends":
            if not inside:
                raise BenchError(f"{where}: .ends with no .subckt")
            subcircuits.setdefault(inside[0], (inside[1], inside[2]))
            inside = None
        elif key[0] in "xm":
            (inside[2] if inside else top).append(line)
    if inside:
        raise BenchError(f"{where}: .subckt {inside[0]} has no .ends")
    return subcircuits, top, names


def element(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    name = words[0].lower()
    if name[0] == "m":
        if len(words) < 6:
            raise BenchError(f"'{line}' is a MOS with fewer than four nodes and a model")
        return name, [word.lower() for word in words[1:5]], words[5].lower()
    plain = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word.lower())
    if len(plain) < 2:
        raise BenchError(f"'{line}' has no nodes or no subcircuit")
    return name, plain[:-1], plain[-1]


def devices(cells, bench, top, global_nodes):
    duts = [parts for parts in map(element, top) if parts[2] == TOP_CELL]
    if len(duts) != 1:
        raise BenchError(f"the stimulus instantiates {TOP_CELL} {len(duts)} times, not once")
    definitions = cells if TOP_CELL in cells else bench
    if TOP_CELL not in definitions:
        raise BenchError(f"there is no .subckt {TOP_CELL}")
    found = []

    def node(local, prefix, connections):
        if local in connections:
            return connections[local]
        if local in GROUND:
            return "0"
        return local if local in global_nodes else f"{prefix}.{local}"

    def walk(cell, ports, prefix, nodes, trail):
        if len(nodes) != len(ports):
            raise BenchError(f"{prefix} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        connections = dict(zip(ports, nodes))
        for line in (cells if cell in cells else definitions)[cell][1]:
            name, locals_, model = element(line)
            flat = [node(local, prefix, connections) for local in locals_]
            path = f"{prefix}.{name}"
            if name[0] == "m" or MOS.fullmatch(model):
                if len(flat) != 4:
                    raise BenchError(f"{path} is a MOS with {len(flat)} nodes, not four")
                found.append((path, model, dict(zip("dgsb", flat))))
            elif model in cells:
                if model in trail:
                    raise BenchError(f"{path}: {model} holds itself")
                walk(model, cells[model][0], path, flat, (*trail, model))
            elif not KIT_DEVICE.fullmatch(model):
                raise BenchError(f"{path}: {model} is neither a cell in $SIGNOFF_NETLIST nor a kit device")

    name, nodes, _ = duts[0]
    top_nodes = ["0" if local in GROUND else local for local in nodes]
    walk(TOP_CELL, definitions[TOP_CELL][0], name, top_nodes, (TOP_CELL,))
    if not found:
        raise BenchError(f"{TOP_CELL} holds no MOS")
    return found, dict(zip(definitions[TOP_CELL][0], top_nodes))


# ---- Decks -------------------------------------------------------------------

def voltage(node):
    return "0" if node == "0" else f"v({node})"


def link_images(lines, folder):
    # ngspice lowers the case of a sim_args path, and the run folder's name
    # holds capitals, so each image is linked into it under a lower-case name.
    def link(match):
        image = Path(match[2])
        if not image.is_file():
            raise BenchError(f"{image} is missing; build it with make -f rtl/sequencer.mk")
        if image == SEQUENCER and SEQUENCER.stat().st_mtime < SEQUENCER_SOURCE.stat().st_mtime:
            raise BenchError(f"{SEQUENCER} is older than {SEQUENCER_SOURCE}; "
                             "rebuild it with make -f rtl/sequencer.mk")
        place = folder / image.name.lower()
        place.unlink(missing_ok=True)
        place.symlink_to(image)
        return f"{match[1]}./{place.name}"

    return [re.sub(r'(?i)(sim_args\s*=\s*\[\s*")([^"]+)', link, line) for line in lines]


def deck(title, header, netlist, body, pairs, bus, stop, reltol):
    nodes = sorted({node for pair in pairs for node in pair if node != "0"} | {bus} - {"0"})
    lines = [f"* stress: {title}", f'.include "{header}"', f'.include "{netlist}"', *body]
    lines += [".control", "set num_threads=1", f"option reltol={reltol:g}"]
    lines += ["save " + " ".join(voltage(node) for node in nodes[start:start + SAVE_CHUNK])
              for start in range(0, len(nodes), SAVE_CHUNK)]
    lines += [f"tran {STEP} {stop:g} 0 {MAXIMUM_STEP}",
              "let stress_stop = time[length(time)-1]",
              f"let stress_settled = time ge {SETTLED:g}",
              'echo "stress stop $&stress_stop"',
              f"let stress_high = vecmax({voltage(bus)})",
              f"let stress_low = vecmin({voltage(bus)})",
              'echo "stress bus $&stress_high $&stress_low"']
    for index, (first, second) in enumerate(pairs):
        lines += [f"let stress_all = abs({voltage(first)}-{voltage(second)})",
                  "let stress_value = vecmax(stress_all*stress_settled)",
                  "let stress_start = vecmax(stress_all)",
                  f'echo "stress {index} $&stress_value $&stress_start"']
    return "\n".join([*lines, ".endc", ".end", ""])


def simulate(folder, name, text):
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
    command = ["ngspice", "-b", str(path)]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    printed = log.read_text(errors="replace")
    errors = [line.strip() for line in printed.split("\n") if SPICE_ERROR.search(line)]
    if errors or done.returncode:
        cause = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({cause}); see {log}")
    return printed, log


def readings(printed, log, count, stop):
    values, bus, ended = {}, None, None
    for index, rest in re.findall(r"(?m)^stress (\w+) (.*?)\s*$", printed):
        try:
            numbers = [float(word) for word in rest.split()]
        except ValueError:
            raise BenchError(f"{log}: 'stress {index} {rest}' is not a number") from None
        if index == "stop":
            ended = numbers[0]
        elif index == "bus":
            bus = numbers
        else:
            if len(numbers) != 2:
                raise BenchError(f"{log}: 'stress {index} {rest}' is not a settled and a whole-run value")
            values[int(index)] = numbers
    if ended is None or abs(ended - stop) > 1e-3 * stop:
        raise BenchError(f"{log}: the transient stopped at {ended} s, not {stop:g} s")
    if bus is None or len(bus) != 2 or sorted(values) != list(range(count)):
        raise BenchError(f"{log}: {count - len(values)} of {count} pair voltages were not printed")
    return values, bus


# ---- Bench -------------------------------------------------------------------

def tolerance(arguments):
    if arguments[:1] != ["--reltol"] or len(arguments) != 2:
        raise BenchError(f"usage: stress.py --reltol VALUE, not '{' '.join(arguments)}'")
    try:
        value = float(arguments[1])
    except ValueError:
        raise BenchError(f"--reltol {arguments[1]} is not a number") from None
    if not 1e-7 <= value <= 1e-2:
        raise BenchError(f"--reltol {value:g} lies outside 1e-7 to 1e-2")
    return value


def main():
    reltol = tolerance(sys.argv[1:])
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")

    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"there is no file {path}")

    cells, _, cell_globals = parse(with_includes(netlist), netlist)

    worst, summary, start = {}, [], (-1.0, "", "", "")
    for run, stimulus, stop in RUNS:
        body = link_images(inline(LIB / stimulus, set(cells)), folder)
        bench, top, bench_globals = parse(body, LIB / stimulus)
        found, ports = devices(cells, bench, top, GROUND | cell_globals | bench_globals)
        pairs = sorted({tuple(sorted((terminals[a], terminals[b])))
                        for _, _, terminals in found
                        for a, b in (*RATED_PAIRS.values(), *JUNCTION_PAIRS.values())
                        if terminals[a] != terminals[b]})

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        text = deck(f"{run} at {corner}", header, netlist, body, pairs, ports["test"], stop, reltol)
        printed, log = simulate(folder, run, text)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        values, bus = readings(printed, log, len(pairs), stop)
        volts = {pair: values[index] for index, pair in enumerate(pairs)}

        highest = (-1.0, "", "")
        for path, model, terminals in found:
            for pair, (a, b) in (*RATED_PAIRS.items(), *JUNCTION_PAIRS.items()):
                value, whole = volts.get(tuple(sorted((terminals[a], terminals[b]))), (0.0, 0.0))
                if pair in RATED_PAIRS and whole > start[0]:
                    start = (whole, path, pair, run)
                if value > worst.get((path, pair), (-1.0,))[0]:
                    worst[(path, pair)] = (value, run, model)
                if pair in RATED_PAIRS and value > highest[0]:
                    highest = (value, path, pair)
        print(f"run {run}: {stop * 1e6:g} us, reltol {reltol:g}, {len(found)} MOS, {len(pairs)} node pairs, ngspice cpu {seconds:.0f} s")
        summary.append(f"run {run}: worst {highest[1]} {highest[2]} {highest[0]:.4f} V, "
                       f"TEST from {bus[1] * 1e3:.3f} mV to {bus[0] * 1e3:.3f} mV")

    rows = sorted(((value, path, pair, run, model) for (path, pair), (value, run, model) in worst.items()),
                  reverse=True)
    with open(folder / "stress.csv", "w") as table:
        table.write("device,model,pair,volts,run\n")
        table.writelines(f"{path},{model},{pair},{value:.6f},{run}\n" for value, path, pair, run, model in rows)
    rated = [row for row in rows if row[2] in RATED_PAIRS]
    junction = [row for row in rows if row[2] in JUNCTION_PAIRS]

    for line in summary:
        print(line)
    value, path, pair, run, _ = rated[0]
    print(f"worst {path} {pair} {value:.4f} V in run {run}, from {SETTLED * 1e6:g} us on")
    print(f"worst {start[1]} {start[2]} {start[0]:.4f} V in run {start[3]}, start included")
    print(f"worst junction {junction[0][1]} {junction[0][2]} {junction[0][0]:.4f} V in run {junction[0][3]}")
    print(f"max_v = {value:.4f}")
    print(f"junction_max_v = {junction[0][0]:.4f}")
    print(f"start_max_v = {start[0]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"stress: {error}", file=sys.stderr)
        sys.exit(1)
