#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# records.py: long spectrum and ramp records of the model
# ------------------------------------------------------------------------------

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from agahold_measure import MeasureError, folded_bin, sfdr_db  # noqa: E402
from agahold_measure.spectrum import dominant_bin, largest_spur_bin, sndr_db  # noqa: E402

# ---- Project files -----------------------------------------------------------

MODEL = ROOT / "model" / "agahold_model.sv"
BENCH = ROOT / "model" / "records_tb.sv"
PARAMETERS = ROOT / "model" / "params"

# ---- Records -----------------------------------------------------------------
# 1987 is the prime bin nearest 0.96875 MHz in 4096 samples at 2 MS/s.

CORNERS = ("typ_1p20V_25C", "slow_1p08V_m40C", "slow_1p08V_85C", "fast_1p32V_85C")
SAMPLE_RATE = 2e6
SINE_SAMPLES = 4096
SINE_BIN = 1987
RAMP_SAMPLES = 2048
FULL_SCALE = 0.5                  # differential amplitude, V
HARMONIC_LIMIT = 20

# ---- Noise -------------------------------------------------------------------
# The noise bench's figure at typ_1p20V_25C (.noise of the held state plus
# 2kT/(beta*Cs), schematic with the extracted drawn blocks, CI run on commit
# 61bd6d6). Every corner uses it, because no other corner has one.

NOISE_V = 131.74e-6
NOISE_SEED = 1

# ---- Document ----------------------------------------------------------------

MODEL_AGREEMENT = ("0.20 to 0.42 mV rms over the four corners, 16 samples each, in the model bench runs of "
                   "`make params` on the circuit of commit 7395132")


class RecordError(Exception):
    pass


# ---- Samples -----------------------------------------------------------------

def corner_vdd(corner):
    found = re.fullmatch(r"[a-z]+_(\d)p(\d+)V_m?\d+C", corner)
    if not found:
        raise RecordError(f"corner {corner} names no supply (as in typ_1p20V_25C)")
    return float(f"{found.group(1)}.{found.group(2)}")


def read_samples(path, count):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such sample file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 3:
            raise RecordError(f"{path}:{number}: {len(fields)} fields, not track, input and held value")
        try:
            track, value_in, value_held = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: cannot read '{text[:40]}'") from None
        if not (math.isfinite(value_in) and math.isfinite(value_held)):
            raise RecordError(f"{path}:{number}: non-finite value")
        if rows and track != rows[-1][0] + 1:
            raise RecordError(f"{path}:{number}: track {track} does not follow track {rows[-1][0]}")
        rows.append((track, value_in, value_held))
    if len(rows) != count:
        raise RecordError(f"{path}: {len(rows)} samples, not {count}")
    data = numpy.array(rows)
    return data[:, 1], data[:, 2]


# ---- Figures -----------------------------------------------------------------

def harmonic_order(length, signal_bin, spur):
    for order in range(2, HARMONIC_LIMIT + 1):
        if folded_bin(length, signal_bin, order) == spur:
            return order
    return None


def spectrum_figures(held, signal_bin, noise_v, seed):
    held = numpy.asarray(held, dtype=float)
    if dominant_bin(held) != signal_bin:
        raise RecordError(f"the largest bin is {dominant_bin(held)}, not the signal's {signal_bin}")
    spur = largest_spur_bin(held, signal_bin)
    noise = numpy.random.default_rng(seed).normal(0.0, noise_v, held.size)
    return {"sfdr_db": sfdr_db(held, signal_bin),
            "spur_bin": spur,
            "spur_order": harmonic_order(held.size, signal_bin, spur),
            "sndr_db": sndr_db(held + noise, signal_bin),
            "sndr_clean_db": sndr_db(held, signal_bin)}


def ramp_figures(sampled, held):
    sampled = numpy.asarray(sampled, dtype=float)
    error = numpy.asarray(held, dtype=float) - sampled
    if sampled.size < 3 or numpy.ptp(sampled) == 0.0:
        raise RecordError("the ramp needs at least three samples at different inputs")
    slope, offset = numpy.polyfit(sampled, error, 1)
    residual = error - (offset + slope * sampled)
    return {"error_max_v": float(numpy.max(numpy.abs(error))),
            "error_rms_v": float(numpy.sqrt(numpy.mean(error ** 2))),
            "inl_v": float(numpy.max(numpy.abs(residual)))}


def spur_name(figures):
    if figures["spur_order"] is None:
        return f"bin {figures['spur_bin']}"
    return f"HD{figures['spur_order']}"


# ---- Icarus ------------------------------------------------------------------

def run_record(folder, corner, record, samples):
    parameters = PARAMETERS / f"{corner}.txt"
    if not parameters.is_file():
        raise RecordError(f"there is no parameter file {parameters}")
    image = folder / f"{record}.vvp"
    output = folder / f"{record}.txt"
    compile_command = ["iverilog", "-g2012", "-o", str(image),
                       f'-DPARAMETER_FILE="{parameters}"', f'-DSAMPLE_FILE="{output}"',
                       f'-Precords_tb.RECORD="{record}"', f"-Precords_tb.SAMPLES={samples}",
                       f"-Precords_tb.VDD={corner_vdd(corner)}", f"-Precords_tb.SINE_BIN={SINE_BIN}",
                       str(MODEL), str(BENCH)]
    for command in (compile_command, ["vvp", "-n", str(image)]):
        try:
            done = subprocess.run(command, capture_output=True, text=True)
        except OSError as error:
            raise RecordError(f"cannot run {command[0]}: {error.strerror}") from None
        printed = (done.stdout + done.stderr).strip()
        (folder / f"{record}.{command[0]}.log").write_text(printed + "\n")
        if done.returncode or "FATAL" in printed or "error" in done.stderr.lower():
            raise RecordError(f"{command[0]} of the {record} record failed: {printed[-400:]}")
    return read_samples(output, samples)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner_figures(folder):
    _, held = read_samples(folder / "sine.txt", SINE_SAMPLES)
    sampled, ramp_held = read_samples(folder / "ramp.txt", RAMP_SAMPLES)
    return {**spectrum_figures(held, SINE_BIN, NOISE_V, NOISE_SEED), **ramp_figures(sampled, ramp_held)}


def run(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "error.txt").unlink(missing_ok=True)
    try:
        corner_vdd(corner)
        run_record(folder, corner, "sine", SINE_SAMPLES)
        run_record(folder, corner, "ramp", RAMP_SAMPLES)
        figures = corner_figures(folder)
    except (RecordError, MeasureError) as error:
        (folder / "error.txt").write_text(f"{error}\n")
        raise
    finally:
        (folder / "cpu.txt").write_text(f"cpu_s {cpu_seconds():.1f}\n")

    print(f"{corner}: sfdr_db = {figures['sfdr_db']:.2f} ({spur_name(figures)})")
    print(f"{corner}: sndr_db = {figures['sndr_db']:.2f}, without noise {figures['sndr_clean_db']:.2f}")
    print(f"{corner}: held error max {figures['error_max_v'] * 1e3:.4f} mV, "
          f"rms {figures['error_rms_v'] * 1e3:.4f} mV, inl {figures['inl_v'] * 1e3:.4f} mV")
    print(f"{corner}: cpu_s = {cpu_seconds():.1f}")


# ---- Report ------------------------------------------------------------------

def read_line(path):
    if not path.is_file():
        raise RecordError(f"{path}: no such file; run the records through make")
    text = path.read_text().strip()
    if not text:
        raise RecordError(f"{path} is empty")
    return text


def read_cpu(folder):
    found = re.fullmatch(r"cpu_s (\d+(\.\d+)?)", read_line(folder / "cpu.txt"))
    if not found:
        raise RecordError(f"{folder / 'cpu.txt'} holds no cpu_s figure")
    return float(found.group(1))


def plot(path, ramps):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, (sampled, held) in ramps.items():
        axes.plot(sampled, (held - sampled) * 1e3, linewidth=1.0, label=corner)
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Held error (mV)")
    axes.set_title("Model ramp records, held error against input", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def document(command, commit, date, results, failures, cpu):
    frequency = SINE_BIN * SAMPLE_RATE / SINE_SAMPLES
    lines = [
        "# agahold model records",
        "",
        f"This file is generated by model/records.py from the records in build/records by `{command}`. "
        "Edit the script or model/records_tb.sv, never this file.",
        "",
        "## 1. Design",
        "",
        "The records are too long for CI, so they are made with the real-number model of the sampler "
        "(model/agahold_model.sv) in Icarus Verilog, with the fitted parameter file of each corner in "
        "model/params. Every figure below comes from the model and not from the transistors. The model's "
        "agreement with the transistors is the figure of the model bench, "
        f"{MODEL_AGREEMENT}. The model's distortion comes only from its on-resistance law and the cubic term of its injection fit to five DC levels, so "
        "its SFDR and INL are no substitute for the transistor rows of CI.",
        "",
        "The testbench (model/records_tb.sv) clocks the model at 2 MS/s with CLK high for track, discards "
        "the first track and reads OUTP − OUTN 10 ns before the end of each hold, as the model bench does. "
        "The inputs are centred at 0.6 V and stepped every 0.25 ns while the model tracks. Two records "
        "are made at each corner:",
        "",
        f"- a coherent spectrum of {SINE_SAMPLES} held samples of a 1.0 Vpp differential sine in bin "
        f"{SINE_BIN} ({frequency / 1e6:.6f} MHz), the prime bin nearest 0.96875 MHz;",
        f"- a ramp of {RAMP_SAMPLES} held samples from −0.5 to +0.5 V differential, about 1 mV/µs.",
        "",
        "SFDR is taken from the spectrum without a window, and the spur that sets it is named by the "
        f"harmonic that folds onto its bin (up to the {HARMONIC_LIMIT}th). SNDR is given with and without "
        f"the sampler's noise, which is added as a Gaussian sequence of {NOISE_V * 1e6:.2f} µV rms "
        f"differential from seed {NOISE_SEED}. That is the noise bench's estimate at typ_1p20V_25C, from "
        ".noise of the held state plus 2kT/(β·Cs) on the schematic with the extracted drawn blocks "
        "(CI run on commit 61bd6d6). It is a typical figure only, and the other corners use it as well. "
        "The held error is the held output less the differential input at the CLK fall of its track. "
        "INL is its largest distance from the best straight line (least squares) through it.",
        "",
        "## 2. Run",
        "",
        "The run that gave every figure below is described in the table below.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{command}` |",
        f"| Source | the working tree of {commit} |",
        f"| Date | {date} |",
        f"| CPU time | {sum(cpu.values()) / 60:.1f} minutes, one core a corner |",
        "",
        "## 3. Results",
        "",
        "The figures of each corner are given in the table below, all from the model. CPU time is that of "
        "Icarus and the script for both records of the corner.",
        "",
        "| Corner | SFDR (dB) | Set by | SNDR (dB) | SNDR without noise (dB) | Held error max (mV) "
        "| Held error rms (mV) | INL (mV) | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        seconds = f"{cpu[corner]:.0f}" if corner in cpu else "none"
        if corner in results:
            figures = results[corner]
            lines.append(f"| {corner} | {figures['sfdr_db']:.2f} | {spur_name(figures)} "
                         f"| {figures['sndr_db']:.2f} | {figures['sndr_clean_db']:.2f} "
                         f"| {figures['error_max_v'] * 1e3:.3f} | {figures['error_rms_v'] * 1e3:.3f} "
                         f"| {figures['inl_v'] * 1e3:.4f} | {seconds} |")
        else:
            lines.append(f"| {corner} | failed | | | | | | | {seconds} |")
    lines += ["", "The held error of each ramp record is plotted below against the input.", "",
              "![Held error of the ramp records](model_ramp.png)", "", "## 4. Failures", ""]
    if failures:
        lines += ["The corners below gave no figures, for the reason given.", "",
                  "| Corner | Failure |", "|---|---|"]
        lines += [f"| {corner} | {reason.replace('|', '/')} |" for corner, reason in failures.items()]
    else:
        lines.append("Every corner gave both records.")
    return "\n".join(lines) + "\n"


def report(records, doc, picture, command):
    commit = read_line(records / "commit")
    date = read_line(records / "date")
    results, failures, cpu, ramps = {}, {}, {}, {}
    for corner in CORNERS:
        folder = records / corner
        try:
            cpu[corner] = read_cpu(folder)
            if (folder / "error.txt").is_file():
                raise RecordError(read_line(folder / "error.txt"))
            results[corner] = corner_figures(folder)
            ramps[corner] = read_samples(folder / "ramp.txt", RAMP_SAMPLES)
        except (RecordError, MeasureError) as error:
            failures[corner] = str(error)
    doc.write_text(document(command, commit, date, results, failures, cpu))
    if ramps:
        plot(picture, ramps)
    for corner, reason in failures.items():
        print(f"records: {corner} failed: {reason}", file=sys.stderr)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description="long records of the real-number model")
    actions = parser.add_subparsers(dest="action", required=True)
    run_parser = actions.add_parser("run")
    run_parser.add_argument("corner", choices=CORNERS)
    run_parser.add_argument("--out", type=Path, required=True)
    report_parser = actions.add_parser("report")
    report_parser.add_argument("--records", type=Path, required=True)
    report_parser.add_argument("--doc", type=Path, required=True)
    report_parser.add_argument("--plot", type=Path, required=True)
    report_parser.add_argument("--command", required=True)
    arguments = parser.parse_args()

    if arguments.action == "run":
        run(arguments.corner, arguments.out.resolve())
        return 0
    return report(arguments.records, arguments.doc, arguments.plot, arguments.command)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, MeasureError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
