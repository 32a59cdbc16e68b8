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

Every figure of agahold in this section comes from run K, the clean-clone CI run of commit 7350de3 (section 5),
whose `signoff run signoff/agahold.toml` is the one that CI makes, without `--release`, except the stress rows.
The circuit of run K is the committed one: the mends of design note 34 were taken back. The stress bench now
solves at reltol 1e-4, and its rows come from `signoff sim signoff/agahold.toml stress` at that tolerance on the
committed circuit (commits 3ef105f and 992313a, design note 34). Runs S to V, the clean-clone CI runs of commits
9d02ea9, f161089, badcf37 and 6c6d5da (section 5), gave the same figures as these runs for every row of agahold in the table. The
figures of bootswitch and holdcap come from run J, `signoff run --release` of their configurations on commit
02246bf; neither block has
changed since. In the rows of agahold the bootstrapped switches and the hold capacitors are simulated from their
extracted layouts and every other block from the schematic with its estimated wire loads (schematic, drawn blocks
extracted). The clock phase rows simulate the schematic clock generator alone, the model rows come from the
real-number model against the transistors, and the rows of bootswitch and holdcap simulate each drawn block alone
from its extraction. The corners are typ_1p20V_25C, slow_1p08V_m40C and slow_1p08V_85C (wcs passives) and
fast_1p32V_85C (bcs passives), and the mismatch rows use fixed-seed samples at the corner named. The row
bootcheck_lots runs bootcheck on the typical and fast corners' process and passives at the tester's 1.08 V, at −40
and 85 °C. The row stress_cold runs stress on the process and passives of all three lots at 1.32 V and −40 °C, and
stress_hot on the typical and slow lots at 1.32 V and 85 °C. Every other bench solves at the configuration's
reltol 1e-3.

The rows of signoff/agahold.toml, signoff/bootswitch.toml and signoff/holdcap.toml are given in the table
below with their figure at each corner and their limit. The bootstrap errors behind the check margins are
given in section 5 of the datasheet.

| Row | typ_1p20V_25C | slow_1p08V_m40C | slow_1p08V_85C | fast_1p32V_85C | Limit | Source |
|---|---|---|---|---|---|---|
| Held-sample error (function, function_typ) | 1.987 | 1.911 | 2.999 | 2.634 | ≤ 5 mV | schematic, drawn blocks extracted |
| Held-sample error after power-up (startup) | 1.978 | 1.910 | 2.999 | 2.598 | ≤ 5 mV | schematic, drawn blocks extracted |
| SFDR (sfdr, sfdr_stretch) | 94.42 | 94.78 | 76.23 | 89.44 | ≥ 66 dB, ≥ 74 dB stretch | schematic, drawn blocks extracted |
| SFDR, 8 mismatch samples (sfdr_mismatch) | 92.73 to 95.66 | | | | ≥ 66 dB | schematic, drawn blocks extracted |
| Output noise, .noise plus kT/C estimate (noise) | 131.7 | | | | ≤ 150 µV | schematic, drawn blocks extracted |
| Settling error at 200 ns (settling) | | 0.0021 | 0.0063 | | ≤ 0.25 mV | schematic, drawn blocks extracted |
| Droop, 2 µs test-mode hold (droop) | | | | 0.0044 | ≤ 1 mV | schematic, drawn blocks extracted |
| Droop, 8 mismatch samples (droop_mismatch) | | | | 0.0043 to 0.0078 | ≤ 1 mV | schematic, drawn blocks extracted |
| Phase margin, next-stage load (pm_load) | 91.80 | 77.89 | 97.82 | 88.70 | ≥ 60 degrees | schematic, drawn blocks extracted |
| Phase margin, test pad (pm_pad) | 105.3 | 91.05 | 110.6 | 102.0 | ≥ 45 degrees | schematic, drawn blocks extracted |
| Phase margin, common-mode loop (pm_cm) | 80.42 | 82.08 | 78.64 | 81.43 | ≥ 45 degrees | schematic, drawn blocks extracted |
| Largest device voltage, reltol 1e-4 (stress) | 1.2539 | 1.3056 | 1.2348 | 1.3704 | ≤ 1.37 V, not met | schematic, drawn blocks extracted |
| Largest device voltage, each corner's lot at 1.32 V and −40 °C, reltol 1e-4 (stress_cold) | 1.3831 | 1.4002 | | 1.3744 | ≤ 1.37 V, not met | schematic, drawn blocks extracted |
| Largest device voltage, typical and slow lots at 1.32 V and 85 °C, reltol 1e-4 (stress_hot) | 1.3674 | 1.3687 | | | ≤ 1.37 V | schematic, drawn blocks extracted |
| Power (power) | 0.156 | | | | ≤ 0.8 mW | schematic, drawn blocks extracted |
| Bootstrap check margin, healthy part, 50 Ω sources (bootcheck, bootcheck_tester) | 8.944 | 2.120 | 1.728 | 7.445 | ≥ 0 mV | schematic, drawn blocks extracted |
| Bootstrap check margin, healthy part of the typical and fast lots at 1.08 V, −40 / 85 °C (bootcheck_lots) | 0.498 / 1.636 | | | −0.873 / −0.583 | ≥ 0 mV, not met | schematic, drawn blocks extracted |
| Offset sigma, 30 mismatch samples (offset) | 1.632 | | | | < 2 mV stretch | schematic, drawn blocks extracted |
| Model against the transistors, rms (model) | 0.306 | | | | ≤ 1 mV | model and schematic |
| Fitted on-resistance (model_ron) | 85.69 | 118.1 | 126.5 | 80.31 | ≤ 150 Ω | model fit |
| Fitted closed-loop time constant (model_tau) | | 13.18 | 14.24 | | ≤ 15 ns | model fit |
| Fall of p1e ahead of p1 (p1e_lead) | 0.680 | 0.875 | 0.843 | 0.543 | 0.5 to 1 ns | schematic clock generator |
| Rise of p2 after the fall of p1 (nonoverlap) | 1.402 | 2.255 | 2.094 | 1.019 | 1 to 2 ns, out of reach | schematic clock generator |
| Rise of p1e after the fall of p2 (p1e_after_p2) | 1.400 | 2.401 | 2.230 | 0.983 | ≥ 0 ns | schematic clock generator |
| Rise of p1 after the fall of p2 (p1_after_p2) | 1.931 | 3.316 | 3.152 | 1.316 | ≥ 0 ns | schematic clock generator |
| Plate reset p0 (p0_length) | 2.582 | 3.517 | 3.416 | 2.059 | 2 to 3 ns, out of reach | schematic clock generator |
| Short track window (short_window) | 1.331 | 1.778 | 1.852 | 1.084 | 0.5 to 2 ns | schematic clock generator |
| Switch on-resistance (bootswitch: ron) | 86.98 | 120.5 | 128.5 | 80.91 | ≤ 150 Ω | extracted switch |
| Boosted gate drive over VDD (bootswitch: gate_drive) | 0.910 | 0.916 | 0.916 | 0.887 | ≥ 0.88 | extracted switch |
| Device voltage of the switch as plate reset (bootswitch: reset_stress) | 1.239 | 1.116 | 1.112 | 1.365 | ≤ 1.37 V | extracted switch |
| P over N hold capacitance (holdcap: ratio) | 1.000 | 1.000 | 1.000 | 1.000 | 0.999 to 1.001 | extracted array |

The sequencer's bench, reset test and flow give 0 failures, 0 unknown outputs, 19.06 ns of setup slack, 0.154 ns
of hold slack and 0 routing violations. The rule margins of the drawn blocks are 12.91 µm (LU.b), at least 2.0 µm
(Metal1) and 0.36 µm (Metal2 to 5) in bootswitch, and 1.40 µm (Metal2 to 5) in holdcap. The three planted faults
of agahold (an OTA tail at a quarter of its width, which moves the fitted time constant, a sequencer that raises
SELN in the period in which SELP falls, and both boost capacitors halved, which fails the bootstrap check at 1.08
V with errors of 30.96 and 29.74 mV against its 28.45 mV threshold in `make lots` on commit 7350de3) and the two
faults of bootswitch (an n-well tied to VDD, which LVS catches, and the halved boost capacitor as a design slip,
which fails gate_drive at 0.800 to 0.845 of VDD) were caught. The stress row misses at fast_1p32V_85C with
1.3704 V, on XTRN of the short-track timer, whose gate edge kicks TRS above VDD at the timer start. stress_cold
misses on every lot at 1.32 V and −40 °C: 1.3831 V on the typical and 1.4002 V on the slow lot (XMPU of the
extracted plate-reset switch XBSR), and 1.3744 V on the fast lot (XTRN).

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
since. Since then the row stress_cold and the stack-node change of design note 33 have been added too. CI runs
`signoff run` without `--release`. In run K, on commit 7350de3, it ended SIGNOFF OPEN for agahold, with 28 of
its 32 rows passed, stress_cold and bootcheck_lots open besides the two clock rows, and all three faults caught,
and SIGNOFF PASS for bootswitch and holdcap. Since run K the stress bench solves at reltol 1e-4 and the row
stress_hot has been added, so agahold has 33 rows. At that tolerance the stress row misses at fast_1p32V_85C
and stands in the open items. Run S, the clean-clone CI run of commit 9d02ea9 (section 5), ended SIGNOFF OPEN
for agahold, with 28 of its 33 rows passed, stress, stress_cold and bootcheck_lots open besides the two clock
rows, and all three faults caught. For bootswitch it ended SIGNOFF FAIL, because the build of one fault failed in
the kit's PCell library when two KLayout runs met; the Makefile change of design note 35 followed. Run T, on
commit f161089 with that change, ended SIGNOFF OPEN for agahold with the same rows open and all three faults
caught, and SIGNOFF PASS for bootswitch and holdcap, with both of bootswitch's faults caught. So did runs U and
V, on commits badcf37 and 6c6d5da.

The items still open are listed in the table below. Each stands in signoff/pending with its reason.

| Item | Figure | Limit |
|---|---|---|
| nonoverlap | 2.255 ns at slow_1p08V_m40C, 2.094 ns at slow_1p08V_85C (run K) | 1 to 2 ns, out of reach |
| p0_length | 3.517 ns at slow_1p08V_m40C, 3.416 ns at slow_1p08V_85C (run K) | 2 to 3 ns, out of reach |
| stress at fast_1p32V_85C, reltol 1e-4 | 1.3704 V on XTRN (`signoff sim` of stress on commit 992313a) | ≤ 1.37 V |
| stress_cold, every lot at 1.32 V and −40 °C, reltol 1e-4 | 1.3831 V (typical) and 1.4002 V (slow) on XMPU of the extracted plate-reset switch XBSR, 1.3744 V (fast) on XTRN (`signoff sim` of stress on commit 3ef105f, the same circuit) | ≤ 1.37 V |
| Bootstrap check at the slow crossings with bcs passives | margin −7.51 and −8.41 mV (doc/crossings.md, commit 02246bf) | ≥ 0 mV, out of reach after three attempts (doc/attempts/crossings_bootcheck_1.md to _3.md) |
| p0 at the crossing fast_wcsrc_1p08V_85C | 3.03 ns (same run) | 2 to 3 ns |
| bootcheck_lots, the healthy part of the fast lot at 1.08 V | margin −0.873 mV at −40 °C and −0.583 mV at 85 °C (run K) | ≥ 0 mV |
| ci_time, the time of CI on this machine | 189.7 CPU-minutes in 30.3 minutes on 8 cores (run V, section 5); 171.3 to 234.0 CPU-minutes over runs S to V | 30 minutes and 180 CPU-minutes |

The bootstrap threshold was also run once outside CI, on the circuit of commit f61557f: eight fixed-seed
mismatch samples of the healthy part at each slow corner and of the weak part at slow_1p08V_85C, the healthy
and the weak part at the ends of the 50 Ω ± 2 Ω source tolerance, and a part with only the N side's capacitor
halved. Every healthy case passed and every weak case failed, with the figures in section 5 of the datasheet
and in the design review. The N-side case at slow_1p08V_85C is the exception: its run stopped with "timestep
too small" at the start of OUTN's short track, and it failed the threshold in the same deck run with method =
trap or reltol = 1e-4.

## 5. Simulation time

Run V is `time bash .ci/run` on a clean clone of commit 6c6d5da (`git clone /work/main /tmp/s28/ciV/clean`, HOME a
new empty folder), with no other simulation running on the machine. Its circuit is the committed one, and its
benches are the committed ones: stress at reltol 1e-4 in nine runs, with the row stress_hot. It exited 0 in 30.3
minutes with 189.7 CPU-minutes (user 188.3, system 1.5) on 8 cores. It ended SIGNOFF OPEN for agahold, with
nonoverlap, p0_length, stress, stress_cold and bootcheck_lots listed as open and its three faults caught, and
SIGNOFF PASS for bootswitch and holdcap, with both of bootswitch's faults caught, and its 244 pytest cases
passed. The commits after it change only documents. A machine with 2 cores would need about 95 minutes.

This is over the 30 minutes and 180 CPU-minutes aimed at, and it stands in signoff/pending as ci_time. Four
clean-clone CI runs of the same circuit and benches were made on this machine on one day, each with no other
simulation beside it: run S (commit 9d02ea9) took 234.0 CPU-minutes in 38.5 minutes, run T (f161089) 181.9 in
27.7, run U (badcf37) 171.3 in 26.8, and run V 189.7 in 30.3. Only run U was within the aim. Most of the growth
since run K is the stress bench at reltol 1e-4: 407 s a run in nine runs in run V, against 184 s in seven runs
at 1e-3.

Run K is `time bash .ci/run` on a clean clone of commit 7350de3, the committed circuit with stress at reltol 1e-3.
It exited 0 in 22.6 minutes with 145.7 CPU-minutes (user 144.5, system 1.1) on 8 cores.

The time of each bench in run V is given below, summed over its runs, from the start of each deck or command to
the end of its log, one thread a run, with run K's time a run beside it.

| Bench | Runs | CPU-minutes, run V | Per run (s), run V | Per run (s), run K |
|---|---|---|---|---|
| stress | 9 | 61.0 | 407 | 184 |
| bootcheck | 8 | 40.4 | 303 | 272 |
| sfdr | 12 | 23.3 | 117 | 128 |
| droop | 9 | 18.5 | 123 | 121 |
| model | 4 | 6.7 | 100 | 89 |
| offset | 30 | 6.3 | 13 | 12 |
| startup | 4 | 5.7 | 86 | 83 |
| pm | 4 | 5.4 | 81 | 77 |
| function | 4 | 3.6 | 55 | 53 |
| power | 1 | 1.0 | 62 | 59 |
| sequencer_flow | 1 | 1.0 | 58 | 63 |
| settling | 2 | 0.9 | 28 | 31 |
| clockgen_phases | 4 | 0.8 | 12 | 15 |
| noise | 1 | 0.4 | 24 | 28 |
| sequencer | 1 | under 0.1 | 3 | 2 |
| sequencer_reset | 1 | under 0.1 | under 1 | under 1 |
| faults of agahold (model_tau and bootcheck_tester at both slow corners, the sequencer bench) | 5 | 13.5 (331 s on 8 cores) | | |
| bootswitch and holdcap configurations, with both faults of bootswitch | | under 1 | | |

The records outside CI took the times below on this machine: `make boostsweep` 178 CPU-minutes (75 minutes on
3 cores), `make coverage` 337 CPU-minutes (114 minutes on 3 cores), and the lot runs of `make lots` about 33
CPU-minutes for each of the healthy, halved and swept parts on 2 cores.
