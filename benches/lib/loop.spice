* ------------------------------------------------------------------------------
* loop.spice: settled hold or track state for loop and noise analysis
* ------------------------------------------------------------------------------
* The clock runs seven periods, so the common-mode loop settles, and then stops
* low (hold, clkend = 0) or high (track, clkend = 1) from 3.75 us on. Its DC
* value is the final level, so the operating point is in the same phase. The loop
* is broken at the OTA outputs by zero-valued probe sources, which leave the
* operating point and the transient unchanged.

.include surround.spice
.include powerup.spice
.include openloop.spice

.param clkend = 0
.param selp = 0

* ---- Clock ----------------------------------------------------------------------
VCLK  CLKSRC 0 dc {clkend*vdd} pwl(0 0
+ 0.25u 0 0.2502u {vdd} 0.50u {vdd} 0.5002u 0
+ 0.75u 0 0.7502u {vdd} 1.00u {vdd} 1.0002u 0
+ 1.25u 0 1.2502u {vdd} 1.50u {vdd} 1.5002u 0
+ 1.75u 0 1.7502u {vdd} 2.00u {vdd} 2.0002u 0
+ 2.25u 0 2.2502u {vdd} 2.50u {vdd} 2.5002u 0
+ 2.75u 0 2.7502u {vdd} 3.00u {vdd} 3.0002u 0
+ 3.25u 0 3.2502u {vdd} 3.50u {vdd} 3.5002u 0
+ 3.75u 0 3.7502u {clkend*vdd})

* ---- Mid-scale input and digital drives -----------------------------------------
VINP  SRCP   0 dc 0.6 ac 0
VINN  SRCN   0 dc 0.6
VDIG  DIGLOW 0 0
VSEL  SELSRC 0 {selp*vdd}
XBFR  FREEZE DIGLOW VDDB 0 sg13g2_buf_1
XBSH  SHORT  DIGLOW VDDB 0 sg13g2_buf_1
XBSP  SELP   SELSRC VDDB 0 sg13g2_buf_1
XBSN  SELN   DIGLOW VDDB 0 sg13g2_buf_1

* ---- Sampler with probes at the OTA outputs ------------------------------------
XDUT  VDD 0 VINP VINN OUTP OUTN CLK IBIAS TEST FREEZE SHORT SELP SELN
+ OTAP OTAN GP GN CMCTRL agahold_open
VPP   OTAP   OUTP dc 0 ac 0
VPN   OTAN   OUTN dc 0 ac 0
IIP   0      OUTP dc 0 ac 0
IIN   0      OUTN dc 0 ac 0

* ---- Ties of the floating nodes -------------------------------------------------
* GP, GN and CMCTRL have no DC path in hold. The 1 GH inductors fix their
* operating point at the tie voltages and are open above 1 kHz, and they add no
* noise. The tie sources ramp with the supply, so the inductors carry no
* current from the zero-supply start, and are set to the settled transient
* voltages before each operating point.
LTGP  GP     TGP   1G
LTGN  GN     TGN   1G
LTCM  CMCTRL TCM   1G
VTGP  TGP    0     dc {vdd/4}      pwl(0 0 {tramp} {vdd/4})      ac 0
VTGN  TGN    0     dc {vdd/4}      pwl(0 0 {tramp} {vdd/4})      ac 0
VTCM  TCM    0     dc {0.62*vdd}   pwl(0 0 {tramp} {0.62*vdd})   ac 0

* ---- Tie of the tester node ----------------------------------------------------
* In a hold the tester capacitance supplies the pad leakage, but in an operating
* point that current would load OUTP through the test bus. RTTP is raised from
* 1e15 to 1 ohm with the ties, so the tester node keeps its settled voltage.
RTTP  TPAD   TTPR  1e15
LTTP  TTPR   TTP   1G
VTTP  TTP    0     0

* ---- Start of the boost node ----------------------------------------------------
* In track each boost capacitor floats between the input and the switch gate,
* so its top plate gets a start. The settling transient always starts in hold,
* where the start is VDD, and the bench raises boosttrack for the tied
* operating point of track (about 0.6 V + 0.9 VDD). Starts on the gate and the
* bottom plate as well let that operating point converge at -40 C, but made the
* typical transient stop at the first track edge, so they are left out.
.param boosttrack = 0
.nodeset v(xdut.xbsp.top)={vdd + boosttrack*(0.6 - 0.1*vdd)} v(xdut.xbsn.top)={vdd + boosttrack*(0.6 - 0.1*vdd)}
