# agahold datasheet

Differential bootstrapped sample-and-hold for a 12-bit SAR converter, IHP SG13G2 (sg13_lv devices).

## 1. Overview

agahold samples a 1.0 Vpp differential input at 2 MS/s onto 2 pF hold capacitors and holds the sample at its
outputs for the converter's capacitive DAC. It runs from 1.08 to 1.32 V over −40 to 85 °C, with the input
centred at 0.6 V and the output common mode at VDD/2. A test mode places either output on one analog test pad,
so a production tester can screen hold droop and a failed bootstrap circuit.

Each input drives the bottom plate of its hold capacitor through an NMOS switch whose gate is bootstrapped after
Abo and Gray ("A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline Analog-to-Digital Converter", IEEE JSSC, 1999, section
III). A boost capacitor, charged to VDD during hold, is placed between the input and the switch gate during
track, so the gate-source drive stays near VDD over the whole input range. The top plates sit at the OTA input
common mode (VCMI) during track, and the early phase p1e opens them first, so the sampling instant is set by
p1e alone. In hold, flip switches connect the bottom plates to the OTA outputs, and the held difference appears
at OUTP − OUTN with unity gain. A switched-capacitor CMFB holds the output common mode at VDD/2. The outputs are
shorted in every track (output reset), and the input plates at the start of every track (plate reset, p0), so
each sample starts from a known state. In the test mode's short-track sample a third bootstrapped switch
shorts the plates instead, and an RC timer ends the track a few input-path time constants after it lets go.
The block diagram is shown below.

```
             CLK FREEZE SHORT                         SELP SELN
                   |                                       |
               +--------+  p1 p1e p2 p0                +-------+
               |clockgen|----------------------+       |testmux|---- TEST
               +--------+                      |       +-------+
                                               |           |
 VINP --[bootswitch]-- XP --+--||-- GP --+     |     +-----+------ OUTP
                            |   holdcap  |  +--+--+  |
                            +-[flip]--------|     |--+
                                         +--| ota |
                            +-[flip]--------|     |--+
                            |   holdcap  |  +--+--+  |
 VINN --[bootswitch]-- XN --+--||-- GN --+     |     +-----+------ OUTN
                                               |           |
                         refs (VCMI)      cmfb (VDD/2)  switches
                                                        (reset)
```

The blocks are listed in the table below. Every analog block is hand-written SPICE on the kit's devices, and the
bootstrapped switch and the hold capacitor array are also drawn (section 8).

| Block | File | Contents |
|---|---|---|
| bootswitch | circuit/bootswitch.spice | Bootstrapped NMOS switch, 0.79 pF boost capacitor, protection device, cascoded PGATE pull-up; one a side and one as the short-track plate reset |
| holdcap | circuit/holdcap.spice | 2 × 2 pF of 0.25 pF cap_cmim units, common centroid, dummy ring |
| switches | circuit/switches.spice | Bottom-plate, flip, output-reset and plate-reset switches |
| clockgen | circuit/clockgen.spice | Non-overlap phases p1, p1e, p2, p0, the short-track reset pulse p0s and the short-track RC timer |
| gates | circuit/gates.spice | Inverter, NAND and NOR with stack-node keepers, a NAND with a stack-node load, RC delay cells |
| ota | circuit/ota.spice | Folded-cascode OTA, PMOS inputs, 1.5 pF on each output, bias from IBIAS |
| cmfb | circuit/cmfb.spice | Switched-capacitor CMFB to a VDD/2 rppd divider |
| refs | circuit/refs.spice | VCMI = VDD/4 from an rppd divider |
| testmux | circuit/testmux.spice | Hold-only transmission gates to TEST and the bus tie to VSS |
| agahold | circuit/agahold.spice | Top level |
| sequencer | rtl/sequencer.sv | Test sequencer, kit standard cells after the OpenROAD flow |
| model | model/agahold_model.sv | Real-number model of the sampler |

## 2. Pins

The pins of the sampler are listed below. Digital inputs are VDD-domain levels from kit standard cells. CLK comes from a kit sg13g2_buf_4 whose input edges take 0.2 ns, as in every figure here. A faster drive lifts CLK further above VDD and is not covered by the device-voltage rows.

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | input | 0.6 V common mode, ±0.25 V a side (1.0 Vpp differential) |
| OUTP, OUTN | output | VDD/2 common mode, ±0.25 V a side, valid in hold |
| CLK | input | Sample clock, 2 MHz, high for track (250 ns track, 250 ns hold) |
| IBIAS | input | 10 µA flowing into the pin |
| TEST | analog | Test bus, to the protected terminal of the analog test pad, 0 V to VDD |
| FREEZE | input | Stays in hold while high |
| SHORT | input | The next track window is the short one |
| SELP, SELN | input | OUTP or OUTN onto TEST in hold |

The inputs connect to the unprotected terminal of the kit's analog pad, whose 587 Ω secondary resistor would
otherwise set the track time constant. The test sequencer has the pins below. It drives FREEZE, SHORT, SELP and
SELN of the sampler and changes them only while CLK is low.

| Pin | Direction | Description |
|---|---|---|
| clk | input | CLK of the sampler |
| rst_n | input | Asynchronous reset, active low |
| test_en | input | Test mode enable, synchronised into the CLK domain |
| start | input | Starts one test sequence, synchronised into the CLK domain |
| freeze, short, selp, seln | output | To the sampler, low in normal mode and after reset |
| busy | output | High while a sequence runs |

## 3. Electrical characteristics

Every figure below comes from run Y, the clean-clone CI run of commit 0dc0172 (`signoff run
signoff/agahold.toml`, README section 5), on the committed circuit: the mends of design note 34, with a 1 aF shunt
capacitance on every node in each bench (design note 36). The stress bench solves at reltol 1e-4 and every other
bench at reltol 1e-3. The
transistor runs simulate the bootstrapped switches and the hold capacitors from their extracted layouts and the
other blocks from the schematic with estimated wire loads, and drive the sampler through the kit's pad devices,
50 Ω sources, kit standard-cell buffers and the next stage's 2 pF load. The corners are typ_1p20V_25C (typ),
slow_1p08V_m40C and slow_1p08V_85C (slow, wcs passives) and fast_1p32V_85C (fast, bcs passives). Min and max
are taken over the corners named, and the mismatch rows over eight fixed-seed samples at the corner named.
The main figures are given in the table below.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Held-sample error | Nine DC levels over ±0.5 V, every corner | 1.94 | 1.98 | 3.01 | ≤ 5 | mV |
| Held-sample error after power-up | Supply ramped from 0 V in 9.9 µs, every corner | 1.93 | 1.97 | 3.01 | ≤ 5 | mV |
| SFDR | 0.96875 MHz, 1.0 Vpp, 64-point coherent record, every corner | 76.35 | 94.49 | 95.44 | ≥ 66 | dB |
| SFDR under mismatch | typ, eight samples | 93.72 | | 95.25 | ≥ 66 | dB |
| Output noise | typ, .noise of the hold state from 1 kHz to 10 GHz plus 2kT/(β·Cs), an estimate | | 131.8 | | ≤ 150 | µV rms |
| Settling error | 1.0 V step, 200 ns into the hold, slow at −40 and 85 °C | 0.0021 | | 0.0063 | ≤ 0.25 | mV |
| Droop | 2 µs test-mode hold, fast | | | 0.0044 | ≤ 1 | mV |
| Droop under mismatch | fast, eight samples | 0.0042 | | 0.0076 | ≤ 1 | mV |
| Phase margin, next-stage load | Hold, every corner | 77.9 | 91.8 | 97.8 | ≥ 60 | degrees |
| Phase margin, test pad | Hold, OUTP on the bus, every corner | 91.1 | 105.3 | 110.6 | ≥ 45 | degrees |
| Phase margin, common-mode loop | Hold, every corner | 78.6 | 80.4 | 82.1 | ≥ 45 | degrees |
| Largest device voltage | Tracking and hold, test mode at both input polarities, every corner | 1.2231 | 1.2386 | 1.3665 | ≤ 1.37 | V |
| Largest device voltage at 1.32 V and −40 °C | As above, on the process and passives of each lot; not met on the slow lot | 1.3624 | 1.3624 | 1.3769 | ≤ 1.37 | V |
| Largest device voltage at 1.32 V and 85 °C | As above, typical and slow lots | 1.3594 | 1.3619 | 1.3619 | ≤ 1.37 | V |
| Power | typ, 2 MS/s, bias included | | 0.156 | | ≤ 0.8 | mW |
| Bootstrap check margin | Healthy part against the 28.45 mV threshold, every corner, 50 Ω sources | 1.95 | 8.93 | 8.93 | ≥ 0 | mV |
| Bootstrap check margin, every lot at 1.08 V | Healthy part, typical and fast lots at −40 and 85 °C, not met | −0.41 | | 1.66 | ≥ 0 | mV |
| Offset, sigma | typ, 30 fixed-seed mismatch samples, untrimmed | | 1.68 | | < 2 (stretch) | mV |

The SFDR stretch row (74 dB) is met at every corner, with its least figure of 76.35 dB at slow_1p08V_85C, and
so is the offset stretch row.

The rows of the model, the budgets that its fitted parameters are held to, and the test sequencer are given
below. The model's figures compare it with a transistor run of the whole circuit as above. The sequencer's
come from its RTL in Icarus and from its routed layout.

| Parameter | Conditions | Min | Typ | Max | Limit | Unit |
|---|---|---|---|---|---|---|
| Model against the transistors | rms error of 16 held samples, full-scale sine, typ | | 0.274 | | ≤ 1 | mV |
| Fitted on-resistance | Worst over 0.33 to 0.87 V, every corner | 80.3 | 85.8 | 126.6 | ≤ 150 | Ω |
| Fitted closed-loop time constant | Hold, slow at −40 and 85 °C | 13.08 | | 14.23 | ≤ 15 | ns |
| Sequencer bench failures | Three runs around the model | | 0 | | 0 | |
| Unknown outputs after reset | Icarus, inputs unknown or toggling | | 0 | | 0 | |
| Setup slack | Routed, slow and fast Liberty, 5% derate | 19.06 | | | ≥ 0 | ns |
| Hold slack | Routed, slow and fast Liberty, 5% derate | 0.154 | | | ≥ 0 | ns |
| Routing violations | Detailed router | | 0 | | 0 | |

## 4. Phases and timing

The clock generator turns CLK into the phases below with transistor delays and kit RC cells. The figures come
from the clockgen_phases bench on the schematic, with each phase line loaded by the gates that it drives, in
run Y. They are given in ns in the table below.

| Phase timing | Typ | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C | Limit |
|---|---|---|---|---|---|
| Fall of p1e ahead of the fall of p1 | 0.67 | 0.85 | 0.83 | 0.55 | 0.5 to 1 ns |
| Rise of p2 after the fall of p1 | 1.41 | 2.26 | 2.09 | 1.02 | 1 to 2 ns |
| Rise of p1e after the fall of p2 | 1.52 | 2.64 | 2.47 | 1.06 | ≥ 0 ns |
| Rise of p1 after the fall of p2 | 2.05 | 3.57 | 3.41 | 1.39 | ≥ 0 ns |
| Plate reset p0, normal mode | 2.57 | 3.52 | 3.39 | 2.06 | 2 to 3 ns |
| Short track window, end of p0s to the fall of p1e | 1.35 | 1.78 | 1.86 | 1.09 | 0.5 to 2 ns |

Every gap that keeps two switches from conducting together (p1e and p1 after p2, p2 after p1) is positive at
every corner. The p1-to-p2 gap and p0 grow beyond their ranges at the slow corners because the kit pairs its
large-resistance and large-capacitance passives with the slow transistors, so an RC delay grows 1.49 times and a
gate delay about three times from the fast corner to the slow one. Both rows are recorded as out of reach after
three attempts each (doc/attempts).

In a short-track sample the plate reset is the boosted one (p0s, 12.6 to 19.5 ns in run Y), and the edge that ends it
starts an RC timer of 5.8 kΩ of rppd and a 5/0.5 µm NMOS at full drive into 111 fF of cap_cmim. The timer's trip
drops p1e, so the window runs from the end of p0s to the fall of p1e. The NMOS carries a fifteenth of the timer
resistance, so that the window follows the switches' time constant across the two slow corners.

## 5. Test mode

### 5.1 Sequence

The test sequencer runs with TEST_EN high and starts on a START pulse of at least one CLK period. START and
TEST_EN pass two-flop synchronisers, so the sequence starts two CLK periods after START is first sampled on a
CLK fall. It then runs the steps below for OUTP with SELP and then for OUTN with SELN, and returns to normal
operation with every output low.

| Step | Length | Outputs |
|---|---|---|
| Ordinary samples | 9 holds of 250 ns | SELP (SELN) in hold |
| Extended hold for the droop test | 4.25 µs | FREEZE, SELP (SELN) |
| Short-track sample | one track of 250 ns | SHORT |
| Extended hold of the short-track sample | 4.25 µs | FREEZE, SELP (SELN) |
| Handover (after OUTP only) | one period | none, the bus tie holds TEST at VSS |

The select of each side rises with the hold before its first ordinary sample, and SELN rises one CLK period
after SELP falls, so the two transmission gates never conduct together. Each extended hold lasts eight extra
CLK periods because the bus and the tester's 30 pF must settle before the 2 µs droop window opens.

### 5.2 Tester procedure

The tester supplies CLK at 2 MHz, IBIAS and VDD, holds TEST_EN high, and reads TEST through the analog test pad
with a 30 pF load. The times below count from the CLK fall that starts each extended hold, which is where
FREEZE rises.

| Check | Input | Readings | Figure | Limit |
|---|---|---|---|---|
| Droop | VINP − VINN = +0.5 V for the whole sequence | TEST at 2.2 and 4.2 µs into the extended ordinary hold of each side | (change with OUTP on the bus) − (change with OUTN on the bus) | ≤ 1 mV |
| Bootstrap | First sequence at full scale (+0.5 V) for both sides, second sequence at mid-scale (0 V) | TEST at 3.9 µs into each extended ordinary hold and each extended short-track hold | (ordinary − short-track) of OUTP less that of OUTN at full scale, less the same at mid-scale | ≤ 28.45 mV |

The source impedance at VINP and VINN is a test condition of the bootstrap check: 50 Ω ± 5 Ω a pin, which a
load board holds. The short window is a few input-path time constants long, and the source is about a sixth of
that path, so the figure moves by about 0.5 mV an ohm. The package's series inductance is part of the path as
well (section 5.3). The bootstrap check runs at 1.08 V, where a weak boost costs the most gate drive, and the
tester applies that supply to parts of every lot. Reading OUTP less OUTN from two short-track samples taken
alike removes the output common mode, which the short track moves by a few millivolts with mismatch, and the
mid-scale sequence removes offset, gain error and the charge error of the short window itself.

### 5.3 What the test mode screens

The droop check screens a leaking switch or hold plate. A copy with a 1 nA current source from GP to VSS gave
a tester droop of 1.11 mV at fast_1p32V_85C (`signoff sim` of the droop bench on the schematic at commit
a87adae), against 0.0047 mV for the healthy part.

The bootstrap check is meant to screen a failing boost circuit. The sweep and the coverage count below ran on the
circuit before the stack-node change of design note 33 and were not run again. The defect that the converter feels
was found by sweeping the boost capacitor's area against the held-sample error, SFDR, settling and droop at 1.08 V
(`make boostsweep`, doc/boostsweep.md, with the changed switch cells from the schematic). With both sides weakened
together no row fails until the capacitor is open. With the P side alone, SFDR fails at 0.08 of the area (61.77 dB
on the slow lot and 65.75 dB on the typical lot at −40 °C), because the two sides then distort unlike each other.
The defect that the check must catch, one step above, is therefore the P side alone at 0.15 of the area. A part
with both boost capacitors halved meets every one of those rows (SFDR 76.43 dB at slow_1p08V_85C against 76.45 dB
at full size).

The bootstrap errors on every lot at 1.08 V are given in mV in the table below, from the three lot runs of
`make lots` (signoff/records/bootcheck_lots.toml on the project and on its two copies) on commit 7350de3
(extracted switch, except the changed XBSP cell of the P side at 0.15, which is from the schematic). That was the
circuit before the mends of design note 34, and `make lots` was not run again. The halved part is
tests/faults/weak_boost.patch. On the committed circuit, run Y read the healthy part at 27.08 and 26.79 mV on the
typical lot, 25.39 and 26.50 mV on the slow lot and 28.49 and 28.86 mV on the fast lot, at −40 and 85 °C, and the
halved part at 29.40 and 28.88 mV on the slow lot; the other cells of the table were not run on it.

| Part | typical, −40 °C | typical, 85 °C | slow, −40 °C | slow, 85 °C | fast, −40 °C | fast, 85 °C |
|---|---|---|---|---|---|---|
| Healthy | 27.95 | 26.81 | 26.33 | 26.72 | 29.32 | 29.03 |
| Both boost capacitors halved | 32.26 | 29.87 | 30.96 | 29.74 | 32.82 | 31.45 |
| P side alone at 0.15 of the area | 56.35 | 47.34 | 55.70 | 48.73 | 55.11 | 49.81 |

The 28.45 mV threshold rejects healthy parts of the fast lot at both temperatures, in run Y too by 0.04 and 0.41
mV, so it does not yet serve the test floor. At 50 Ω it passes the healthy part of the typical and slow lots, with
0.50 mV to spare on the typical lot at −40 °C in the table and 1.37 mV in run Y. None of these margins covers the
±5 Ω source tolerance of section 5.2. In the table it catches the P side at 0.15 on every lot by at least 18.9 mV,
and the halved part on every lot; in run Y the halved part exceeds the threshold on the slow lot by 0.95 and
0.43 mV. On the fast lot at −40 °C, where the
healthy margin is least, the ends of the source tolerance give 26.78 and 31.83 mV for the healthy part at 45 and
55 Ω, 30.40 and 35.18 mV for the halved part, and 52.41 and 57.79 mV for the P side at 0.15 (same runs). With 2 nH
in series at each input pin the healthy part there read 25.80 mV, 3.7 mV below the figure without it, on commit
a026660, before the stack-node change of design note 33 moved the healthy figures by 0.07 to 0.30 mV. A check
whose healthy figure does not move with the lot, the source or the package is not built yet. Eight fixed-seed
mismatch samples of the healthy part read 25.15 to 27.27 mV at slow_1p08V_m40C and 25.52 to 27.51 mV at
slow_1p08V_85C on the circuit of commit f61557f.

The single opens and shorts of the P-side switch that the test mode catches are counted by `make coverage`
(doc/coverage.md), on the schematic at the typical lot, 1.08 V and 25 °C. Of the 98 listed faults (42 opens and 56
shorted terminal pairs, 71 distinct circuits) the three checks catch 72 (73.5 %): the bootstrap check 34, the
droop check 8 and the ordinary sample 63. Twenty are missed, most of them body opens and opens of a device
whose loss another device makes up in track, and six stopped with "timestep too small" and are counted as not
caught. "A BIST Scheme for Bootstrapped Switches" (Electronics, 2021) reports 87.9 % of 66 catastrophic
faults.

## 6. Real-number model

model/agahold_model.sv is a real-number SystemVerilog model of the sampler for the chip's simulations. It has
the pins of section 2 with real-valued VDD, VINP, VINN, OUTP, OUTN and TEST, and no IBIAS, since it assumes the
bias present. It reads one parameter file at time zero and stops with $fatal on a missing file, an unknown or
missing name or an unparsed line.

The model advances at every change of an input or a phase and at least every nanosecond, with an exponential
update over each step. Its equations are given below.

| Phase | Behaviour |
|---|---|
| Track | Each input plate follows its input through (50 Ω + Ron(vin, VDD)) into Cs, with Ron = r0 + r1·(vin − 0.6 V) + r2·(vin − 0.6 V)² + rv·(VDD − 1.2 V) |
| Plate reset | For p0 at the start of each track the input plates are shorted through the reset switch |
| Short track | With SHORT, p0 lasts short_p0_s, then the plates track for short_window_s |
| Sampling | At the fall of p1e (sample_delay_s after the CLK fall) the plates are held, plus the injected charge (inj_c + inj_cube·v³)/Cs |
| Hold | The OTA settles from the output reset with slew limit, closed-loop time constant tau_s and static gain error, about VDD/2; each plate leaks leak_p_a and leak_n_a |
| Test bus | The selected output drives TEST through the OTA's loaded time constant and bus_ohm into 30 pF; with neither selected TEST is tied to 0 V |

The parameters of each corner are fitted with scipy least squares to block simulations in ngspice at the same
corner: the bootstrapped switch alone at two supplies (on-resistance against input), the plate switches and the
hold capacitors (leakage, Cs), and the whole circuit at five DC levels, on a ramp and with a short track (held
error, injection, gain error, settling and the phase delays). The drawn blocks come from their extracted
layouts in these runs. The committed files model/params/CORNER.txt are generated by `make params`, which runs
the model bench at each corner. They were made on the circuit of commit 7395132 (short_window_s 1.12 to 1.89
ns, 1.37 ns at typical), where the model bench read 0.20 to 0.42 mV rms against the transistors over the four
corners. The model bench in CI fits every parameter again on the current circuit. The bus parameters test_tau_s (175 ns) and bus_ohm (687 Ω, the multiplexer and
the pad's 587 Ω) are set from the design, not fitted.

A chip simulation instances the model with the file of its corner, given as a literal string because Icarus
Verilog 13 cannot pass a parameter of an enclosing module into it:

```
agahold_model #(.PARAMETERS("model/params/slow_1p08V_85C.txt")) sampler (
    .vdd(vdd), .vinp(vinp), .vinn(vinn), .clk(clk), .freeze(freeze), .short(short),
    .selp(selp), .seln(seln), .outp(outp), .outn(outn), .test(test));
```

The model bench runs the fits, then the whole circuit as transistors and the model in Icarus on the same
16-sample full-scale sine, and compares their held samples 10 ns before the end of each hold. Its figures in
run Y are given below.

| Figure | typ_1p20V_25C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|
| rms error against the transistors (mV) | 0.274 | 0.193 | 0.247 | 0.401 |
| On-resistance over 0.33 to 0.87 V (Ω) | 74.7 to 85.8 | 95.1 to 118.2 | 107.0 to 126.6 | 73.4 to 80.3 |
| Closed-loop time constant (ns) | 10.47 | 13.08 | 14.23 | 10.88 |
| Slew rate (V/µs, differential) | 8.51 | 20.12 | 8.08 | 8.90 |
| Static gain error (%) | 0.386 | 0.345 | 0.508 | 0.458 |
| Injected charge (fC) | 0.098 | −0.454 | −0.354 | 0.726 |
| Hold capacitor (pF) | 2.022 | 2.220 | 2.221 | 1.825 |
| Sampling delay after the CLK fall (ns) | 1.17 | 2.36 | 2.24 | 0.67 |
| CPU time of the bench (s) | 184.9 | 148.0 | 134.1 | 129.9 |

The model reproduces the static error and the settling of the transistors, but its only odd-order distortion
is the cubic injection term, fitted to five DC levels, so its spectrum is far cleaner than the transistors'
(120.77 dB SFDR at typ_1p20V_25C in the records against 94.49 dB from the transistors in run Y). The records too long for CI (a 4096-point spectrum and a
2048-sample ramp at each corner) are in the model records document (doc/model_records.md), and their SFDR and
INL do not stand in for the transistor rows.

## 7. Test sequencer

rtl/sequencer.sv is synthesisable SystemVerilog. Its registers switch on the CLK fall and its outputs are
registered, so they change only while CLK is low, and every output is low after reset and while TEST_EN is low.
It goes through the kit's OpenROAD flow by flow/config.mk, on the kit's standard cells, and is then timed at the
slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners with a 5% derate on the routed parasitics.
start and test_en are constrained as asynchronous inputs to their synchronisers. The results of run I are
given below.

| Figure | Slow Liberty | Fast Liberty |
|---|---|---|
| Setup slack (ns) | 19.06 | 19.61 |
| Hold slack (ns) | 0.434 | 0.154 |
| Routing violations | 0 | |
| Standard cells, without fill | 123 | |

The worst setup path at both corners is the 20 ns bound on rst_n into a reset pin. The worst path from a
register to an output has 199 ns of slack at the slow corner, after the 50 ns kept back for the buffers and
gates ahead of the analog core. Both corners are timed on the flow's one parasitic extraction.

The self-checking bench (benches/sequencer_tb.sv) drives the model with the sequencer through full sequences at
+0.5 V, −0.5 V and mid-scale. It checks the order and length of every hold, that SELP and SELN never overlap and
change only in hold, the place of the short track, that all outputs stay low with TEST_EN low, and that the
droop and bootstrap figures read from the model's test bus agree with the model's outputs. It runs three
times: with the typical parameters, with those of the weak boost capacitor (on-resistance fitted to a block
run of the bootstrapped switch with the boost capacitor halved), and with a 1.2 nA leak from GP. Every run
keeps the fitted short window (1.37 ns at typical), and the bench's bootstrap threshold is 0.97 mV, midway
between the model's healthy (0.783 mV) and weak (1.149 mV) errors at that window. The weak boost and the leak must each be flagged. The reset test
(benches/sequencer_reset_tb.sv) holds reset with every input unknown or toggling and counts the unknown
output bits at 83 instants after reset.

## 8. Drawn blocks

The bootstrapped switch and the hold capacitor array are drawn from the kit's PCells by layout/draw.py, which
`make layout` runs into build/gds. The switch is one side's cell, which the level above places three times (one a
side and the plate reset), with the n-well of the boost PMOS on the boost capacitor's top plate and substrate ties
beside the NMOS row. The array is the 4 × 4 common-centroid core of circuit/holdcap.spice inside a ring of 20
dummies, with GP and GN routed alike. Every bench of the sampler simulates both blocks from their extracted
layouts (capacitance only). The figures of each block alone are given below, from `signoff run` of its own
configuration in run Y, which ended SIGNOFF PASS for both. The switch carries the cascode XMPC of design note 34
beside XMPU; no release run has been made of it.

| Block | Area | DRC, LVS | Own rows | LU.b margin | Metal1 margin | Metal2 to 5 margin |
|---|---|---|---|---|---|---|
| bootswitch | 1728 µm² | clean, match | Ron 80.9 to 128.6 Ω at 0.35 and 0.85 V (≤ 150 Ω), gate drive 0.887 to 0.916 VDD (≥ 0.88), 1.108 to 1.364 V on XMPR, XMTG and XMIN as the plate reset (≤ 1.37 V) | 12.91 µm | ≥ 2.0 µm (search limit) | 0.36 µm |
| holdcap | 18875 µm² | clean, match | P to N capacitance ratio 1.0003 to 1.0004 | no N+ area | no wide line | 1.40 µm |

Neither cell uses TopMetal2. The layouts are shown below.

![Bootstrapped switch](bootswitch.png)
![Hold capacitors](holdcap.png)

## 9. Curves

The curves below are made by doc/plots.py from the run folders of run Y. The held error over the input
staircase at each corner (function bench):

![Held error](function.png)

The spectrum of the 64-sample coherent record at typ_1p20V_25C (sfdr bench):

![Spectrum](spectrum.png)

The settling of a 1.0 V differential step at both slow corners, against the output 1 µs after the CLK fall
that starts the hold (settling bench):

![Settling](settling.png)

The held difference and the test bus in the two extended holds at fast_1p32V_85C (droop bench), with the
droop window shaded:

![Droop](droop.png)

The loop gains in hold at typ_1p20V_25C (pm bench):

![Loop gains](loopgain.png)

The on-resistance of the bootstrapped switch against its input at each corner (the model bench's switch run):

![On-resistance](ron.png)

## 10. Open items

The rows and items below are not met in run Y or in the records outside CI. Each stands in the project's list
of open items with its reason and the attempts made.

| Item | Figure | Limit | Note |
|---|---|---|---|
| Rise of p2 after the fall of p1 | 2.26 ns at slow_1p08V_m40C, 2.09 ns at slow_1p08V_85C (run Y) | 1 to 2 ns | Out of reach after three attempts, best 1.02 to 2.18 ns |
| Plate reset p0 | 3.52 ns at slow_1p08V_m40C, 3.39 ns at slow_1p08V_85C (run Y) | 2 to 3 ns | Out of reach after three attempts, best 2.04 to 3.22 ns |
| Bootstrap check at the slow crossings with bcs passives | margin −7.51 and −8.41 mV | ≥ 0 mV | Crossings run on commit 02246bf (doc/crossings.md), outside CI; out of reach after three attempts (doc/attempts/crossings_bootcheck_1.md to _3.md) |
| Plate reset p0 at fast_wcsrc_1p08V_85C | 3.03 ns | 2 to 3 ns | Crossings run on commit 02246bf |
| Bootstrap check on the fast lot at 1.08 V | margin −0.04 mV at −40 °C and −0.41 mV at 85 °C (run Y) | ≥ 0 mV | The row bootcheck_lots runs in CI, at reltol 1e-3 (design note 36) |
| Largest device voltage at 1.32 V and −40 °C | 1.3769 V on the slow lot, on XICK, whose gate the benches' kit sg13g2_buf_4 lifts above VDD, reltol 1e-4 (run Y) | ≤ 1.37 V | The row stress_cold runs in CI. The typical and fast lots meet it (design notes 34 and 36) |

The short window is an RC of kit passives with a small NMOS share, while the input-path time constant follows
the transistors. With slow transistors and bcs passives the window is 1.43 to 1.50 ns against 1.75 to 1.85 ns
with wcs passives in that run, so a healthy part there reads about 36 mV against the 28.45 mV threshold. Three
other timers were tried (design note 30). A larger NMOS share and an NMOS-only timer split the two
temperatures or the process corners. A current copied from IBIAS into cap_cmim followed the passives (healthy
28.08 and 26.91 mV at the two crossings, weak 35.25 and 32.33 mV at the slow corners, extracted switch), but
the copy's mismatch spread eight healthy samples at slow_1p08V_m40C over 27.67 to 33.71 mV, so no threshold
separated the parts. The committed timer is that of run I.
