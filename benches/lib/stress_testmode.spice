* ------------------------------------------------------------------------------
* stress_testmode.spice: test sequence at full scale
* ------------------------------------------------------------------------------

.include fixture.spice
.include powerup.spice
.include testmode.spice

* ---- Full-scale DC input and start -------------------------------------------
* One START pulse across the CLK fall at 1.25 us starts the sequence. The
* handover from OUTP to OUTN is at 14.25 us.
VINP  SRCP   0 0.85
VINN  SRCN   0 0.35
VSTA  STASRC 0 pwl(0 0 1.1u 0 1.101u {vdd} 1.6u {vdd} 1.601u 0)
