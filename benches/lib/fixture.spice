* ------------------------------------------------------------------------------
* fixture.spice: sampler in its bench surroundings
* ------------------------------------------------------------------------------

.include surround.spice

* ---- Clock ----------------------------------------------------------------------
VCLK  CLKSRC 0 pulse(0 {vdd} 0 0.2n 0.2n {tclk/2-0.2n} {tclk})

* ---- Sampler --------------------------------------------------------------------
XDUT  VDD 0 VINP VINN OUTP OUTN CLK IBIAS TEST FREEZE SHORT SELP SELN agahold
