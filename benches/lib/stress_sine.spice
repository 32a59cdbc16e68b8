* ------------------------------------------------------------------------------
* stress_sine.spice: full-scale sine, leakage into the test bus
* ------------------------------------------------------------------------------

.include fixture.spice
.include powerup.spice
.include normal.spice

* ---- Full-scale sine ---------------------------------------------------------
VINP  SRCP  0 sin(0.6  0.25 0.96875meg 0 0 0)
VINN  SRCN  0 sin(0.6 -0.25 0.96875meg 0 0 0)

* ---- Bus leakage -------------------------------------------------------------
* The source pushes 1 uA from the I/O supply into the tester side of the pad,
* well above the clamp leakage, so only the bus tie keeps TEST near VSS.
ILEAK IOVDD TPAD  1u
