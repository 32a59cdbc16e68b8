# agahold design notes

Each note records a design or bench failure met while building the first cut, its cause and its fix. Figures
name the `signoff sim` run that produced them and come from the schematic.

## 1. Gain-boosted OTA latched at a rail

The first OTA had gain-boosting amplifiers on both cascodes. In the closed hold loop the outputs latched at a
rail at typical, because the boosters' own common-mode loops had no defined operating point and one of them
started saturated. The OTA was rewritten as a plain folded cascode with a PMOS input pair (circuit/ota.spice).
Its DC gain is 47 to 52 dB over the corners in a closed-loop characterisation, against the 66 dB budget, so the
held samples carry a gain error of about 0.4 % (1.9 mV at 0.5 V, function bench at typ_1p20V_25C). Longer
cascodes (L = 2 µm) added only 2 dB. Gain boosting with its own bias loops is the planned fix.

## 2. Common-mode loop balance

With plain diodes in the PMOS bias, the CMFB-controlled sources settled 30 mV away from the fixed ones, because
the two saw different drain voltages. Cascoded reference diodes give both the same drain voltage, and CMCTRL
now settles within 2 to 4 mV of VBP at every corner.

## 3. Operating point of the whole circuit

GP, GN and CMCTRL have no DC path at time zero, which is a hold. Without help, the operating point put them at
rails, and under mismatch it failed outright (3 of 8 sfdr mismatch samples at typ_1p20V_25C). The bench fixture
now starts GP and GN with `.ic` at VDD/4 and gives CMCTRL a `.nodeset` of VDD − 0.45 V, and the configuration
sets rshunt = 1e12. Forcing CMCTRL with `.ic` turned the operating point to NaN at slow_1p08V_m40C.

At slow_1p08V_m40C the operating point of the sfdr bench still failed whatever the start values, the pad
diodes or the stepping method, and gmin stepping first (noopiter) cured that corner in one bench while it broke
the function bench at typ_1p20V_25C. The benches that run at −40 °C (function, startup, sfdr, settling,
bootcheck, stress) therefore start their transient with uic below 0 °C, from the fixture's initial values. The
sampler powers up in the first microsecond, and CMCTRL is within 4 mV of VBP before the first sample read at
2.49 µs. Starting every corner with uic made the typical and hot runs twenty times slower, so the other
corners keep the operating point. The pm bench starts its tied operating points with gmin stepping, which the
test-pad state needs at typ_1p20V_25C.

## 4. Staircase read one level late

The function and startup benches first read each held sample one level after the one applied, because the
staircase's start time was one period of levels early. The staircase now starts at `tstart` (1 µs in function,
11 µs in startup), and each level is read 10 ns before its second hold ends.

## 5. Startup failed with the converter reference still up

The startup bench stopped at 4.6 µs with "timestep too small" at a test-pad diode. The next-stage model reset
its capacitors to a fixed 0.6 V source while VDD ramped from 0 V, so the outputs were driven from outside the
unpowered sampler. The reference is now half the bench supply (EHALF in benches/lib/surround.spice), and the
startup bench runs to its end.

## 6. Loop and noise benches on a tied hold

The pm and noise benches tie GP, GN and CMCTRL to their settled transient voltages through 1 GH inductors.
Three faults were found on the way:

- With the test pad selected, pad leakage loaded OUTP in the operating point and moved it 19 mV from the
  transient, where the 30 pF tester capacitor supplies that current. The tester node is now tied as well.
- The clock source's DC value put the track state's operating point in hold. The clock source's DC value is now
  the level at which it stops, and the bench checks the phase of the operating point.
- A `save` list suppressed the noise vectors, and the noise input source needed an AC value.

## 7. Maximum time step

A 2 ns maximum step gives the same SFDR as 0.5 ns (95.53 against 95.49 dB at typ_1p20V_25C) in about 60 % of
the time, and is used for the normal-mode benches. The test-mode benches (droop, bootcheck) failed with it at
the first FREEZE edge and keep 0.5 ns, as does startup.

## 8. Test-bus diodes stop the simulator

Every test-mode transient stopped with "timestep too small" where the test bus fell through about −3nVt (1.253
µs and 14.29 µs into the bootcheck sequence at typ_1p20V_25C, 1.29 µs into droop at fast_1p32V_85C), whatever
the integration method, tolerances or step. The cause is the kit's darea model, used by the pad's dantenna
diodes: it adds its soft breakdown current (nbv = 48.9) only below −3nVt, so the charge of its 0.7 µs transit
time steps there. A deck with one diode, a ramp and the pad resistor reproduces it. It passes without tt,
without the breakdown parameters or without rs, and the dpantenna passes. The small secondary diode fails at
every corner and the primary pair at 85 °C. The pad model of the benches (padanalog in benches/lib/pad.spice)
leaves the dantenna diodes out. Their modelled leakage, up to about 15 nA at 85 °C, drops at most 10 µV across
the pad resistor and the multiplexer. The input pads kept them at first, since the inputs never come near 0 V,
but after the clock generator changed (design note 24) the primary pair stopped one or two of eight sfdr
mismatch samples at a clock edge in each of three runs, with "trouble with darea-instance", and the input
pads lost them too. In the crossings run on commit ab181e9 the secondary dpantenna of an input pad stopped the
sfdr run at slow_1p32V_m40C with "trouble with dparea-instance". In the full `signoff run` on commit fb768bb,
after the START pulses of the test-mode decks moved 1 µs earlier for the sequencer's synchronisers, the
bootcheck and stress test-mode runs at slow_1p08V_m40C both stopped at 10.13 µs, in the short track, with
"trouble with dparea-instance d.xpdp.xdp1.d1", a primary dpantenna of the VINP pad held 2.2 V in reverse. A
run of the same deck to 10.12 µs showed the sequence on its expected edges. The input pads are now the
primary clamps alone (padclamps). The three dpantenna diodes of an input pad leak 19 pA and add 43 fF at
0.85 V and 85 °C, which the 50 Ω source absorbs. The test-bus pad keeps its dpantenna diodes.

## 9. Non-overlap gap at the slow corner

The p1 to p2 gap is 3.0 ns at slow_1p08V_m40C against the 1 to 2 ns target, so the hold starts 1 ns later than
planned. The settling bench still meets its row, so the gap is left as it is for this cut.

## 10. Bootcheck read the bus after the select dropped

The first bootcheck runs gave bootstrap errors of about 246 mV at every corner, because the short-track
readings were all near 0 V. The sequencer drops SELP or SELN on the CLK fall 4.0 µs into a short-track hold,
and the bench read the bus at 4.2 µs, after the bus tie had pulled it to VSS. The bench now reads every hold
at 3.9 µs, and the healthy errors are 0.1 to 1.2 mV.

## 11. Control-language traps in the benches

Two ngspice habits made checks pass or fail for the wrong reason. A `>` in a `let` is taken as output
redirection, so the pm phase check compared a stray value and left empty files named 0.5 and 1 behind, which
were committed once and are removed; every comparison in the control blocks now uses `gt`, `lt` and `ne`. A `$&`
substitution prints six digits, which set the tie voltages 0.5 µV off and moved the tied operating point by
millivolts; the ties now take the vectors directly.

## 12. Rows not met in the first cut

- Noise is 223.9 µV against 150 µV at typ_1p20V_25C. Most of it lies above the 26 MHz loop bandwidth: the
  next-stage switch's thermal noise across the 0.5 pF of each output node gives about 146 µV, and the OTA and
  switches about 154 µV. Band-limiting the outputs is the planned fix.
- Stress reaches 1.44 V at typ_1p20V_25C and 1.54 V at fast_1p32V_85C against 1.37 V. The middle nodes of the
  stacked NOR and NAND gates are kicked beyond the rails by their inputs' edges, and the bootstrap protection
  device XMPR sees 1.40 V. Resizing the stacks and the protection device is the planned fix.
- At slow_1p08V_m40C the pm bench stops, since its tied operating point lies 3.7 mV of common mode from the
  settled transient. A run whose ties carried six digits showed 39.5 degrees of differential margin there at a
  40 MHz crossover, below the 60 degree row, because the OTA's gain-bandwidth rises at cold while its second
  pole does not. More load or less input-pair current at cold is the planned fix.

## 13. Floating stack nodes in the logic gates

Reordering the inputs of the NAND and NOR gates so that the toggling input sits next to the output did not
cure the overstress of XMPB in the clock generator's XTR. FREEZE changes only while CLK is low, when the
CLKB device of XTR is off, so the stack node floats at the FREEZE edge whichever input is next to the output,
and the edge kicks it beyond the rail (1.4465 V at typ_1p20V_25C, `signoff sim` of stress on commit 742642d).
Each two-input gate now has a minimum keeper (XMK) that ties its stack node to the rail whenever the stacked
device next to that rail is off, so the node never floats. The keeper does not change the gate's function.

## 14. Protection device at the hold start

XMOFF was as wide as the protection device XMPR, so at the start of the hold it pulled MID to VSS while the
boosted gate was still near VDD + VIN, and XMPR saw 1.60 V in a bench of the switch alone at fast_1p32V_85C.
XMPR is now twice as wide and XMOFF is a minimum device, so the bottom plate's fall through the boost
capacitor carries the gate down first and the gate then follows MID. The gate still falls below 0.3 V within
0.6 ns of P1B at slow_1p08V_m40C, before p2 rises.

## 15. Bottom plate below VSS at the track start

When the switch gate charges from the boost capacitor at the start of a track, the capacitor's bottom plate
floats for about 0.1 ns between the release by XMBOT and the turn-on of XMIN, and it dips 80 mV below VSS.
With P1 already at 1.32 V, XMPS and XMPU then saw 1.40 V at fast_1p32V_85C. P1 now rises in about 0.5 ns
(a 0.5 µm PMOS in its driver, while its fall stays fast), so the dip is over before P1 reaches VDD, and the
worst device of the switch alone fell to 1.35 V.

## 16. Operating point at full supply

The benches started from an operating point at full supply with start values on GP, GN and CMCTRL, and from
uic below 0 °C. The operating point fell back to ngspice's transient method at some corners, so figures
rested on an unplanned start. Every transient bench now starts from the operating point at zero supply
(benches/lib/powerup.spice), which has one solution at every corner, and ramps VDD, the bench supply and
IBIAS in 200 ns. At slow_1p08V_m40C the function bench gave 1.93 mV from this start, against 1.67 mV from uic
on the first cut.

## 17. Simulation time

The whole circuit costs 11 to 20 CPU-seconds a simulated microsecond on this machine with every core busy,
so the first cut's benches could not fit the CI budget once the layouts were extracted. Against reltol =
1e-4, reltol = 1e-3 moved every held sample of the function bench by under 5 µV (typ_1p20V_25C and
slow_1p08V_m40C) and the SFDR at typ_1p20V_25C from 93.17 to 93.35 dB, and it halved the CPU time, so the
configuration uses it. KLU gave no gain. The stress bench on a 2 ns step gave the same worst device and value
within 0.3 mV as on a 0.5 ns step at fast_1p32V_85C, in 0.65 of the time. A 10 ns maximum step, against 2 ns, gave the same
droop at fast_1p32V_85C (0.0047 mV) in 0.87 of the time, and an SFDR of 94.45 against 93.48 dB at
typ_1p20V_25C and 76.96 against 76.94 dB at slow_1p08V_85C in 0.8 of the time, so the droop and sfdr benches
use it. The step is then set by the clock edges and the truncation error, not by the limit.

Most steps of a run fall in the 20 ns after each clock edge, where the truncation error of the small gate
charges sets the step. Its floor is chgtol, 1e-14 C by default. Over the first 8 µs of the sfdr bench at
typ_1p20V_25C, chgtol = 5e-14 took 24 % fewer Newton iterations and 1e-13 took 42 % fewer, while a 50 ns
maximum step against 10 ns took 4 % fewer and trtol = 14 against 7 took 26 % fewer. The sfdr bench uses 5e-14.
At the four corners and in two mismatch samples it moved the SFDR by 0.22 dB at most (90.24 to 90.46 dB at
fast_1p32V_85C) and the held samples of the record by 15 µV at most, in 0.56 to 0.72 of the CPU time. With
1e-13 the SFDR moved by 0.33 dB at fast_1p32V_85C and 0.30 dB in the second mismatch sample, and the held
samples by up to 88 µV as a gain change of 3e-5 and a shift of the sampling instant of up to 27 ps. Adding
trtol = 14 moved the SFDR by 2.2 dB at slow_1p08V_m40C. Against chgtol = 1e-15 the default itself was off by
up to 36 µV in the held samples, so microvolts in the record are not resolved by any of these settings.

The startup bench on a 5 ns maximum step, against 2 ns, gave every level's error within 1.3 µV at
typ_1p20V_25C and slow_1p08V_m40C in 0.54 and 0.59 of the time. Level 0, read 2.5 µs after the ramp, moved by
12 µV in common mode at slow_1p08V_m40C, and by 28 µV on a 10 ns step. chgtol = 1e-13 moved the errors by up
to 23 µV, so the bench keeps the default. The stress bench on a 10 ns maximum step, with chgtol = 1e-13 in its
two normal-mode runs, gave the same worst devices, with max_v within 0.7 mV and junction_max_v within 2.4 mV,
at fast_1p32V_85C, typ_1p20V_25C and slow_1p08V_m40C in 0.58 to 0.66 of the time.

The function, offset, power, pm and noise benches print at 2 ns, which was also their maximum step. A 5 ns
maximum step gave the same figures within 1.3 µV (function levels and offset), 0.01 % (power) and 0.01 degree
(pm) at typ_1p20V_25C and slow_1p08V_m40C, in 0.73 to 0.87 of the time. The settling bench prints at 0.5 ns, and a 2 ns maximum step moved its error by
0.1 µV at both slow corners in 0.55 of the time.

The test-mode benches keep their step control. With chgtol = 1e-13 a step rejected at a clock fall that moves
the sequencer reversed time in the Icarus co-simulation, which failed the droop bench and the stress bench's
test-mode run at fast_1p32V_85C. A 20 ns maximum step in the bootcheck bench stopped at slow_1p08V_m40C with
"timestep too small" in the darea model of an input pad diode (d.xpdp.xdn1), and a 10 ns one moved its errors
there by 58 µV, which is small beside its 2 mV margin, so the bench takes 10 ns and ran at all four corners. A 50 ns maximum step with chgtol = 1e-13 stopped the sfdr bench in the same way in the supply
ramp. A 20 ns maximum step in the droop bench gave its figures at fast_1p32V_85C within 0.2 µV and saved no
time. With XSPICE devices in the deck ngspice sets trtol to 1. Setting it back to 7 (xtrtol) took a third off
the droop bench at fast_1p32V_85C but reversed time in the Icarus co-simulation at eight clock falls, and
xtrtol = 3 saved 8 %, so the default stays.

## 18. Output noise integrated on 0.5 pF

Above the loop crossover each OTA output carried only its wiring and the CMFB sensing capacitor, because the
converter's capacitor sits behind a switch. A 1.5 pF cap_cmim on each OTA output, ahead of every switch, took
the OTA's share of the noise at typ_1p20V_25C from 212 to 125 µV. The larger flip switches of note 19 took it
to 112 µV, because the flip PMOS noise (about 50 µV) dropped out.

## 19. Phase margin at slow and cold

At 1.08 V and −40 °C the 2/4 µm flip transmission gate is weak at the 0.55 V common mode, and its resistance
with Cs in series with Cp put a pole near 15 to 20 MHz. The output capacitors alone moved the load margin
only from 39.5 to 44.9 degrees. With 8/16 µm flip switches it was 70.7 degrees at a 31.8 MHz crossover.

## 20. Tie mismatch at slow and cold

The 3.7 mV by which the tied operating point missed the settled transient at slow_1p08V_m40C was not
rounding. The floating nodes drift by microvolts in the hold, and the OTA's gain turns that into millivolts.
The pm and noise benches now take Newton steps on CMCTRL and GP − GN, with slopes from a 1 mHz AC run, until
the tied outputs land on the settled ones (−14 µV on CMCTRL at −40 °C), and they stop if a tie moves by more
than 1 mV or the outputs stay more than 2 mV off.

## 21. Overshoot of the clock logic at the fast corner

After notes 13 to 15 the stress figure at fast_1p32V_85C was 1.462 V (`signoff sim` of stress on commit
779de2e, schematic switch). A bench of the clock generator alone at that corner showed why: inputs with
sharp edges kick lightly loaded gate outputs 50 to 120 mV beyond the rails through their drivers' gate-drain
capacitance (TRB, TR, P1DL, P2D, SELNB, P1D), and the FREEZE input, held by a minimum bench buffer, is kicked
115 mV below VSS by the gates it drives. Doubling the gate length of the logic made the kicks larger, because
the outputs answered more slowly. A 24 fF cap_cmim on each of the eight worst nodes halved their kicks in
that bench, but in the full run on commit a87adae the worst device moved to XMNA of XTR, between FREEZE and
TR, at 1.4695 V, and the extracted bootstrapped switch reached 1.427 V. The stress row stays open at the fast
corner, where 1.37 V leaves 50 mV above the supply.

## 22. Short-track replica

The first-cut replica is an NMOS follower with its gate at VDD charging 0.1 pF to an inverter threshold. At
1.08 V it nearly cuts off before VDD/2, so the window is 7.0 ns at typ_1p20V_25C and 124.7 ns at
slow_1p08V_m40C, 10 to 170 input-path time constants. A pull-down replica that discharges a precharged
cap_cmim was tried next. Timed by its current it over-tracked the supply (4.0 time constants at fast, 6.1 at
slow and cold), and with an rppd in series it gave 4.4 to 4.9 time constants in a reduced deck of the input
path. The input-path time constant also holds the bottom-plate switch (about 150 Ω) and the 50 Ω source, so
a half-value boost capacitor raised it by only 7 to 13 %, and the residue by 1.3 times at fast and 2 times at
slow and cold. The residue further depends on the step left at the end of the stretched p0, 48 mV at slow and
cold and 120 mV at fast, so in that deck the weak part at slow and cold (0.96 mV) read below the healthy part
at fast (1.28 mV). In the whole circuit the same replica gave healthy errors of 37 mV at typ_1p20V_25C.

A third attempt found the cause of those errors. Once the replica ended the track early, P1DL fell, the
replica let go of its trip, and the track started again every 26 ns, so the sample was held at a random
point of that cycle. The third design latched the replica enable until the hold, replaced the plate reset
by a copy of the bootstrapped switch (so the step left at the end of p0 was 0.39 V at every corner, against
a transmission gate of 1 to 5 kΩ at 0.6 V before), widened XBPD to 16 µm so that the input switches set
more of the time constant, passed the short-mode end of p0 through a copy of the p1e path, and timed the
window by an RC of rppd, rsil and cap_cmim (1.12 to 1.92 ns in clockgen_phases). On the extracted 20 µm
switch it gave healthy errors of 9.96, 11.48 and 14.53 mV at typ, slow and cold, and slow and hot, and a part
with both boost capacitors halved read 13.57, 18.51 and 20.09 mV there, so a 16 mV threshold caught it at
both slow corners only. It was not adopted. At fast_1p32V_85C the first short-track sample collapsed to a
window of about zero on the bench's 2 ns step (195.9 mV), while a 0.2 ns step gave 1.14 ns. On the 2 ns
step the replica enable rose 1.7 ns before the end of p0, against 0.65 ns on the fine step, although both
leave the same P1DL edge, so the window rested on how the simulator integrated two parallel paths. The noise bench stopped with "timestep too small" at VINP at the first track, the
N-side-only case passed at slow_1p08V_m40C (14.00 mV), and stress and β were not checked. The window's
start and stop need one sharp common edge before the RC, and the reset must leave the input pad quiet.

## 23. Clock gaps over the corners

The clock phase rows were added with the corner crossings. The p1 to p2 gap runs from 1.16 ns (fast) to
3.64 ns (slow_1p08V_m40C) and p0 from 1.84 to 3.20 ns, against 1 to 2 ns and 2 to 3 ns, because the gate
delays around the small RC cells vary about three times over the corners. The phase-line wire loads moved
the lead of p1e to 0.43 ns at typ_1p20V_25C, and a larger capacitor in its delay cell (9 µm side) restored
0.51 to 0.75 ns at every corner.

## 24. Clock gaps against the kit's corner pairing

The kit pairs wcs rppd and cap_cmim (1.1 times nominal each) with the slow transistors and bcs (0.9 times
each) with the fast ones, so an RC delay grows 1.49 times from fast_1p32V_85C to slow_1p08V_m40C, while a
gate delay grows about three times. The p0 row (2 to 3 ns) allows a ratio of 1.5, so an RC cell with any gate
in its path cannot meet it, and the p1 to p2 gap (1 to 2 ns) allows a ratio of 2 only if the gates carry less
than a fifth of it at fast. The RC cells were moved from P1I to P1IB and given one inverter in place of two,
the NOR that starts p2 and the P2B driver were widened, and the capacitors were set for 1 ns and 2 ns at
fast. The gap was then 1.02 to 2.18 ns and p0 2.04 to 3.22 ns (clockgen_phases, schematic), against 1.16 to
3.64 ns and 1.84 to 3.20 ns before. That version widened XN1 to drive the RC cells, so P1 fell faster, and the
noise bench then stopped with "timestep too small" at VINP at the first hold in the whole circuit at
typ_1p20V_25C. A copy of XN1 (XN1D) now drives the RC cells and XN1 is back at its first size, so P1 falls as
before and the noise bench runs. The gap is 1.02 to 2.25 ns and p0 2.01 to 3.56 ns. Two other timers were tried and not adopted. A ramp discharged by an
IBIAS mirror (C times VDD over I is nearly flat over the kit's corners) gave a gap of 1.32 to 2.46 ns and
p0 of 2.67 to 4.68 ns, because the ramp itself still grew 1.4 times from fast to slow and its slow slope put
about 0.6 ns of detector delay into the slow corner. An inverter skewed to trip near the PMOS threshold gave
1.31 to 2.59 ns, because its weak device slows its own output at the slow corner. Both rows stay open with
these figures.

## 25. Short-track timer from one edge

A fourth short-track window was built on commit e7f85f6 and was not adopted. P0IB, the node whose rise ends
p0, drove the p0 driver and a light copy of it, and the copy started an RC timer of rppd and rsil into a
10 µm cap_cmim. One trip inverter dropped p1e through XBE1, made a NAND, and ended the track request, so p1
and p2 followed at once through the non-overlap core. A latch set by a short-mode p0 and cleared by the CLK
fall held the timer tripped after the early end of the track. The plate reset was the bootstrapped copy of
the input switch of note 22, with XMOFF at 4 µm, and XBPD was 16 µm. No second path reached p1e, so at
fast_1p32V_85C the window was 0.962 ns on the bootcheck bench's step and 0.967 ns on a 0.25 ns step, and all
four short tracks of a bootcheck deck read 0.98 ns.

`signoff sim` runs of one bench at one corner, with the extracted switch, gave the figures below. A part with
both boost capacitors halved (tests/faults/weak_boost.patch, layout drawn again) was run at the slow corners.

| Corner | Window (ns) | Healthy error P / N (mV) | Weak error P / N (mV) |
|---|---|---|---|
| typ_1p20V_25C | 1.223 | 10.10 / 9.31 | not run |
| slow_1p08V_m40C | 1.706 | 13.37 / 12.14 | 19.61 / 18.23 |
| slow_1p08V_85C | 1.826 | 12.15 / 11.05 | 16.39 / 15.24 |
| fast_1p32V_85C | 0.967 | 11.97 / 10.80 | not run |

A 15.0 mV threshold passed every healthy part with at least 1.63 mV to spare and failed the weak part by 1.39
and 4.61 mV at the slow corners. Noise at typ_1p20V_25C was 131.87 µV and function 1.99 and 2.60 mV at
typ_1p20V_25C and fast_1p32V_85C, and the model bench fitted windows of 0.93 to 1.85 ns. In the full
`signoff run` of that version, the sfdr runs at slow_1p08V_85C and slow_1p08V_m40C stopped with "timestep
too small" at 19.0 µs and 35.5 µs, first in the test-bus pad's dpantenna and, with the bus pad's diodes
removed in a copy, at node VINP. The bootstrapped plate reset acts in every track, and the noise bench of
note 22 stopped at VINP in the same way, so the reset that carries a boosted gate onto the input plates
remains the suspect. The weak part at typ and fast, the N-side-only case, stress, startup, droop and
settling were not run. The window, the threshold and the weak-boost fault stay open.

## 26. Device stress at the fast corner, fourth attempt

A fourth attempt at the stress row met it at every corner in runs of one bench at one corner and was not
adopted. In the clean-clone CI run on commit b37dcaf, which carried it, the startup run at fast_1p32V_85C
stopped at 10 µs, where the supply ramp ends, with "trouble with dparea-instance d.xpdt.xdp1.d1" in the
test-bus pad. With that pad's dpantenna diodes removed, the same run stopped at the same instant with
"trouble with node xclk.net1" inside the bench's clock buffer, so the stop follows the changed clock logic
and not the diode alone. The change was taken back, and the stress row stays open with the figures of the
circuit before it. The attempt is recorded below.

After note 21 the stress figure at fast_1p32V_85C was 1.4685 V, Vgd of XMNA in the clock generator's XTR,
and ten more devices of the clock logic, the test multiplexer and the bootstrapped switch stood above 1.37 V
(`signoff sim` of stress, schematic logic with the extracted switch). A copy of the test-mode deck that wrote
its waveforms showed three causes.

- FREEZE, SHORT, SELP and SELN are raised on a CLK fall. At every CLK fall the gates on FREEZE (the clock
  generator's and the bench's next-stage load) kicked it 60 mV below VSS while TR was still 22 mV above VDD. When FREEZE itself rose on that fall (5.75 and
  10.25 µs), the start of its rising edge took it 131 mV below VSS while TR stood at 1.3375 V, so XMNA saw
  1.4685 V. CLK rises kicked FREEZE by 7 mV at most. A gate on the pin cannot cure this, because its own
  output stands at VDD while the pin is below VSS. The other test inputs were kicked 55 to 70 mV beyond
  the rails, and the SELN edge carried TIE 113 mV above VDD.
- P1ED was driven by the minimum output stage of XDE against the 8 µm PMOS of XN1D, and the XN1D edge
  kicked it 142 mV below VSS and 95 mV above VDD.
- At the track start PGATE discharges into the boost capacitor's bottom plate before the switch gate is
  joined to the top plate. The bottom plate rose by 83 mV and lifted the top plate to 1.385 V, while the
  falling PGATE kicked the gate, then held only by the minimum XMOFF, 75 mV below VSS. XMCH and XMTG saw
  1.46 V.

In the attempt the four test inputs entered through an RC filter (5.2 kΩ rppd and 96 fF cap_cmim, 0.5 ns), so each pin
meets a resistor only and the gates see a slowed edge. XDE had a 2/4 µm output stage. P1B was a NAND of P1
and P1I, so it fell only once P1 was high. XMBOT and XMOFF then held the bottom plate and the gate while
PGATE discharges. P1 rose in about 1 ns against 0.5 ns, to slow the PGATE fall. The remaining kicks of 45 to 60 mV
were taken off by smaller changes: 1 µm stack keepers in every NAND and NOR, a 1 µm NMOS in XITR, a 2 µm
PMOS in XI1, a slow ENDP0B rise, P2 on the lower device of the select NANDs and 24 fF on ENPB and ENNB. The
gap and pulse cells were then retuned (XDE 8.5 µm, XD1 11.49 µm, XD0 14.2 µm, XP0 and XB01 weaker on the
p0 start).

The results of the changed circuit are given below, from `signoff sim` of one bench at one corner on commit
e7f85f6 with the change. The stress, function and droop runs simulate the schematic logic with the extracted
bootstrapped switch and hold capacitors, and clockgen_phases simulates the schematic clock generator alone.

| Run | Corner | Figure |
|---|---|---|
| stress | fast_1p32V_85C | 1.3675 V, Vds of XMNB in XTRE (test mode) |
| stress | typ_1p20V_25C | 1.2641 V, Vds of XMNB in XTRE (test mode) |
| stress | slow_1p08V_m40C | 1.2956 V, Vds of XMPR in XBSP (test mode) |
| stress | slow_1p08V_85C | 1.2253 V, Vds of XMPR in XBSP (test mode) |
| clockgen_phases | all four | p1e_lead 0.549 to 0.906 ns, nonoverlap 1.021 to 2.249 ns, p0_length 2.031 to 3.518 ns, p1e_after_p2 and p1_after_p2 at least 0.923 ns |
| function | typ_1p20V_25C, fast_1p32V_85C | 1.94 mV, 2.66 mV |
| droop | fast_1p32V_85C | 0.0047 mV |

The margin at the fast corner is only a few millivolts. The floating MID node of the bootstrapped switch
follows the boosted gate when the input steps in a track, and it reached 1.365 to 1.378 V depending on the
timing of P1I. A faster P1I would lengthen p0 at slow_1p08V_m40C, so the P1I drive and the p0 cells were
chosen together.  Carried onto the short-track timer of note
25, the same change gave 1.4551 V at fast_1p32V_85C, on the timer's own gates and the bootstrapped plate
reset.

The change is now adopted (commit a1f040e). The startup stop at 10 µs was the bench's own: the supply ramp
ended exactly on the 21st CLK rise, so the bench's clock buffer switched at the corner of its own supply, and
the dpantenna of the test-bus pad and the buffer's internal node were only where the simulator gave up. In
the design review of that landing the 10 µs ramp ran through with reltol = 1e-4 (2.59 mV) and with method =
trap (2.61 mV). The startup bench now ends its ramp at 9.9 µs, 100 ns ahead of that edge, and `signoff sim` of
startup at fast_1p32V_85C on commit a1f040e gave 2.58 mV. The stress test-mode run now goes on through OUTN's
short track, with the input's sign changed at the handover, so the two short tracks find the plates at
opposite polarities. On commit f48a728 it gave 1.3675, 1.2641, 1.2956 and 1.2253 V at fast_1p32V_85C,
typ_1p20V_25C, slow_1p08V_m40C and slow_1p08V_85C (extracted switch).

## 27. Short-track timer with a boosted reset in short tracks only

In a short-track sample the transmission-gate plate reset stays off, and a third instance of the drawn
bootswitch (XBSR, between XP and XN) shorts the plates for the stretched pulse p0s, which lasts 12.5 to 19.3 ns in run I
so the boosted gates have settled. The transmission gate stays off there because its resistance and charge
injection vary with the corner, and the window should start from the boosted reset alone. The reset keeps the
cell's protection ratio (XMPR 4 µm, XMOFF 0.3 µm). In every other track p0s is low and XBSR is off, so ordinary
tracks keep the reset and phases they had before.

A latch (XARM, XARB) is set at the end of p0s and cleared by the CLK fall. Its ARMB fall ends p0s and starts
the timer, whose trip drops p1e through XBE1 and ends the track request, so p1 and p2 follow through the
non-overlap core. The latch holds the timer tripped until the CLK fall, so the track cannot start again. The
timer discharges 111 fF of cap_cmim through 5.8 kΩ of rppd and an NMOS at full gate drive (XTRN, 5/0.5 µm,
about 0.4 kΩ), and a 2/0.4 µm trip inverter, with an offset of about 3 mV (4 ps of window), senses it. XBPD is
16 µm, so the input switches set more of the track time constant. The NMOS share of the timer resistance sets
how the window follows the transistors against the passives, and it was set so that the healthy errors at the
two slow corners are about equal.

The figures per corner are given below. The window comes from clockgen_phases on the schematic clock
generator, and the errors from bootcheck with the bootstrapped switches and hold capacitors extracted, in
`signoff sim` runs of one bench at one corner on the circuit of commit f61557f. The weak part is that circuit
with tests/faults/weak_boost.patch applied and the layout drawn again. The error is the bootstrap check's
differential figure (design note 28).

| Corner | Window (ns) | Healthy error (mV) | Weak error (mV) |
|---|---|---|---|
| typ_1p20V_25C | 1.338 | 19.70 | 21.03 |
| slow_1p08V_m40C | 1.755 | 26.32 | 30.96 |
| slow_1p08V_85C | 1.833 | 26.99 | 29.92 |
| fast_1p32V_85C | 1.102 | 21.06 | 21.74 |

The threshold is 28.45 mV, midway between the largest healthy error (26.99 mV) and the smallest weak error at
a slow corner (29.92 mV), so every healthy part passes with 1.46 mV to spare and the weak part fails at both
slow corners. At the typical and fast corners the weak part passes, because the window holds more time
constants there.

The ordinary phases on that circuit are p1e_lead 0.543 to 0.870 ns, nonoverlap 1.024 to 2.253 ns, p0 2.035 to
3.522 ns, p1e_after_p2 at least 0.979 ns and p1_after_p2 at least 1.313 ns, against 0.549 to 0.906, 1.021 to
2.249 and 2.031 to 3.518 ns before. The bench load on p1e went from 22 to 36 µm for the wider XBPD. The
transmission gate reached at most 0.15 mV in the short track and p0s at most 2 µV in ordinary tracks. The bench
of the reset alone (bootswitch_reset, extracted switch) gave 1.365 V at fast_1p32V_85C, on Vgd of XMTG.

Each failure met on the way is listed below.

- An rppd-only timer (8.3 kΩ into 150 fF, window 0.92 to 1.68 ns) with XBPD at 2 µm, commit 9befac3, gave
  healthy errors of 34.08 / 28.09 mV (P / N) at slow_1p08V_m40C and 41.90 / 34.74 mV at slow_1p08V_85C, and
  the weak part 35.53 / 28.95 mV at slow_1p08V_m40C. A run that wrote the plates showed a time constant only
  5 % longer for the weak part, because the bottom-plate path held most of it.
- With XBPD at 16 µm the same timer gave 12.30 / 9.72 mV (slow_1p08V_m40C) and 19.71 / 15.86 mV
  (slow_1p08V_85C) healthy, and 14.81 / 11.67 mV weak at slow_1p08V_m40C, so the healthy part at slow and hot
  read above the weak part at slow and cold. The window follows the passives and the time constant follows
  the transistors.
- An NMOS of about 2 kΩ in series with 3.6 kΩ of rppd overcorrected: 18.08 / 13.88 mV healthy at
  slow_1p08V_m40C against 12.76 / 10.25 mV at slow_1p08V_85C. A series NMOS that only sees its source rise
  toward VDD/2 made the window follow the threshold voltage (5.5 ns at slow and cold), so XTRN sits at the
  grounded end of the resistor. With about 1.2 kΩ (commit 5f5a245) the P errors were 14.93 and 13.83 mV at the
  slow corners, and with about 1 kΩ (commit c123386) 11.62 and 12.76 mV.
- Stress at fast_1p32V_85C read 1.4089 V on XTRN, whose gate edge lifted TRS 89 mV above VDD, and a 24 fF
  cap_cmim on TRS took it off. Three more nodes were kicked beyond the rails in the test-mode run at that
  corner. The fast rise of P0SI lifted the floating stack node of XBS2 43 mV above VDD while P0S was kicked
  19 mV below VSS (1.3807 V), so P0SI now drives the upper device. The trip's P1EB rise, through XBE1T, kicked
  P1EI 60 mV above VDD while XNE held it high (1.3803 V), so XBE1T is 1 µm and raises P1EB more slowly. The
  P0SIB edge lifted SP 57 mV above VDD (1.3771 V), and SP now carries a 24 fF cap_cmim. The stress figure is
  then 1.3682 V (`signoff sim` on commit c123386, extracted switch).
- bootcheck at slow_1p08V_m40C stopped at 15.5 µs with "timestep too small" in the dparea model of the test-bus
  pad's primary diode. 15.5 µs is an ordinary CLK rise of the OUTN part, and no bench event falls there. The
  same deck ran through with method = trap (11.65 / 8.92 mV) and with reltol = 1e-4 (11.27 / 8.88 mV). The bench pads now leave the dpantenna diodes out
  (benches/lib/pad.spice), as the input pads already did, and the bench ran through (11.62 / 9.12 mV).
- The bench of the reset alone failed its operating point at slow_1p08V_m40C from full supply. It now ramps
  its supplies from 0 V in 20 ns.
- In the release run on commit e7da5da the pm bench's tied operating point in track at slow_1p08V_85C came
  out in hold. Cleared by TR alone, the latch was bistable while CLK was high, and the DC solution found it
  set, with the timer tripped and p1e low. The latch is now also held clear while SHORT is low (XTSN, XTSI),
  so it has one state in normal mode. Its set path, and so the window, is unchanged.
- In the same run the stress bench's sine run at slow_1p08V_m40C stopped at 103 ns, halfway up the supply
  ramp, with "timestep too small" at VINP. No bench event falls there. The same deck ran through with the
  default charge tolerance, with reltol = 1e-4 and with method = trap, so the bench's raised chgtol (1e-13)
  in its two normal-mode runs was dropped.

## 28. Bootstrap check under mismatch

With a single-ended figure a side (OUTP read at +0.5 V and OUTN at −0.5 V, each less its mid-scale reading),
the check met its threshold of 13.45 mV at every corner on commit c123386 (P errors 9.97 to 12.76 mV healthy,
14.16 and 14.17 mV weak at the slow corners), but not under mismatch. Eight fixed-seed samples of the healthy
part at slow_1p08V_m40C gave the P / N errors below (samples 1 to 5 from `signoff sim` of
signoff/records/bootcheck_records.toml, samples 6 to 8 from the same deck with seeds 6 to 8, run by ngspice
directly). Four of the eight failed. Eight samples of the weak part at slow_1p08V_85C gave P errors of 13.47 to
14.69 mV and all failed the threshold.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| P / N error (mV) | 10.99 / 9.42 | 9.56 / 10.74 | 14.86 / 11.40 | 7.76 / 11.05 | 17.36 / 7.72 | 12.37 / 10.29 | 15.39 / 12.50 | 14.98 / 10.17 |

Samples 4 and 5 were run again with the plates and outputs written. Their windows were 2.03 and 2.04 ns from
ARMB to p1e, and the plates' differential residue at the fall of p1e was −5.0 and −5.2 mV, so the sample itself
was alike. In the holds that followed, OUTP − OUTN was 498.0 and 498.8 mV after the ordinary sample and 467.9
and 466.6 mV after the short-track one, also alike. The output common mode, however, moved by +5.2 mV in
sample 4 and −3.6 mV in sample 5 between the two holds, and a single-ended reading carries all of it. At the
fall of p1e both plates stood below their inputs (by 10.9 and 5.9 mV in sample 4), a common-mode step of about
8 mV, and the output common mode that follows from it varies with mismatch.

The check now reads both outputs from the first sequence at +0.5 V throughout and takes OUTP − OUTN, less the
same at mid-scale, so the common mode cancels and the figure is the differential error that the converter
would see. The N switch is then judged at its low input only, where its body effect is smallest.

The records of the final check were run once, outside CI, on the circuit of commit f61557f. Eight fixed-seed
samples of the healthy part read 25.15 to 27.27 mV at slow_1p08V_m40C and 25.52 to 27.51 mV at slow_1p08V_85C,
and eight of the weak part 28.88 to 30.50 mV at slow_1p08V_85C, so the mismatch no longer crosses the 28.45 mV
threshold. In the whole run on commit fd37f2e (run I) the healthy part read 19.75, 26.40, 27.02 and 21.05 mV at
typ_1p20V_25C, slow_1p08V_m40C, slow_1p08V_85C and fast_1p32V_85C, and the planted weak part 31.18 and 30.03 mV
at the slow corners.

## 29. Bench stops and the crossings after the short-track timer

No circuit was taken back in this work for a simulator stop. Each stop below was isolated on the run's own deck
and cured in the bench, or recorded where it lies outside CI.

| Run | Instant and place | Events at that instant | Same deck, event moved | reltol 1e-4 | method trap | Cure |
|---|---|---|---|---|---|---|
| sfdr, mismatch sample 1, typ_1p20V_25C (run on commit e7da5da) | 73 ns, node xclk.net1 inside the bench's clock buffer | Supply ramp at half height, the clock source already at full swing above the buffer's own supply | Clock source following the bench supply: ran through | ran through | ran through | The clock source follows the bench supply (benches/lib/fixture.spice); the default chgtol also ran through |
| stress, sine run, slow_1p08V_m40C (same run) | 103 ns, VINP | Supply ramp at half height, no other bench event | no event to move | ran through | ran through | Default chgtol in every stress run |
| bootcheck, slow_1p08V_m40C (circuit of commit c123386, bus pad still with its diodes) | 15.5 µs, dpantenna of the test-bus pad | An ordinary CLK rise of the OUTN part, no other bench event | no event to move | ran through (11.27 / 8.88 mV) | ran through (11.65 / 8.92 mV) | Bench pads without dpantenna diodes |
| bootcheck, N side alone halved, slow_1p08V_85C (circuit of f61557f, outside CI) | 23.5 µs, VINP | The CLK rise that starts OUTN's short track, no bench event | no event to move | 28.63 mV | 29.22 mV | none, recorded in the design review |

The N-side case is a copy whose N switch is a schematic cell with its capacitor halved, beside the extracted P
switch and reset, and it stopped at the same instant at slow_1p08V_m40C with the first form of the check.

The bench of the reset alone (bootswitch_reset) ramped its supplies from 0 V, but its plate levels, plate-set
gates and SHORT source stood at full value from time zero, over a supply at 0 V. At slow_1p08V_m40C its
operating point then converged only by the transient fallback. Every bench source in that deck now ramps with
the supplies over the first 20 ns, and the operating point converges directly at every corner (1.112 to 1.365
V, as before).

The corner crossings on commit 93fa640 (doc/crossings.md) met every row of the shortest benches except two. The
healthy bootstrap check missed at both slow crossings with bcs passives, with margins of −7.53 and −8.33 mV
(errors of about 36 mV against 28.45 mV). There the timer's rppd and cap_cmim are at their low corner (window
1.43 and 1.50 ns against 1.75 and 1.83 ns with wcs passives) while the switches are slow, so the window holds
fewer time constants. The timer's NMOS, a fifteenth of its resistance, follows the transistors too little to
make up for it. A larger NMOS share is the cure that the architecture names, but at the locked corners a 2
kΩ share gave 18.08 mV at slow_1p08V_m40C against 12.76 mV at slow_1p08V_85C (note 27), so one threshold could
not serve both. It was not tried against the crossings, and the item stays open. p0 was 3.03 ns at
fast_wcsrc_1p08V_85C, as at the locked corners.

## 30. The short-track timer against the crossings with bcs passives

The healthy bootstrap check misses at slow_bcsrc_1p08V_m40C and slow_bcsrc_1p08V_85C (35.96 mV, margin −7.51 mV,
in a `signoff sim` of the crossings configuration on commit 7395132, as in doc/crossings.md). The weak boost
capacitor raises the error only as much as about 46 ps less window would, 2 % of it, so the window has to
follow the input path's time constant to about 1 % over the passives, temperature and mismatch. Three timers
were tried on commit 7395132, each recorded in doc/attempts/crossings_bootcheck_1.md to _3.md, and none was
kept, so the circuit is that of run I.

- A larger NMOS share at full gate drive (attempt 1) halves the step from wcs to bcs passives but makes the
  window grow with temperature much faster than the input path.
- An NMOS-only timer (attempt 2) follows the passives at every gate drive. Only at 0.7 × VDD does its
  temperature slope match the input path, and there it follows the threshold voltage and the supply so much
  that the fast corner would read above the slow ones.
- A current copied from IBIAS into cap_cmim through a cascoded copy of the OTA's folding sink (attempt 3)
  follows the passives and the temperature: on the extracted switch the healthy part read 30.39 and 29.39 mV at
  the slow corners and 28.08 and 26.91 mV at the slow bcs crossings, the weak part 35.25 and 32.33 mV. But the
  copy's mismatch, through the OTA's 10 µm² reference diode in weak inversion, spread eight healthy mismatch
  samples at slow_1p08V_m40C over 27.67 to 33.71 mV, and three lay above any threshold that the weak part
  fails.

Attempts 1 and 2 were run in an exploration deck outside signoff: the bootcheck deck that signoff wrote,
stopped after the first short-track sample, whose plate residual (full less mid-scale) reads 0.85 to 0.88
times the bench's figure. Attempt 3 was run through `signoff sim` as well. The item stays in signoff/pending
with these records. A window timed by a replica of the input path (a bootstrapped switch into a hold-size
cap_cmim at the input's common mode) is the remaining cure; it is not built.

The real-number model was fitted again on this circuit (`make params`, `make weak_boost`): short_window_s is
now 1.12 to 1.89 ns over the corners (6.48 ns at typical before), and the model bench read 0.20 to 0.42 mV
rms against the transistors. The sequencer bench now keeps the fitted window instead of its 2 ns override;
the healthy and weak-boost errors of the typical fit are 0.783 and 1.149 mV there, and the threshold moved
from 0.9 to 0.97 mV, midway. The fit of the plate reset's time constant (reset_tau_s) has a residual of 12.1
mV at typical against 1.8 mV before; its cause was not looked into, and the model bench holds only the held
samples to its row.

## 31. The bootstrap check on every lot at the tester's supply

The threshold of 28.45 mV was set at the two slow corners, where the supply is the tester's 1.08 V. The tester
applies that supply to parts of every lot, so the check was run at 1.08 V on the typical and fast lots as well
(`make lots` on commit a026660, extracted switch). The bootstrap errors are given in mV in the table below. The
halved part is the planted fault tests/faults/weak_boost.patch (every boost capacitor at half its area).

| Lot at 1.08 V | −40 °C healthy | −40 °C halved | 85 °C healthy | 85 °C halved |
|---|---|---|---|---|
| typical | 28.14 | 32.40 | 26.91 | 29.90 |
| slow (wcs passives) | 26.40 | 31.18 | 27.02 | 30.03 |
| fast (bcs passives) | 29.46 | 32.94 | 29.11 | 31.52 |

A healthy part of the fast lot fails the threshold at both temperatures. The window is an RC of rppd and
cap_cmim and is shortest with bcs passives, while at 1.08 V the input path of a fast lot is not much faster
than that of a typical one, so fewer time constants fit in the window. This is the cause already seen at the
slow crossings with bcs passives (note 30). The halved part adds 2.4 to 4.8 mV on each lot, hardly more than the
3.1 mV by which the healthy figure moves from lot to lot.

The row bootcheck_lots now holds the healthy part on the typical and fast lots at 1.08 V and both temperatures,
beside bootcheck_tester on the slow lot, and it stands in signoff/pending until a check whose healthy figure
does not move with the lot is built. The threshold was not moved. A threshold between 29.46 and 29.90 mV would
separate the nominal parts by 0.2 mV a side, far less than the healthy mismatch spread (eight samples over
25.15 to 27.27 mV at slow_1p08V_m40C, note 28) and the 0.5 mV an ohm that the source moves the figure on the
fast lot (26.92 and 31.89 mV at 45 and 55 Ω, −40 °C). Before that check is designed, the defect that it
must catch was sized by a sweep of the boost capacitor against the converter-facing rows (doc/boostsweep.md),
and the test mode's coverage of single opens and shorts in the switch was counted (doc/coverage.md).

## 32. Bench state and stops in the records of the every-lot check

To record a run with package inductance, series inductors set by a parameter that stayed at zero in every row
were first added at the input pins of the bench surroundings. With two 0 H inductors the extracted healthy part
read 26.85 mV at slow_1p08V_85C against 27.02 mV without them, and 28.24 mV against 28.14 mV on the typical lot
at −40 °C, because the inductor branches take part in the step control. The bench was taken back within
minutes, so every row of CI runs the bench of run J, and the package run is a copy with
signoff/records/package.patch applied (2 nH at each pin). The lot records made in that state were run again.
The first 20 coverage runs carried the two inductors as well. The healthy reference and short_vin_vout, the
only one of them within 1 mV of a limit, were run again without them and gave the same figures (18.54 and
5.019 mV). Two of them had stopped. short_gate_vss, whose stop named the inductor's node, ran through without
them and is caught by the ordinary sample, and open_xms_source stopped again, at 42.5 µs on a CLK rise.

The stops met in the sweep and the coverage runs are given in the table below. Each was run again with
reltol 1e-4 and with method trap in a copy of its own. No bench event was moved, because the bench files were
held as committed, and no circuit was taken back. Every sweep stop was in sfdr with a schematic switch cell,
and both retries ran through. The coverage stops lie on a CLK rise of the bench's clock source, or 18 ns after
one, in faulted circuits, and they count as not caught.

| Run | Instant and node | Event at that instant | reltol 1e-4 | method trap |
|---|---|---|---|---|
| sweep, both sides at 0.5, sfdr, slow_1p08V_m40C | 27 µs, xclk.net1 | CLK edge | 97.73 dB | 82.23 dB |
| sweep, both sides at 0.35, sfdr, slow_1p08V_m40C | 101.8 ns, VINP | supply ramp | 96.95 dB | 82.76 dB |
| sweep, P side at 0.35, sfdr, slow_1p08V_m40C | 35.5 µs, TEST | CLK edge | 95.62 dB | 89.64 dB |
| sweep, P side at 0.15, sfdr, fast lot at 1.08 V and −40 °C | 25 µs, VINP | CLK edge | 84.18 dB | 84.28 dB |
| coverage, six faulted circuits (doc/coverage.md, section 7) | 15.5 to 42.5 µs | CLK rise | four ran through | every one ran through |

At −40 °C on the slow lot, method trap gave 6 to 15 dB less SFDR than gear at reltol 1e-4, whose figures lie
between those of the neighbouring fractions under the rows' gear at reltol 1e-3. The rows keep gear. The cause of the difference under trap was not
looked into.

In the first coverage run three copies were drawn at once, and in one of them KLayout could not load a kit
PCell module, as the kit's PCells must be placed one at a time. The coverage script now makes its copies one
at a time.

## 33. Device stress at 1.32 V and −40 °C

The supply and temperature ranges allow 1.32 V at −40 °C on every lot, but the locked corners hold 1.32 V at
85 °C only, and the stress bench had not been run there. `signoff sim` of stress on commit 6b3d40a (schematic
logic, extracted switch and hold capacitors) at 1.32 V and −40 °C gave 1.3758 V on the fast lot, 1.3928 V on
the typical lot and 1.4097 V on the slow lot, each the Vds of XBE1S in the clock generator in the test-mode
run. The limit is 1.37 V. A copy of the test-mode deck that wrote its waveforms, and a copy of clockgen_phases
with the test multiplexer added (max step 20 ps), showed two kinds of stack-node kick.

- After a trip XBE1K holds the stack node BEM of the p1e driver at VDD. At the CLK fall that ends the short
  track the timer's reset raises TOK by 0.45 V in 40 ps, and the gate-drain capacitance of XBE1S and XBE1K
  lifted BEM 90 mV above VDD before XBE1S conducted. A slow NMOS at −40 °C conducts latest, so the slow lot
  was worst.
- In a NAND whose lower input B rises fast while A is low, the keeper lets go while the same coupling lifts
  MID: XP0 on ENDP0B (1.400 V on the slow lot), XNP and XNN of the test multiplexer on P2 (1.386 V), XTRE on
  TOK (1.389 V). ARM, a NAND output, was kicked 70 mV above VDD by the ARMB edge.

The cause sits on the trip path, whose timing is the bootstrap check's window, so each candidate fix was
judged by its kick and by short_window_ns of that copy. A 24 fF cap_cmim on BEM lengthened the window by
37 ps, a 0.5 µm PMOS in XTOK shortened it by 54 ps, and a 3 µm keeper XBE1K shortened it by 33 ps, all at the
slow lot at 1.32 V. The healthy error decays from about 118 mV at the window's start to 27 mV in about 1.8 ns,
so an estimated 0.02 mV a picosecond, and each of these would have moved every bootstrap figure by 0.7 to 1.2 mV.
None was kept. The fix adopted leaves the trip path alone:

- XBE1C, a 1 µm NMOS on CLKB, pulls BEM down at the CLK fall, before the reset raises TOK. It is off in every
  track, so the trip sees only its drain.
- gate_nand2s is gate_nand2 with 24 fF on MID, used for XP0, XNP and XNN, and ARM carries a 13.5 fF edge-rate
  load as the other lightly loaded nodes do.

With gate_nand2s in XTRE as well, the XTRE kick was gone, but the changed TREB edge at the trip lifted P1EI's
kick on the fast lot from 1.3664 to 1.3717 V (P1EI falls on the TREB rise; `signoff sim` of stress on the working
tree with 24 fF on ARM), so XTRE keeps gate_nand2. A gate_nand2s in XARB took its stack
node down and lifted ARMB to 1.392 V on the slow lot at 1.32 V; the load on ARM alone held both.

With 24 fF on ARM, the clean-clone CI run on commit 47849ab stopped in the model bench's hold run at
slow_1p08V_m40C with "timestep too small" at 4.02294 µs, naming the bench clock buffer's node xclk.net1, and
the fault ota_tail_quarter then could not be judged. The instant is 22.9 ns into the short track, where the
end of the boosted reset raises ARM; the bench's last CLK rise was at 4.0 µs and its next event is at 4.25 µs,
so no bench event coincides. A copy of that deck ran through with reltol 1e-4, with method trap, with 13.5 fF
or 37.5 fF on ARM and with no load on ARM, and stopped again with 24 fF. ARM now carries 13.5 fF, and the runs
below are of that circuit.

The figures before the change are from `signoff sim` of one bench on commit 6b3d40a for the cold lots and from
the clean-clone CI run on commit 8d8b26c otherwise; the figures after it are from run K, the clean-clone CI run
of commit 7350de3 (stress with the extracted switch and hold capacitors, clockgen_phases on the schematic clock
generator alone).

| Row | Before | After |
|---|---|---|
| stress_cold, fast lot, 1.32 V, −40 °C | 1.3758 V, XBE1S | 1.3683 V, XTRN |
| stress_cold, typical lot, 1.32 V, −40 °C | 1.3928 V, XBE1S | 1.3812 V, XMPU of XBSR |
| stress_cold, slow lot, 1.32 V, −40 °C | 1.4097 V, XBE1S | 1.3996 V, XMPU of XBSR |
| stress, the four locked corners | 1.256, 1.297, 1.225, 1.366 V | 1.253, 1.297, 1.226, 1.366 V |
| nonoverlap at slow_1p08V_m40C | 2.254 ns | 2.255 ns |
| p0_length at slow_1p08V_m40C and slow_1p08V_85C | 3.522 and 3.392 ns | 3.517 and 3.416 ns |
| bootcheck, least margin (slow_1p08V_85C) | 1.431 mV | 1.728 mV |
| bootcheck_lots, fast lot at −40 and 85 °C | −1.014 and −0.662 mV | −0.873 and −0.583 mV |
| offset, sigma of 30 samples | 1.413 mV | 1.632 mV |

These figures were solved at the configuration's reltol 1e-3. At 1e-4 the fast lot read 1.3744 V on XTRN and
missed the limit as well (design note 34). The typical and slow lots missed it too. Their largest figure is XMPU
of the extracted plate-reset switch XBSR. At the start of the boosted reset its bottom plate is kicked 68 mV below
VSS, and PGATE follows it; the input switches' XMPU read 1.38 V on the slow lot in the normal-mode runs. On the
slow lot XTRE's stack node, left as said above, reads 1.378 V, XBS2's stack node is kicked below VSS (1.380 V
across its keeper), and P1EI is kicked to 1.372 V. The switch is a drawn block, and none of these was changed
here.

The bootstrap window grew by a few picoseconds, through the drain of XBE1C on BEM and the loads on ARM and
XP0, so every healthy bootstrap error fell by 0.07 to 0.30 mV (`make lots` on commit 7350de3 against commit
a026660). Of the listed misses, nonoverlap grew by 1 ps at slow_1p08V_m40C and p0_length by 24 ps at
slow_1p08V_85C, where it lies 0.416 ns beyond its range against 0.392 ns before; both stay within a tenth.
The offset sigma of 30 fixed-seed samples rose from 1.413 to 1.632 mV, and
the SFDR and droop mismatch samples moved too. The new devices of the clock generator take mismatch draws in
the deck, so every sample drew other values; no run that holds the draws was made to confirm that this is the
cause.

## 34. Device stress at 1.32 V on every lot, at reltol 1e-4

The configuration solves at reltol 1e-3, and at that tolerance the stress bench read the kick of XTRN's drain at
the timer start 6 to 7 mV low. stress.py now takes `--reltol`, and the configuration runs it at 1e-4. The row
stress_hot adds the typical and slow lots at 1.32 V and 85 °C, which the locked corners leave out. `signoff sim`
of stress on commit 3ef105f at 1e-4 (extracted switch and hold capacitors) gave:

| Lot | 1.32 V, −40 °C | 1.32 V, 85 °C |
|---|---|---|
| typical | 1.3831 V, XMPU of XBSR | 1.3674 V, XTRN |
| slow | 1.4002 V, XMPU of XBSR | 1.3687 V, XMPU of XBSR |
| fast | 1.3744 V, XTRN | 1.3704 V, XTRN (fast_1p32V_85C, a locked corner) |

Copies of the test-mode and normal-mode stress decks that saved the nodes concerned (the whole run to the first
short track and the CLK fall after it, reltol 1e-4) showed these causes:

- At the start of a track XMTG charges the switch gate from the boost capacitor. XMBOT lets go of the bottom
  plate as P1B falls, and XMIN does not yet conduct, so the plate is pulled down with the top plate. On the slow
  lot at −40 °C, BOT and PGATE (through XMPS) went 86 and 74 mV below VSS in XBSR. In the input switches they went
  62 and 50 mV below VSS. XMPU, with its source on VDD, carried the sum.
- XTRN's gate-drain overlap lifted TRS 54 mV above VDD at the timer start (fast lot, −40 °C).
- TOK rises at the timer reset while TR is low, and its edge lifted XTRE's stack node 71 mV above VDD.
- At the end of the boosted reset both inputs of XBS2 fall, and its stack node went 63 mV below VSS.
- Once these were mended, further nodes stood at the limit on the slow lot at −40 °C:
  - P1EI at the trip, 53 mV above VDD. XBE1N couples the P1EB and BEM edges into it.
  - TSH at the CLK fall, 52 mV above VDD.
  - CLK itself, 1.377 V at XICK, lifted by the bench's kit sg13g2_buf_4.
  - At fast_1p32V_85C, P1B went 27 mV below VSS at the P1 rise, while the gate coupling held MID of the switch
    at 1.34 V. XMOFF carried 1.370 V across gate and drain in track.

The mends, committed in 3ec4e9d, c424a83 and 02a1641 and taken back in 992313a (below):

- The switch gains XMPC, a 1 µm PMOS cascode with its gate on VSS, between XMPU and PGATE. When PGATE dips, XMPU's
  drain stays near |Vtp|. The layout joins its node PU to XMPU by a Metal2 bar at the strap tops. The tracks and
  the boost capacitor stay where they were.
- XBS2 uses gate_nand2s. Its slower P0SB fall also keeps XMBOT of XBSR on while the gate starts to rise, which
  brought XBSR's PGATE dip from 74 to 41 mV.
- XKTC, 2.3 fF of cap_cmim from ARMB to TRS, gives the opposite charge of XTRN's overlap. ARMB falls as TDRV rises.
  It brought the TRS kick from 54 to 3 mV, and it moved the window by about 1 ps.
- XTRE is written out. XTREC, a 0.5 µm NMOS on CLKB, pulls its stack node down from the CLK fall, before the
  reset raises TOK, as XBE1C does for BEM. It is off in every track.
- Edge-rate loads of cap_cmim: 24 fF on P1EI, 13.5 fF on TSH and 24 fF on P1B. A load on CLK was tried and taken
  out again (below).

Each candidate was judged by the stress figures and by the bootstrap check, whose window the timer sets. Unless
named otherwise, the margins below come from copies of a bootcheck run folder at fast_1p32V_85C, 1.08 V and 85 °C,
the listed miss with the least room (−0.583 mV in run K), with one change made to the netlist or taken from
it. The failed attempts, all kept out, are listed below.

| Attempt | What it did | Why it was kept out |
|---|---|---|
| XMBOT 4 µm | Input switches' PGATE dip 50 → 26 mV | The doubled overlap of XMBOT charged the boost capacitor beyond VDD at the P1B fall. XMPF's Vgs rose from 1.28 to 1.375 V on the fast lot at −40 °C (stress.py on a copy of the netlist). |
| XMTG l = 0.4 µm | XBSR's PGATE dip 74 → 64 mV | The input switches' dip grew to 55 mV. |
| XB11 wn = 0.5 µm | Input switches' XMPU 1.376 → 1.343 V (slow lot, −40 °C) | XMOFF held the gate down longer as P1B fell, and drained the boost. The margin fell by 0.57 mV. |
| XTOK wp = 0.5 µm | XTRE's stack node 71 → 33 mV | The trip came 54 ps earlier (slow lot, 1.32 V, −40 °C), as design note 33 had found. With the other changes of that candidate, clockgen_phases gave a short window 31 to 95 ps shorter than run K. |
| gate_nand2s in XTRE | XTRE's stack node 71 → 20 mV | The load on TREM slowed TREB at the trip. The margin fell by 0.63 mV. |
| XTRE inputs swapped | XTRE's stack node 71 → 24 mV | With the other changes of that candidate, the window shortened by 16 ps against 9 ps with gate_nand2s (slow lot, 1.32 V, −40 °C). |
| XKTC as a 2.5 µm NMOS | TRS kick 54 → 4 mV | Its Vgs, ARMB less the reset dip of TRS, reached 1.39 to 1.42 V. |
| XMPU and XMPC 2 µm, drawn | Every stress figure met | bootcheck_lots on the fast lot at 85 °C fell from −0.583 to −0.817 mV (`signoff sim` of bootcheck). |
| 13.5 fF on ENDP0B, XIEP wn = 2 µm | Slow lot at 1.32 V and −40 °C, with the load on CLK: 1.3741 → 1.3660 V at reltol 1e-5 | p0_length at slow_1p08V_85C grew from 3.394 to 3.448 ns (clockgen_phases), over a tenth of that listed miss. |

In copies of that extracted netlist with XMPU and XMPC at 4 µm the margin was −1.256 mV, and at 1 µm it was
−0.403 mV. The charge on PGATE and PU costs the margin, not the pull-up speed, so both devices are 1 µm.

The clock generator's changes were also run without the cascode, in a second checkout with the switch as
before. Its bootcheck at fast_1p32V_85C, 1.08 V and −40 °C stopped with "timestep too small" at 23.5 µs,
naming VINP. That circuit was not kept, and this stop was not isolated on its own. It matches the stop below.

Commit 3ec4e9d also put a 24 fF edge-rate load on CLK. XICK then carried 1.357 V on the slow lot at −40 °C,
against 1.377 V without it. Run L, the clean-clone CI run of that commit, stopped in the sfdr bench at
slow_1p08V_85C. The message was "timestep too small" at 18.0 µs, a CLK rise of the bench, naming VINP. Copies of
that deck run to 19 µs gave these results:
- as it stood, it stopped at the same instant;
- at reltol 1e-4 it stopped there too, naming xclk.net1, the internal node of the bench's sg13g2_buf_4;
- with method trap it ran through;
- without the load on CLK it ran through;
- without the load on P1B it ran through.

The load on CLK was taken out (commit c424a83). Run N, the clean-clone CI run of that commit, then stopped in
the same deck at 27.0 µs, another CLK rise, naming xclk.net1. The copies run to 19 µs had not reached it. Run N
was ended there. The whole deck (36 µs) of that commit was run again, each time with one change:
- it stopped at 27.0 µs as it stood, and also with XBS2, XKTH or XKTC as in run K;
- it ran through with method trap;
- it ran through without the load on P1B or on P1EI, or with XTRE as a plain gate_nand2;
- it ran through with the load on P1EI or on P1B at 13.5 fF, or with XTREC at 0.5 µm.

Each copy that ran through the sfdr deck also ran through bootcheck at fast_1p32V_85C, 1.08 V and −40 °C, where
the second checkout had stopped. No other bench event falls at either instant. Both stops are in the bench's
clock buffer at a CLK rise, where XICK and the loads of CLKB switch. Which small change of the clock generator's
timing the stop follows was not found. XTREC's gate loads CLKB, so XTREC was set to 0.5 µm (commit 02a1641).

Run P, the clean-clone CI run of commit 02a1641, read the mended circuit as follows:

| Row | Before | Run P, mended |
|---|---|---|
| stress_cold, typical, slow and fast lots | 1.3831, 1.4002 and 1.3744 V (commit 3ef105f, reltol 1e-4) | 1.3624, 1.3770 (XICK) and 1.3667 V |
| stress_hot, typical and slow lots | 1.3674 and 1.3687 V (same) | 1.3619 and 1.3592 V |
| stress at fast_1p32V_85C | 1.3704 V (same) | 1.3665 V |
| bootcheck_lots, fast lot at −40 and 85 °C | −0.873 and −0.583 mV (run K) | −0.110 and −0.364 mV |
| bootcheck_lots, typical lot at −40 and 85 °C | 0.498 and 1.636 mV (run K) | 1.368 and 1.661 mV |
| bootcheck at slow_1p08V_m40C and slow_1p08V_85C | 2.120 and 1.728 mV (run K) | 3.094 and 1.939 mV |
| nonoverlap at slow_1p08V_m40C and slow_1p08V_85C | 2.255 and 2.094 ns (run K) | 2.258 and 2.092 ns |
| p0_length at slow_1p08V_m40C and slow_1p08V_85C | 3.517 and 3.416 ns (run K) | 3.517 and 3.392 ns |
| short_window over the four corners | 1.084 to 1.852 ns (run K) | 1.093 to 1.861 ns |
| bootswitch: gate_drive, least, and reset_stress, most | 0.887 and 1.365 V (run J) | 0.887 and 1.364 V (run M, the release run of the switch with XMPC) |

A check at reltol 1e-5 was made on commit 3ec4e9d, with the load on CLK and XTREC at 1 µm. It read 1.3667 V at
fast_1p32V_85C, 1.3669 V on the fast lot at −40 °C and 1.3741 V on the slow lot at −40 °C, against 1.3665, 1.3667
and 1.3694 V at 1e-4.

Run P also stopped, in bootcheck at typ_1p20V_25C with "timestep too small" at 23.5174 µs, naming xclk.net1.
Copies of that deck, run to 24 µs, isolated the stop:

- Instant: the start of the P1DL edge that ends the boosted reset of OUTN's short track, 17.4 ns after the bench's
  CLK rise at 23.5 µs. A copy that saved the phases stopped there with CLK, the sequencer's outputs and the inputs
  static, and the same deck run with method trap put the P1DL crossing at 23.5184 µs and the ARMB fall at
  23.5188 µs.
- Bench events: none coincides. The last one is the CLK rise 17.4 ns before it.
- Event moved: with every CLK edge of the bench 0.1 ns later, it stopped at 23.5175 µs.
- At reltol 1e-4 the deck ran through, and so it did with method trap.

The sfdr stops of runs L and N fell at CLK rises. They ran through with trap, and they moved or vanished with
single small changes of the clock generator, as listed above. No change was found that ran every bench through:
each of the three CI runs stopped somewhere else. Run K's circuit ran CI through.

The mends were therefore taken back (commit 992313a): the switch is again without XMPC, and the clock generator is
that of run K. The bench changes stay: stress at reltol 1e-4 and the row stress_hot. `signoff sim` of stress on
commit 992313a, ended after its four locked corners, read 1.2539, 1.3056, 1.2348 and 1.3704 V at typ_1p20V_25C,
slow_1p08V_m40C, slow_1p08V_85C and fast_1p32V_85C. With the first table of this note, these are the figures of
the committed circuit. The stress row at fast_1p32V_85C and stress_cold on every lot stand in signoff/pending.

The stop of run N was then isolated further, on copies of its whole sfdr deck (commit c424a83, slow_1p08V_85C,
36 µs), each with one change:
- It stopped at 27.0 µs as before in each of these cases:
  - every cap_cmim of the clock generator, or of the whole netlist, written as its core capacitor without the
    kit's 55 mΩ series resistor;
  - reltol 1e-4;
  - itl4 = 100 or 1000;
  - trtol = 1.
- With every CLK edge of the bench 0.1 ns later, it stopped at 27.0001 µs. The stop follows the bench's CLK rise.
- With method trap it ran through. With gear it also ran through when only the output changed (every node saved,
  from 26.95 µs on). So the steps that lead to the rise decide it.
- The nodes saved in that run show the circuit at rest before the rise. For the 50 ns before it the steps were
  1.4 ns, and no node but the input sine moved by more than 6 mV. No edge of the circuit falls at the rise.
On the deck of run P's stop (bootcheck at typ_1p20V_25C, to 24 µs), the capacitors without series resistors let
it run through, and itl4 = 100 did not.

So the solver fails its first step after the bench's CLK rise (run N) or at the start of an edge inside the
clock generator (run P), depending on the steps before it. No second event, of the bench or of the circuit,
coincides with either stop. Of the settings tried, only method trap removed the stop on both decks. Every bench of the configuration solves
with gear, and the locked figures were made with it, so trap was not taken up.

Two mends then came back alone in commit 6e58546, the fewest that met the locked stress row: XKTC, and XKPB, a
13.5 fF load on P1B. stress.py at reltol 1e-4 on copies of the stress run folder at fast_1p32V_85C of commit
992313a, one change each, gave the figures below.

| Change | fast_1p32V_85C |
|---|---|
| none | 1.3704 V, XTRN (XMOFF of XBSN 1.3703 V) |
| XKTC | 1.3702 V, XMOFF of XBSN |
| XKTC, XKPB at 24 fF | 1.3663 V |
| XKTC, XKPB at 13.5 fF | 1.3665 V |

With the cascode XMPC of the switch added as well (the extracted switch of run P), the typical lot at 1.32 V and
−40 °C read 1.3782 V, on the lower NMOS of XTRE. Its stack node is the next cause there, and its mend, XTREC, was
part of each set that stopped. The cascode was not added.

Run R, the clean-clone CI run of commit 6e58546, ended SIGNOFF FAIL, on two counts. First, the pm bench's
operating point of the track state at slow_1p08V_m40C failed for each of its CMCTRL nudges. Gmin stepping,
source stepping and the transient operating point each ended with "timestep too small", naming xclk.net1 and
xdut.p1. The two capacitors carry no current at DC, so they change only the path of the transient operating
point. A copy of that run folder with more nudges
(up to 10 µV each way) failed at 0, +2, −2 and +5 µV, and it was ended there. Run P, with the full set of mends,
had passed this point. Second, the bootcheck run of the weak-boost fault at slow_1p08V_m40C stopped with
"timestep too small" at 37.0242 µs, naming VINP, so that fault was not caught.

Both were then isolated on copies of run R's folders, each with one change:
- pm at slow_1p08V_m40C, the whole deck. The failure is the tied operating point of step 2 in track, a DC solve
  after the settling transient, in which CLK has stood high since 3.75 µs; no bench event falls in it, and the
  CMCTRL nudges above are the tie moved. At reltol 1e-4 it converged with CMCTRL nudged by 2 µV, and with method
  trap it converged at once. Both gave a common-mode margin of 82.1 degrees in track, as in run K.
- bootcheck of the weak-boost fault at slow_1p08V_m40C, run to 37.1 µs:
  - Instant: the P1DL rise that ends the boosted reset of a short track, 24.2 ns after the bench's CLK rise at
    37.0 µs. A copy that saved the phases stopped at the same instant with P1DL at 0.46 V. The same copy with
    method trap put the P1DL crossing at 37.0239 µs and the ARMB fall at 37.0249 µs. This is the edge of run P's
    stop.
  - Bench events: none coincides. The last is the CLK rise 24.2 ns before it; the input and start steps of the
    bench lie at 27.1 to 27.81 µs.
  - Event moved: with every CLK edge of the bench 0.1 ns later, it ran through.
  - At reltol 1e-4 it ran through, and so it did with method trap.

The deck of run L (sfdr at slow_1p08V_85C, with the load on CLK) was not run with the CLK edges moved; that
circuit was not kept. Run R's rows read as follows:

| Row | Commit 992313a | Run R, commit 6e58546 |
|---|---|---|
| stress at fast_1p32V_85C | 1.3704 V | 1.3665 V |
| stress_cold, typical, slow and fast lots | 1.3831, 1.4002 and 1.3744 V | 1.3828, 1.3998 and 1.3699 V |
| stress_hot, typical and slow lots | 1.3674 and 1.3687 V | 1.3619 and 1.3685 V |
| bootcheck at slow_1p08V_m40C and slow_1p08V_85C | 2.120 and 1.728 mV (run K) | 1.840 and 1.344 mV |
| bootcheck_lots, fast lot at −40 and 85 °C | −0.873 and −0.583 mV (run K) | −0.981 and −0.785 mV |
| bootcheck_lots, typical lot at −40 and 85 °C | 0.498 and 1.636 mV (run K) | 0.329 and 1.371 mV |

Every bootstrap margin fell, by 0.1 to 0.4 mV. XKTC alone had moved the window by about 1 ps, so the likely cause
is the load on P1B, which delays the P1B fall on which XMBOT and XMOFF of the switches let go; it was not run
alone. On the fast lot at 85 °C, bootcheck_lots fell by 0.20 mV, over a tenth of that listed miss, so the change
failed on this count as well. It was taken back (commit cb6434c), and the clock generator is again that of run
K.

The stress bench at reltol 1e-4 takes about twice its time at 1e-3: 372 s a run in run P, against 184 s in run K.
Every bench of run P ran about 1.75 times slower than in run K, the unchanged ones too. The noise deck of run P
took 49 s alone on this machine, against 28 s in run K. Run R took 54.3 minutes and 314.2 CPU-minutes (user
312.1, system 2.1) on 8 cores. For part of it, other simulations of this note ran on the machine as well. They
are not counted in that CPU figure, but they lengthened its wall time. Run S, the clean-clone CI run of commit
9d02ea9 (the committed circuit) with no other simulation beside it, took 38.5 minutes and 234.0 CPU-minutes;
stress took 476 s a run there. Run T, the clean-clone CI run of commit f161089 (the same circuit and benches,
with the Makefile change of design note 35), took 27.7 minutes and 181.9 CPU-minutes; stress took 326 s a run.
Run U, the clean-clone CI run of commit badcf37 (documents only after f161089), took 26.8 minutes and 171.3
CPU-minutes, within the 30 minutes and 180 CPU-minutes aimed at, and the row ci_time was taken out. Run V, the
clean-clone CI run of commit 6c6d5da (documents only), then took 30.3 minutes and 189.7 CPU-minutes, over both.
The time of the same CI varies by more than a quarter on this machine, and three of its four runs missed the
aim, so ci_time stands in signoff/pending again.

## 35. Two KLayout runs at once lost a file of the kit's PCell library

Run S ended SIGNOFF FAIL for bootswitch: the build of the fault nwell_to_vdd stopped in KLayout with
"FileNotFoundError: /tmp/bondpad_code_pre.py", at line 244 of the kit's sg13g2_pycell_lib/__init__.py, and the
drawing script then found no cell. The library writes each cell module, preprocessed, to a file of a fixed name
in the temporary folder, loads it and removes it. signoff builds the two faults of bootswitch at once, each with
`make -B layout`, so one KLayout run removed the file that the other was about to load.

Four clean clones that ran `make -B layout` at once, eight times over, failed once in 32 builds, with
via_stack_code_pre.py missing. The Makefile now gives each KLayout run a temporary folder of its own under
build/ (TMPDIR) and removes it afterwards. The same test, ten times over, then failed in none of 40 builds. In
run T, the clean-clone CI run of commit f161089 with that change, both fault builds of bootswitch went through
and both faults were caught.

## 36. A shunt capacitance on every node, and the mends of design note 34 again

The mends of design note 34 met the stress row at fast_1p32V_85C, but each CI run of them stopped somewhere with
"timestep too small", and they were taken back. Before the circuit was judged again, the stops were taken up
once more, on copies of run folders of this session, each copy with one change. Three configurations were run
first over the whole benches: method trap at reltol 1e-3 on the committed circuit and on the mended one (the
circuit of commit 02a1641), both ended during their stress and bootcheck benches, and method trap at reltol 1e-4
on the mended one, ended after its sfdr bench.

Tolerance and method, on one run folder each and copies of it (the trap 1e-3 figures are those of the two
configuration runs above; times are the seconds of each run, one thread, with other runs on the machine):

| Deck | gear 1e-3 | gear 1e-4 | gear 1e-5 | trap 1e-3 | trap 1e-4 | trap 1e-5 |
|---|---|---|---|---|---|---|
| function at typ_1p20V_25C, committed circuit: largest held error | 1.9874 mV, 167 s | 2.0125 mV, 346 s | 2.0165 mV, 511 s | 2.0797 mV | 2.0162 mV, 215 s | 2.0161 mV, 442 s |
| bootcheck at slow_1p08V_85C, mended circuit: margin | 1.939 mV, 581 s | | 2.455 mV, 2004 s | 2.352 mV | 2.450 mV, 861 s | 2.468 mV, 1551 s |

- At reltol 1e-3 gear moved the held samples by up to 29 µV from 1e-5 and read the bootstrap check margin
  0.52 mV low. The configuration's comment had given under 5 µV against 1e-4; it now gives these figures. The
  limits are 5 mV and 0 mV, and no row was rerun at a tighter tolerance here, so the bootstrap figures of this
  project, and the listed miss bootcheck_lots, are figures of gear at 1e-3.
- Trap at 1e-3 read the held error 63 µV high, and trap at 1e-4 was within 0.5 µV of 1e-5.
- On the committed circuit, the stress bench with trap at 1e-4 read 1.3721 V at fast_1p32V_85C on XTRN, against
  1.3704 V with gear at 1e-4, and 1.2544, 1.3054 and 1.2363 V at the other locked corners.

The configuration with trap at 1e-3 stopped as well on the mended circuit: sfdr's mismatch sample 6 at
typ_1p20V_25C stopped at 23.5 µs, a CLK rise of the bench, naming VINP, and pm's tied operating point of track
at slow_1p08V_m40C failed. On the committed circuit every deck that had finished ran through. Trap is no cure,
and it was not taken up.

ngspice's option cshunt puts a capacitor from every node to ground. With 1 aF, against node capacitances of
femtofarads:
- sfdr sample 6 with trap at 1e-3, run to 24 µs: it stopped at 23.5 µs as it stood, and ran through with
  cshunt. It ran through without the pad clamps at both inputs as well;
- bootcheck at typ_1p20V_25C with gear at 1e-3 on the mended circuit, run to 24 µs: it stopped at 23.5174 µs
  naming xclk.net1 as it stood, the stop of run P, and ran through with cshunt;
- pm at slow_1p08V_m40C with trap at 1e-3: its track state converged with cshunt, with a common-mode margin of
  82.08 degrees;
- function at typ_1p20V_25C with gear at 1e-3 on the committed circuit: the largest held error moved from
  1.9874 to 1.9875 mV.

Every configuration of agahold (sign-off, records and crossings) now solves with cshunt = 1e-18. The records and
crossings that the documents cite were made before.

Run X, `signoff run signoff/agahold.toml` of the circuit and solver options of commit 0dc0172 with pm.sp as it
was before, was ended during its stress and bootcheck runs at 1.32 V and 1.08 V. Every deck that had finished
ran through except pm at slow_1p08V_m40C. There the tied operating point of track failed gmin
and source stepping, and the transient fallback converged with both outputs at −8.9 mV against the settled
0.527 V. The bench's Newton step on CMCTRL, whose slope on the output common mode is 1.4e-4 in track, then
went far, and the operating point failed for each nudge. That operating point is the only one where the test
pad is not selected and the bench still skipped the plain Newton start. In copies of the deck that ran state 2
alone, a plain Newton start converged at once (outputs 0.52674 V, margin 82.08 degrees), and so did the old
start with nodesets on both outputs. pm.sp now starts that operating point with plain Newton; `signoff sim` of
pm on that tree then gave margins at all four corners, 78.64 to 82.08 degrees for the common-mode loop.

A check at reltol 1e-5 (`signoff sim` of stress with the command at 1e-5 on the same tree) read 1.3667 V at
fast_1p32V_85C, against 1.3665 V at 1e-4. The runs at 1.32 V and −40 °C did not finish: the slow lot's
command passed the command's 30-minute time-out of `signoff sim`, and the fast lot's was ended with it.

Run Y, the clean-clone CI run of commit 0dc0172, ran every bench through and ended SIGNOFF OPEN for agahold, with
the rows below and all three faults caught, and SIGNOFF PASS for bootswitch and holdcap.

| Row | Before (run K's circuit; stress at reltol 1e-4, design note 34) | Run Y |
|---|---|---|
| stress, the four locked corners | 1.2539, 1.3056, 1.2348 and 1.3704 V | 1.2386, 1.2928, 1.2231 and 1.3665 V (XMCH of XBSP at fast_1p32V_85C) |
| stress_cold, typical, slow and fast lots | 1.3831, 1.4002 and 1.3744 V | 1.3624, 1.3769 (the NMOS of XICK) and 1.3667 V |
| stress_hot, typical and slow lots | 1.3674 and 1.3687 V | 1.3619 and 1.3594 V |
| bootcheck at slow_1p08V_m40C and slow_1p08V_85C | 2.120 and 1.728 mV (run K) | 3.060 and 1.949 mV |
| bootcheck_lots, typical lot at −40 and 85 °C | 0.498 and 1.636 mV (run K) | 1.370 and 1.660 mV |
| bootcheck_lots, fast lot at −40 and 85 °C | −0.873 and −0.583 mV (run K) | −0.039 and −0.407 mV |
| weak-boost fault, error at slow_1p08V_m40C and slow_1p08V_85C | 30.96 and 29.74 mV (`make lots`, commit 7350de3) | 29.40 and 28.88 mV |
| nonoverlap at slow_1p08V_m40C and slow_1p08V_85C | 2.255 and 2.094 ns (run K) | 2.258 and 2.092 ns |
| p0_length at slow_1p08V_m40C and slow_1p08V_85C | 3.517 and 3.416 ns (run K) | 3.517 and 3.392 ns |
| short_window over the four corners | 1.084 to 1.852 ns (run K) | 1.093 to 1.856 ns |
| pm_cm, least | 78.64 degrees (run K) | 78.64 degrees |
| offset, sigma of 30 samples | 1.632 mV (run K) | 1.676 mV |

The stress row is met at every locked corner. stress_cold misses on the slow lot only, on XICK, whose gate the
benches' kit sg13g2_buf_4 lifts above VDD; the attempts on it are in design note 34. The load on CLK, which met it
at reltol 1e-4 (1.3694 V) but not at 1e-5 (1.3741 V), was not tried again with cshunt. Every listed miss of a row moved by less than a tenth of it or got better.
The weak-boost fault is caught with less room than before, 0.95 and 0.43 mV over the threshold: against the
records of commit 7350de3 its error fell by 1.56 and 0.86 mV at the two slow corners, and the healthy part's by
0.94 and 0.22 mV. No run isolated why. The fault still fails bootcheck_tester at both corners.
The switch's drawing carries XMPC between XMPU and PGATE, and its cell grew from 1578 to 1728 µm².

Run Y took 50.8 minutes and 330.8 CPU-minutes on 8 cores. The machine ran about 1.9 times slower than that of
run V: sequencer_flow, an OpenROAD run of the unchanged sequencer, took 110 s against 58 s, and every bench's time
a run rose by 1.5 to 2.3 times (README, section 5).
