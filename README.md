# agahold

agahold is a differential bootstrapped sample-and-hold for the 12-bit SAR converter of a microcontroller, on
IHP SG13G2 sg13_lv devices for a 1.08 to 1.32 V supply and −40 to 85 °C. It samples a 1.0 Vpp differential
input at 2 MS/s onto 2 pF hold capacitors through bootstrapped NMOS switches, and holds the sample at its outputs
through a flip-around folded-cascode OTA. A test mode places either output on one analog test pad, so a tester
can screen hold droop and a failed bootstrap circuit.

## 1. Design

Each input drives the bottom plate of its hold capacitor through a bootstrapped switch after Abo and Gray. The
top plates sit at the OTA input common mode (VCMI) while the sampler tracks, and an early phase opens them
first, so the sampling instant is set by that phase alone. In hold, flip switches connect the bottom plates to
the OTA outputs, and the held difference appears at OUTP − OUTN with unity gain. A switched-capacitor CMFB holds
the output common mode at VDD/2. The outputs are shorted in every track and the input plates at the start of
every track, so each sample starts from a known state. The block diagram is shown below.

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

The blocks are hand-written SPICE, one block a file, listed in the table below.

| Block | File | Contents |
|---|---|---|
| bootswitch | circuit/bootswitch.spice | Bootstrapped NMOS switch, 0.79 pF boost capacitor, protection device; drawn |
| holdcap | circuit/holdcap.spice | 2 × 2 pF of 0.25 pF cap_cmim units, common-centroid, dummy ring; drawn |
| switches | circuit/switches.spice | Bottom-plate, flip (8/16 µm), output-reset and plate-reset switches |
| clockgen | circuit/clockgen.spice | Non-overlap phases p1, p1e, p2, p0 and the short-track replica |
| gates | circuit/gates.spice | Inverter, NAND and NOR with stack-node keepers, and the RC delay cells |
| ota | circuit/ota.spice | Folded-cascode OTA with PMOS inputs, 1.5 pF on each output, bias from IBIAS |
| cmfb | circuit/cmfb.spice | Switched-capacitor CMFB to a VDD/2 rppd divider |
| refs | circuit/refs.spice | VCMI = VDD/4 from an rppd divider |
| testmux | circuit/testmux.spice | Hold-only transmission gates to TEST and the bus tie to VSS |
| agahold | circuit/agahold.spice | Top level, instances only |
| sequencer | rtl/sequencer.sv | Test sequencer, first cut |

### 1.1 Drawn blocks

The bootstrapped switch and the hold capacitor array are drawn from the kit's PCells by layout/draw.py, which
`make layout` runs into build/gds. The switch is one side's cell, with the n-well of the boost PMOS on the
boost capacitor's top plate and substrate ties beside the NMOS row. The array is the 4 × 4 common-centroid
core of circuit/holdcap.spice inside its ring of 20 dummies, with GP and GN routed alike. Each has its own
configuration of kind analog (signoff/bootswitch.toml, signoff/holdcap.toml), and every bench of
signoff/agahold.toml simulates both from their extracted layouts. The figures of the drawn blocks alone are
given below, from `signoff run` of each configuration in run E (section 3).

| Block | Area | DRC, LVS | Own row | LU.b margin | Metal1 margin | Metal2 to 5 margin |
|---|---|---|---|---|---|---|
| bootswitch | 1578 µm² | clean, match | Ron 80.9 to 128.5 Ω (≤ 150 Ω), gate drive 0.887 to 0.916 VDD (≥ 0.88) | 12.91 µm | ≥ 2.0 µm (search limit) | 0.36 µm |
| holdcap | 18875 µm² | clean, match | P/N ratio 1.00031 to 1.00037 | no N+ area | no wide line | 1.40 µm |

Neither cell uses TopMetal2, so layout/rule_margins.py checks that rule only in its own tests. The layouts are
shown below.

![Bootstrapped switch](doc/bootswitch.png)
![Hold capacitors](doc/holdcap.png)

## 2. Ports

The top-level ports are listed below. Digital inputs are VDD-domain levels.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | input | 0.6 V common mode, ±0.25 V a side |
| OUTP, OUTN | output | VDD/2 common mode, valid in hold |
| CLK | input | 2 MHz, high for track |
| IBIAS | input | 10 µA into the pin |
| TEST | analog | Test bus to the protected terminal of the analog test pad |
| FREEZE, SHORT, SELP, SELN | input | From the test sequencer, low in normal mode |

## 3. Results

Run E is `bash .ci/run` on a clean clone of commit 61bd6d6, with an empty HOME, which runs the pytest cases
and `signoff run` on every configuration in signoff/. In every figure of run E the bootswitch and holdcap
blocks come from their extracted layouts and all other blocks from the schematic (circuit/*.spice, with
estimated wire loads). The table gives each row's figure at typ_1p20V_25C (typ), slow_1p08V_m40C (ss cold),
slow_1p08V_85C (ss hot) and fast_1p32V_85C (ff hot).

| Row | Limit | typ | ss cold | ss hot | ff hot | Status |
|---|---|---|---|---|---|---|
| function_typ | ≤ 5 mV | 1.95 | | | | met |
| function | ≤ 5 mV | 1.95 | 1.95 | 3.02 | 2.68 | met |
| startup | ≤ 5 mV | 1.93 | 1.95 | 3.02 | 2.60 | met |
| sfdr | ≥ 66 dB | 94.42 | 94.60 | 76.70 | 90.07 | met |
| sfdr_mismatch (8 samples) | ≥ 66 dB | 92.90 worst | | | | met |
| sfdr_stretch | ≥ 74 dB | 94.42 | 94.60 | 76.70 | 90.07 | stretch, met |
| noise | ≤ 150 µV | 131.74 | | | | met |
| settling | ≤ 0.25 mV | | 0.0017 | 0.0067 | | met |
| droop | ≤ 1 mV | | | | 0.0047 | met |
| droop_mismatch (8 samples) | ≤ 1 mV | | | | 0.0114 worst | met |
| pm_load | ≥ 60° | 91.9 | 77.2 | 98.1 | 88.7 | met |
| pm_pad | ≥ 45° | 105.4 | 89.8 | 110.9 | 102.0 | met |
| pm_cm | ≥ 45° | 80.4 | 82.1 | 78.6 | 81.4 | met |
| stress | ≤ 1.37 V | 1.339 | 1.285 | 1.214 | 1.469 | open at ff hot |
| power | ≤ 0.8 mW | 0.156 | | | | met |
| bootcheck margin | ≥ 0 mV | 2.76 | 2.31 | 2.36 | 2.07 | met, screen open |
| offset (30 samples) | σ ≤ 2 mV | 1.72 | | | | stretch, met |
| p1e_lead | 0.5 to 1 ns | 0.68 | 0.85 | 0.83 | 0.56 | met |
| nonoverlap | 1 to 2 ns | 1.40 | 2.25 | 2.09 | 1.02 | open at ss |
| p1e_after_p2 | ≥ 0 ns | 1.31 | 2.28 | 2.12 | 0.91 | met |
| p1_after_p2 | ≥ 0 ns | 1.60 | 2.76 | 2.62 | 1.10 | met |
| p0_length | 2 to 3 ns | 2.55 | 3.56 | 3.38 | 2.01 | open at ss |
| short_window | 0.5 to 2 ns | 7.10 | 124.9 | 24.0 | 2.24 | open |
| model | ≤ 1 mV | | | | | not built |
| sequencer rows | | | | | | not built |

The bootcheck row is met by every healthy part, but its short window is still the first cut's, which cannot
tell a half-value boost capacitor from a healthy one, so the planted weak boost capacitor is written
(tests/faults/weak_boost.patch) and not yet an entry. Three replacement windows were tried (design note 22).
The clock gaps and p0 cannot hold their ranges with RC timing on this kit, whose corners pair the large
passives with the slow transistors (design note 24). The noise figure is an estimate from .noise of the held
state plus 2kT/(β·Cs), as ngspice has no periodic noise analysis. The reasons for every open row stand in
signoff/pending, which `make test` prints, and the design failures met on the way in doc/design_notes.md.

Two runs outside CI are recorded as well. A copy with a 1 nA current source from GP to VSS gave a tester droop
of 1.11 mV at fast_1p32V_85C (`signoff sim` of droop with `--schematic` on commit a87adae), so the droop
screen catches a leaking plate. The corner crossings, with sfdr at each of them, are recorded in
doc/crossings.md by `make crossings` (run on commit ab181e9). Its sfdr run at one crossing stopped in the
input pad's diode model, so that run keeps no sfdr figure, and the run on commit 59975b7 gave 73.54 to
97.72 dB at all six crossings.

The plots below are made by doc/plots.py from run E: the held error over the input staircase at each corner,
the spectrum of the 64-sample record at typ, and the loop gains at typ.

![Held error](doc/function.png)
![Spectrum](doc/spectrum.png)
![Loop gains](doc/loopgain.png)

### 3.1 Simulation time

Run E took 19.4 minutes and 140 CPU-minutes on 8 cores. `time bash .ci/run` on a clean clone of commit
48f3e8e, whose circuits and benches are those of run E, took 22.8 minutes and 165 CPU-minutes (user 164.4,
system 0.8) on the same machine, shared with nothing else of this project, and ended the same way. Both are
within the 30 minutes and 180 CPU-minutes aimed at, so a machine with 2 cores needs about 85 minutes. It ends SIGNOFF OPEN for agahold and SIGNOFF PASS for
bootswitch and holdcap. The weak boost capacitor is not an entry yet; as one, it would rerun bootcheck at four
corners, about 25 CPU-minutes more. The time of each bench in run E is given below, summed over its runs,
from the start of each deck to the end of its log.

| Bench | Runs | CPU-minutes | Per run (s) |
|---|---|---|---|
| sfdr | 12 | 36.2 | 181 |
| droop | 9 | 28.7 | 191 |
| bootcheck | 4 | 24.9 | 374 |
| stress | 4 | 12.2 | 183 |
| offset | 30 | 11.0 | 22 |
| pm | 4 | 8.4 | 126 |
| startup | 4 | 7.7 | 116 |
| function | 4 | 4.7 | 70 |
| power | 1 | 1.5 | 92 |
| settling | 2 | 1.4 | 41 |
| clockgen_phases | 4 | 1.1 | 16 |
| noise | 1 | 0.6 | 36 |
| bootswitch and holdcap configurations, with the layout fault | | about 1.5 | |

## 4. Running

The project needs the `signoff` command of this machine, ngspice 45 with the IHP SG13G2 kit under PDK_ROOT,
KLayout with its Python module, Icarus Verilog, GNU make, and Python 3 with NumPy, SciPy and pytest
(and Matplotlib for doc/plots.py).
`signoff` is the sign-off of this project, and only a run whose last line is SIGNOFF PASS is signed off; a
run that ends SIGNOFF OPEN has every failure on the pending list. On a fresh machine of this kind two
commands set the project up and run it:

```
python3 -m pip install numpy scipy pytest
make test
```

`make test` runs the pytest cases (measurement package, bench copies, rule margins), draws the layouts, runs
`signoff run` on each configuration in signoff/, and prints signoff/pending. `make sim` runs the whole circuit
at typ_1p20V_25C and prints its held samples. `make layout` draws the two blocks, and `make crossings` runs
the corner crossings, outside CI, and writes doc/crossings.md.
