# nonoverlap, attempt 3: detector skewed to the PMOS threshold

## 1. Design

The RC of the gap cell was detected by an inverter skewed to trip near the PMOS threshold, so that the RC ends
the gap earlier at low supply (design note 24). It was not adopted.

## 2. Result

The gap was 1.31 ns at fast_1p32V_85C and 2.59 ns at slow_1p08V_m40C (`signoff sim` of clockgen_phases on the schematic, uncommitted), against the
row's 1 to 2 ns.

## 3. Why the row stays unmet

The skewed inverter's weak device slows its own output at the slow corner, which gave back more than the early
trip gained.
