# agahold

agahold is a differential bootstrapped sample-and-hold for the 12-bit SAR converter of a microcontroller, on
IHP SG13G2 sg13_lv devices for a 1.08 to 1.32 V supply and −40 to 85 °C. It samples a 1.0 Vpp differential
input at 2 MS/s onto 2 pF hold capacitors through bootstrapped NMOS switches, and holds the sample at its outputs
through a flip-around folded-cascode OTA. A test mode places either output on one analog test pad, so a tester
can screen hold droop and a failed bootstrap circuit. The block diagram is shown below.

```
             CLK FREEZE SHORT                         SELP SELN
                   |                                       |
               +--------+  p1 p1e p2 p0 p0s            +-------+
               |clockgen|----------------------+       |testmux|---- TEST
               +--------+                      |       +-------+
                                               |           |
 VINP --[bootswitch]-- XP --+--||-- GP --+     |     +-----+------ OUTP
                            |   holdcap  |  +--+--+  |
             [bootswitch]   +-[flip]--------|     |--+
             (reset, p0s)                +--| ota |
                            +-[flip]--------|     |--+
                            |   holdcap  |  +--+--+  |
 VINN --[bootswitch]-- XN --+--||-- GN --+     |     +-----+------ OUTN
                                               |           |
                         refs (VCMI)      cmfb (VDD/2)  switches
                                                        (reset)
```

The third bootswitch shorts XP to XN in the test mode's short-track sample only. The datasheet
(doc/datasheet.md) describes the circuit, its pins, its figures over the corners, the test procedure, the
real-number model and the drawn blocks.

## 1. Results

Every figure in this section comes from run Y, the clean-clone CI run of commit 0dc0172 (section 5), whose
`signoff run` of each configuration is the one that CI makes, without `--release`. Its circuit is the committed
one: the mends of design note 34 with the cascode XMPC in the drawn switch. Every bench solves with a 1 aF shunt
capacitance on each node and starts pm's tied operating point of track with plain Newton (design note 36); the
stress bench solves at reltol 1e-4 and every other bench at the configuration's reltol 1e-3. In the rows of
agahold the bootstrapped switches and the hold capacitors are simulated from their extracted layouts and every
other block from the schematic with its estimated wire loads (schematic, drawn blocks extracted). The clock phase
rows simulate the schematic clock generator alone, the model rows come from the real-number model against the
transistors, and the rows of bootswitch and holdcap simulate each drawn block alone from its extraction. The
corners are typ_1p20V_25C, slow_1p08V_m40C and slow_1p08V_85C (wcs passives) and fast_1p32V_85C (bcs passives),
and the mismatch rows use fixed-seed samples at the corner named. The row bootcheck_lots runs bootcheck on the
typical and fast corners' process and passives at the tester's 1.08 V, at −40 and 85 °C. The row stress_cold runs
stress on the process and passives of all three lots at 1.32 V and −40 °C, and stress_hot on the typical and slow
lots at 1.32 V and 85 °C.

The rows of signoff/agahold.toml, signoff/bootswitch.toml and signoff/holdcap.toml are given in the table
below with their figure at each corner and their limit. The bootstrap errors behind the check margins are
given in section 5 of the datasheet.

| Row | typ_1p20V_25C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C | Limit | Source |
|---|---|---|---|---|---|---|
| Held-sample error (function, function_typ) | 1.984 | 1.936 | 3.006 | 2.637 | ≤ 5 mV | schematic, drawn blocks extracted |
| Held-sample error after power-up (startup) | 1.974 | 1.935 | 3.006 | 2.601 | ≤ 5 mV | schematic, drawn blocks extracted |
| SFDR (sfdr, sfdr_stretch) | 94.49 | 95.44 | 76.35 | 89.93 | ≥ 66 dB, ≥ 74 dB stretch | schematic, drawn blocks extracted |
| SFDR, 8 mismatch samples (sfdr_mismatch) | 93.72 to 95.25 | | | | ≥ 66 dB | schematic, drawn blocks extracted |
| Output noise, .noise plus kT/C estimate (noise) | 131.8 | | | | ≤ 150 µV | schematic, drawn blocks extracted |
| Settling error at 200 ns (settling) | | 0.0021 | 0.0063 | | ≤ 0.25 mV | schematic, drawn blocks extracted |
| Droop, 2 µs test-mode hold (droop) | | | | 0.0044 | ≤ 1 mV | schematic, drawn blocks extracted |
| Droop, 8 mismatch samples (droop_mismatch) | | | | 0.0042 to 0.0076 | ≤ 1 mV | schematic, drawn blocks extracted |
| Phase margin, next-stage load (pm_load) | 91.80 | 77.90 | 97.82 | 88.70 | ≥ 60 degrees | schematic, drawn blocks extracted |
| Phase margin, test pad (pm_pad) | 105.3 | 91.07 | 110.6 | 102.0 | ≥ 45 degrees | schematic, drawn blocks extracted |
| Phase margin, common-mode loop (pm_cm) | 80.42 | 82.08 | 78.64 | 81.43 | ≥ 45 degrees | schematic, drawn blocks extracted |
| Largest device voltage, reltol 1e-4 (stress) | 1.2386 | 1.2928 | 1.2231 | 1.3665 | ≤ 1.37 V | schematic, drawn blocks extracted |
| Largest device voltage, each corner's lot at 1.32 V and −40 °C, reltol 1e-4 (stress_cold) | 1.3624 | 1.3769 | | 1.3667 | ≤ 1.37 V, not met on the slow lot | schematic, drawn blocks extracted |
| Largest device voltage, typical and slow lots at 1.32 V and 85 °C, reltol 1e-4 (stress_hot) | 1.3619 | 1.3594 | | | ≤ 1.37 V | schematic, drawn blocks extracted |
| Power (power) | 0.156 | | | | ≤ 0.8 mW | schematic, drawn blocks extracted |
| Bootstrap check margin, healthy part, 50 Ω sources (bootcheck, bootcheck_tester) | 8.932 | 3.060 | 1.949 | 6.793 | ≥ 0 mV | schematic, drawn blocks extracted |
| Bootstrap check margin, healthy part of the typical and fast lots at 1.08 V, −40 / 85 °C (bootcheck_lots) | 1.370 / 1.660 | | | −0.039 / −0.407 | ≥ 0 mV, not met | schematic, drawn blocks extracted |
| Offset sigma, 30 mismatch samples (offset) | 1.676 | | | | < 2 mV stretch | schematic, drawn blocks extracted |
| Model against the transistors, rms (model) | 0.274 | | | | ≤ 1 mV | model and schematic |
| Fitted on-resistance (model_ron) | 85.75 | 118.2 | 126.6 | 80.34 | ≤ 150 Ω | model fit |
| Fitted closed-loop time constant (model_tau) | | 13.08 | 14.23 | | ≤ 15 ns | model fit |
| Fall of p1e ahead of p1 (p1e_lead) | 0.672 | 0.853 | 0.827 | 0.546 | 0.5 to 1 ns | schematic clock generator |
| Rise of p2 after the fall of p1 (nonoverlap) | 1.410 | 2.258 | 2.092 | 1.024 | 1 to 2 ns, out of reach | schematic clock generator |
| Rise of p1e after the fall of p2 (p1e_after_p2) | 1.523 | 2.640 | 2.470 | 1.058 | ≥ 0 ns | schematic clock generator |
| Rise of p1 after the fall of p2 (p1_after_p2) | 2.051 | 3.565 | 3.413 | 1.385 | ≥ 0 ns | schematic clock generator |
| Plate reset p0 (p0_length) | 2.569 | 3.517 | 3.392 | 2.064 | 2 to 3 ns, out of reach | schematic clock generator |
| Short track window (short_window) | 1.349 | 1.782 | 1.856 | 1.093 | 0.5 to 2 ns | schematic clock generator |
| Switch on-resistance (bootswitch: ron) | 87.05 | 120.6 | 128.6 | 80.95 | ≤ 150 Ω | extracted switch |
| Boosted gate drive over VDD (bootswitch: gate_drive) | 0.910 | 0.915 | 0.916 | 0.887 | ≥ 0.88 | extracted switch |
| Device voltage of the switch as plate reset (bootswitch: reset_stress) | 1.235 | 1.109 | 1.108 | 1.364 | ≤ 1.37 V | extracted switch |
| P over N hold capacitance (holdcap: ratio) | 1.000 | 1.000 | 1.000 | 1.000 | 0.999 to 1.001 | extracted array |

The sequencer's bench, reset test and flow give 0 failures, 0 unknown outputs, 19.06 ns of setup slack, 0.154 ns
of hold slack and 0 routing violations. The rule margins of the drawn blocks are 12.91 µm (LU.b), at least 2.0 µm
(Metal1) and 0.36 µm (Metal2 to 5) in bootswitch, and 1.40 µm (Metal2 to 5) in holdcap, from layout/rule_margins.py
on the layouts of commit 0dc0172. The three planted faults
of agahold (an OTA tail at a quarter of its width, which moves the fitted time constant, a sequencer that raises
SELN in the period in which SELP falls, and both boost capacitors halved, which fails the bootstrap check at 1.08
V with errors of 29.40 and 28.88 mV at slow_1p08V_m40C and slow_1p08V_85C against its 28.45 mV threshold) and the two
faults of bootswitch (an n-well tied to VDD, which LVS catches, and the halved boost capacitor as a design slip,
which fails gate_drive at 0.800 to 0.845 of VDD) were caught. The stress row is met at every locked corner, with
1.3665 V at fast_1p32V_85C on XMCH of the extracted input switch XBSP; outside run Y, `signoff sim` of stress at
reltol 1e-5 read 1.3667 V there (design note 36).
stress_cold misses on the slow lot at 1.32 V and −40 °C with 1.3769 V on the NMOS of XICK, the clock generator's
input inverter, whose gate the benches' kit sg13g2_buf_4 lifts above VDD; the typical and fast lots meet it with
1.3624 and 1.3667 V.

## 2. Contents

The project holds the sources listed below. Build files go to build/, which is never committed.

| Path | Contents |
|---|---|
| circuit/ | Hand-written SPICE of the analog blocks, one block a file |
| layout/ | KLayout script that draws bootswitch and holdcap from the kit's PCells, and the rule-margin script |
| rtl/ | Test sequencer (SystemVerilog) |
| flow/ | Settings of the kit's OpenROAD flow for the sequencer |
| model/ | Real-number model, its fit, the fitted parameter files and the records made with it |
| benches/ | ngspice decks and command benches, and the sequencer's testbenches |
| agahold_measure/ | Measurement package used by the benches (spectrum, settling, droop) |
| signoff/ | Sign-off configurations, the locked limits, the list of open items (pending), and the crossings and mismatch records configurations, which CI does not run |
| tests/ | pytest cases, their inputs and the planted faults |
| doc/ | Datasheet, design review, design notes, the records of out-of-reach rows (doc/attempts), crossings, model records and plots |

## 3. Running

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 kit under PDK_ROOT,
the kit's OpenROAD flow scripts under FLOW_HOME with OpenROAD and Yosys, KLayout with its Python module, Icarus
Verilog, GNU make, and Python 3 with NumPy, SciPy and pytest (and Matplotlib for doc/plots.py). `signoff` is
the sign-off of this project, and only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has every failure on the list of open items. On a fresh machine of this kind two commands set the
project up and run it:

```
python3 -m pip install numpy scipy pytest
make test
```

`make test` runs the pytest cases, draws the layouts, runs `signoff run` on each configuration in signoff/,
and prints signoff/pending. CI (.ci/run) installs the packages and runs the same command. The other targets
are listed below.

| Target | Action |
|---|---|
| `make sim` | Whole circuit at typ_1p20V_25C, with its held samples printed |
| `make layout` | Draws bootswitch and holdcap into build/gds |
| `make params` | Fits the model at each corner and writes model/params/ (`make weak_boost` for the weak boost capacitor) |
| `make records` | Long spectrum and ramp through the model at each corner, into doc/model_records.md |
| `make crossings` | Corner crossings of the shortest benches, into doc/crossings.md |
| `signoff sim signoff/records/bootcheck_records.toml bootcheck --corner CORNER` | Bootstrap check under eight fixed-seed mismatch samples, outside CI |
| `make lots` | Bootstrap check on every lot at 1.08 V for the healthy, halved and swept parts, outside CI (design review, section 5) |
| `make boostsweep` | Boost capacitor swept against the converter-facing rows at 1.08 V, into doc/boostsweep.md |
| `make coverage` | Single opens and shorts of the P-side switch through the tester's program, into doc/coverage.md |
| `python3 doc/plots.py` | Datasheet plots from the last `signoff run signoff/agahold.toml` |

## 4. Sign-off

Run J is `signoff run --release` of each configuration in signoff/: agahold on commit aae9450 (16.3 minutes,
104 CPU-minutes on 8 cores), bootswitch and holdcap on commit 02246bf. It ended SIGNOFF PASS for bootswitch and
holdcap. For agahold it ended SIGNOFF OPEN, so agahold is not signed off: 28 of its 30 rows passed, and
nonoverlap and p0_length stood open, recorded as out of reach with their three attempts each (doc/attempts).
Its lock and faults checks passed, with all three faults caught. Since run J the row bootcheck_lots, the
design-slip fault of bootswitch and the records outside CI have been added, and no release run has been made
since. Since then the rows stress_cold and stress_hot, the stack-node change of design note 33, the mends of design
note 34 (with the cascode XMPC in the drawn switch) and the solver options of design note 36 have been added too,
so agahold has 33 rows. CI runs `signoff run` without `--release`. In run Y, the clean-clone CI run of commit
0dc0172 (section 5), it ended SIGNOFF OPEN for agahold, with 29 of its 33 rows passed, nonoverlap, p0_length,
stress_cold and bootcheck_lots open, and all three faults caught, and SIGNOFF PASS for bootswitch, with both of
its faults caught, and for holdcap.

The items still open are listed in the table below. Each stands in signoff/pending with its reason.

| Item | Figure | Limit |
|---|---|---|
| nonoverlap | 2.258 ns at slow_1p08V_m40C, 2.092 ns at slow_1p08V_85C (run Y) | 1 to 2 ns, out of reach |
| p0_length | 3.517 ns at slow_1p08V_m40C, 3.392 ns at slow_1p08V_85C (run Y) | 2 to 3 ns, out of reach |
| stress_cold, the slow lot at 1.32 V and −40 °C, reltol 1e-4 | 1.3769 V on the NMOS of XICK (run Y) | ≤ 1.37 V |
| Bootstrap check at the slow crossings with bcs passives | margin −7.51 and −8.41 mV (doc/crossings.md, commit 02246bf) | ≥ 0 mV, out of reach after three attempts (doc/attempts/crossings_bootcheck_1.md to _3.md) |
| p0 at the crossing fast_wcsrc_1p08V_85C | 3.03 ns (same run) | 2 to 3 ns |
| bootcheck_lots, the healthy part of the fast lot at 1.08 V | margin −0.039 mV at −40 °C and −0.407 mV at 85 °C (run Y, reltol 1e-3) | ≥ 0 mV |
| ci_time, the time of CI on this machine | 330.8 CPU-minutes in 50.8 minutes on 8 cores (run Y, section 5), on a machine about 1.9 times slower than that of run V (189.7 CPU-minutes) | 30 minutes and 180 CPU-minutes |

The bootstrap threshold was also run once outside CI, on the circuit of commit f61557f: eight fixed-seed
mismatch samples of the healthy part at each slow corner and of the weak part at slow_1p08V_85C, the healthy
and the weak part at the ends of the 50 Ω ± 2 Ω source tolerance, and a part with only the N side's capacitor
halved. Every healthy case passed and every weak case failed, with the figures in section 5 of the datasheet
and in the design review. The N-side case at slow_1p08V_85C is the exception: its run stopped with "timestep
too small" at the start of OUTN's short track, and it failed the threshold in the same deck run with method =
trap or reltol = 1e-4.

## 5. Simulation time

Run Y is `time bash .ci/run` on a clean clone of commit 0dc0172 (`git clone /work/main /work/ci/X/clean`, HOME a
new empty folder), with no other simulation running on the machine. Its circuit and benches are the committed
ones: stress at reltol 1e-4 in nine runs, and every bench with cshunt. It exited 0 in 50.8 minutes with 330.8
CPU-minutes (user 328.9, system 1.9) on 8 cores. It ended SIGNOFF OPEN for agahold, with nonoverlap, p0_length,
stress_cold and bootcheck_lots listed as open and its three faults caught, and SIGNOFF PASS for bootswitch and
holdcap, with both of bootswitch's faults caught, and its 244 pytest cases passed. The commits after it change
only documents, the plots and a comment of the configuration. A machine with 2 cores would need about 165
minutes, over the 120-minute limit.

This is over the 30 minutes and 180 CPU-minutes aimed at, and it stands in signoff/pending as ci_time. The
machine of run Y ran about 1.9 times slower than that of run V, the clean-clone CI run of commit 6c6d5da on the
same circuit but for the mends and cshunt (189.7 CPU-minutes in 30.3 minutes): sequencer_flow, an OpenROAD run of
the unchanged sequencer, took 110 s against 58 s, and noise 45 s against 24 s. No run of commit 0dc0172 was made
on the machine of run V, and no bench was shortened. Four clean-clone CI runs of run V's circuit and benches took
171.3 to 234.0 CPU-minutes on that machine (runs U and S).

The time of each bench in run Y is given below, summed over its runs, from the start of each deck or command to
the end of its log, one thread a run, with run V's time a run beside it.

| Bench | Runs | CPU-minutes, run Y | Per run (s), run Y | Per run (s), run V |
|---|---|---|---|---|
| stress | 9 | 103.2 | 688 | 407 |
| bootcheck | 8 | 68.6 | 515 | 303 |
| sfdr | 12 | 42.5 | 213 | 117 |
| droop | 9 | 31.3 | 209 | 123 |
| offset | 30 | 14.5 | 29 | 13 |
| startup | 4 | 11.7 | 175 | 86 |
| model | 4 | 10.1 | 152 | 100 |
| pm | 4 | 9.6 | 145 | 81 |
| function | 4 | 7.8 | 117 | 55 |
| power | 1 | 1.9 | 116 | 62 |
| sequencer_flow | 1 | 1.8 | 110 | 58 |
| clockgen_phases | 4 | 1.8 | 27 | 12 |
| settling | 2 | 1.5 | 46 | 28 |
| noise | 1 | 0.7 | 45 | 24 |
| sequencer | 1 | 0.1 | 7 | 3 |
| sequencer_reset | 1 | under 0.1 | under 1 | under 1 |
| faults of agahold (model_tau and bootcheck_tester at both slow corners, the sequencer bench) | 5 | 19.1 (457 s on 8 cores) | | |
| bootswitch and holdcap configurations, with both faults of bootswitch | | about 3 | | |

The records outside CI took the times below when they were last made: `make boostsweep` 178 CPU-minutes (75 minutes on
3 cores), `make coverage` 337 CPU-minutes (114 minutes on 3 cores), and the lot runs of `make lots` about 33
CPU-minutes for each of the healthy, halved and swept parts on 2 cores.
