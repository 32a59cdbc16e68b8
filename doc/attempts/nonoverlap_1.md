# nonoverlap, attempt 1: RC cells fed from P1IB

## 1. Design

The RC cells of the p1-to-p2 gap and of p0 were moved from P1I to P1IB with one inverter after each RC in
place of two (gate_delayb), the NOR that starts p2 and the P2B driver were widened, and the capacitors were set
for 1 ns and 2 ns at fast_1p32V_85C (commit 7dda5bc, design note 24).

## 2. Result

The gap was 1.02 ns at fast_1p32V_85C and 2.18 ns at slow_1p08V_m40C (clockgen_phases, schematic), against 1.16
to 3.64 ns on the first cut and the row's 1 to 2 ns. The wide XN1 that drove the RC cells made P1 fall faster,
and the noise bench then stopped at VINP. The adopted copy XN1D restores P1 and gives 1.02 to 2.25 ns.

## 3. Why the row stays unmet

The kit pairs wcs rppd and cap_cmim with the slow transistors, so an RC grows 1.49 times from fast to slow,
and the gates that start and detect the RC grow about three times. The row allows a ratio of 2 only if the
gates carry less than a fifth of the gap at fast.
