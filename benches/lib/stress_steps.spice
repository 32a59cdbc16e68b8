* ------------------------------------------------------------------------------
* stress_steps.spice: full-scale steps, leakage out of the test bus
* ------------------------------------------------------------------------------

.include fixture.spice
.include powerup.spice
.include normal.spice

* ---- Full-scale steps --------------------------------------------------------
* The input steps between -0.5 V and +0.5 V in a hold (1.3 us, 3.3 us) and
* 100 ns into a track (2.1 us, 4.1 us).
VINP  SRCP  0 pwl(0 0.35 1.30u 0.35 1.31u 0.85 2.10u 0.85 2.11u 0.35
+                 3.30u 0.35 3.31u 0.85 4.10u 0.85 4.11u 0.35)
VINN  SRCN  0 pwl(0 0.85 1.30u 0.85 1.31u 0.35 2.10u 0.35 2.11u 0.85
+                 3.30u 0.85 3.31u 0.35 4.10u 0.35 4.11u 0.85)

* ---- Bus leakage -------------------------------------------------------------
* The source draws 1 uA out of the tester side of the pad, so the bus tie must
* also hold TEST when it is pulled below VSS.
ILEAK TPAD  0     1u
