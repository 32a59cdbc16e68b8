# p0_length, attempt 3: slow start of p0

## 1. Design

The gate that starts p0 (XP0, 0.5 um NMOS) and the P0 driver's PMOS (XB01, 1 um) were made weaker, so that the
start of p0 is delayed most at the slow corner and shortens the pulse there, and the p0 cell was retimed (XD0
14.2 um). The P1I drive was chosen with it, because a faster P1I lengthens p0 at slow_1p08V_m40C (design note
26, commit b37dcaf, adopted for the stress row).

## 2. Result

p0 was 2.03 ns at fast_1p32V_85C and 3.52 ns at slow_1p08V_m40C (clockgen_phases, schematic), against the row's
2 to 3 ns.

## 3. Why the row stays unmet

The weaker start gates moved p0 at slow_1p08V_m40C only from 3.56 to 3.52 ns, because the gates that start and
end the pulse follow the same transistors. The RC alone still grows 1.49 times from fast to slow.
