* ------------------------------------------------------------------------------
* stress_testmode.spice: test sequence at full scale
* ------------------------------------------------------------------------------

.include fixture.spice
.include powerup.spice
.include testmode.spice

* ---- Full-scale input and start ----------------------------------------------
* One START pulse across the CLK fall at 0.25 us starts the sequence at the
* fall at 1.25 us, after the sequencer's synchronisers. The handover from OUTP
* to OUTN is at 14.25 us. The input changes sign in the hold after it, so the
* short tracks at 10.0 us and 23.5 us find the plates at both polarities.
VINP  SRCP   0 pwl(0 0.85 14.30u 0.85 14.31u 0.35)
VINN  SRCN   0 pwl(0 0.35 14.30u 0.35 14.31u 0.85)
VSTA  STASRC 0 pwl(0 0 0.15u 0 0.151u {vdd} 0.6u {vdd} 0.601u 0)
