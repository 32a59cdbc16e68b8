* ------------------------------------------------------------------------------
* surround.spice: supplies, pads, loads and clock buffer
* ------------------------------------------------------------------------------
* Every bench adds its supplies (VDD for the sampler, VDDB for the bench's own
* cells), input sources (SRCP, SRCN), clock source (CLKSRC) and digital drives
* (FREEZE, SHORT, SELP, SELN). The current of the VDD source is then the
* sampler's alone, bias included.

.include ../../circuit/agahold.spice
.include pad.spice
.include nextstage.spice
.param tclk = 500n

* ---- I/O supply and converter reference ---------------------------------------
VIO   IOVDD 0 {vddio}
EHALF VHALF 0 VDDB 0 0.5                                  $ follows the bench supply in a ramp

* ---- Clock buffer ---------------------------------------------------------------
XCLK  CLK    CLKSRC VDDB 0 sg13g2_buf_4

* ---- Inputs through the source and the unprotected pad terminal ---------------
* rsource is the tester's source impedance at the pins, a test condition of the
* bootstrap check.
.param rsource = 50
RSP   SRCP  VINP  {rsource}
RSN   SRCN  VINN  {rsource}
XPDP  VINP  IOVDD 0 padclamps
XPDN  VINN  IOVDD 0 padclamps

* ---- Test bus through the protected pad terminal to the tester -----------------
XPDT  TPAD  TEST  IOVDD 0 padanalog
CTST  TPAD  0     30p

* ---- Converter load -------------------------------------------------------------
XLDP  VDDB 0 OUTP CLK FREEZE VHALF nextstage
XLDN  VDDB 0 OUTN CLK FREEZE VHALF nextstage
