* ------------------------------------------------------------------------------
* ota.spice: folded-cascode OTA with PMOS inputs and its bias
* ------------------------------------------------------------------------------

.subckt ota VDD VSS GP GN OUTP OUTN CMCTRL IBIAS VBP

* ---- Input pair and tail --------------------------------------------------------
* The pair has its own n-well tied to TAIL, so the tail keeps its headroom with
* VCMI near 0.3 V at 1.08 V.
XMT    TAIL  VBP   VDD  VDD  sg13_lv_pmos w=80u  l=1u   ng=16  $ 40 uA, 0.5 uA/um like the diode
XMIP   FOLDP GP    TAIL TAIL sg13_lv_pmos w=80u  l=0.25u ng=16 $ weak inversion for gm, 20 um2
XMIN   FOLDN GN    TAIL TAIL sg13_lv_pmos w=80u  l=0.25u ng=16

* ---- Folding sinks and NMOS cascodes --------------------------------------------
XMSP   FOLDP IBIAS VSS   VSS  sg13_lv_nmos w=44u  l=1u   ng=8   $ 44 uA, 44 um2 for offset
XMSN   FOLDN IBIAS VSS   VSS  sg13_lv_nmos w=44u  l=1u   ng=8
XMNCP  OUTP  VBNC  FOLDP VSS sg13_lv_nmos w=48u  l=1u   ng=8   $ 24 uA at 0.5 uA/um
XMNCN  OUTN  VBNC  FOLDN VSS sg13_lv_nmos w=48u  l=1u   ng=8

* ---- PMOS sources and cascodes --------------------------------------------------
* Half of each source follows CMCTRL and half is fixed, which bounds the
* common-mode loop gain and the current error when CMCTRL starts far off. The
* CMFB balances with CMCTRL at VBP, so both halves match the VBP diode.
XMSRP  SRCP  VBP   VDD  VDD  sg13_lv_pmos w=24u  l=1u   ng=6   $ 12 uA fixed, 48 um2 with XMCMP
XMSRN  SRCN  VBP   VDD  VDD  sg13_lv_pmos w=24u  l=1u   ng=6
XMCMP  SRCP  CMCTRL VDD VDD  sg13_lv_pmos w=24u  l=1u   ng=6   $ 12 uA under CMFB control
XMCMN  SRCN  CMCTRL VDD VDD  sg13_lv_pmos w=24u  l=1u   ng=6
XMPCP  OUTP  VBPC  SRCP VDD  sg13_lv_pmos w=96u  l=1u   ng=16  $ 24 uA at 0.25 uA/um
XMPCN  OUTN  VBPC  SRCN VDD  sg13_lv_pmos w=96u  l=1u   ng=16

* ---- Output nodes ---------------------------------------------------------------
* The capacitors sit on the OTA's own outputs, ahead of the flip and next-stage
* switches, so the noise above the loop crossover integrates on them.
XCOP   OUTP  VSS   cap_cmim w=31.6u l=31.6u                    $ 1.5 pF, output noise bandwidth
XCON   OUTN  VSS   cap_cmim w=31.6u l=31.6u

* ---- Wiring estimates -----------------------------------------------------------
XWFP   FOLDP VSS   cparasitic c=30f                            $ pair drain to the folding node
XWFN   FOLDN VSS   cparasitic c=30f

* ---- Current bias from IBIAS ----------------------------------------------------
* Both reference diodes are cascoded like the signal path, so the sinks and
* sources copy them at their own drain voltages and the CMFB balances with
* CMCTRL at VBP.
XMB    NB    IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=1u   ng=2   $ 10 uA, 1 uA/um as the sinks
XMBC   IBIAS VBNC  NB   VSS  sg13_lv_nmos w=20u  l=1u   ng=4   $ 0.5 uA/um as the cascodes
XMNP   NP    IBIAS VSS  VSS  sg13_lv_nmos w=10u  l=1u   ng=2   $ 10 uA into the PMOS diode
XMNPC  VBP   VBNC  NP   VSS  sg13_lv_nmos w=20u  l=1u   ng=4
XMPD   PB    VBP   VDD  VDD  sg13_lv_pmos w=20u  l=1u   ng=5   $ 0.5 uA/um as the sources
XMPDC  VBP   VBPC  PB   VDD  sg13_lv_pmos w=40u  l=1u   ng=8   $ 0.25 uA/um as the cascodes

* ---- NMOS cascode gate ----------------------------------------------------------
* The replica diode runs at the cascode's density on a 75 kohm rppd, so the
* folding nodes sit about 0.15 V above VSS at every corner.
XMRN   VBNC  VBP   VDD  VDD  sg13_lv_pmos w=4u   l=1u          $ 2 uA
XMRND  VBNC  VBNC  NRES VSS  sg13_lv_nmos w=4u   l=1u          $ 0.5 uA/um as the cascode
XRRN   NRES  VSS   VSS  rppd w=0.5u l=144u b=0                 $ 75 kohm, 0.15 V

* ---- PMOS cascode gate ----------------------------------------------------------
XRRP   VDD   PRES  VSS  rppd w=0.5u l=144u b=0                 $ 75 kohm, 0.15 V
XMRPD  VBPC  VBPC  PRES VDD  sg13_lv_pmos w=8u   l=1u   ng=2   $ 0.25 uA/um as the cascode
XMRP   VBPC  IBIAS VSS  VSS  sg13_lv_nmos w=2u   l=1u          $ 2 uA

* ---- Start-up -------------------------------------------------------------------
* With VBNC at VSS no reference conducts and IBIAS rises towards VDD. This
* follower then lifts VBNC, and it is off once VBNC sits above IBIAS.
XMSU   VDD   IBIAS VBNC VSS  sg13_lv_nmos w=0.5u l=1u          $ weak, off in operation
.ends ota
