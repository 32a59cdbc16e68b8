# agahold

agahold is a differential bootstrapped sample-and-hold for the 12-bit SAR converter of a microcontroller, on
IHP SG13G2 sg13_lv devices for a 1.08 to 1.32 V supply and −40 to 85 °C. It samples a 1.0 Vpp differential
input at 2 MS/s onto 2 pF hold capacitors through bootstrapped NMOS switches, and holds the sample at its outputs
through a flip-around folded-cascode OTA. A test mode places either output on one analog test pad, so a tester
can screen hold droop and a failed bootstrap circuit. The datasheet (doc/datasheet.md) describes the circuit,
its pins, its figures over the corners, the test procedure, the real-number model and the drawn blocks.

## 1. Contents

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
| signoff/ | Sign-off configurations, the locked limits and the list of open items (pending) |
| tests/ | pytest cases, their inputs and the planted faults |
| doc/ | Datasheet, design review, design notes, records and plots |

## 2. Running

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
| `python3 doc/plots.py` | Datasheet plots from the last `signoff run signoff/agahold.toml` |

## 3. Sign-off

Run H is `signoff run signoff/agahold.toml` on commit 8e1fdeb, which gives the datasheet its figures. It
ended SIGNOFF OPEN: every failure is on the list of open items, both planted faults of agahold (an OTA tail
at a quarter of its width, which the fitted time constant catches, and a sequencer that raises SELN in the
period in which SELP falls) were caught, and the model row was met at 0.32 mV. The bootswitch and holdcap
configurations end SIGNOFF PASS.

`signoff run --release`, which allows nothing to stay open, was run once on each configuration on commit
8e1fdeb. It ended SIGNOFF PASS for bootswitch and holdcap and SIGNOFF FAIL for agahold, whose spec check
failed on the four open rows below and passed its other 25 items. The lock and faults checks passed.

The open rows are listed below with their figures from run H. The reasons and the attempts made stand in
signoff/pending and in the design notes (doc/design_notes.md).

| Row | Figure | Limit |
|---|---|---|
| stress | 1.469 V at fast_1p32V_85C | ≤ 1.37 V |
| nonoverlap | 2.25 ns at slow_1p08V_m40C | 1 to 2 ns |
| p0_length | 3.56 ns at slow_1p08V_m40C | 2 to 3 ns |
| short_window | 2.24 to 124.9 ns | 0.5 to 2 ns |

The bootstrap check passes every healthy part, but its window cannot yet tell a half-value boost capacitor
from a healthy one, so the planted weak boost capacitor (tests/faults/weak_boost.patch) is written and is not
an entry. Fourth attempts at the short window and at the stress row met their rows in runs of one bench at
one corner and were not adopted, because each stopped another bench with "timestep too small" (design notes
25 and 26). The corner crossings are recorded in doc/crossings.md (run on commit ab181e9).

## 4. Simulation time

Run H took 18.5 minutes and 125 CPU-minutes (user and system) on 8 cores for signoff/agahold.toml. `time bash
.ci/run` on a clean clone of commit 4978b6b with an empty HOME, whose circuits and benches are those of run
H, exited 0 in 19.5 minutes with 140.1 CPU-minutes (user 139.3, system 0.8) on 8 cores. It ended SIGNOFF OPEN
for agahold, with both faults caught, and SIGNOFF PASS for bootswitch and holdcap, and its 165 pytest cases
passed. The same circuits and benches took 169.8 CPU-minutes and 23.5 minutes on commit 2ba7707, so the CPU
time of one run varies by about a fifth on this machine. Both are within the 30 minutes and 180 CPU-minutes
aimed at, and a machine with 2 cores needs about 70 to 85 minutes.

The CPU time of each bench in run H is given below, summed over its runs, from the start of each deck or
command to the end of its log.

| Bench | Runs | CPU-minutes | Per run (s) |
|---|---|---|---|
| sfdr | 12 | 36.0 | 180 |
| droop | 9 | 23.5 | 156 |
| bootcheck | 4 | 21.8 | 327 |
| stress | 4 | 9.1 | 136 |
| offset | 30 | 9.0 | 18 |
| startup | 4 | 8.1 | 122 |
| pm | 4 | 7.1 | 107 |
| model | 4 | 6.4 | 96 |
| function | 4 | 5.5 | 83 |
| settling | 2 | 1.4 | 41 |
| sequencer_flow | 1 | 1.3 | 75 |
| power | 1 | 1.3 | 75 |
| clockgen_phases | 4 | 0.9 | 13 |
| noise | 1 | 0.6 | 35 |
| sequencer | 1 | 0.1 | 4 |
| sequencer_reset | 1 | under 0.1 | under 1 |
| faults of agahold (model_tau at both slow corners, the sequencer bench) | 3 | about 3 | |
| bootswitch and holdcap configurations, with the layout fault | | about 1.5 | |
