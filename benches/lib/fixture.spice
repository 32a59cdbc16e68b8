* ------------------------------------------------------------------------------
* fixture.spice: sampler in its bench surroundings
* ------------------------------------------------------------------------------

.include surround.spice

* ---- Clock ----------------------------------------------------------------------
* The clock source follows the bench supply. A source at full swing drove the
* bench's clock buffer above its own supply while the supplies ramped, and an
* sfdr mismatch sample stopped there with "timestep too small" at 73 ns.
VCLKN CLKN   0 pulse(0 1 0 0.2n 0.2n {tclk/2-0.2n} {tclk})
BCLK  CLKSRC 0 V = V(VDDB)*V(CLKN)

* ---- Sampler --------------------------------------------------------------------
XDUT  VDD 0 VINP VINN OUTP OUTN CLK IBIAS TEST FREEZE SHORT SELP SELN agahold
