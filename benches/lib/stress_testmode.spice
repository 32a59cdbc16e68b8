* ------------------------------------------------------------------------------
* stress_testmode.spice: test sequence at full scale
* ------------------------------------------------------------------------------

.include fixture.spice
.include powerup.spice
.include testmode.spice

* ---- Full-scale DC input and start -------------------------------------------
* One START pulse across the CLK fall at 0.25 us starts the sequence at the
* fall at 1.25 us, after the sequencer's synchronisers. The handover from OUTP
* to OUTN is at 14.25 us.
VINP  SRCP   0 0.85
VINN  SRCN   0 0.35
VSTA  STASRC 0 pwl(0 0 0.15u 0 0.151u {vdd} 0.6u {vdd} 0.601u 0)
