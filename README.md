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
given below, from `signoff run` of each configuration in run D (section 3).

| Block | Area | DRC, LVS | Own row | LU.b margin | Metal1 margin | Metal2 to 5 margin |
|---|---|---|---|---|---|---|
| bootswitch | 1478 µm² | clean, match | Ron 84.9 to 137.7 Ω (≤ 150 Ω) | 12.91 µm | ≥ 2.0 µm (search limit) | 0.36 µm |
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

Run D is `bash .ci/run` on a clean clone of commit 5f4ef23, with an empty HOME, which runs the pytest cases
and `signoff run` on every configuration in signoff/. In every figure of run D the bootswitch and holdcap
blocks come from their extracted layouts and all other blocks from the schematic (circuit/*.spice, with
estimated wire loads). The table gives each row's figure at typ_1p20V_25C (typ), slow_1p08V_m40C (ss cold),
slow_1p08V_85C (ss hot) and fast_1p32V_85C (ff hot).

| Row | Limit | typ | ss cold | ss hot | ff hot | Status |
|---|---|---|---|---|---|---|
| function_typ | ≤ 5 mV | 1.95 | | | | met |
| function | ≤ 5 mV | 1.95 | 1.94 | 3.00 | 2.66 | met |
| startup | ≤ 5 mV | 1.93 | 1.94 | 3.00 | 2.58 | met |
| sfdr | ≥ 66 dB | 94.45 | 94.72 | 76.96 | 90.24 | met |
| sfdr_mismatch (8 samples) | ≥ 66 dB | 93.44 worst | | | | met |
| sfdr_stretch | ≥ 74 dB | 94.45 | 94.72 | 76.96 | 90.24 | stretch, met |
| noise | ≤ 150 µV | 131.75 | | | | met |
| settling | ≤ 0.25 mV | | 0.0018 | 0.0070 | | met |
| droop | ≤ 1 mV | | | | 0.0047 | met |
| droop_mismatch (8 samples) | ≤ 1 mV | | | | 0.0078 worst | met |
| pm_load | ≥ 60° | 91.9 | 77.1 | 98.1 | 88.7 | met |
| pm_pad | ≥ 45° | 105.4 | 89.6 | 110.9 | 102.0 | met |
| pm_cm | ≥ 45° | 80.4 | 82.1 | 78.6 | 81.4 | met |
| stress | ≤ 1.37 V | 1.340 | 1.264 | 1.198 | 1.470 | open at ff hot |
| power | ≤ 0.8 mW | 0.155 | | | | met |
| bootcheck margin | ≥ 0 mV | 2.67 | 2.61 | 2.56 | 2.03 | met, screen open |
| offset (30 samples) | σ ≤ 2 mV | 1.62 | | | | stretch, met |
| p1e_lead | 0.5 to 1 ns | 0.61 | 0.75 | 0.74 | 0.51 | met |
| nonoverlap | 1 to 2 ns | 1.75 | 3.64 | 3.39 | 1.16 | open at ss |
| p1e_after_p2 | ≥ 0 ns | 1.15 | 1.86 | 1.75 | 0.85 | met |
| p1_after_p2 | ≥ 0 ns | 1.44 | 2.34 | 2.25 | 1.04 | met |
| p0_length | 2 to 3 ns | 2.39 | 3.20 | 3.14 | 1.84 | open |
| short_window | 0.5 to 2 ns | 6.99 | 124.7 | 23.8 | 2.15 | open |
| model | ≤ 1 mV | | | | | not built |
| sequencer rows | | | | | | not built |

The bootcheck row is met by every healthy part, but its short window is still the first cut's, which cannot
tell a half-value boost capacitor from a healthy one, so the planted weak boost capacitor is written
(tests/faults/weak_boost.patch) and not yet an entry. The noise figure is an estimate from .noise of the held
state plus 2kT/(β·Cs), as ngspice has no periodic noise analysis. The reasons for every open row stand in
signoff/pending, which `make test` prints, and the design failures met on the way in doc/design_notes.md.

Two runs outside CI are recorded as well. A copy with a 1 nA current source from GP to VSS gave a tester droop
of 1.11 mV at fast_1p32V_85C (`signoff sim` of droop with `--schematic` on commit a87adae), so the droop
screen catches a leaking plate. The corner crossings are recorded in doc/crossings.md by `make crossings`.

The plots below are made by doc/plots.py from run D: the held error over the input staircase at each corner,
the spectrum of the 64-sample record at typ, and the loop gains at typ.

![Held error](doc/function.png)
![Spectrum](doc/spectrum.png)
![Loop gains](doc/loopgain.png)

### 3.1 Simulation time

Run D took 34.1 minutes and 227 CPU-minutes on 8 cores, against the 30 minutes and 180 CPU-minutes aimed
at, so a machine with 2 cores would need nearly two hours. It ends SIGNOFF OPEN for agahold and SIGNOFF PASS
for bootswitch and holdcap. The time of each bench in run D is given below, summed over its runs. Two
bootcheck runs outside CI shared the machine with it for 13 minutes, so these sums are a few percent high.

| Bench | Runs | CPU-minutes | Per run (s) |
|---|---|---|---|
| sfdr | 12 | 77.5 | 387 |
| bootcheck | 4 | 42.9 | 644 |
| droop | 9 | 39.7 | 265 |
| stress | 4 | 21.3 | 320 |
| startup | 4 | 16.7 | 250 |
| offset | 30 | 15.3 | 31 |
| pm | 4 | 13.9 | 208 |
| function | 4 | 9.9 | 149 |
| settling | 2 | 4.7 | 141 |
| power | 1 | 2.6 | 159 |
| clockgen_phases | 4 | 1.7 | 25 |
| noise | 1 | 1.3 | 78 |
| bootswitch and holdcap configurations, with the layout fault | | about 1.5 | |

The budget miss stands in signoff/pending (ci-budget).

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
