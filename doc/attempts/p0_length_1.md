# p0_length, attempt 1: RC cell fed from P1IB

## 1. Design

The p0 RC cell was moved from P1I to P1IB with one inverter after the RC in place of two (gate_delayb), and its
capacitor was set for 2 ns at fast_1p32V_85C (commit 7dda5bc, design note 24).

## 2. Result

p0 was 2.04 ns at fast_1p32V_85C and 3.22 ns at slow_1p08V_m40C (clockgen_phases, schematic), against 1.84 to
3.20 ns on the first cut and the row's 2 to 3 ns. The wide XN1 that drove the RC cells stopped the noise bench,
and the adopted copy XN1D gives 2.01 to 3.56 ns.

## 3. Why the row stays unmet

The row allows a ratio of 1.5 over the corners. The kit pairs wcs passives with the slow transistors, so the RC
alone grows 1.49 times from fast to slow, and any gate in the pulse's path adds more at slow than at fast.
