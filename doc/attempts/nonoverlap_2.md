# nonoverlap, attempt 2: ramp discharged by an IBIAS mirror

## 1. Design

The gap was timed by a ramp that a mirror of IBIAS discharges from VDD into a cap_cmim, since C times VDD over
I is nearly flat over the kit's corners (design note 24). It was not adopted.

## 2. Result

The gap was 1.32 ns at fast_1p32V_85C and 2.46 ns at slow_1p08V_m40C (`signoff sim` of clockgen_phases on the schematic, uncommitted), against the
row's 1 to 2 ns.

## 3. Why the row stays unmet

The ramp itself still grew 1.4 times from fast to slow, because the mirror's current and the capacitor follow
the corners, and its slow slope at 1.08 V put about 0.6 ns of detector delay into the slow corner.
