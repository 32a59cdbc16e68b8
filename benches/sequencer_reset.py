#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sequencer_reset.py: unknown sequencer outputs after reset, in Icarus
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

# ---- Project files -----------------------------------------------------------

ROOT = Path.cwd()
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "benches" / "sequencer_reset_tb.sv"
TOP = "sequencer_reset_tb"

# vvp exits with 0 after $error, so its message lines are looked for as well.
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL|Error|Fatal)\b|^VCD Error|^\S+:\d+: error", re.M)


class BenchError(Exception):
    pass


# ---- Icarus ------------------------------------------------------------------

def run_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_image(sources, top, image, parameters=(), options=()):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"there is no file {source}")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *options]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(source) for source in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH") from None
    if done.returncode or not Path(image).is_file():
        message = (done.stderr or done.stdout).strip().splitlines()
        raise BenchError(f"iverilog failed on {top}: {message[0] if message else f'exit code {done.returncode}'}")


def simulate(image, log, arguments=()):
    try:
        done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True,
                              cwd=Path(log).parent)
    except FileNotFoundError:
        raise BenchError("vvp is not on PATH") from None
    printed = done.stdout + done.stderr
    Path(log).write_text(printed)
    errors = SIMULATOR_ERROR.findall(printed)
    if done.returncode or errors:
        cause = f"{len(errors)} error lines" if errors else f"exit code {done.returncode}"
        raise BenchError(f"vvp {Path(image).name} failed ({cause}); see {log}")
    return printed


def printed_value(printed, name, where):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(.*?)\s*$", printed)
    if len(found) != 1:
        raise BenchError(f"{where}: '{name} = ...' is printed {len(found)} times, not once")
    return found[0]


def count(printed, name, where):
    text = printed_value(printed, name, where)
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{where}: '{name} = {text}' is not a count")
    return int(text)


def number(printed, name, where):
    text = printed_value(printed, name, where)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{where}: '{name} = {text}' is not a number") from None


# ---- Bench -------------------------------------------------------------------

def main():
    folder = run_folder("sequencer_reset")
    image = folder / "sequencer_reset.vvp"
    log = folder / "sequencer_reset.log"

    compile_image([RTL, BENCH], TOP, image)
    printed = simulate(image, log)
    points = count(printed, "points", log)
    unknown = count(printed, "unknown_outputs", log)
    if points == 0:
        raise BenchError(f"{log}: the bench read the outputs at no point")

    for line in printed.splitlines():
        if line.startswith("unknown "):
            print(line)
    print(f"outputs read at {points} points")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"sequencer_reset: {error}", file=sys.stderr)
        sys.exit(1)
