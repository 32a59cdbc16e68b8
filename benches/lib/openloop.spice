* ------------------------------------------------------------------------------
* openloop.spice: sampler with its OTA outputs brought out
* ------------------------------------------------------------------------------
* The instances are those of agahold, except that the OTA drives OTAP and OTAN,
* so a bench can break both feedback loops there and tie the floating hold
* nodes (GP, GN, CMCTRL) from outside.

.subckt agahold_open VDD VSS VINP VINN OUTP OUTN CLK IBIAS TEST FREEZE SHORT SELP SELN
+ OTAP OTAN GP GN CMCTRL

* ---- Phases ---------------------------------------------------------------------
XCLK  VDD VSS CLK FREEZE SHORT P1 P1B P1E P1EB P2 P2B P0 P0B P0S P0SB clockgen

* ---- Sampling network -----------------------------------------------------------
XBSP  VDD VSS VINP XP P1 P1B bootswitch
XBSN  VDD VSS VINN XN P1 P1B bootswitch
XBSR  VDD VSS XP   XN P0S P0SB bootswitch                   $ boosted plate reset, short tracks only
XCAP  VSS XP XN GP GN holdcap
XSW   VDD VSS XP XN GP GN OUTP OUTN VCMI P1E P1 P1B P2 P2B P0 P0B switches

* ---- Amplifier ------------------------------------------------------------------
XREF  VDD VSS VCMI refs
XOTA  VDD VSS GP GN OTAP OTAN CMCTRL IBIAS VBP ota
XCMF  VDD VSS OUTP OUTN CMCTRL P1 P1B P2 P2B VBP cmfb

* ---- Test bus -------------------------------------------------------------------
XTM   VDD VSS OUTP OUTN TEST SELP SELN P2 testmux
.ends agahold_open
