#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# boostsweep.py: boost capacitor sweep against the converter rows
# ------------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import datetime
import hashlib
import itertools
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import variant  # noqa: E402

ROOT = variant.ROOT

# ---- Sweep -------------------------------------------------------------------

FRACTIONS = (1.0, 0.5, 0.35, 0.25, 0.15, 0.08, 0.0)
CELL = "bootswitch_boost"
CASES = {
    "both":   ("XBSP", "XBSN", "XBSR"),
    "p_side": ("XBSP",),
}
CASE_WORDS = {"both": "both sides", "p_side": "P side alone"}
CASE_PLACES = {"both": "on both sides", "p_side": "on the P side alone"}
FIRST = {"both": 1.0, "p_side": 0.5}

# Each lot is a corner's process and passives at the tester's 1.08 V. The slow
# corners are at 1.08 V already.
LOTS = {
    "slow":    (("slow_1p08V_m40C", "slow_1p08V_85C"), ()),
    "typical": (("typ_1p20V_25C",), ("vdd=1.08", "temp=-40,85")),
    "fast":    (("fast_1p32V_85C",), ("vdd=1.08", "temp=-40,85")),
}
LOT_WORDS = {"slow": "slow (ss, wcs)", "typical": "typical (tt)", "fast": "fast (ff, bcs)"}

ROWS = ("function", "sfdr", "settling", "droop")
CONFIG = "signoff/agahold.toml"
LIMITS = ROOT / "signoff" / "agahold.limits.toml"
SWITCH = ROOT / "circuit" / "bootswitch.spice"

# ---- Retries of a stopped run ------------------------------------------------

RETRIES = {
    "reltol=1e-4": (r"\breltol=\S+", "reltol=1e-4"),
    "method=trap": (r"\bmethod=\S+", "method=trap"),
}
STOP = re.compile(r"timestep too small.*?\btime\s*=\s*([-+0-9.eE]+)", re.I)

# ---- Simulated sources -------------------------------------------------------

SIMULATED = ("agahold_measure/", "benches/lib/", "circuit/", "layout/", "rtl/")


class SweepError(Exception):
    pass


# ==============================================================================
# Limits and figures
# ==============================================================================

@dataclasses.dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1]

    @property
    def text(self):
        if self.minimum is not None and self.maximum is not None:
            words = f"{self.minimum:g} to {self.maximum:g}"
        elif self.minimum is not None:
            words = f"≥ {self.minimum:g}"
        else:
            words = f"≤ {self.maximum:g}"
        return f"{words} {self.unit}".strip()

    def meets(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))


def read_limits(path=LIMITS, rows=ROWS):
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"limits: {error}")
    found = {}
    for entry in entries:
        if entry.get("name") in rows:
            limit = Limit(entry["name"], entry.get("figure", ""), entry.get("min"), entry.get("max"),
                          entry.get("unit", ""))
            if "." not in limit.figure or (limit.minimum is None and limit.maximum is None):
                raise SweepError(f"{path}: row {limit.name} gives no BENCH.NAME figure with a limit")
            found[limit.name] = limit
    missing = [row for row in rows if row not in found]
    if missing:
        raise SweepError(f"{path} has no row {', '.join(missing)}")
    return [found[row] for row in rows]


@dataclasses.dataclass(frozen=True)
class Location:
    corner: str
    changes: tuple = ()

    def __str__(self):
        changes = dict(self.changes)
        words = []
        if "vdd" in changes:
            words.append(f"{changes.pop('vdd'):g} V")
        if "temp" in changes:
            words.append(f"{changes.pop('temp'):g} °C")
        words += [f"{name} = {value:g}" for name, value in changes.items()]
        return self.corner + (f" at {', '.join(words)}" if words else "")


def location(corner, changes):
    return Location(corner, tuple(sorted(changes.items())))


def parse_where(text):
    """The location of a values.csv entry (corner, then NAME=VALUE words)."""
    words = text.split()
    if not words:
        raise SweepError("an entry of values.csv has no location")
    changes = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            changes[name] = float(value)
        except ValueError:
            raise SweepError(f"location '{text}' holds '{word}', no NAME=NUMBER")
    return location(words[0], changes)


def parse_folder(name, corners):
    """The location of a run folder, named CORNER[_NAME_VALUE...]."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return location(corner, {})
        if name.startswith(corner + "_"):
            words = name[len(corner) + 1:].split("_")
            if len(words) % 2:
                break
            try:
                return location(corner, {key: float(value) for key, value in zip(words[::2], words[1::2])})
            except ValueError:
                break
    raise SweepError(f"run folder '{name}' names no corner of {', '.join(corners)}")


def lot_locations(lot):
    corners, at = LOTS[lot]
    sweeps = []
    for setting in at:
        name, _, values = setting.partition("=")
        sweeps.append([(name, float(value)) for value in values.split(",")])
    return [location(corner, dict(combination))
            for corner in corners for combination in itertools.product(*sweeps)]


def read_values(path):
    """{(row, location): value} from a values.csv of signoff."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise SweepError(f"no values file: {error}")
    if not records or records[0][:3] != ["row", "where", "value"]:
        raise SweepError(f"{path} does not start with the header row,where,value")
    values = {}
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(records[0]):
            raise SweepError(f"{path}, line {number}: {len(record)} fields, not {len(records[0])}")
        try:
            value = float(record[2])
        except ValueError:
            raise SweepError(f"{path}, line {number}: value '{record[2]}' is no number")
        if not math.isfinite(value):
            raise SweepError(f"{path}, line {number}: value {record[2]} is not finite")
        values[(record[0], parse_where(record[1]))] = value
    return values


# ---- Verdict of a point ------------------------------------------------------

@dataclasses.dataclass
class Figure:
    value: float
    source: str
    met: bool


@dataclasses.dataclass
class Verdict:
    status: str
    figures: dict
    problems: list


def judge(limits, locations, values, logged=None, problems=()):
    """Each row at each location met, failed or missing, and the point's status.

    A missing figure makes the point an error, never a pass, but a figure that
    did come out of limit still fails the point.
    """
    figures, problems = {}, list(problems)
    for limit in limits:
        for where in locations:
            key = (limit.name, where)
            if values is not None and key in values:
                figures[key] = Figure(values[key], "values", limit.meets(values[key]))
            elif logged and key in logged:
                figures[key] = Figure(logged[key], "log", limit.meets(logged[key]))
            else:
                figures[key] = None
                problems.append(f"no {limit.figure} at {where}")
    if any(figure is not None and not figure.met for figure in figures.values()):
        status = "failed"
    elif problems:
        status = "error"
    else:
        status = "met"
    return Verdict(status, figures, problems)


def largest_failing(points):
    """The largest fraction of (fraction, status) pairs whose status is failed."""
    failing = [fraction for fraction, status in points if status == "failed"]
    return max(failing) if failing else None


def step_above(fraction, fractions=FRACTIONS):
    larger = sorted(step for step in fractions if step > fraction)
    return larger[0] if larger else None


def chosen_case(found):
    """The case that fails at the larger fraction, both sides on a tie."""
    failing = {case: fraction for case, fraction in found.items() if fraction is not None}
    if not failing:
        return None
    largest = max(failing.values())
    return "both" if failing.get("both") == largest else next(case for case in failing if failing[case] == largest)


def descend(fractions, evaluate):
    """Runs the fractions in turn and stops after the first that fails."""
    statuses = []
    for fraction in fractions:
        status = evaluate(fraction)
        statuses.append((fraction, status))
        if status == "failed":
            break
    return statuses


# ---- Run logs ----------------------------------------------------------------

def stop_instant(text):
    found = STOP.search(text)
    if not found:
        return None
    try:
        return float(found.group(1).rstrip(",;:"))
    except ValueError:
        return math.nan


def stop_line(text):
    return next((line.strip() for line in text.splitlines() if STOP.search(line)), "")


def log_errors(text):
    lines = [line.strip() for line in text.splitlines()]
    return [line for line in lines
            if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()][:3]


def logged_figure(text, name):
    value = None
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                value = float(parts[1].split()[0])
            except (IndexError, ValueError):
                pass
    return value


# ==============================================================================
# Runs
# ==============================================================================

def fraction_name(fraction):
    return f"{fraction:.2f}".replace(".", "p")


def point_folder(out, case, fraction):
    return out / f"{case}_{fraction_name(fraction)}"


def git(*arguments, cwd=ROOT):
    result = subprocess.run(["git", *arguments], cwd=cwd, capture_output=True, text=True)
    return result.stdout.rstrip() if result.returncode == 0 else None


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(command, cwd, log, environment=None):
    """Exit code and CPU seconds of one command and the children it waited for."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def stamp():
    return datetime.datetime.now().astimezone().isoformat(timespec="seconds")


def simulated(name):
    return (name.startswith(SIMULATED) or name.startswith("benches/") and name.endswith(".sp")
            or name.startswith("signoff/") and name.endswith(".toml"))


def source_files(folder):
    """The simulated sources of a copy, with the altered cell's placing undone."""
    found = {}
    for directory, subdirectories, files in os.walk(folder):
        subdirectories[:] = [name for name in subdirectories if name not in ("build", "__pycache__")]
        for file in files:
            name = str((Path(directory) / file).relative_to(folder))
            if not simulated(name) or name == f"circuit/{CELL}.spice":
                continue
            text = (Path(directory) / file).read_bytes()
            if name == "circuit/agahold.spice":
                text = re.sub(rb"\n\.include " + CELL.encode() + rb"\.spice(?=\n|$)", b"", text)
                text = re.sub(rb"\b" + CELL.encode() + rb"\b", variant.CELL.encode(), text)
            elif name.endswith(".toml"):
                text = text.replace(f', "{CELL}"'.encode(), b"")
            found[name] = text
    return found


def digest(files):
    hasher = hashlib.sha256()
    for name in sorted(files):
        hasher.update(name.encode() + b"\0" + files[name] + b"\0")
    return hasher.hexdigest()[:12]


# ---- One copy ----------------------------------------------------------------

def make_copy(folder, case, fraction):
    """The project copy of one point, with its record beside the copied files."""
    record = folder / "build" / "sweep" / "copy.json"
    if record.exists():
        made = json.loads(record.read_text())
        if made["case"] == case and made["fraction"] == fraction:
            return made

    print(f"boostsweep: copy {folder.relative_to(ROOT)}", flush=True)
    start, cpu = stamp(), children_cpu()
    cell = variant.renamed(variant.scaled_boost(SWITCH.read_text(), fraction), CELL)
    variant.make_variant(folder, CELL, cell, list(CASES[case]))
    made = {"case": case, "fraction": fraction, "start": start, "end": stamp(), "cpu_s": children_cpu() - cpu}
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(made, indent=1))
    return made


# ---- One lot on one copy -----------------------------------------------------

def lot_command(limits, lot, cores):
    corners, at = LOTS[lot]
    benches = list(dict.fromkeys(limit.bench for limit in limits))
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners)]
    for setting in at:
        command += ["--at", setting]
    return command + ["--samples", "0", "-j", str(cores), "--out", f"build/sweep/{lot}"]


def run_lot(out, limits, case, fraction, lot, cores, tried):
    folder = point_folder(out, case, fraction)
    made = make_copy(folder, case, fraction)
    command = lot_command(limits, lot, cores)
    print(f"boostsweep: {CASE_WORDS[case]} at {fraction:g}, {lot} lot: {' '.join(command)}", flush=True)

    log = folder / "build" / "sweep" / f"{lot}.log"
    start, clock = stamp(), time.monotonic()
    code, cpu = timed(command, folder, log)
    run = {"case": case, "fraction": fraction, "lot": lot, "folder": str(folder.relative_to(ROOT)),
           "command": " ".join(command), "start": start, "wall_s": time.monotonic() - clock,
           "cpu_s": cpu, "exit": code, "copy": made}
    run["retries"] = retry_stops(folder, lot, limits, cores, tried, run_label(run))
    (folder / "build" / "sweep" / f"{lot}.json").write_text(json.dumps(run, indent=1))
    return run


def run_label(run):
    return f"{CASE_WORDS[run['case']]} at {fraction_text(run['fraction'])}, {run['lot']} lot"


def run_folders(folder, lot, limits):
    """{(bench, location): run folder} of one lot's runs."""
    corners = LOTS[lot][0]
    found = {}
    for bench in dict.fromkeys(limit.bench for limit in limits):
        parent = folder / "build" / "sweep" / lot / "spec" / bench
        if parent.is_dir():
            for child in sorted(parent.iterdir()):
                if child.is_dir():
                    found[(bench, parse_folder(child.name, corners))] = child
    return found


# ---- Stopped runs ------------------------------------------------------------
# A stopped run is tried again on its own deck, once with each option below, in
# a folder of its own. The retries only show whether the stop belongs to the
# circuit, so their figures are recorded and never judged.

def retry_deck(text, source, target, option):
    pattern, replacement = RETRIES[option]
    text = text.replace(str(source), str(target))
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if line.lower().startswith(".option"):
            if re.search(pattern, line):
                lines[index] = re.sub(pattern, replacement, line)
            else:
                lines[index] = f"{line} {replacement}"
            return "\n".join(lines)
    raise SweepError(f"{source / 'run.sp'} has no .option line")


def printed_figures(text):
    printed = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and re.fullmatch(r"\w+", parts[0].strip()):
            try:
                printed[parts[0].strip()] = float(parts[1].split()[0])
            except (IndexError, ValueError):
                pass
    return printed


def bench_post(copy, bench):
    with open(copy / CONFIG, "rb") as handle:
        entries = tomllib.load(handle).get("bench", [])
    return next((entry.get("post") for entry in entries if entry.get("name") == bench), None)


def retry_one(copy, lot, bench, source, target, option):
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target, symlinks=True, ignore=shutil.ignore_patterns("run.log*", "post.log*"))
    deck = target / "run.sp"
    deck.write_text(retry_deck(deck.read_text(), source, target, option))

    # ngspice takes the kit's OSDI models from the start-up file that signoff
    # wrote for the lot, so the retry points at the same one.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(copy / "build" / "sweep" / lot / "spice"),
                       PDK="ihp-sg13g2", SIGNOFF_DIR=str(target))
    code, cpu = timed(["ngspice", "-b", str(deck)], target, target / "run.log", environment)
    text = (target / "run.log").read_text(errors="replace")
    result = {"option": option, "folder": str(target.relative_to(ROOT)), "exit": code, "cpu_s": cpu,
              "stop": stop_instant(text), "errors": log_errors(text), "printed": printed_figures(text)}

    post = bench_post(copy, bench)
    if post and code == 0 and result["stop"] is None and not result["errors"]:
        code, cpu = timed(["bash", "-e", "-o", "pipefail", "-c", post], copy, target / "post.log", environment)
        result["cpu_s"] += cpu
        post_text = (target / "post.log").read_text(errors="replace")
        result["post_exit"] = code
        result["printed"] |= printed_figures(post_text)
    return result


def signature(bench, where, text):
    node = re.search(r"trouble with node (\S+)", stop_line(text))
    return f"{bench} {where} {node.group(1) if node else '?'} {stop_instant(text) * 1e9:.0f} ns"


def retry_stops(folder, lot, limits, cores, tried, label, force=False, skip=()):
    """Retries of the stops of one run, each distinct stop once unless forced."""
    jobs, repeats = [], []
    for (bench, where), run in run_folders(folder, lot, limits).items():
        log = run / "run.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        if stop_instant(text) is None:
            continue
        key = signature(bench, where, text)
        entry = {"bench": bench, "where": str(where), "run": str(run.relative_to(ROOT))}
        if entry["run"] in skip:
            continue
        if key in tried and not force:
            repeats.append(entry | {"same_as": tried[key]})
            continue
        tried.setdefault(key, label)
        for option in RETRIES:
            name = f"{run.name}_{option.replace('=', '_')}"
            jobs.append((entry, run, folder / "build" / "sweep" / "retries" / lot / bench / name, option))
    if jobs:
        print(f"boostsweep: {len(jobs) // len(RETRIES)} stopped runs, tried again", flush=True)
        with ThreadPoolExecutor(max_workers=cores) as pool:
            results = list(pool.map(lambda job: retry_one(folder, lot, job[0]["bench"], job[1], job[2], job[3]), jobs))
        repeats += [entry | result for (entry, _, _, _), result in zip(jobs, results)]
    return repeats


# ---- Bench events at an instant ----------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?|\.\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*(?![\w.])", re.I)
SOURCE = re.compile(r"^([vib]\w*)\s.*?\b(pulse|pwl)\s*\((.*)\)", re.I)


def spice_value(text, parameters):
    expression = text.strip().strip("{}'")
    expression = NUMBER.sub(lambda match: repr(float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)),
                            expression)
    return float(eval(expression, {"__builtins__": {}}, dict(parameters)))


def deck_parameters(lines):
    parameters = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                try:
                    parameters[name.lower()] = spice_value(value, parameters)
                except Exception:
                    pass
    return parameters


def source_events(kind, words, end):
    """(breakpoints, ramps) of a pulse or pwl source up to the instant END."""
    if kind == "pwl":
        points = list(zip(words[::2], words[1::2]))
        ramps = [(start, stop) for (start, low), (stop, high) in zip(points, points[1:]) if low != high]
        return [time for time, _ in points], ramps
    low, high, delay, rise, fall, width, period = (words + [0.0] * 7)[:7]
    edges, start = [], delay
    while start <= end + (period or 0) and len(edges) < 100000:
        edges += [start, start + rise, start + rise + width, start + rise + width + fall]
        if not period:
            break
        start += period
    return edges, []


def bench_events(deck, instant, window=1e-9):
    """The bench's sources that ramp at the instant or change within a nanosecond of it."""
    if not deck.exists():
        return ["no deck"]
    lines = deck.read_text(errors="replace").splitlines()
    parameters = deck_parameters(lines)
    found = []
    for line in lines:
        match = SOURCE.match(line.strip())
        if not match:
            continue
        name, kind = match.group(1).upper(), match.group(2).lower()
        try:
            words = [spice_value(word, parameters) for word in re.findall(r"\{[^}]*\}|[^\s{}]+", match.group(3))]
        except Exception:
            found.append(f"{name}: its {kind} could not be evaluated")
            continue
        breakpoints, ramps = source_events(kind, words, instant)
        for start, stop in ramps:
            if start < instant < stop:
                found.append(f"{name} ramps from {instant_text(start)} to {instant_text(stop)}")
        near = [time for time in breakpoints if abs(time - instant) <= window]
        if near:
            found.append(f"{name} has a {kind} breakpoint at {instant_text(near[0])}")
    return found or ["no pulse or pwl source changes within 1 ns"]


# ==============================================================================
# Evaluation of a run
# ==============================================================================

SIGNOFF_ROW = re.compile(r"^row (\w+), ([a-z ]+):")


def evaluate(run, limits):
    """Verdict of one lot on one copy, with its stops and signoff's own row verdicts."""
    folder = ROOT / run["folder"]
    lot = run["lot"]
    locations = lot_locations(lot)
    problems = []

    log_path = folder / "build" / "sweep" / f"{lot}.log"
    output = log_path.read_text(errors="replace") if log_path.exists() else ""
    if not output:
        problems.append("no output of signoff sim")

    try:
        values = read_values(folder / "build" / "sweep" / lot / "spec" / "values.csv")
    except SweepError as error:
        values = None
        problems.append(str(error))

    folders = run_folders(folder, lot, limits)
    logged, stops = {}, []
    for limit in limits:
        for where in locations:
            run_folder = folders.get((limit.bench, where))
            log = run_folder / "run.log" if run_folder else None
            if log is None or not log.exists():
                continue
            text = log.read_text(errors="replace")
            post = log.parent / "post.log"
            text += "\n" + post.read_text(errors="replace") if post.exists() else ""
            instant = stop_instant(text)
            if instant is not None:
                if not any(stop["bench"] == limit.bench and stop["where"] == str(where) for stop in stops):
                    stops.append({"bench": limit.bench, "where": str(where), "instant": instant,
                                  "line": stop_line(text), "events": bench_events(log.parent / "run.sp", instant),
                                  "run": str(log.parent.relative_to(ROOT))})
                continue
            if not log_errors(text):
                value = logged_figure(text, limit.quantity)
                if value is not None and math.isfinite(value):
                    logged[(limit.name, where)] = value

    verdict = judge(limits, locations, values, logged, problems)

    # Exit 1 stands for a missed row only when every figure came out.
    if run["exit"] not in (0, 1) or (run["exit"] == 1 and verdict.status != "failed"):
        verdict.problems.append(f"signoff sim exited with {run['exit']}")
    if run["exit"] == 0 and verdict.status == "failed":
        verdict.problems.append("signoff sim exited with 0 although a row failed")

    said = {}
    for line in output.splitlines():
        match = SIGNOFF_ROW.match(line)
        if match:
            said[match.group(1)] = match.group(2).replace(" on the schematic", "").strip()
    for limit in limits:
        figures = [verdict.figures[(limit.name, where)] for where in locations]
        if said.get(limit.name) in ("met", "missed") and all(figure and figure.source == "values" for figure in figures):
            ours = "met" if all(figure.met for figure in figures) else "missed"
            if ours != said[limit.name]:
                verdict.problems.append(f"signoff says {limit.name} {said[limit.name]}, the limits read say {ours}")

    if verdict.problems and verdict.status == "met":
        verdict.status = "error"
    return verdict, stops, said


def extracted_cells(run):
    for cells in sorted((ROOT / run["folder"] / "build" / "sweep" / run["lot"] / "spec").glob("*/*/cells.spice")):
        return {line[2:].split(",")[0].strip() for line in cells.read_text(errors="replace").splitlines()
                if line.startswith("* ") and line.endswith("extracted by Magic")}
    return set()


def netlists(run):
    """{instance: (cell, netlist)} of a copy, from its top level and a deck's cells."""
    folder = ROOT / run["folder"]
    top = (folder / "circuit" / "agahold.spice").read_text()
    used = {}
    for line in top.splitlines():
        words = line.split()
        if words and words[0] in variant.INSTANCES:
            used[words[0]] = next((word for word in words if word in (variant.CELL, CELL)), "?")
    extracted = extracted_cells(run)
    return {name: (cell, "extracted layout" if cell in extracted else "schematic") for name, cell in used.items()}


def boost_line(run):
    cell = ROOT / run["folder"] / "circuit" / f"{CELL}.spice"
    if not cell.exists():
        return "no cell"
    for line in cell.read_text().splitlines():
        if line.startswith("XCB") or line.startswith("* XCB"):
            words = line.split("$")[0].split()
            return "open" if line.startswith("*") else " ".join(word for word in words if word.startswith(("w=", "l=")))
    return "no XCB"


# ==============================================================================
# Record
# ==============================================================================

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def area_text(fraction):
    return "an open capacitor" if fraction == 0 else f"{fraction:g} of the area"


def fraction_text(fraction):
    return "0 (open)" if fraction == 0 else f"{fraction:g}"


def figure_text(figure):
    if figure is None:
        return "no figure"
    text = f"{figure.value:.4g}" + " (log)" * (figure.source == "log")
    return text if figure.met else f"**{text} failed**"


def location_result(figures):
    if any(figure and not figure.met for figure in figures):
        return "failed"
    return "met" if all(figures) else "error"


def instant_text(seconds):
    return f"{seconds * 1e6:.4g} µs" if abs(seconds) >= 1e-6 else f"{seconds * 1e9:.4g} ns"


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def write_record(state, limits, doc):
    runs = state["runs"]
    evaluated = [(run, *evaluate(run, limits)) for run in runs]
    total_cpu = sum(run["cpu_s"] + sum(retry["cpu_s"] for retry in run["retries"]) for run in runs)
    copies = {}
    for run in runs:
        copies.setdefault(run["folder"], run["copy"])
    total_cpu += sum(copy["cpu_s"] for copy in copies.values())

    out = ["# agahold boost capacitor sweep\n"]
    out.append("This file is generated by benches/boostsweep.py (`make boostsweep`) from the runs under "
               f"{state['out']}. Edit the script and run it again, never this file.\n")

    # ---- Design
    out.append("## 1. Design\n")
    out.append("The boost capacitor XCB of the bootstrapped switch is a 23 µm square cap_cmim of 0.79 pF. "
               "It is swept here in area, down to an open capacitor, to find how weak it can become before "
               "a row that the converter feels fails at the tester's 1.08 V. The bootstrap check in test "
               "mode must catch every capacitor weaker than that.\n")
    out.append("Each point is a copy of the project made by benches/variant.py. The switch's schematic is "
               f"renamed {CELL}, its XCB is scaled to the fraction of the area (each side by the square "
               "root of the fraction, a comment line left in place of XCB when open), and the cell is given to the "
               "instances of the case. The other instances keep the extracted layout of the drawn switch. "
               "The fraction 1 is the unaltered schematic under the new name, so every point of the "
               "both-sides case is compared with a schematic cell. The cases are given in the table below, "
               "read from each copy's top level and the cells of its decks.\n")
    case_rows = []
    for case in CASES:
        first = next((run for run in runs if run["case"] == case), None)
        if first is None:
            case_rows.append([CASE_WORDS[case]] + ["not run"] * len(variant.INSTANCES))
            continue
        used = netlists(first)
        case_rows.append([CASE_WORDS[case]] + [f"{used[name][0]} ({used[name][1]})" if name in used else "?"
                                               for name in variant.INSTANCES])
    out.append(table(["Case", *variant.INSTANCES], case_rows) + "\n")
    drawn = sorted(set().union(*(extracted_cells(run) for run in runs)) - {variant.CELL}) if runs else []
    out.append(f"Beside the switches, {', '.join(drawn) or 'no block'} is simulated from its extracted layout "
               "(capacitance only) and every other block from its schematic. The boost capacitor of each point "
               "is given in the table below, as written in the copy's cell.\n")
    sizes = {}
    for run in runs:
        sizes.setdefault(run["fraction"], boost_line(run))
    out.append(table(["Fraction of the area", "XCB"],
                     [[fraction_text(fraction), sizes[fraction]] for fraction in sorted(sizes, reverse=True)]) + "\n")
    out.append("The rows and their limits are the specification's, read from the locked limits "
               f"({LIMITS.relative_to(ROOT)}), and are given in the table below.\n")
    out.append(table(["Row", "Figure", "Limit"], [[limit.name, f"`{limit.figure}`", limit.text] for limit in limits]) + "\n")
    out.append("Each lot is a corner's process and passives, run at 1.08 V as given in the table below.\n")
    lot_rows = []
    for lot, (corners, at) in LOTS.items():
        lot_rows.append([LOT_WORDS[lot], ", ".join(corners), " ".join(f"--at {setting}" for setting in at) or "none"])
    out.append(table(["Lot", "Corners", "Settings"], lot_rows) + "\n")
    out.append("The slow lot, where the rows lie closest to their limits, is run first. Both sides are run "
               "from 1 downwards and the P side alone from 0.5 downwards, and each case stops at the first "
               "fraction at which a row fails at either corner. The typical and fast lots are then run at "
               "that fraction and the step above it, for the case that fails at the larger fraction (both "
               "sides on a tie). A run that stopped, gave no figure or exited unexpectedly makes its point an "
               "error, which is neither a pass nor a fail of the row.\n")

    # ---- Runs
    out.append("## 2. Runs\n")
    wall = state.get("wall_s")
    sources = {folder: source_files(ROOT / folder) for folder in copies}
    first = next(iter(sources.values()), {})
    out.append("The sweep that gave every figure below is described in the table below.\n")
    out.append(table(["Item", "Value"], [
        ["Command", f"`{state['command']}`"],
        ["Commit at the start", state["commit"]],
        ["Working tree at the start", state["tree"]],
        ["Digest of the simulated sources, first copy", digest(first)],
        ["Cores", state["cores"]],
        ["Start", state["start"]],
        ["Wall time (min)", minutes(wall) if wall is not None else "not finished"],
        ["CPU time, runs, copies and retries (min)", minutes(total_cpu)],
    ]) + "\n")
    differing = {}
    for folder, files in sources.items():
        changed = sorted(name for name in set(files) | set(first) if files.get(name) != first.get(name))
        if changed:
            differing[folder] = changed
    words = ("The simulated sources are the circuits, the decks and their library, the configurations, the "
             "layout script, the logic and the measurement package, read with the altered cell's placing undone. "
             "The first copy was made at the start of the sweep.")
    if not differing:
        out.append(f"{words} Every copy holds the same simulated sources as the first.\n")
    else:
        out.append(f"{words} The tree was changed during the sweep, and the copies below hold simulated "
                   "sources that differ from the first.\n")
        out.append(table(["Copy", "Files that differ from the first copy"],
                         [[f"`{folder}`", ", ".join(f"`{name}`" for name in names)]
                          for folder, names in differing.items()]) + "\n")
    out.append("Each run is one `signoff sim` in its copy, with the command below, where CORNERS and "
               "SETTINGS are the lot's (section 1) and LOT is its name.\n")
    benches = " ".join(dict.fromkeys(limit.bench for limit in limits))
    out.append(f"```\nsignoff sim {CONFIG} {benches} --corner CORNERS [SETTINGS] --samples 0 "
               f"-j {state['cores']} --out build/sweep/LOT\n```\n")
    out.append("The runs are given in the table below, in the order in which they were made. The CPU time is "
               "that of signoff and its simulations, without the copy.\n")
    run_rows = []
    for number, (run, verdict, stops, _) in enumerate(evaluated, 1):
        run_rows.append([number, CASE_WORDS[run["case"]], fraction_text(run["fraction"]), LOT_WORDS[run["lot"]],
                         f"`{run['folder']}`", run["start"], minutes(run["wall_s"]), minutes(run["cpu_s"]),
                         run["exit"], verdict.status])
    out.append(table(["Run", "Case", "Fraction", "Lot", "Copy", "Start", "Wall (min)", "CPU (min)", "Exit", "Result"],
                     run_rows) + "\n")

    # ---- Figures
    section = 3
    for lots, title in ((("slow",), "Slow lot"), (("typical", "fast"), "Typical and fast lots")):
        chosen = [item for item in evaluated if item[0]["lot"] in lots]
        out.append(f"## {section}. Figures, {title.lower()}\n")
        section += 1
        if not chosen:
            out.append("No run was made on these lots.\n")
            continue
        out.append("The figures of every point are given in the table below. A figure outside its row's limit "
                   "is marked failed, a figure that signoff did not keep (because another run of the row "
                   "stopped) is read from its run's log and marked (log), and no figure means that its run "
                   "gave none.\n")
        rows = []
        for run, verdict, _, _ in chosen:
            for where in lot_locations(run["lot"]):
                figures = [verdict.figures[(limit.name, where)] for limit in limits]
                rows.append([CASE_WORDS[run["case"]], fraction_text(run["fraction"]), str(where),
                             *map(figure_text, figures), location_result(figures)])
        header = ["Case", "Fraction", "Corner"] + [f"{limit.name} ({limit.unit})" for limit in limits] + ["Result"]
        out.append(table(header, rows) + "\n")
        problems = [(run, problem) for run, verdict, _, _ in chosen for problem in verdict.problems]
        if problems:
            out.append("The runs below gave a point no verdict of its own, so the point is an error.\n")
            out.append(table(["Case", "Fraction", "Lot", "Problem"],
                             [[CASE_WORDS[run["case"]], fraction_text(run["fraction"]), run["lot"], problem]
                              for run, problem in problems]) + "\n")

    # ---- Fraction found
    out.append(f"## {section}. Fraction found and defect to catch\n")
    section += 1
    found = {}
    summary = []
    for lot in LOTS:
        for case in CASES:
            points = [(run["fraction"], verdict.status) for run, verdict, _, _ in evaluated
                      if run["lot"] == lot and run["case"] == case]
            if not points:
                continue
            largest = largest_failing(points)
            if lot == "slow":
                found[case] = largest
            failed_rows = ""
            if largest is not None:
                verdict = next(verdict for run, verdict, _, _ in evaluated
                               if run["lot"] == lot and run["case"] == case and run["fraction"] == largest)
                failed_rows = ", ".join(dict.fromkeys(f"{name} at {where}" for (name, where), figure
                                                      in verdict.figures.items() if figure and not figure.met))
            summary.append([LOT_WORDS[lot], CASE_WORDS[case],
                            ", ".join(fraction_text(fraction) for fraction, _ in sorted(points, reverse=True)),
                            fraction_text(largest) if largest is not None else "none",
                            failed_rows or "none"])
    out.append("The largest fraction at which a row fails is given for each case and lot in the table below, "
               "among the fractions run.\n")
    out.append(table(["Lot", "Case", "Fractions run", "Largest failing fraction", "Rows failed there"], summary) + "\n")
    case = chosen_case(found)
    slow_points = [(run["fraction"], verdict.status) for run, verdict, _, _ in evaluated if run["lot"] == "slow"]
    if case is None:
        reached = [fraction for fraction, _ in slow_points if fraction == 0]
        errors = sorted({fraction for fraction, status in slow_points if status == "error"}, reverse=True)
        words = "down to an open boost capacitor" if reached else "at the fractions run, which stop short of an open capacitor"
        out.append(f"No row failed on the slow lot {words}, so the sweep finds no boost capacitor too weak for "
                   "these rows at 1.08 V and gives no defect to catch.")
        if errors:
            out.append(f"The points at {', '.join(map(fraction_text, errors))} are errors, so this holds only "
                       "for the figures that came out.")
        out.append("\n")
    else:
        largest = found[case]
        above = step_above(largest)
        if above is None:
            out.append(f"A row failed already at the unaltered schematic ({CASE_WORDS[case]}, fraction 1), "
                       "so the sweep gives no step above it and no defect to catch.\n")
        else:
            out.append(f"The {CASE_WORDS[case]} case fails first, at {area_text(largest)} on "
                       f"the slow lot. With one step of margin, the defect that the bootstrap check must catch "
                       f"is the boost capacitor at {fraction_text(above)} of its area ({sizes.get(above, '')}) "
                       f"{CASE_PLACES[case]}. Its figures are given in the table below.\n")
            rows, unresolved = [], []
            for run, verdict, _, _ in evaluated:
                if run["case"] == case and run["fraction"] == above:
                    if verdict.status == "error":
                        unresolved.append(LOT_WORDS[run["lot"]])
                    for where in lot_locations(run["lot"]):
                        figures = [verdict.figures[(limit.name, where)] for limit in limits]
                        rows.append([str(where), *map(figure_text, figures), location_result(figures)])
            out.append(table(["Corner"] + [f"{limit.name} ({limit.unit})" for limit in limits] + ["Result"], rows) + "\n")
            if unresolved:
                out.append(f"The point is an error on the {' and '.join(unresolved)} lot, where a run stopped "
                           "(section 6), so its figures there are incomplete.\n")
        other = [name for name in CASES if name != case and found.get(name) is not None]
        for name in other:
            out.append(f"The {CASE_WORDS[name]} case first fails at {area_text(found[name])} on the slow lot.\n")
        for name in CASES:
            if name in found and found[name] is None:
                out.append(f"The {CASE_WORDS[name]} case failed no row on the slow lot at any fraction run.\n")

    # ---- Stops
    out.append(f"## {section}. Stopped runs\n")
    stopped = [(run, stop) for run, _, stops, _ in evaluated for stop in stops]
    if not stopped:
        out.append("No run stopped.\n")
    else:
        out.append("The runs below stopped with a timestep too small. A stopped deck was run again once "
                   "with reltol=1e-4 and once with method=trap, in a folder of its own, and the outcome of "
                   "each retry is given beside it. A stop with the bench, corner, node and instant (to the "
                   "nanosecond) of one already tried was not tried again, except at the fraction found and "
                   "the step above it. The retries are not judged against the limits, and their figures come "
                   "from the deck and the bench's post.\n")
        rows = []
        for run, stop in stopped:
            retries = [retry for retry in run["retries"] if retry["bench"] == stop["bench"] and retry["where"] == stop["where"]]
            words = []
            for retry in retries:
                if "same_as" in retry:
                    words.append(f"not tried again, the same stop as at {retry['same_as']}")
                elif retry["stop"] is not None:
                    words.append(f"{retry['option']}: stopped at {instant_text(retry['stop'])}")
                elif retry["exit"] != 0 or retry["errors"]:
                    words.append(f"{retry['option']}: exit {retry['exit']}, {'; '.join(retry['errors']) or 'no error line'}")
                else:
                    shown = ", ".join(f"{name} = {value:.4g}" for name, value in retry["printed"].items()
                                      if name.endswith(("_mv", "_db")))
                    words.append(f"{retry['option']}: ran through" + (f" ({shown})" if shown else ""))
            node = re.search(r"trouble with node \S+", stop["line"])
            rows.append([CASE_WORDS[run["case"]], fraction_text(run["fraction"]), stop["bench"], stop["where"],
                         instant_text(stop["instant"]), node.group(0) if node else stop["line"],
                         "<br>".join(stop.get("events", [])), "<br>".join(words) or "not tried"])
        out.append(table(["Case", "Fraction", "Bench", "Corner", "Instant", "ngspice", "Bench events at the instant",
                          "Retries"], rows) + "\n")
        out.append("The run folder of each stop is `spec/BENCH/CORNER` under the lot's folder in its copy, and "
                   "each retry lies under `build/sweep/retries` there.\n")

    doc.write_text("\n".join(out))
    return all(verdict.status != "error" for _, verdict, _, _ in evaluated)


# ==============================================================================
# Sweep
# ==============================================================================

def tree_state():
    changed = git("status", "--porcelain", "--untracked-files=all")
    if changed is None:
        return "unknown (git status failed)"
    names = [line[3:] for line in changed.splitlines() if not line[3:].startswith("build/")]
    day = datetime.date.today().isoformat()
    if not names:
        return f"clean, as committed ({day})"
    return f"working tree of {day}, with changes in " + ", ".join(f"`{name}`" for name in names)


def save(state):
    (ROOT / state["out"] / "sweep.json").write_text(json.dumps(state, indent=1))


def sweep(out, limits, cores, command):
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    state = {"out": str(out.relative_to(ROOT)), "command": command, "commit": git("rev-parse", "--short", "HEAD"),
             "tree": tree_state(), "cores": cores, "start": stamp(),
             "runs": [], "tried": {}}
    clock = time.monotonic()
    save(state)

    def point(case, lot):
        def run(fraction):
            result = run_lot(out, limits, case, fraction, lot, cores, state["tried"])
            state["runs"].append(result)
            save(state)
            verdict = evaluate(result, limits)[0]
            print(f"boostsweep: {CASE_WORDS[case]} at {fraction:g}, {lot} lot: {verdict.status}", flush=True)
            for problem in verdict.problems:
                print(f"boostsweep:   {problem}", flush=True)
            return verdict.status
        return run

    found = {}
    for case in CASES:
        fractions = [fraction for fraction in FRACTIONS if fraction <= FIRST[case]]
        found[case] = largest_failing(descend(fractions, point(case, "slow")))

    case = chosen_case(found)
    if case is not None:
        targets = [fraction for fraction in (step_above(found[case]), found[case]) if fraction is not None]
        for lot in ("typical", "fast"):
            for fraction in targets:
                point(case, lot)(fraction)

        # A repeated stop is tried again once, except at the points that set
        # the result, whose every stop is tried.
        for run in state["runs"]:
            if run["case"] == case and run["fraction"] in targets and any("same_as" in retry for retry in run["retries"]):
                folder = ROOT / run["folder"]
                kept = [retry for retry in run["retries"] if "same_as" not in retry]
                run["retries"] = kept + retry_stops(folder, run["lot"], limits, cores, state["tried"], run_label(run),
                                                    force=True, skip={retry["run"] for retry in kept})
                (folder / "build" / "sweep" / f"{run['lot']}.json").write_text(json.dumps(run, indent=1))
                save(state)

    state["wall_s"] = time.monotonic() - clock
    save(state)
    return state


def main():
    parser = argparse.ArgumentParser(description="Sweep of the boost capacitor against the converter rows")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "boostsweep", help="folder of the copies")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "boostsweep.md", help="record to write")
    parser.add_argument("--cores", type=int, default=3, help="signoff's -j, and retries at once")
    parser.add_argument("--command", default="make boostsweep", help="command named in the record")
    parser.add_argument("--record-only", action="store_true", help="rewrite the record from the runs made")
    options = parser.parse_args()
    out = options.out.resolve()
    if not out.is_relative_to(ROOT / "build"):
        sys.exit(f"boostsweep: {out} lies outside {ROOT / 'build'}")
    if options.cores < 1:
        sys.exit("boostsweep: --cores must be 1 or more")

    try:
        limits = read_limits()
        if options.record_only:
            state = json.loads((out / "sweep.json").read_text())
        else:
            state = sweep(out, limits, options.cores, options.command)
        complete = write_record(state, limits, options.doc.resolve())
    except (OSError, json.JSONDecodeError, SweepError, variant.VariantError) as error:
        sys.exit(f"boostsweep: {error}")
    print(f"boostsweep: {options.doc} written")
    if not complete:
        print("boostsweep: some points are errors, see the record", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
