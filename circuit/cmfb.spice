* ------------------------------------------------------------------------------
* cmfb.spice: switched-capacitor common-mode feedback to VDD/2
* ------------------------------------------------------------------------------

.subckt cmfb VDD VSS OUTP OUTN CMCTRL P1 P1B P2 P2B VBP

* ---- VDD/2 reference ------------------------------------------------------------
XRT    VDD    VCMREF VSS  rppd w=0.5u l=385u b=0               $ 200 kohm, 3 uA at 1.2 V
XRB    VCMREF VSS    VSS  rppd w=0.5u l=385u b=0
XCREF  VCMREF VSS    cap_cmim w=20u l=20u                      $ 0.6 pF against the refresh kick

* ---- Sensing capacitors ---------------------------------------------------------
XCSP   CMCTRL OUTP   cap_cmim w=14u l=14u                      $ 0.3 pF, together equal to the CMCTRL gates
XCSN   CMCTRL OUTN   cap_cmim w=14u l=14u

* ---- Refresh capacitors ---------------------------------------------------------
* They join the outputs in track, while the output reset shorts OUTP and OUTN,
* so the refresh moves only the common mode and never a held sample.
XCRP   TOPP   BOTP   cap_cmim w=11.5u l=11.5u                  $ 0.2 pF, a quarter of the error a cycle
XCRN   TOPN   BOTN   cap_cmim w=11.5u l=11.5u

* track: across the outputs and CMCTRL
XNBP1  BOTP   P1     OUTP   VSS sg13_lv_nmos w=0.5u l=0.13u    $ minimum, charge injection
XPBP1  BOTP   P1B    OUTP   VDD sg13_lv_pmos w=0.5u l=0.13u
XNBN1  BOTN   P1     OUTN   VSS sg13_lv_nmos w=0.5u l=0.13u
XPBN1  BOTN   P1B    OUTN   VDD sg13_lv_pmos w=0.5u l=0.13u
XNTP1  TOPP   P1     CMCTRL VSS sg13_lv_nmos w=0.5u l=0.13u
XPTP1  TOPP   P1B    CMCTRL VDD sg13_lv_pmos w=0.5u l=0.13u
XNTN1  TOPN   P1     CMCTRL VSS sg13_lv_nmos w=0.5u l=0.13u
XPTN1  TOPN   P1B    CMCTRL VDD sg13_lv_pmos w=0.5u l=0.13u

* hold: across VCMREF and VBP
XNBP2  BOTP   P2     VCMREF VSS sg13_lv_nmos w=0.5u l=0.13u
XPBP2  BOTP   P2B    VCMREF VDD sg13_lv_pmos w=0.5u l=0.13u
XNBN2  BOTN   P2     VCMREF VSS sg13_lv_nmos w=0.5u l=0.13u
XPBN2  BOTN   P2B    VCMREF VDD sg13_lv_pmos w=0.5u l=0.13u
XNTP2  TOPP   P2     VBP    VSS sg13_lv_nmos w=0.5u l=0.13u
XPTP2  TOPP   P2B    VBP    VDD sg13_lv_pmos w=0.5u l=0.13u
XNTN2  TOPN   P2     VBP    VSS sg13_lv_nmos w=0.5u l=0.13u
XPTN2  TOPN   P2B    VBP    VDD sg13_lv_pmos w=0.5u l=0.13u

* ---- Wiring estimates -----------------------------------------------------------
XWCM   CMCTRL VSS  cparasitic c=50f                            $ route to the OTA source gates
.ends cmfb
