# p0_length, attempt 2: ramp discharged by an IBIAS mirror

## 1. Design

The p0 pulse was timed by a ramp that a mirror of IBIAS discharges from VDD into a cap_cmim (design note 24). It
was not adopted.

## 2. Result

p0 was 2.67 ns at fast_1p32V_85C and 4.68 ns at slow_1p08V_m40C (`signoff sim` of clockgen_phases on the schematic, uncommitted), against the row's
2 to 3 ns.

## 3. Why the row stays unmet

The ramp grew 1.4 times from fast to slow, and the detector's delay on its slow slope at 1.08 V added about 0.6
ns at the slow corner.
