agahold design review
=====================

1. Plan review
--------------

The plan was reviewed before any circuit was drawn, and each fault found was fixed in the architecture. The
table below gives each finding with the case that fails without its fix, its severity, the fix, and the bench
or run of this project that covers it. Every run named is a ``signoff sim`` or ``signoff run`` of
signoff/agahold.toml on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The droop window opened while the 30 pF test bus was still settling from the other output, so a healthy
       part showed tens of millivolts of droop at fast_1p32V_85C.
     - High
     - Each extended hold follows eight ordinary samples of its own output, lasts 4.25 µs, and droop is read
       from 2.2 to 4.2 µs into it.
     - droop bench (benches/droop.sp): the sequencer RTL orders the holds, and the bench reads the window from
       the FREEZE edges, at fast_1p32V_85C and with 8 mismatch samples.
   * - 2
     - Behind the pad's 587 Ω resistor the switch was a small part of the track time constant, so a half-value
       boost capacitor passed any threshold that every healthy part passes.
     - High
     - Inputs on the unprotected pad terminal, a short-track window timed by a replica of the input path, and
       the error judged against the ordinary samples and mid-scale.
     - bootcheck bench (benches/bootcheck.sp): full scale at both polarities and mid-scale, inputs through
       50 Ω on the unprotected terminal of the pad model. The planted half-value boost capacitor is not built
       yet and stands in signoff/pending.
   * - 3
     - In hold GP, GN and CMCTRL have no DC path, so an operating point leaves them to leakage and gmin, and
       the loop and noise figures describe a stage at a rail.
     - High
     - Settle the hold in a transient, then tie those nodes to their settled voltages before the operating
       point, the loop probe and .noise.
     - pm and noise benches (benches/lib/loop.spice): 1 GH ties set from the settled transient, the settled GP,
       GN and CMCTRL printed, and the run stopped if the tied operating point's outputs differ from the
       transient by more than 2 mV or the operating point is in the wrong phase.
   * - 4
     - The sampled noise was taken as 2kT/Cs, which under-counts the charge frozen on Cs + Cp.
     - Medium
     - Add 2kT/(β·Cs) with β read from the netlist.
     - noise bench: β is the ratio of GP − GN to OUTP − OUTN in a differential injection at 10 kHz, and Cs is
       measured on a spare holdcap instance (β = 0.805, Cs = 2.00 pF, 71.5 µV at typ_1p20V_25C).
   * - 5
     - A 1 nA hold-leakage budget used all of the droop row at bcs, where Cs is 1.8 pF.
     - Medium
     - Budget 0.4 nA differential at GP and GN.
     - droop and droop_mismatch rows at fast_1p32V_85C.
   * - 6
     - The offset budget counted only the input pair, while the fold sinks raise σ to 4.9 mV.
     - Medium
     - Refer every mismatch source to the output through 1/β and size the sinks and sources for it.
     - offset bench (benches/offset.sp), 30 fixed-seed mismatch samples at typ_1p20V_25C (stretch row).
   * - 7
     - At slow_1p08V_85C the output devices had about 22 mV of headroom left at the swing edges.
     - Medium
     - Budget headroom and edge gain at slow_1p08V_85C as well.
     - function and sfdr rows at slow_1p08V_85C (full-scale staircase and sine).
   * - 8
     - In normal mode pad leakage from the I/O supply could float the test bus to about VDD + 0.35 V, beyond
       the core rating of the multiplexer.
     - Medium
     - Tie the bus to VSS through a kit NMOS while neither output is selected.
     - stress bench (benches/stress.py): normal mode with a bench leakage current of 1 µA forced into and out
       of the tester side of the pad, every MOS of the IP. TEST stayed within 1.4 mV of VSS at typ_1p20V_25C.

2. Second review of the plan
----------------------------

A second reading of the plan and the specification found four further cases. Each was run as below on the
schematic, and each one that held is covered by a bench of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 24 30 22

   * - No.
     - Case
     - Run and result
     - Resolution
   * - 1
     - Only one full-scale polarity was tested, so a weak boost capacitor on the other side could pass.
     - The bootcheck bench runs the sequence with OUTP judged at +0.5 V and OUTN at −0.5 V, so each switch
       sees its own input at 0.85 V, and then at mid-scale, and it reports the worse side. In the ``signoff
       run`` on commit 157a6f7 the healthy errors were −1.11 and 0.05 mV (P and N) at typ_1p20V_25C and −1.21
       and 0.25 mV at fast_1p32V_85C, against a 3.0 mV threshold.
     - Already handled. The planted weak boost capacitor is not built yet and stands in signoff/pending.
   * - 2
     - 1 TΩ ties cannot hold the hold state's operating point against leakage and gmin.
     - The ties are noiseless 1 GH inductors set to the settled transient voltages at full precision. In
       ``signoff sim`` of pm at typ_1p20V_25C the tied operating point reproduced the transient's outputs
       within 0.02 mV in hold and 0.95 mV with the test pad selected.
     - Fixed in the pm and noise benches, which stop when the outputs differ by more than 2 mV or the operating
       point is in the wrong phase.
   * - 3
     - Differential droop cannot be seen on the single test pad, and per-output readings fail both ways.
     - The droop bench prints the tester's figure, the change on TEST in OUTP's hold less the change in OUTN's
       hold, beside the two differential changes, and judges the worst. At fast_1p32V_85C each output fell
       0.42 mV in its hold, which is common mode, while the tester's figure was −0.3 µV and the differential
       droop 3.8 µV.
     - Fixed in the droop bench. The case held: per-output readings carry the common-mode droop.
   * - 4
     - The common-mode loop was checked only in hold, while its load is several times smaller in track.
     - The pm bench measures the common-mode loop in hold with the next stage, in hold with the test pad, and
       in track (output reset on, flip switches and next stage off), and reports the worst as pm.cm_deg. At
       typ_1p20V_25C the crossover rose from 6.5 MHz in hold to 31 MHz in track and the margin fell from 90.5
       to 71.9 degrees.
     - Fixed in the pm bench. The case held, with margin left at typ_1p20V_25C, slow_1p08V_85C and
       fast_1p32V_85C (71.9 to 75.1 degrees). The slow cold corner is not measured yet and stands in
       signoff/pending.

3. Review of the first cut
--------------------------

The first circuit (commit 1ea30ab) was reviewed by reading its netlists, benches and run logs and by a whole
sign-off run, and the plan for the drawn core was read against it. Each finding is listed below with the run
before, the fix and the run after. Run C is ``make test`` on commit a87adae, and run E is ``bash .ci/run`` on a
clean clone of commit 61bd6d6. In both, bootswitch and holdcap are simulated from their extracted layouts and
every other block from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 24 28

   * - No.
     - Case
     - Run before
     - Fix
     - Run after
   * - 9
     - The bootstrap screen passed a part whose boost capacitors were both halved.
     - Copy with XCB at 14.14 µm square, typ_1p20V_25C: errors −1.11 and 0.05 mV, margin 1.89 mV, as for the
       healthy part. The window is 7.0 ns at typ and 124.7 ns at slow_1p08V_m40C (clockgen_phases, run C).
     - Two short-window replicas were tried (design note 22). Neither was adopted: in a reduced deck the
       weak part at slow and cold read below the healthy part at fast, and in the whole circuit the second gave
       37 mV healthy errors.
     - Not fixed. Healthy errors (P, N) on the extracted switch in run E: 0.24 and 0.00 mV at typ, 0.56 and 0.69 mV at ss cold, 0.64 and 0.58 mV at ss hot, 0.93 and 0.15 mV
       at ff hot (margins 2.07 to 2.76 mV, 23 µm boost capacitor).
       With the weak boost patch applied to schematic and layout (``signoff sim`` of bootcheck on a copy of
       commit 5f4ef23, 20 µm boost capacitor): −0.38 and −0.16 mV at ss cold, 0.44 and 0.39 mV at ss hot, the
       same as the healthy part, so the first-cut screen is blind. A third window design (design note 22:
       bootstrapped plate reset, 16 µm XBPD, a copy of the p1e path, an RC window of 1.12 to 1.92 ns) was run
       with ``signoff sim`` on the extracted 20 µm switch. Healthy: 9.96 and 9.05 mV at typ, 11.48 and 9.87 mV
       at ss cold, 14.53 and 12.99 mV at ss hot. Both capacitors halved: 13.57 and 12.58, 18.51 and 16.88,
       20.09 and 18.19 mV. N side alone halved: 14.00 and 11.51 mV at ss cold, 16.27 and 14.26 mV at ss hot.
       A 16 mV threshold caught the weak part at both slow corners and missed the N-side case at ss cold, and
       at ff hot the first short-track sample collapsed on the bench's 2 ns step (195.9 mV), so the design was
       not adopted. The patch is not an entry yet, and the screen stands in signoff/pending.
   * - 10
     - The output noise integrated far above the loop crossover on 0.5 pF.
     - 223.9 µV at typ_1p20V_25C (first cut).
     - 1.5 pF cap_cmim on each OTA output and 8/16 µm flip switches; the bench prints the five largest
       contributions.
     - 131.75 µV (OTA 110.6 µV, sampled 71.6 µV) in run C, and 131.74 µV in run E.
   * - 11
     - Floating stack nodes and the protection device exceeded the device rating.
     - 1.437 V at typ_1p20V_25C and 1.538 V at fast_1p32V_85C (first cut).
     - Stack-node keepers, XMPR 4 µm with XMOFF 0.3 µm, a slow P1 rise, edge-rate loads on eight clock nodes
       (design notes 13 to 15 and 21). Power-up is left out of the figure and printed beside it.
     - Met at typ, ss cold and ss hot (1.340, 1.264, 1.198 V); 1.4695 V at fast_1p32V_85C, open, run C. Run E:
       1.339, 1.285 and 1.214 V met, 1.4685 V at fast_1p32V_85C (Vgd of XMNA in XTR), open.
   * - 12
     - Benches rested on ngspice's transient fallback; droop_mismatch sample 7 and pm at slow and cold gave
       no value.
     - signoff noted the fallback for function, sfdr, settling and power (first cut).
     - Every transient starts from the operating point at zero supply and ramps the supplies, the bias and the
       tie sources in 200 ns (benches/lib/powerup.spice).
     - No fallback is noted in run C; all eight droop samples and pm at slow_1p08V_m40C give values.
   * - 13
     - The output stage compresses at slow and hot, and the OTA's DC gain is 47 to 52 dB against 66 dB.
     - SFDR 77.4 dB at slow_1p08V_85C (first cut); copy at ff, 1.08 V, 85 °C, wcs passives: 74.9 dB.
     - The gain budget is not restored. The rows hold without it.
     - SFDR 76.94 dB at slow_1p08V_85C on the extracted switch and array (run C). The crossings run on commit
       59975b7 (doc/crossings.md, extracted switch and array) gave 73.54 to 97.72 dB at the six crossings,
       lowest at ff, wcs passives, 1.08 V, 85 °C, above the 66 dB row and below the 74 dB stretch row, and
       function errors of 1.65 to 3.28 mV against 5 mV.
   * - 14
     - CI would not fit a 2-core machine.
     - 179 CPU-minutes on the first cut's machine; 748 s for one sfdr run of the first cut on this machine.
     - reltol 1e-3, a 2 ns step for stress and a 10 ns limit for droop and sfdr, a shorter stress and offset
       run.
     - 258 CPU-minutes and 35.5 minutes on 8 cores in run C; 227 CPU-minutes and 34.1 minutes in ``bash
       .ci/run`` on a clean clone of commit 5f4ef23. After a raised charge tolerance in sfdr and step limits of
       2 to 10 ns in nine benches (design note 17): 140 CPU-minutes and 19.4
       minutes in run E, within the budget. With the model, the sequencer's benches and flow and the two
       faults that they bring, ``bash .ci/run`` on a clean clone of commit e7f85f6 took 138.7 CPU-minutes
       and 24.4 minutes, and on commit 2ba7707, with the same circuits and benches, 169.8 CPU-minutes and
       23.5 minutes. The weak-boost fault, once an entry, adds about 22 CPU-minutes.
   * - 15
     - The weak-boost fault could not reach the drawn switch.
     - The planned fault patched the schematic only.
     - tests/faults/weak_boost.patch halves BOOST_SIDE in layout/draw.py and XCB in the schematic, so LVS
       still matches; its entry will rebuild the GDS.
     - A copy with both hunks passed DRC and LVS. The entry waits for a screen that catches it (finding 9).
   * - 16
     - One threshold may not fail a weak part at the fast corner.
     - Analysis only.
     - The tester runs the check at 1.08 V.
     - Not reached, since finding 9 is open.
   * - 17
     - A model fault that the fit absorbs cannot fail the model row.
     - Analysis only.
     - The model fault fails a row that holds a fitted parameter to its budget: model_tau (closed-loop time
       constant at most 15 ns at both slow corners), with model_ron (on-resistance at most 150 Ω at every
       corner) beside it. tests/faults/ota_tail_quarter.patch sizes the OTA tail at a quarter of its width.
     - Run H (``signoff run signoff/agahold.toml`` on commit 8e1fdeb): the fault was caught; the healthy part
       gives 12.97 and 14.12 ns. In a scratch copy the slip moved the fitted time constant to 28.9 and
       43.9 ns at the two slow corners, and the model's rms error only to 1.64 and 3.90 mV.
   * - 18
     - Rule-margin rows with nothing to measure.
     - Analysis only.
     - layout/rule_margins.py prints the shapes checked; rows stand only where shapes were checked, and
       TopMetal2 is exercised in tests/test_rule_margins.py. The layout fault ties XMCH's n-well to VDD.
     - Rows on LU.b, Metal1 and Metal2 to 5 for bootswitch and Metal2 to 5 for holdcap, all met; the fault
       tests/faults/nwell_to_vdd.patch fails lvs in ``signoff run signoff/bootswitch.toml``.
   * - 19
     - Blocks that stay schematic carried no wire loads.
     - None on the phase lines, the folding nodes, CMCTRL or the test bus.
     - 40 fF on each phase line, 30 fF on each folding node, 50 fF on CMCTRL, 150 fF on the test bus; junction
       areas from the kit's own computation.
     - Run C.
   * - 20
     - The corner crossings found the boosted gate drive below its 0.88 VDD budget and the clock gaps over
       their ranges.
     - Crossings run on commit 779de2e: gate drive 0.857 to 0.879 VDD at four crossings (bcs capacitors at
       1.08 V lowest). clockgen_phases at the locked corners: p1 to p2 gap 1.16 to 3.64 ns, p0 1.84 to
       3.20 ns.
     - Boost capacitor 23 µm square (0.79 pF), with a gate_drive row in signoff/bootswitch.toml. The RC cells
       of the gap and of p0 are fed from P1IB through one inverter, and the p2 drivers are wider (design note
       24). The kit pairs wcs passives with the slow corner, so an RC grows 1.49 times from fast to slow and
       p0's 1.5 ratio cannot be met.
     - Crossings run on commit 59975b7: gate drive 0.891 to 0.922 VDD, gap met at every crossing, p0 3.03 and
       3.04 ns at two crossings. Run E: gap 1.02 to 2.25 ns and p0 2.01 to 3.56 ns at the locked corners, with XN1D
       (design note 24), open in signoff/pending.

A copy with a 1 nA current source from GP to VSS gave a tester droop of 1.11 mV at fast_1p32V_85C on the
schematic (``signoff sim`` of droop on commit a87adae), against 0.0047 mV for the healthy part in run C, so
the droop screen catches a leaking plate.

4. Review of the third landing
------------------------------

The third landing (commit b294dc8) and a plan for the short-track screen were reviewed, by runs on copies and
by reading. Each finding is listed below with the run before, the fix and the run after. Run I is ``signoff
run --release signoff/agahold.toml`` on commit fd37f2e, in which bootswitch and holdcap are simulated from their
extracted layouts and every other block from the schematic. The records outside CI were run once, with the
fixed seeds of signoff's mismatch samples, on the circuit of commit f61557f, and each failing sample is kept.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 24 28

   * - No.
     - Case
     - Run before
     - Fix
     - Run after
   * - 21
     - A bench event took back a circuit that met the stress row.
     - Commit b37dcaf: startup at fast_1p32V_85C stopped at 10 µs, where the supply ramp ended on a CLK rise.
       With the ramp ending at 9.9 µs it ran through (2.58 mV), as it did with reltol 1e-4 (2.59 mV) and method
       trap (2.61 mV).
     - The clock-logic and test-input change of design note 26 is back (commit a1f040e), and the startup ramp
       ends 100 ns ahead of the CLK rise. Every other bench event was checked against the clock edges.
     - ``signoff sim`` of startup at fast_1p32V_85C on commit a1f040e: 2.58 mV. Run I: startup 1.92 to 3.00 mV and
       stress 1.225 to 1.366 V over the corners, 1.366 V at fast_1p32V_85C.
   * - 22
     - The short-track timer was judged by benches that never need it.
     - Design note 25: the boosted plate reset acted in every track, and sfdr stopped at VINP at both slow
       corners.
     - The boosted reset (XBSR, a third bootswitch) acts in short-track samples only, on p0s; ordinary tracks
       keep the transmission-gate reset (design note 27).
     - The transmission gate reaches at most 0.15 mV in a short track and p0s at most 2 µV in ordinary
       tracks. Run I: sfdr 76.39 to 94.70 dB, noise 131.7 µV, with no stop.
   * - 23
     - Only one of the two circuit faults was an entry.
     - tests/faults/weak_boost.patch was written and not run.
     - The patch is a ``[[fault]]`` that redraws the switch and fails the row bootcheck_tester (bootstrap
       margin at both slow corners).
     - Run I: caught, errors 31.18 and 30.03 mV at slow_1p08V_m40C and slow_1p08V_85C against 28.45 mV. Healthy and weak errors in the table below.
   * - 24
     - The README did not open with its block diagram and results.
     - It opened with a table of folders.
     - The README opens with what agahold is, its block diagram and a table of every row's figure over the
       corners, its limit, its source and its run.
     - README, from run I.
   * - 25
     - The clock phase rows p0_length and nonoverlap cannot be met with the kit's corner pairing.
     - Three attempts each in design notes 23 and 24, and the retimed cells of design note 26.
     - Each row carries ``out_of_reach`` with its three records (doc/attempts) and stays printed with its
       figure. The rows are not eased.
     - Run I: nonoverlap 1.02 to 2.25 ns and p0 2.04 to 3.52 ns, recorded as out of reach.
   * - 26
     - The boosted plate reset could overstress its protection device.
     - Design note 25's copy had XMOFF as wide as XMPR and reached 1.4551 V; the stress test-mode run held
       VINP at 0.85 V only.
     - XBSR is the drawn bootswitch, XMPR 4 µm against XMOFF 0.3 µm. The bench bootswitch_reset judges XMPR,
       XMTG and XMIN of the cell as the reset at both plate polarities (row reset_stress), and the stress
       test-mode run goes on through OUTN's short track with the input's sign changed.
     - bootswitch_reset: 1.112 to 1.365 V (Vgd of XMTG at fast_1p32V_85C) in the release run of
       signoff/bootswitch.toml. Run I: stress as in finding 21, every XBSR device judged.
   * - 27
     - The window follows rppd while the input-path time constant follows the transistors.
     - An rppd-only timer gave healthy errors at slow_1p08V_85C above the weak part's at slow_1p08V_m40C
       (design note 27).
     - The timer's resistance has an NMOS at full drive in series (a fifteenth of it), set so that the healthy
       errors at the two slow corners match, and bootcheck runs at the slow crossings with bcs passives.
     - Healthy 26.32 and 26.99 mV at the slow corners. Crossings: crossings run on commit 02246bf (doc/crossings.md): the healthy part misses the threshold at both slow crossings with bcs passives (margins −7.51 and −8.41 mV, windows 1.43 and 1.50 ns). Three further timers (doc/attempts/crossings_bootcheck_1.md to _3.md, design note 30): a larger NMOS share and an NMOS-only timer split the temperatures or the process corners; a current copied from IBIAS followed the passives (healthy 28.08 and 26.91 mV at the bcs crossings, weak 35.25 and 32.33 mV at the slow corners) but eight healthy mismatch samples spread over 27.67 to 33.71 mV. Open, in signoff/pending.
   * - 28
     - The screen depends on the tester's source impedance.
     - Analysis: the 50 Ω source is about a sixth of the path.
     - The source impedance at the pins, up to 1 GHz, is a test condition of 50 Ω ± 2 Ω (datasheet, section 5).
     - Healthy at 52 Ω: 27.11 mV at slow_1p08V_m40C and 27.87 mV at slow_1p08V_85C (pass by 1.34 and 0.58 mV).
       Weak at 48 Ω at slow_1p08V_85C: 29.18 mV (fails by 0.73 mV). About 0.4 mV an ohm.
   * - 29
     - The mismatch runs must be placed where the margins are smallest, and the trip device sized for its
       offset.
     - With one output read a side, eight healthy samples at slow_1p08V_m40C gave P errors of 7.76 to 17.36 mV
       against a 13.45 mV threshold, and four failed (design note 28).
     - The trip inverter is 2/0.4 µm (about 3 mV, 4 ps). The check reads OUTP − OUTN of two short-track
       samples at +0.5 V, which removes the output common mode that moved with mismatch.
     - Healthy, eight samples: 25.15 to 27.27 mV at slow_1p08V_m40C and 25.52 to 27.51 mV at slow_1p08V_85C, all
       passing. Weak, eight samples at slow_1p08V_85C: 28.88 to 30.50 mV, all failing. Run with
       signoff/records/bootcheck_records.toml.
   * - 30
     - The weak-boost fault at every corner would break the CPU budget.
     - About 22 CPU-minutes at four corners.
     - The fault fails bootcheck_tester, which holds bootcheck.margin_mv at the two slow corners only.
     - ``bash .ci/run`` on a clean clone of commit 01918eb: 18.1 minutes and 113.5 CPU-minutes on 8 cores,
       with the weak-boost fault rerunning bootcheck at two corners.

The bootstrap errors on the extracted switch are given in the table below, from ``signoff sim`` of bootcheck at
each corner on the circuit of commit f61557f. The weak part has both boost capacitors halved (the fault's
patch, layout drawn again). The N-side case halves XBSN's capacitor alone, on a schematic copy of the cell,
with XBSP and XBSR extracted. The threshold is 28.45 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 18 18

   * - Part
     - typ_1p20V_25C
     - slow_1p08V_m40C
     - slow_1p08V_85C
     - fast_1p32V_85C
   * - Healthy
     - 19.70
     - 26.32
     - 26.99
     - 21.06
   * - Both boost capacitors halved
     - 21.03 (passes)
     - 30.96 (fails)
     - 29.92 (fails)
     - 21.74 (passes)
   * - N side alone halved
     - not run
     - 29.47 (fails)
     - stopped at 23.5 µs (VINP); 29.22 (trap) and 28.63 (reltol 1e-4), fails
     - not run

5. Review of the fourth landing
-------------------------------

The fourth landing (commit aac2131) was reviewed by runs of the bootstrap check at the tester's 1.08 V on every
lot, where a lot is the process and passives of a locked corner. Each finding is listed below with the run
before, the fix and the run after. The lot records are ``make lots`` on commit a026660 (signoff/records/
bootcheck_lots.toml on the project and on copies, extracted switch unless a schematic cell is named), the sweep
is ``make boostsweep`` (doc/boostsweep.md) and the coverage is ``make coverage`` (doc/coverage.md). None of
these runs is part of CI.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 24 28

   * - No.
     - Case
     - Run before
     - Fix
     - Run after
   * - 31
     - The tester applies 1.08 V to parts of every lot, and a healthy part of the fast lot fails the check.
     - Healthy 29.46 and 29.11 mV on the fast lot at −40 and 85 °C against the 28.45 mV threshold (margins
       −1.01 and −0.66 mV). The halved part reads 29.90 mV on the typical lot at 85 °C.
     - The row bootcheck_lots holds the healthy part on the typical and fast lots at 1.08 V and both
       temperatures, beside bootcheck_tester on the slow lot. It stands in signoff/pending until a check whose
       healthy figure does not move with the lot is built. The threshold is not moved (design note 31).
     - Lot records below. The row runs in CI and is listed as failing on the fast lot.
   * - 32
     - The halved part meets every converter-facing row, so the check looks for a defect that the converter
       does not feel.
     - Both sides halved (sweep, schematic cells): function 1.93 and 3.00 mV, sfdr 76.43 dB at slow_1p08V_85C
       (the −40 °C sfdr run stopped), against 1.92 and 2.99 mV and 98.36 and 76.45 dB at full size.
     - ``make boostsweep`` sweeps the boost capacitor's area against function, sfdr, settling and droop at 1.08
       V. Both sides together fail only when the capacitor is open. The P side alone fails sfdr at 0.08 of the
       area (61.77 dB on the slow lot and 65.75 dB on the typical lot at −40 °C), because the two sides no
       longer distort alike. The defect to catch is therefore the P side alone at 0.15, one step above.
     - The P side at 0.15 meets every row on the slow and typical lots (sfdr at least 76.03 dB). On the fast lot
       at −40 °C its sfdr run stopped (84.18 dB with reltol 1e-4 and 84.28 dB with trap). Today's check catches it
       on every lot, with errors of 47.67 to 57.94 mV (lot records below).
   * - 33
     - The window's start level rests on the plate reset against the input switches.
     - Healthy, slow_1p08V_85C: XP − XN at the end of the boosted reset 117.4 mV, error 27.02 mV.
     - The start level is printed by bootcheck (start_level_mv) and recorded with each switch's capacitor
       halved alone, each against the same switch from the schematic at full size. A start level that does
       not rest on that ratio is left to the next check.
     - Single-switch table below. Halving the reset alone raises the start level by 10.1 mV and lowers the
       error by 2.2 mV, which offsets most of the 2.7 and 2.9 mV that halving one input switch adds.
   * - 34
     - The datasheet said that every healthy part passes, and its source tolerance and pin model were too
       narrow.
     - 50 Ω ± 2 Ω up to 1 GHz, no package inductance.
     - Datasheet section 5 states 50 Ω ± 5 Ω a pin, the figures on every lot and the lots that the threshold
       rejects. A copy with 2 nH in series at each input pin (signoff/records/package.patch) is recorded.
     - Fast lot at −40 °C, the least healthy margin: healthy 26.92 and 31.89 mV at 45 and 55 Ω, halved 30.52 and
       35.35 mV, the P side at 0.15 52.60 and 57.94 mV. With 2 nH a pin the healthy part reads 25.80 mV against
       29.46 mV without, so the package moves the figure by 3.7 mV.
   * - 35
     - No figure says which single opens and shorts of the switch the test mode catches.
     - None.
     - ``make coverage`` places each single open and short in XBSP of a copy (schematic, typical lot, 1.08 V,
       25 °C) and runs the tester's program, which reads the bootstrap check, the droop check and an ordinary
       held sample from one run.
     - 98 listed faults (42 opens and 56 shorted terminal pairs, 71 distinct circuits): 72 caught (73.5 %), 34
       by the bootstrap check, 8 by the droop check and 63 by the ordinary sample. 20 are missed, mostly body
       opens and devices whose loss another makes up in track, and 6 stopped with "timestep too small" and count
       as not caught. "A BIST Scheme for Bootstrapped Switches" (Electronics, 2021) reports 87.9 % of 66. The
       healthy schematic part reads 18.54 mV here (margin 9.91 mV). The first 20 runs had two 0 H inductors at
       the input pins in their bench copy, a working state that was taken back (design note 32). The healthy
       reference, short_vin_vout (the only one of them within 1 mV of a limit) and the two of them that had
       stopped were run again without them. The first two gave the same figures, short_gate_vss ran through and
       is caught, and open_xms_source stopped again.
   * - 39
     - The switch's gate_drive row fails near 0.93 of the capacitor and sizes nothing that a check can see.
     - None.
     - The defect is sized by the converter-facing rows (finding 32). The halved capacitor is a design slip in
       signoff/bootswitch.toml, a ``[[fault]]`` with tests/faults/weak_boost.patch aimed at gate_drive.
     - ``signoff run signoff/bootswitch.toml``: the fault is caught, gate drive 0.800 to 0.845 of VDD over the
       four corners against 0.88.
   * - 40
     - The new runs would break the CPU budget.
     - CI took 113.5 CPU-minutes, and the every-lot runs of three parts add about 100.
     - In CI only bootcheck_lots (four bootcheck runs of the healthy part) and the design slip's gate_drive
       runs are added; the faults of agahold aim at the slow corners. The defective parts, the sweep and the
       coverage are make targets outside CI.
     - ``bash .ci/run`` on a clean clone of commit 8d8b26c, with an empty HOME: exit 0 in 20.9 minutes with
       126.4 CPU-minutes on 8 cores, bootcheck_lots listed as open and every fault caught.

The bootstrap errors in mV on every lot at 1.08 V are given in the table below (``make lots`` on commit
a026660, extracted switch except the P side at 0.15, whose XBSP cell is from the schematic). The threshold is
28.45 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Part
     - typical, −40 °C
     - typical, 85 °C
     - slow, −40 °C
     - slow, 85 °C
     - fast, −40 °C
     - fast, 85 °C
   * - Healthy
     - 28.14
     - 26.91
     - 26.40
     - 27.02
     - 29.46 (fails)
     - 29.11 (fails)
   * - Both sides halved
     - 32.40
     - 29.90
     - 31.18
     - 30.03
     - 32.94
     - 31.52
   * - P side at 0.15 of the area
     - 56.41
     - 47.67
     - 55.82
     - 49.09
     - 55.21
     - 50.08

The start levels and errors with one switch's capacitor changed are given in the table below, at
slow_1p08V_85C. The changed instance is a schematic cell, at full size for reference and at half the area, and
the other two instances keep the extracted switch.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Changed instance
     - Start level, full (mV)
     - Start level, half (mV)
     - Error, full (mV)
     - Error, half (mV)
   * - XBSP (P input switch)
     - 118.2
     - 115.1
     - 26.07
     - 28.73
   * - XBSN (N input switch)
     - 118.5
     - 112.3
     - 26.70
     - 29.56
   * - XBSR (plate reset)
     - 113.8
     - 123.9
     - 22.84
     - 20.68
   * - None (every switch extracted)
     - 117.4
     -
     - 27.02
     -

6. Device stress at 1.32 V
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Case
     - Fix
     - Run after
   * - 41
     - Not run at 1.32 V, −40 °C: XBE1S up to 1.4097 V (slow lot).
     - XBE1C clears BEM at the CLK fall; cap_cmim on three NAND stack nodes and ARM.
     - Fast lot 1.3683 V at reltol 1e-3, 1.3744 V at 1e-4; typical and slow open (note 33).
   * - 42
     - Reltol 1e-4: 1.4002 V, XMPU of XBSR (slow, −40 °C); 1.3704 V, fast_1p32V_85C.
     - XMPC cascode, XKTC, XTREC, loads (note 34); 1 aF cshunt; plain-Newton pm tie (note 36).
     - Run Y: 1.3665 V at fast_1p32V_85C; slow lot 1.3769 V (XICK), open.
