#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# coverage.py: test-mode coverage of switch opens and shorts
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import datetime
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from variant import VariantError, copy_project, place_cell, renamed  # noqa: E402

# ---- Project files -----------------------------------------------------------

CELL_FILE    = ROOT / "circuit" / "bootswitch.spice"
LIMITS_FILE  = ROOT / "signoff" / "agahold.limits.toml"
REASONS_FILE = ROOT / "benches" / "coverage_reasons.toml"
RECORD_FILE  = ROOT / "doc" / "coverage.md"
RUNS         = ROOT / "build" / "coverage"
RUN_LIST     = RUNS / "runs.json"

# ---- Fault and run settings ----------------------------------------------------

CELL       = "bootswitch"
FAULT_CELL = "bootswitch_dut"
INSTANCE   = "XBSP"
CONFIG     = "signoff/agahold.toml"
BENCH      = "bootcheck"
CORNER     = "typ_1p20V_25C"
SUPPLY     = 1.08
TEMP       = 25

SHORT_OHM    = 10
SHORT_REASON = ("This is a hard short, an order of magnitude below the 130 Ω of the sampling switch, "
                "the lowest resistance in the cell.")

MOS_MODELS  = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS   = ("drain", "gate", "source", "body")
BOOST       = "XCB"
BOOST_MODEL = "cap_cmim"
PLATES      = ("top", "bottom")
LETTERS     = {"drain": "d", "gate": "g", "source": "s", "body": "b", "top": "top", "bottom": "bottom"}

FIGURES = ("bootstrap_error_mv", "threshold_mv", "margin_mv", "tester_droop_mv",
           "ordinary_error_mv", "start_level_mv")
CHECKS  = ("bootstrap", "droop", "ordinary")

# The configuration's integration method and tolerance, and the retries of a
# stopped run.
OPTIONS = "method=gear reltol=1e-3"
RETRIES = (("method=trap", "method=trap reltol=1e-3"),
           ("reltol=1e-4", "method=gear reltol=1e-4"))

PAPER = ("\"A BIST Scheme for Bootstrapped Switches\" (Electronics, 2021)", 87.9, 66)


class CoverageError(Exception):
    pass


# ---- Fault list ----------------------------------------------------------------

@dataclass
class Device:
    name: str
    model: str
    terminals: dict
    line: int


@dataclass
class Fault:
    name: str
    kind: str
    nets: tuple = ()
    sites: list = field(default_factory=list)

    @property
    def devices(self):
        return list(dict.fromkeys(device for device, _ in self.sites))


def code(raw):
    return re.sub(r"(\s\$|^\$|;).*$", "", raw).strip()


def parse_cell(text, cell=CELL):
    """Devices of the cell: every MOS, and the boost capacitor."""
    lines = text.split("\n")
    header = re.compile(rf"^\.subckt\s+{cell}\b", re.I)
    starts = [index for index, line in enumerate(lines) if header.match(code(line))]
    if len(starts) != 1:
        raise CoverageError(f"the netlist holds {len(starts)} '.subckt {cell}' lines, not one")
    devices = []
    for index in range(starts[0] + 1, len(lines)):
        line = code(lines[index])
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".ends":
            break
        if line.startswith("+"):
            raise CoverageError(f"line {index + 1}: continuation lines are not handled: '{line}'")
        parameters = [word for word in words if "=" in word]
        plain = [word for word in words if "=" not in word]
        if words[0][0] in "xX" and len(plain) == 6 and plain[5].lower() in MOS_MODELS:
            devices.append(Device(plain[0], plain[5].lower(), dict(zip(TERMINALS, plain[1:5])), index))
        elif words[0].upper() == BOOST and len(plain) == 4 and plain[3].lower() == BOOST_MODEL and parameters:
            devices.append(Device(plain[0], BOOST_MODEL, dict(zip(PLATES, plain[1:3])), index))
        else:
            raise CoverageError(f"line {index + 1}: not a {' or '.join(MOS_MODELS)} device "
                                f"(drain gate source body) or the {BOOST} {BOOST_MODEL}: '{line}'")
    else:
        raise CoverageError(f"'.subckt {cell}' has no '.ends'")

    names = [device.name.upper() for device in devices]
    if len(set(names)) != len(names):
        raise CoverageError("the cell repeats a device name")
    if BOOST not in names:
        raise CoverageError(f"the cell holds no boost capacitor {BOOST}")
    if not any(device.model in MOS_MODELS for device in devices):
        raise CoverageError("the cell holds no MOS device")
    return devices


def fault_list(text):
    """The healthy reference, then each device's opens and its new shorts."""
    devices = parse_cell(text)
    faults = [Fault("healthy", "healthy")]
    shorts = {}
    for device in devices:
        for terminal in device.terminals:
            faults.append(Fault(f"open_{device.name}_{terminal}".lower(), "open",
                                (device.terminals[terminal],), [(device.name, terminal)]))
        terminals = list(device.terminals)
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                one, other = (device.terminals[terminals[first]], device.terminals[terminals[second]])
                if one.upper() == other.upper():
                    continue
                nets = tuple(sorted((one, other), key=str.upper))
                key = tuple(net.upper() for net in nets)
                if key not in shorts:
                    shorts[key] = Fault("short_" + "_".join(key).lower(), "short", nets)
                    faults.append(shorts[key])
                shorts[key].sites.append((device.name, f"{terminals[first]}-{terminals[second]}"))
    return faults


def faulted_cell(text, fault):
    """The cell's text with one fault, under the cell's own name."""
    if fault.kind == "healthy":
        return text
    devices = parse_cell(text)
    lines = text.split("\n")
    nets = {net.upper() for device in devices for net in device.terminals.values()}

    if fault.kind == "open":
        (name, terminal), = fault.sites
        device = next(device for device in devices if device.name == name)
        node = f"{name}_{terminal}_OPEN".upper()
        if node in nets:
            raise CoverageError(f"node {node} is already a net of the cell")
        raw = lines[device.line]
        words = code(raw).split()
        words[1 + list(device.terminals).index(terminal)] = node
        lines[device.line] = " ".join(words) + f"   $ fault {fault.name}: {terminal} moved to {node}"
    elif fault.kind == "short":
        ends = next(index for index in range(devices[-1].line, len(lines))
                    if code(lines[index]).lower().startswith(".ends"))
        lines.insert(ends, f"RFAULT {fault.nets[0]} {fault.nets[1]} {SHORT_OHM}   $ fault {fault.name}")
    else:
        raise CoverageError(f"unknown fault kind '{fault.kind}'")

    note = [f"* Generated by benches/coverage.py from circuit/{CELL}.spice, fault {fault.name}."]
    return "\n".join(note + lines)


# ---- Limits and reasons ----------------------------------------------------------

def read_limits(path=LIMITS_FILE):
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CoverageError(f"cannot read {path}: {error}") from None
    limits = {}
    for check, row in (("droop", "droop"), ("ordinary", "function")):
        if row not in rows or "max" not in rows[row]:
            raise CoverageError(f"{path} holds no row {row} with a max")
        limits[check] = float(rows[row]["max"])
    return limits


def read_reasons(faults, path=REASONS_FILE):
    if not path.exists():
        return {}
    try:
        with open(path, "rb") as handle:
            reasons = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CoverageError(f"cannot read {path}: {error}") from None
    unknown = set(reasons) - {fault.name for fault in faults}
    if unknown:
        raise CoverageError(f"{path} gives reasons for faults not in the list: {', '.join(sorted(unknown))}")
    return {name: " ".join(str(text).split()) for name, text in reasons.items()}


# ---- Classification --------------------------------------------------------------

def caught_by(figures, limits):
    """The checks that catch a fault, from one run's figures."""
    missing = [name for name in FIGURES if figures.get(name) is None]
    if missing:
        raise CoverageError(f"no figure {', '.join(missing)}")
    checks = []
    if figures["margin_mv"] < 0:
        checks.append("bootstrap")
    if abs(figures["tester_droop_mv"]) > limits["droop"]:
        checks.append("droop")
    if abs(figures["ordinary_error_mv"]) > limits["ordinary"]:
        checks.append("ordinary")
    return checks


def nearest_check(figures, limits):
    """The check that comes nearest to its limit, with its share of it."""
    caught_by(figures, limits)
    shares = {
        "bootstrap": abs(figures["bootstrap_error_mv"]) / figures["threshold_mv"],
        "droop": abs(figures["tester_droop_mv"]) / limits["droop"],
        "ordinary": abs(figures["ordinary_error_mv"]) / limits["ordinary"],
    }
    check = max(CHECKS, key=lambda name: shares[name])
    return check, shares[check]


# ---- Runs ------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
STOP = re.compile(rf"timestep too small.*?time\s*=\s*({NUMBER})", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|failed", re.I)


def command(out):
    return ["signoff", "sim", CONFIG, BENCH, "--schematic", "--corner", CORNER,
            "--at", f"vdd={SUPPLY:g}", "--at", f"temp={TEMP}", "--samples", "0", "-j", "1",
            "--out", str(out)]


def read_run(out, printed):
    """Figures and stop of one signoff run, from its ngspice log."""
    logs = sorted((out / "spec" / BENCH).glob(f"{CORNER}*/run.log"))
    result = {"figures": {}, "stop_s": None, "errors": [], "log": None}
    if len(logs) != 1:
        result["errors"].append(f"{len(logs)} run logs of {BENCH} in {out}, not one")
        text = printed
    else:
        result["log"] = str(logs[0].relative_to(ROOT))
        text = logs[0].read_text(errors="replace")
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in FIGURES:
            result["figures"][match.group(1)] = float(match.group(2))
        stop = STOP.search(line)
        if stop and result["stop_s"] is None:
            result["stop_s"] = float(stop.group(1))
        if ERROR.search(line) and len(result["errors"]) < 4:
            result["errors"].append(line.strip())
    return result


def simulate(project, out, label):
    """One signoff run in a copy, with its CPU time from the kernel."""
    if out.exists():
        shutil.rmtree(out)
    printed = out.parent / f"{out.name}.out"
    started = time.time()
    with open(printed, "w") as handle:
        process = subprocess.Popen(command(out), cwd=project, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = printed.read_text(errors="replace")
    result = read_run(out, text)
    result.update(options=label, exit=process.returncode, wall_s=time.time() - started,
                  cpu_s=usage.ru_utime + usage.ru_stime, folder=str(out.relative_to(ROOT)))
    missing = [name for name in FIGURES if name not in result["figures"]]
    # signoff's exit code also reflects the rows it judges, so a run is complete
    # when its log holds every figure and no error or stop.
    result["complete"] = not missing and not result["errors"] and result["stop_s"] is None
    if missing and not result["errors"]:
        result["errors"].append(f"no figure {', '.join(missing)} (signoff exit {process.returncode})")
    return result


def set_options(project, options):
    config = project / CONFIG
    text = config.read_text()
    if text.count(OPTIONS) != 1:
        raise CoverageError(f"{config} holds no single '{OPTIONS}' in its [spice] options")
    config.write_text(text.replace(OPTIONS, options))


def prepare(fault, text):
    folder = RUNS / fault.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    project = folder / "project"
    copy_project(project)
    place_cell(project, FAULT_CELL, renamed(faulted_cell(text, fault), FAULT_CELL), [INSTANCE])
    return fault


def run_fault(fault, run_number):
    folder = RUNS / fault.name
    project = folder / "project"
    attempts = [simulate(project, folder / "run", OPTIONS)]
    if not attempts[0]["complete"]:
        original = (project / CONFIG).read_text()
        for label, options in RETRIES:
            (project / CONFIG).write_text(original)
            set_options(project, options)
            attempts.append(simulate(project, folder / f"run_{label.split('=')[0]}", label))
        (project / CONFIG).write_text(original)

    result = {"fault": asdict(fault), "run": run_number, "attempts": attempts}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def read_result(fault):
    path = RUNS / fault.name / "result.json"
    if not path.exists():
        return None
    return json.loads(path.read_text())


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.rstrip("\n") if result.returncode == 0 else None


def run_all(faults, text, cores, only, invocation):
    runs = json.loads(RUN_LIST.read_text()) if only and RUN_LIST.exists() else []
    if not only and RUNS.exists():
        shutil.rmtree(RUNS)
    RUNS.mkdir(parents=True, exist_ok=True)
    status = (git("status", "--porcelain") or "").splitlines()
    record = {
        "number":    len(runs) + 1,
        "command":   invocation,
        "commit":    (git("rev-parse", "--short", "HEAD") or "").strip() or None,
        "changed":   sorted(line[3:] for line in status if not line.startswith("??")),
        "untracked": sorted(line[3:] for line in status if line.startswith("??")),
        "cores":     cores,
        "started":   datetime.datetime.now().astimezone().isoformat(timespec="seconds"),
        "faults":    [fault.name for fault in faults],
        "finished":  None,
    }
    runs.append(record)
    RUN_LIST.write_text(json.dumps(runs, indent=1))

    started = time.time()
    lock = threading.Lock()
    failures = []

    def guarded(step, fault, *arguments):
        try:
            return step(fault, *arguments)
        except (OSError, VariantError, CoverageError) as error:
            with lock:
                failures.append(f"{fault.name}: {error}")
            return None

    # Every copy is made before the first simulation, so that all runs see one
    # state of the working tree, which others edit meanwhile. The copies are
    # made one at a time, because the kit's PCells are placed one at a time:
    # with three copies drawn at once, KLayout once failed to load a PCell module.
    ready = [fault for fault in faults if guarded(prepare, fault, text)]
    record["copied"] = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    RUN_LIST.write_text(json.dumps(runs, indent=1))

    def work(fault):
        result = guarded(run_fault, fault, record["number"])
        if result is None:
            return
        attempt = result["attempts"][0]
        state = "done" if attempt["complete"] else "stopped"
        with lock:
            print(f"coverage: {fault.name} {state} in {attempt['wall_s']:.0f} s", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=cores) as pool:
        list(pool.map(work, ready))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    record.update(finished=datetime.datetime.now().astimezone().isoformat(timespec="seconds"),
                  wall_s=time.time() - started,
                  cpu_s=usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime,
                  failures=failures)
    RUN_LIST.write_text(json.dumps(runs, indent=1))
    return failures


# ---- Bench events ----------------------------------------------------------------

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
EVENT_WINDOW = 5e-9


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.strip().lower())
    if not match:
        raise CoverageError(f"'{text}' is not a SPICE number")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def bench_events(project):
    """Clock period and the corners of the deck's and the supply's PWL sources."""
    benches = project / "benches"
    period = re.search(r"^\.param\s+tclk\s*=\s*(\S+)", (benches / "lib" / "surround.spice").read_text(), re.M)
    ramp = re.search(r"^\.param\s+tramp\s*=\s*(\S+)", (benches / "lib" / "powerup.spice").read_text(), re.M)
    if not period or not ramp:
        raise CoverageError(f"no tclk or tramp parameter in {benches / 'lib'}")
    events = [(spice_number(ramp.group(1)), "end of the supply ramp")]
    deck = re.sub(r"\n\+", " ", (benches / f"{BENCH}.sp").read_text())
    for line in deck.split("\n"):
        source = re.match(r"^(V\w+)\s+\S+\s+\S+\s+pwl\((.*)\)", line, re.I)
        if source:
            times = source.group(2).split()[::2]
            events += [(spice_number(time), f"{source.group(1)} corner") for time in times[1:]]
    return spice_number(period.group(1)), events


def coinciding(instant, project):
    """Source edges at a stop's instant, and the nearest CLK edge before it."""
    period, events = bench_events(project)
    found = [f"{name} at {time * 1e6:.3f} µs" for time, name in events if abs(time - instant) <= EVENT_WINDOW]
    edges = [(offset + period * ((instant - offset + EVENT_WINDOW) // period), name)
             for offset, name in ((0.0, "CLK source rise"), (period / 2, "CLK source fall"))]
    edge, name = max(edges)
    if abs(instant - edge) <= EVENT_WINDOW:
        found.append(f"{name} at {edge * 1e6:.3f} µs")
    else:
        found.append(f"{(instant - edge) * 1e9:.1f} ns after the {name} at {edge * 1e6:.3f} µs")
    return ", ".join(found)


# ---- Record ----------------------------------------------------------------------

OUTCOMES = (("bootstrap", "Caught by the bootstrap check"), ("droop", "Caught by the droop check"),
            ("ordinary", "Caught by the ordinary sample"), ("any", "Caught by any check"),
            ("missed", "Missed"), ("stopped", "Stopped (not caught)"), ("not run", "Not run"))


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def share(part, whole):
    return f"{100 * part / whole:.1f} %" if whole else ""


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def site_text(fault):
    if fault.kind == "healthy":
        return "none"
    return ", ".join(f"{device} {'–'.join(LETTERS[part] for part in terminals.split('-'))}"
                     for device, terminals in fault.sites)


def outcome(result, limits):
    """'caught' with its checks, 'missed', 'stopped' or 'not run', from the first attempt."""
    if result is None:
        return "not run", []
    attempt = result["attempts"][0]
    if not attempt["complete"]:
        return "stopped", []
    checks = caught_by(attempt["figures"], limits)
    return ("caught" if checks else "missed"), checks


def stop_text(attempt):
    if attempt["stop_s"] is not None:
        return f"stopped at {attempt['stop_s'] * 1e6:.4f} µs"
    return "no figure"


def rshunt():
    with open(ROOT / CONFIG, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    match = re.search(r"\brshunt=(\S+)", options)
    if not match:
        raise CoverageError(f"{CONFIG} sets no rshunt, so an opened terminal would float")
    return match.group(1)


def tally(faults, results, limits):
    counts = {key: [0, 0] for key, _ in OUTCOMES}
    for fault in faults:
        state, checks = outcome(results[fault.name], limits)
        keys = checks + ["any"] if state == "caught" else [state]
        for key in keys:
            counts[key][0] += len(fault.sites)
            counts[key][1] += 1
    return counts


def write_record(faults, limits, reasons, runs, path=RECORD_FILE):
    results = {fault.name: read_result(fault) for fault in faults}
    healthy, listed = faults[0], faults[1:]
    opens = [fault for fault in listed if fault.kind == "open"]
    shorts = [fault for fault in listed if fault.kind == "short"]
    mos = list(dict.fromkeys(device for fault in opens for device, _ in fault.sites if device != BOOST))
    healthy_result = results[healthy.name]
    threshold = healthy_result["attempts"][0]["figures"].get("threshold_mv") if healthy_result else None
    out = []

    out.append("# agahold test-mode coverage of single faults in the bootstrapped switch\n")
    out.append("This file is generated by benches/coverage.py (`make coverage`) from the runs in build/coverage. "
               "Edit the script or benches/coverage_reasons.toml, never this file.\n")

    # ---- Design
    out.append("## 1. Design\n")
    out.append(f"Every single open and every single short of the bootstrapped switch is placed in instance "
               f"{INSTANCE} of the top level (the P-side input switch, cell {CELL}) in a copy of the project, "
               f"and the tester's test program ({BENCH}) is run once for each fault. Every block is simulated "
               f"from its schematic, the other two switches included, at the typical lot ({CORNER} process and "
               f"passives) at the tester's supply of {SUPPLY:.2f} V and {TEMP} °C.\n")
    out.append(f"The fault list is read from the schematic of {CELL}, which holds {len(mos)} MOS devices "
               f"(sg13_lv_nmos and sg13_lv_pmos) and the boost capacitor {BOOST}. An open moves one terminal "
               "(drain, gate, source or body, or one plate of the capacitor) to a new node of its own, which "
               f"the configuration's rshunt of {rshunt()} Ω keeps from floating in DC. A short is a resistor of "
               f"{SHORT_OHM} Ω between two terminals of one device that lie on different nets, or across "
               f"{BOOST}. {SHORT_REASON} Shorts that join the same two nets are one circuit, so each net pair "
               "is simulated once and every terminal pair that joins it is listed under it. The faults are "
               "counted in the table below.\n")
    pairs = sum(len(fault.sites) for fault in shorts)
    out.append(table(["Kind", "Listed faults", "Distinct circuits"],
                     [["Open", len(opens), len(opens)], ["Short", pairs, len(shorts)],
                      ["Total", len(opens) + pairs, len(listed)]]) + "\n")
    out.append("The test program prints three figures from one test-mode run, and each check catches a fault "
               "as given in the table below. The two limits are read from the specification's limits file, "
               "and the threshold is the one that the bench prints.\n")
    out.append(table(["Check", "Figure", "Catches the fault when", "Limit (mV)"], [
        ["Bootstrap", "margin_mv, the threshold less abs(bootstrap_error_mv)", "margin_mv < 0",
         f"threshold {number(threshold, 2)}" if threshold is not None else "threshold as printed"],
        ["Droop (datasheet section 5.2)", "tester_droop_mv", "abs(tester_droop_mv) > limit",
         f"{limits['droop']:g}, max of row droop"],
        ["Ordinary sample", "ordinary_error_mv, full scale less mid-scale against the 0.5 V step",
         "abs(ordinary_error_mv) > limit", f"{limits['ordinary']:g}, max of row function"],
    ]) + "\n")
    out.append("The start level (start_level_mv, XP less XN at the end of the boosted reset of the first short "
               "track) is recorded and judges nothing. A run that stops or prints no figure is counted as "
               "stopped and never as caught. It is run once more with method=trap and once with reltol=1e-4 "
               "in the copy's [spice] options, and all three runs are recorded in section 7.\n")

    # ---- Runs
    out.append("## 2. Runs\n")
    out.append(f"Every figure in this file comes from a run in the table below, on the schematic. Within a run "
               f"each fault has its own copy (build/coverage/FAULT/project), made before the first simulation, "
               f"and is simulated from the copy's root with `{' '.join(command('RUN'))}` into its own run "
               "folder, one ngspice thread a run. The CPU time is that of every process the script started "
               "(copies, signoff and ngspice), user plus system.\n")
    rows = []
    for run in runs:
        finished = run.get("cpu_s") is not None
        rows.append([run["number"], f"`{run['command']}`", run["commit"] or "unknown", run["cores"],
                     len(run["faults"]), f"{run['cpu_s'] / 60:.0f}" if finished else "not finished",
                     f"{run['wall_s'] / 60:.0f}" if finished else "not finished", run["started"]])
    out.append(table(["Run", "Command", "Commit at the start", "Cores", "Faults", "CPU-minutes", "Wall minutes",
                      "Started"], rows) + "\n")
    for run in runs:
        for failure in run.get("failures", []):
            name, _, error = failure.partition(": ")
            causes = [line.strip() for line in error.splitlines() if "Error" in line] or [error.strip()]
            out.append(f"In run {run['number']} the copy for {name} could not be made, so the fault did not run "
                       f"there. The copy's build reported `{causes[0]}` and `{causes[-1]}`.\n")
        if run["changed"] or run.get("untracked"):
            out.append(f"The copies of run {run['number']} hold the working tree as it stood at the start, which "
                       f"differed from its commit in {', '.join(run['changed']) or 'no tracked file'} and also "
                       f"held {', '.join(run.get('untracked', [])) or 'no untracked file'}.\n")

    # ---- Healthy reference
    out.append("## 3. Healthy reference\n")
    healthy_state = "not run"
    if healthy_result is None:
        out.append("The healthy reference has not run, so no fault can be judged against it.\n")
    else:
        attempt = healthy_result["attempts"][0]
        state, checks = outcome(healthy_result, limits)
        out.append(f"The unaltered cell under its new name ({FAULT_CELL}) gave the figures in the table below "
                   f"(run {healthy_result['run']}).\n")
        out.append(table(["Figure", "Value (mV)"],
                         [[name, number(attempt["figures"].get(name), 4)] for name in FIGURES]) + "\n")
        if state == "stopped":
            healthy_state = "stopped"
            out.append(f"The healthy reference {stop_text(attempt)}, so no fault can be judged against it.\n")
        elif checks:
            healthy_state = "fails " + ", ".join(checks)
            out.append(f"The healthy reference fails the {', '.join(checks)} check. The faults are judged "
                       "against the same limits, and no limit or threshold was changed.\n")
        else:
            healthy_state = "passes"
            out.append("The healthy reference passes all three checks.\n")

    # ---- Results
    out.append("## 4. Results\n")
    out.append(f"Every fault is given in the table below, in the order of the runs. The figures are in mV. The "
               f"terminals are d, g, s and b (drain, gate, source and body) and the two plates of {BOOST}.\n")
    rows = []
    for fault in listed:
        result = results[fault.name]
        state, checks = outcome(result, limits)
        figures = result["attempts"][0]["figures"] if state in ("caught", "missed") else {}
        verdict = ", ".join(checks) if state == "caught" else state
        if state == "stopped":
            verdict = stop_text(result["attempts"][0])
        rows.append([fault.name, ", ".join(fault.devices), site_text(fault), fault.kind, "–".join(fault.nets),
                     number(figures.get("bootstrap_error_mv")), number(figures.get("margin_mv")),
                     number(figures.get("tester_droop_mv"), 4), number(figures.get("ordinary_error_mv")),
                     number(figures.get("start_level_mv"), 2), verdict, result["run"] if result else ""])
    out.append(table(["Fault", "Device", "Terminals", "Kind", "Nets", "Bootstrap error", "Margin", "Droop",
                      "Ordinary error", "Start level", "Caught by", "Run"], rows) + "\n")

    # ---- Totals
    out.append("## 5. Totals\n")
    counts = tally(listed, results, limits)
    total, circuits = len(opens) + pairs, len(listed)
    out.append("The totals are given in the table below, as listed faults (each terminal pair of a short "
               "counted) and as distinct circuits (each net pair counted once). A fault caught by more than "
               "one check is counted under each of them and once under any check.\n")
    out.append(table(["Outcome", "Listed faults", "Share", "Distinct circuits", "Share"],
                     [[label, counts[key][0], share(counts[key][0], total), counts[key][1],
                       share(counts[key][1], circuits)]
                      for key, label in OUTCOMES if key != "not run" or counts[key][1]]) + "\n")
    kinds = {"open": tally(opens, results, limits), "short": tally(shorts, results, limits)}
    out.append("The same totals are split by kind in the table below, in distinct circuits.\n")
    out.append(table(["Outcome", "Opens", "Shorts"],
                     [[label, kinds["open"][key][1], kinds["short"][key][1]]
                      for key, label in OUTCOMES if key != "not run" or counts[key][1]]) + "\n")
    paper, percent, catastrophic = PAPER
    out.append(f"The three checks together catch {share(counts['any'][0], total)} of the {total} listed faults "
               f"and {share(counts['any'][1], circuits)} of the {circuits} distinct circuits, against the "
               f"{percent} % of {catastrophic} catastrophic faults that {paper} reports for its own scheme.\n")

    # ---- Misses
    out.append("## 6. Misses\n")
    missed = [fault for fault in listed if outcome(results[fault.name], limits)[0] == "missed"]
    if missed:
        out.append("Every missed fault is given in the table below with its figures in mV, the check that came "
                   "nearest to its limit (the figure's share of it) and the reason written in "
                   "benches/coverage_reasons.toml.\n")
        rows = []
        for fault in missed:
            figures = results[fault.name]["attempts"][0]["figures"]
            check, part = nearest_check(figures, limits)
            rows.append([fault.name, site_text(fault), number(figures["bootstrap_error_mv"]),
                         number(figures["tester_droop_mv"], 4), number(figures["ordinary_error_mv"]),
                         number(figures["start_level_mv"], 2), f"{check}, {100 * part:.0f} %",
                         reasons.get(fault.name, "no reason recorded")])
        out.append(table(["Fault", "Terminals", "Bootstrap error", "Droop", "Ordinary error", "Start level",
                          "Nearest check", "Reason"], rows) + "\n")
    else:
        out.append("No fault that ran was missed.\n")

    # ---- Stops
    out.append("## 7. Stopped runs\n")
    stopped = [fault for fault in faults if results[fault.name] and not results[fault.name]["attempts"][0]["complete"]]
    if stopped:
        out.append("Every run that stopped or printed no figure is given in the table below with its retries, "
                   "which change only the copy's [spice] options. The fault is counted as stopped whatever "
                   "its retries show.\n")
        rows = []
        for fault in stopped:
            for attempt in results[fault.name]["attempts"]:
                if attempt["complete"]:
                    checks = caught_by(attempt["figures"], limits)
                    state = "ran through, " + (", ".join(checks) if checks else "missed")
                else:
                    state = stop_text(attempt)
                    if attempt["stop_s"] is not None:
                        state += ", " + coinciding(attempt["stop_s"], RUNS / fault.name / "project")
                figures = attempt["figures"] if attempt["complete"] else {}
                rows.append([fault.name, attempt["options"], state, number(figures.get("margin_mv")),
                             number(figures.get("tester_droop_mv"), 4), number(figures.get("ordinary_error_mv")),
                             " / ".join(attempt["errors"][:2]).replace("|", "/")])
        out.append(table(["Fault", "Options", "Outcome", "Margin", "Droop", "Ordinary error", "Log"], rows) + "\n")
    else:
        out.append("No run stopped.\n")

    not_run = [fault.name for fault in listed if results[fault.name] is None]
    if not_run:
        out.append("## 8. Faults not run\n")
        out.append(f"These faults have no result in build/coverage and are counted as not run: "
                   f"{', '.join(not_run)}.\n")

    path.write_text("\n".join(out))
    stale = sorted(name for name in reasons if name not in {fault.name for fault in missed})
    return healthy_state, stale


# ---- Command line ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Single open and short coverage of the bootswitch")
    parser.add_argument("--cores", type=int, default=3, help="simulations at once, one core each")
    parser.add_argument("--only", action="append", default=[], metavar="FAULT",
                        help="run this fault alone (repeatable) and keep the other runs")
    parser.add_argument("--record-only", action="store_true", help="rewrite the record from runs already made")
    parser.add_argument("--list", action="store_true", help="print the fault list and stop")
    options = parser.parse_args()

    try:
        text = CELL_FILE.read_text()
        faults = fault_list(text)
        limits = read_limits()
        reasons = read_reasons(faults)
        names = {fault.name: fault for fault in faults}
        unknown = [name for name in options.only if name not in names]
        if unknown:
            raise CoverageError(f"no fault named {', '.join(unknown)}")
        if options.cores < 1:
            raise CoverageError("--cores must be at least 1")

        if options.list:
            for fault in faults:
                print(f"{fault.name:24} {fault.kind:8} {'-'.join(fault.nets):14} {site_text(fault)}")
            return 0

        failures = []
        if not options.record_only:
            chosen = [names[name] for name in options.only] if options.only else faults
            invocation = "python3 benches/coverage.py " + " ".join(sys.argv[1:])
            failures = run_all(chosen, text, options.cores, bool(options.only), invocation.strip())
        if not RUN_LIST.exists():
            raise CoverageError(f"no runs in {RUNS}: run without --record-only first")
        runs = json.loads(RUN_LIST.read_text())
        healthy, stale = write_record(faults, limits, reasons, runs)
    except (OSError, CoverageError, VariantError) as error:
        sys.exit(f"coverage: {error}")

    for failure in failures:
        print(f"coverage: {failure}", file=sys.stderr)
    for name in stale:
        print(f"coverage: {REASONS_FILE.name} gives a reason for {name}, which is not a miss", file=sys.stderr)
    print(f"coverage: wrote {RECORD_FILE.relative_to(ROOT)}, healthy reference {healthy}")
    return 1 if failures or healthy != "passes" else 0


if __name__ == "__main__":
    sys.exit(main())
