#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py: model fit and model against the transistors
# ------------------------------------------------------------------------------

import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from netlist import ROOT, SPICE_ERROR, TOP_FILE, BenchError, cards, environment, top_cell

sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402

# ---- Project files -----------------------------------------------------------

LIB = ROOT / "benches" / "lib"
MODEL = ROOT / "model" / "agahold_model.sv"

# ---- Timing ------------------------------------------------------------------
# CLK rises at k * PERIOD for track k and falls half a period later.

PERIOD = 500e-9
HALF = 250e-9
READ_BEFORE_END = 10e-9
VCM_IN = 0.6
FULL_SCALE = 0.5                  # differential amplitude, V

# ---- Fit run -----------------------------------------------------------------
# Tracks 2 to 6 sample DC levels, track 7 a ramp across zero and track 8 a
# full-scale level in the short window. Track 1 lets the common-mode loop
# settle after the supply ramp.

LEVELS = {2: -0.5, 3: 0.5, 4: -0.25, 5: 0.25, 6: 0.0}
RAMP_TRACK = 7
RAMP_SLOPE = 2e6                  # V/s, differential
SHORT_TRACK = 8
SHORT_LEVEL = 0.5
FIT_STOP = 9 * PERIOD
SETTLE_WINDOW = 150e-9

# ---- Comparison run ----------------------------------------------------------
# 7 cycles in 16 samples, so the held samples fall on 16 phases of the sine.
# Each hold is read 10 ns before its end, from the one after track 1 on.

COMPARE_TRACKS = range(1, 17)
COMPARE_FREQUENCY = 7 / len(COMPARE_TRACKS) / PERIOD
COMPARE_STOP = (COMPARE_TRACKS[-1] + 1) * PERIOD

# ---- Switch runs -------------------------------------------------------------

RON_DROP = 0.01
RON_LOW, RON_HIGH = 0.33, 0.87
RON_VDD_STEP = 0.06

def inline(path, parents=()):
    # The cells come from $SIGNOFF_NETLIST, so the top file gives only its own
    # subcircuit.
    lines = []
    for line in cards(path):
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise BenchError(f"{path}: '{line}' names no file")
            target = (path.parent / words[1].strip("'\"")).resolve()
            if not target.is_file():
                raise BenchError(f"{path}: '{line}': there is no file {target}")
            if target in (*parents, path):
                raise BenchError(f"{path} includes itself through {target}")
            lines += top_cell() if target == TOP_FILE.resolve() else inline(target, (*parents, path))
        elif words[0].lower() == ".lib":
            raise BenchError(f"{path}: '{line}': the models come from $SIGNOFF_HEADER")
        else:
            lines.append(line)
    return lines


def cell_names(netlist):
    return {line.split()[1].lower() for line in cards(netlist)
            if line.split()[0].lower() == ".subckt" and len(line.split()) > 1}


# ---- ngspice -----------------------------------------------------------------

class Runner:
    def __init__(self, folder, header, netlist, corner):
        self.folder, self.header, self.netlist, self.corner = folder, header, netlist, corner
        self.seconds = {}

    def run(self, name, body, control):
        text = "\n".join([f"* model: {name} at {self.corner}", f'.include "{self.header}"',
                          f'.include "{self.netlist}"', *body, ".control", "set num_threads=1",
                          *control, ".endc", ".end", ""])
        path, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        path.write_text(text)
        command = ["ngspice", "-b", str(path)]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", *command]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        printed = log.read_text(errors="replace")
        errors = [line.strip() for line in printed.split("\n") if SPICE_ERROR.search(line)]
        if errors or done.returncode:
            cause = errors[0] if errors else f"exit code {done.returncode}"
            raise BenchError(f"ngspice run {name} failed ({cause}); see {log}")
        return printed

    def table(self, name, columns):
        path = self.folder / name
        try:
            data = numpy.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise BenchError(f"cannot read {path}: {error}") from None
        if data.shape[1] != columns or data.shape[0] < 10:
            raise BenchError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                             f"not {columns} columns")
        return data.T


def printed_values(printed, names, log):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", printed)
        if not found:
            raise BenchError(f"{log}: {name} was not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{log}: {name} = {found[-1]} is not a number") from None
    return values


# ---- Stimuli -----------------------------------------------------------------

def pwl(name, node, points):
    pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({pairs})"


def differential(name_p, name_n, points):
    return [pwl(name_p, "SRCP", [(time, VCM_IN + 0.5 * value) for time, value in points]),
            pwl(name_n, "SRCN", [(time, VCM_IN - 0.5 * value) for time, value in points])]


def fit_input():
    points, level = [(0.0, LEVELS[min(LEVELS)])], LEVELS[min(LEVELS)]
    for track in sorted(LEVELS):
        change = (track - 1) * PERIOD + 300e-9
        points += [(change, level), (change + 10e-9, LEVELS[track])]
        level = LEVELS[track]
    crossing = RAMP_TRACK * PERIOD + HALF
    start, stop = RAMP_TRACK * PERIOD, RAMP_TRACK * PERIOD + 400e-9
    change = (RAMP_TRACK - 1) * PERIOD + 300e-9
    points += [(change, level), (change + 10e-9, RAMP_SLOPE * (start - crossing)),
               (start, RAMP_SLOPE * (start - crossing)), (stop, RAMP_SLOPE * (stop - crossing))]
    change = (SHORT_TRACK - 1) * PERIOD + 300e-9
    points += [(change, RAMP_SLOPE * (stop - crossing)), (change + 10e-9, SHORT_LEVEL)]
    return points


def digital(short_points):
    return ["VDIG  DIGLOW 0 0",
            pwl("VSHS", "SHORTSRC", short_points),
            "XBFR  FREEZE DIGLOW   VDDB 0 sg13g2_buf_1",
            "XBSH  SHORT  SHORTSRC VDDB 0 sg13g2_buf_1",
            "XBSP  SELP   DIGLOW   VDDB 0 sg13g2_buf_1",
            "XBSN  SELN   DIGLOW   VDDB 0 sg13g2_buf_1"]


def whole_circuit(stimulus, short_points):
    return [*inline(LIB / "fixture.spice"), *inline(LIB / "powerup.spice"), *digital(short_points), *stimulus]


# ---- Fit run -----------------------------------------------------------------

def run_hold(runner, vdd):
    raise_short = (SHORT_TRACK - 1) * PERIOD + 350e-9
    drop_short = SHORT_TRACK * PERIOD + 350e-9
    short_points = [(0, 0), (raise_short, 0), (raise_short + 0.2e-9, vdd), (drop_short, vdd),
                    (drop_short + 0.2e-9, 0)]
    body = whole_circuit(differential("VINP", "VINN", fit_input()), short_points)
    control = ["save v(outp) v(outn) v(clk) v(srcp) v(srcn) v(xdut.p1e) v(xdut.p2) v(xdut.p1) v(xdut.p0) v(xdut.p0s)",
               f"tran 2n {FIT_STOP:.6g} 0 2n",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata hold.txt v(outp) v(outn) v(clk) v(srcp) v(srcn) v(xdut.p1e) v(xdut.p2) v(xdut.p1) v(xdut.p0) v(xdut.p0s)"]
    runner.run("hold", body, control)
    return runner.table("hold.txt", 11)


# ---- Switch and plate runs ---------------------------------------------------

def run_ron(runner, name, vdd):
    body = ["XDUT  VDD 0 VIN VOUT P1 P1B bootswitch",
            f"VSUP  VDD 0 {vdd:.6g}",
            pwl("VP1", "P1", [(0, 0), (300e-9, 0), (301e-9, vdd)]),
            pwl("VP1B", "P1B", [(0, vdd), (295e-9, vdd), (296e-9, 0)]),
            pwl("VIN", "VIN", [(0, RON_LOW), (400e-9, RON_LOW), (1000e-9, RON_HIGH)]),
            pwl("VOUT", "VOUT", [(0, RON_LOW - RON_DROP), (400e-9, RON_LOW - RON_DROP),
                                 (1000e-9, RON_HIGH - RON_DROP)])]
    control = ["save v(vin) i(vout)", "tran 1n 1000n 0 2n",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt v(vin) i(vout)"]
    runner.run(name, body, control)
    time, vin, current = runner.table(f"{name}.txt", 3)
    inside = time >= 410e-9
    return vin[inside], RON_DROP / numpy.abs(current[inside])


def run_plates(runner, vdd):
    vcmi, half = vdd / 4, vdd / 2
    low, high = 0, vdd
    body = ["* ---- Top-plate switches in track ----",
            "XSWT  VDD 0 XPT XNT GPT GNT OUTPT OUTNT VCMIT P1EH P1H P1BL P2L P2BH P0L P0BH switches",
            "* ---- The same in hold ----",
            "XSWH  VDD 0 OUTPH OUTNH GPH GNH OUTPH OUTNH VCMIH P1EL P1L P1BH P2H P2BL P0L P0BH switches",
            "* ---- Hold capacitors ----",
            "XCAP  0 XPC XNC GPC GNC holdcap",
            f"VSUP  VDD 0 {vdd:.6g}",
            f"VHI   P1EH 0 {high:.6g}", f"VHI1  P1H 0 {high:.6g}", f"VHI2  P2BH 0 {high:.6g}",
            f"VHI3  P0BH 0 {high:.6g}", f"VHI4  P1BH 0 {high:.6g}", f"VHI5  P2H 0 {high:.6g}",
            f"VLO   P1EL 0 {low}", f"VLO1  P1L 0 {low}", f"VLO2  P1BL 0 {low}", f"VLO3  P2L 0 {low}",
            f"VLO4  P0L 0 {low}", f"VLO5  P2BL 0 {low}",
            f"VXPT  XPT 0 {VCM_IN}", f"VXNT  XNT 0 {VCM_IN}",
            f"VOPT  OUTPT 0 {half:.6g}", f"VONT  OUTNT 0 {half:.6g}", f"VCMT  VCMIT 0 {vcmi:.6g}",
            "IGPT  0 GPT 10u", "IGNT  GNT 0 10u",
            f"VOPH  OUTPH 0 {half + 0.25:.6g}", f"VONH  OUTNH 0 {half - 0.25:.6g}",
            f"VCMH  VCMIH 0 {vcmi:.6g}", f"VGPH  GPH 0 {vcmi:.6g}", f"VGNH  GNH 0 {vcmi:.6g}",
            "VXPC  XPC 0 dc 0 ac 1", "VXNC  XNC 0 dc 0 ac 1", "VGPC  GPC 0 0", "VGNC  GNC 0 0"]
    control = ["op",
               "let rplate_ohm = (v(gpt) - v(gnt))/2e-5",
               "let leak_p_a = -i(vgph)",
               "let leak_n_a = -i(vgnh)",
               "print rplate_ohm leak_p_a leak_n_a",
               "ac lin 1 1meg 1meg",
               "let cs_p_f = abs(imag(i(vgpc)))/(2*pi*1e6)",
               "let cs_n_f = abs(imag(i(vgnc)))/(2*pi*1e6)",
               "print cs_p_f cs_n_f"]
    printed = runner.run("plates", body, control)
    return printed_values(printed, ("rplate_ohm", "leak_p_a", "leak_n_a", "cs_p_f", "cs_n_f"),
                          runner.folder / "plates.log")


# ---- Comparison run ----------------------------------------------------------

def compare_input(time):
    return FULL_SCALE * numpy.sin(2 * math.pi * COMPARE_FREQUENCY * numpy.asarray(time))


def run_compare(runner, vdd):
    amplitude = 0.5 * FULL_SCALE
    body = whole_circuit([f"VINP  SRCP 0 sin({VCM_IN} {amplitude} {COMPARE_FREQUENCY:.8g} 0 0 0)",
                          f"VINN  SRCN 0 sin({VCM_IN} {-amplitude} {COMPARE_FREQUENCY:.8g} 0 0 0)"],
                         [(0, 0), (1e-6, 0)])
    control = ["save v(outp) v(outn) v(clk)", f"tran 2n {COMPARE_STOP:.6g} 0 2n",
               "set wr_singlescale", "set wr_vecnames", "wrdata compare.txt v(outp) v(outn) v(clk)"]
    runner.run("compare", body, control)
    return runner.table("compare.txt", 4)


def read_instants():
    return [track * PERIOD + PERIOD - READ_BEFORE_END for track in COMPARE_TRACKS]


def testbench(parameters, vdd, clock_offset, instants):
    reads = "\n".join(f"        #({(later - earlier) * 1e9:.6f}) $display(\"held %.9f\", outp - outn);"
                      for earlier, later in zip([0.0, *instants[:-1]], instants))
    return f"""`timescale 1ns/1ps
module model_compare;
    real vdd = {vdd:.6g}, vinp = {VCM_IN}, vinn = {VCM_IN}, outp, outn, test;
    logic clk = 0, freeze = 0, short = 0, selp = 0, seln = 0;

    agahold_model #(.PARAMETERS("{parameters}")) dut (.*);

    initial begin
        #({clock_offset * 1e9:.6f});
        forever begin
            clk = 1;
            #({HALF * 1e9:.6f}) clk = 0;
            #({(PERIOD - HALF) * 1e9:.6f});
        end
    end

    always #0.25 begin
        vinp = {VCM_IN} + {0.5 * FULL_SCALE} * $sin(2.0 * 3.14159265358979 * {COMPARE_FREQUENCY * 1e-9:.12g} * $realtime);
        vinn = {VCM_IN} - {0.5 * FULL_SCALE} * $sin(2.0 * 3.14159265358979 * {COMPARE_FREQUENCY * 1e-9:.12g} * $realtime);
    end

    initial begin
{reads}
        $finish;
    end
endmodule
"""


def run_model(folder, parameters, vdd, clock_offset, instants):
    bench = folder / "model_compare.sv"
    image = folder / "model_compare.vvp"
    bench.write_text(testbench(parameters, vdd, clock_offset, instants))
    for command in (["iverilog", "-g2012", "-o", str(image), str(MODEL), str(bench)], ["vvp", "-n", str(image)]):
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode or "FATAL" in done.stdout + done.stderr or "error" in done.stderr.lower():
            raise BenchError(f"{' '.join(command[:2])} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    held = []
    for line in done.stdout.split("\n"):
        if line.startswith("held "):
            try:
                held.append(float(line.split()[1]))
            except ValueError:
                raise BenchError(f"the model printed '{line}'") from None
    if len(held) != len(instants):
        raise BenchError(f"the model printed {len(held)} held samples, not {len(instants)}")
    return numpy.array(held)


# ---- Edges -------------------------------------------------------------------

def crossing(time, value, level, after, rising):
    index = numpy.searchsorted(time, after)
    for i in range(index, len(time) - 1):
        if (value[i] < level <= value[i + 1]) if rising else (value[i] > level >= value[i + 1]):
            return time[i] + (level - value[i]) / (value[i + 1] - value[i]) * (time[i + 1] - time[i])
    raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {after:.6g} s")


def held_at(time, value, instant):
    if not time[0] <= instant <= time[-1]:
        raise BenchError(f"{instant:.6g} s lies outside the run")
    return float(numpy.interp(instant, time, value))


# ---- Parameters --------------------------------------------------------------

def parameter_file(path, corner, values, residuals):
    lines = [f"# Generated by benches/model.py at {corner} (make -f model/model.mk params); do not edit",
             "# name value, SI units; the comment gives the fit residual"]
    for name, value in values.items():
        note = f"  # {residuals[name]}" if name in residuals else ""
        lines.append(f"{name:<22} {value:.6g}{note}")
    path.write_text("\n".join(lines) + "\n")


def main():
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"there is no file {path}")
    missing = {"bootswitch", "holdcap", "switches"} - cell_names(netlist)
    if missing:
        raise BenchError(f"$SIGNOFF_NETLIST defines no {', '.join(sorted(missing))}")
    runner = Runner(folder, header, netlist, corner)
    values, residuals = {}, {}

    # ---- Switch on-resistance ----
    vin, resistance = run_ron(runner, "ron", vdd)
    ron = fit.fit_ron(vin, resistance, VCM_IN)
    vin_high, resistance_high = run_ron(runner, "ron_vdd", vdd + RON_VDD_STEP)
    ron_high = fit.fit_ron(vin_high, resistance_high, VCM_IN)

    # ---- Plates ----
    plates = run_plates(runner, vdd)
    cs = 0.5 * (plates["cs_p_f"] + plates["cs_n_f"])

    # ---- Whole circuit at DC levels, a ramp and a short track ----
    time, outp, outn, clk, srcp, srcn, p1e, p2, p1, p0, p0s = run_hold(runner, vdd)
    half = 0.5 * vdd
    held = outp - outn
    sampled = [LEVELS[track] for track in sorted(LEVELS)]
    levels = [held_at(time, held, track * PERIOD + PERIOD - READ_BEFORE_END) for track in sorted(LEVELS)]
    static = fit.fit_static(sampled, levels)

    track = min(LEVELS) + 1
    clock_rise = crossing(time, clk, half, track * PERIOD - 20e-9, True)
    clock_fall = crossing(time, clk, half, track * PERIOD + HALF - 20e-9, False)
    track_delay = crossing(time, p1, half, clock_rise, True) - clock_rise
    p0_length = crossing(time, p0, half, clock_rise + 0.5e-9, False) - crossing(time, p0, half, clock_rise, True)
    sample_edge = crossing(time, p1e, half, clock_fall, False) - clock_fall
    hold_edge = crossing(time, p2, half, clock_fall, True) - clock_fall

    short_rise = crossing(time, clk, half, SHORT_TRACK * PERIOD - 20e-9, True)
    short_p0_start = crossing(time, p0s, half, short_rise, True)
    short_p0_end = crossing(time, p0s, half, short_p0_start + 0.5e-9, False)
    short_window = crossing(time, p1e, half, short_p0_end, False) - short_p0_end

    steps = []
    for level_track in (4, 5):
        fall = crossing(time, clk, half, level_track * PERIOD + HALF - 20e-9, False)
        inside = (time >= fall) & (time <= fall + SETTLE_WINDOW)
        steps.append(fit.fit_settling(time[inside], held[inside], fall + hold_edge))
    reset_fits = []
    for level_track in (5, 6):
        rise = crossing(time, p1, half, level_track * PERIOD - 20e-9, True)
        inside = (time >= rise) & (time <= rise + 30e-9)
        reset_fits.append(fit.fit_exponential(time[inside], held[inside]))

    input_tau = cs * (50.0 + plates["rplate_ohm"] + ron.values["ron_ohm"])
    ramp_fall = crossing(time, clk, half, RAMP_TRACK * PERIOD + HALF - 20e-9, False)
    ramp_held = held_at(time, held, RAMP_TRACK * PERIOD + PERIOD - READ_BEFORE_END)
    gain_error = static.values["gain_error"]
    sample_delay = fit.sample_delay((ramp_held - static.values["offset_v"]) / (1 - gain_error), 0.0,
                                    RAMP_SLOPE, RAMP_TRACK * PERIOD + HALF, ramp_fall, input_tau)

    # ---- Parameter file ----
    values = {
        "cs_f": cs, "rsrc_ohm": 50.0, "rplate_ohm": plates["rplate_ohm"],
        "ron_ohm": ron.values["ron_ohm"], "ron_slope_ohm_per_v": ron.values["ron_slope_ohm_per_v"],
        "ron_curve_ohm_per_v2": ron.values["ron_curve_ohm_per_v2"],
        "ron_vdd_ohm_per_v": (ron_high.values["ron_ohm"] - ron.values["ron_ohm"]) / RON_VDD_STEP,
        "vin_ref_v": VCM_IN, "vdd_ref_v": vdd, "plate_reset_ohm": 1000.0,
        "track_delay_s": track_delay, "p0_s": p0_length, "short_p0_s": short_p0_end - short_p0_start,
        "short_window_s": short_window, "sample_delay_s": sample_delay, "hold_delay_s": hold_edge,
        "inj_c": static.values["offset_v"] * cs, "inj_cube_c_per_v3": static.values["cube_v_per_v3"] * cs,
        "gain_error": gain_error,
        "leak_p_a": plates["leak_p_a"], "leak_n_a": plates["leak_n_a"],
        "slew_v_per_s": numpy.mean([step.values["slew_v_per_s"] for step in steps]),
        "tau_s": numpy.mean([step.values["tau_s"] for step in steps]),
        "reset_tau_s": numpy.mean([fit_.values["tau_s"] for fit_ in reset_fits]),
        "test_tau_s": 175e-9, "bus_ohm": 687.0,
        "hold_kick": numpy.mean([step.values["kick"] for step in steps]),
    }
    residuals = {name: f"residual {ron.residual:.3g} ohm" for name in ron.values}
    residuals.update({name: f"residual {static.residual * 1e3:.3g} mV"
                      for name in ("inj_c", "inj_cube_c_per_v3", "gain_error")})
    residuals.update({name: f"residual {max(step.residual for step in steps) * 1e3:.3g} mV"
                      for name in ("slew_v_per_s", "tau_s", "hold_kick")})
    residuals["reset_tau_s"] = f"residual {max(fit_.residual for fit_ in reset_fits) * 1e3:.3g} mV"
    residuals["ron_vdd_ohm_per_v"] = f"residual {ron_high.residual:.3g} ohm"
    for name, value in values.items():
        print(f"parameter {name} {value:.6g} {residuals.get(name, 'measured or set')}")
    parameters = folder / f"{corner}.txt"
    parameter_file(parameters, corner, values, residuals)

    # ---- Model against the transistors ----
    time, outp, outn, clk = run_compare(runner, vdd)
    instants = read_instants()
    transistors = numpy.array([held_at(time, outp - outn, instant) for instant in instants])
    clock_offset = crossing(time, clk, half, 0.1e-9, False) - HALF
    model = run_model(folder, parameters, vdd, clock_offset, instants)
    errors = model - transistors
    for instant, expected, got in zip(instants, transistors, model):
        print(f"sample at {instant * 1e6:.3f} us: transistors {expected * 1e3:9.3f} mV, "
              f"model {got * 1e3:9.3f} mV, error {(got - expected) * 1e3:7.3f} mV")

    vin_range = numpy.linspace(VCM_IN - 0.25, VCM_IN + 0.25, 51)
    ron_range = fit.ron_law(vin_range, ron.values["ron_ohm"], ron.values["ron_slope_ohm_per_v"],
                            ron.values["ron_curve_ohm_per_v2"], VCM_IN)
    for name, seconds in runner.seconds.items():
        print(f"run {name}: ngspice cpu {seconds:.1f} s")
    print(f"ron_max_ohm = {ron_range.max():.2f}")
    print(f"ron_min_ohm = {ron_range.min():.2f}")
    print(f"tau_ns = {values['tau_s'] * 1e9:.3f}")
    print(f"slew_v_per_us = {values['slew_v_per_s'] * 1e-6:.3f}")
    print(f"gain_error_pct = {gain_error * 100:.4f}")
    print(f"inj_fc = {values['inj_c'] * 1e15:.3f}")
    print(f"leak_pa = {(values['leak_p_a'] - values['leak_n_a']) * 1e12:.4f}")
    print(f"cs_pf = {cs * 1e12:.4f}")
    print(f"sample_delay_ns = {sample_delay * 1e9:.4f}")
    print(f"samples = {len(errors)}")
    print(f"cpu_s = {sum(runner.seconds.values()):.1f}")
    print(f"rms_error_mv = {math.sqrt(numpy.mean(errors ** 2)) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
