* ------------------------------------------------------------------------------
* bootswitch.spice: bootstrapped NMOS sampling switch
* ------------------------------------------------------------------------------
* Boost after Abo and Gray, "A 1.5-V, 10-bit, 14.3-MS/s CMOS Pipeline
* Analog-to-Digital Converter", IEEE JSSC 1999, section III. The boost
* capacitor is charged to VDD in hold and placed between the input and the
* switch gate in track. The n-wells of the two PMOS on the top plate are tied to
* that plate, because it rises to about VDD + VIN in track.

.subckt bootswitch VDD VSS VIN VOUT P1 P1B

* ---- Sampling switch ------------------------------------------------------------
XMS   VIN  GATE VOUT VSS  sg13_lv_nmos w=10u l=0.13u ng=2   $ Ron 130 ohm, 20 ohm spread at ss 85C

* ---- Boost capacitor ------------------------------------------------------------
XCB   TOP  BOT  cap_cmim w=23u l=23u                         $ 0.79 pF, 0.88 VDD drive at bcs
XMCH  VDD  GATE TOP TOP   sg13_lv_pmos w=2u l=0.13u          $ recharges XCB well inside a hold
XMBOT BOT  P1B  VSS VSS   sg13_lv_nmos w=2u l=0.13u          $ bottom plate to VSS in hold

* ---- Track path -----------------------------------------------------------------
XMIN  BOT  GATE VIN VSS   sg13_lv_nmos w=4u l=0.13u          $ bottom plate follows the input
XMTG  GATE PGATE TOP TOP  sg13_lv_pmos w=1u l=0.25u          $ slowed to limit the gate rise
XMPU  PU    P1  VDD VDD   sg13_lv_pmos w=1u l=0.13u          $ holds PGATE at VDD in hold, through XMPC
XMPC  PGATE VSS PU  VDD   sg13_lv_pmos w=1u l=0.13u          $ cascode: PU stays near |Vtp| when PGATE dips below VSS
XMPF  PGATE GATE BOT VSS  sg13_lv_nmos w=1u l=0.13u          $ PGATE follows the bottom plate
XMPS  PGATE P1  BOT VSS   sg13_lv_nmos w=1u l=0.13u          $ starts the turn-on

* ---- Gate pull-down with protection device --------------------------------------
XMPR  GATE VDD  MID VSS   sg13_lv_nmos w=4u l=0.13u          $ GATE follows MID down, so neither sees VDD + VIN
XMOFF MID  P1B  VSS VSS   sg13_lv_nmos w=0.3u l=0.13u        $ weak, so GATE falls with BOT first
.ends bootswitch
