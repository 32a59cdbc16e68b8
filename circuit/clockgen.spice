* ------------------------------------------------------------------------------
* clockgen.spice: non-overlap phases and short-track replica timer
* ------------------------------------------------------------------------------

.subckt clockgen VDD VSS CLK FREEZE SHORT P1 P1B P1E P1EB P2 P2B P0 P0B

* ---- Test inputs ----------------------------------------------------------------
XFFR  VSS FREEZE FREEZEF gate_filter                         $ pin meets a resistor only
XFSH  VSS SHORT  SHORTF  gate_filter

* ---- Track request --------------------------------------------------------------
* FREEZE and SHORT change only while CLK is low, so the gating below has no race.
XICK  VDD VSS CLK    CLKB   gate_inv
XTR   VDD VSS FREEZEF CLKB   TR     gate_nor2                $ track unless frozen
XITR  VDD VSS TR     TRB    gate_inv wn=1u                   $ holds TRB against the REN edge
XTRE  VDD VSS TR     DONEB  TREB   gate_nand2                $ ends early once the replica trips

* ---- Non-overlap core -----------------------------------------------------------
XNE   VDD VSS TREB   P2D    P1EI   gate_nor2                 $ p1e waits for p2 to fall
* XDE drives P1ED from a 2/4 um stage, because the XN1D edge kicked a minimum
* one 120 mV beyond the rails.
XDE   VDD VSS P1EI   P1ED   gate_delay rlen=10u cside=8.5u wn=2u wp=4u  $ p1 falls 0.7 ns after p1e
XN1   VDD VSS P1EI   P1ED   P1IB   gate_nor2
XN1D  VDD VSS P1EI   P1ED   P1IBD  gate_nor2 wn=2u wp=8u     $ copy of XN1 for the RC cells, so P1 falls as before
XI1   VDD VSS P1IB   P1I    gate_inv wp=2u                   $ holds P1I against the P0IB edge
XD1   VDD VSS P1IBD  P1D    gate_delayb rlen=10u cside=11.49u $ 1 ns gap before p2 at fast
XN2   VDD VSS TR     P1D    P2I    gate_nor2 wn=1u wp=4u     $ doubled, gap edge
XD2   VDD VSS P2I    P2D    gate_delay rlen=10u cside=10u    $ 1.1 ns gap before p1e

* ---- Plate reset pulse ----------------------------------------------------------
* In short mode the pulse is stretched to 15 ns, so the boosted gate has settled
* before the timed window opens.
XD0   VDD VSS P1IBD  P1D0   gate_delayb rlen=20u cside=14.2u $ 2 ns normal pulse at fast
XDL   VDD VSS P1I    P1DL   gate_delay rlen=80u cside=18u    $ 15 ns short-mode pulse
XISH  VDD VSS SHORTF SHORTB gate_inv
XSN   VDD VSS P1D0   SHORTB SELNB  gate_nand2
XSS   VDD VSS P1DL   SHORTF SELSB  gate_nand2
XSEL  VDD VSS SELNB  SELSB  ENDP0  gate_nand2
XIEP  VDD VSS ENDP0  ENDP0B gate_inv wp=0.5u                 $ slow rise kicks the XP0 stack node less
XP0   VDD VSS P1I    ENDP0B P0IB   gate_nand2 wn=0.5u        $ slow start of p0, shortens it most at slow

* ---- Short-track replica --------------------------------------------------------
* An NMOS of the sampling switch's type at VDD drive charges a cap_cmim, so the
* short window scales with the input-path time constant over the corners.
XRE1  VDD VSS P1DL   SHORTF RENB   gate_nand2
XRE2  VDD VSS RENB   TRB    REN    gate_nor2                 $ replica runs from the end of p0
XREP  VDD REN  RNODE VSS sg13_lv_nmos w=0.3u l=0.13u         $ about 10 input time constants to trip
XRC   RNODE VSS cap_cmim w=8u l=8u                           $ 0.1 pF replica load
XRRS  RNODE TRB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u         $ cleared in every hold
XRD1  VDD VSS RNODE  RD1    gate_inv
XRD2  VDD VSS RD1    RD2    gate_inv
XRD3  VDD VSS RD2    DONEB  gate_inv

* ---- Phase drivers --------------------------------------------------------------
XBE1  VDD VSS P1EI   P1EB   gate_inv wn=2u wp=4u
XBE2  VDD VSS P1EB   P1E    gate_inv wn=6u wp=12u            $ sharp sampling edge into 50 fF
* P1 rises slowly, and P1B falls only once P1 is high. XMBOT and XMOFF of the
* bootstrapped switch then hold the bottom plate and the switch gate while PGATE
* discharges into the bottom plate, so the top plate is not lifted above VDD
* while the gate is kicked below VSS. A fast P1 would also put more than VDD
* across XMPS and XMPU.
XB11  VDD VSS P1     P1I    P1B    gate_nand2 wn=1u wp=4u    $ fast rise, slow fall after P1
XB12  VDD VSS P1IB   P1     gate_inv wn=3u wp=0.3u           $ fast fall, 1 ns rise
XB21  VDD VSS P2I    P2B    gate_inv wn=6u wp=6u             $ fast P2B fall into 34 um of PMOS gate
XB22  VDD VSS P2B    P2     gate_inv wn=4u wp=8u             $ flip switches, test bus and CMFB
XB01  VDD VSS P0IB   P0     gate_inv wn=1u wp=1u             $ same reason as XP0
XB02  VDD VSS P0     P0B    gate_inv wn=1u wp=2u

* ---- Edge-rate loads ------------------------------------------------------------
* These nodes drive little, so the Miller kick of their drivers' input edges
* carried them 50 to 120 mV beyond the rails at fast_1p32V_85C. A small
* cap_cmim on each halves the kick.
XKTR  TR     VSS cap_cmim w=4u l=4u                          $ 24 fF
XKTRB TRB    VSS cap_cmim w=4u l=4u
XKTE  TREB   VSS cap_cmim w=4u l=4u
XKCB  CLKB   VSS cap_cmim w=4u l=4u
XKD1  P1D    VSS cap_cmim w=4u l=4u
XKD2  P2D    VSS cap_cmim w=4u l=4u
XKDL  P1DL   VSS cap_cmim w=4u l=4u
XKSN  SELNB  VSS cap_cmim w=4u l=4u

* ---- Wiring estimates -----------------------------------------------------------
XWP1  P1   VSS cparasitic c=40f                              $ phase lines across the core
XWP1B P1B  VSS cparasitic c=40f
XWE   P1E  VSS cparasitic c=40f
XWEB  P1EB VSS cparasitic c=40f
XWP2  P2   VSS cparasitic c=40f
XWP2B P2B  VSS cparasitic c=40f
XWP0  P0   VSS cparasitic c=40f
XWP0B P0B  VSS cparasitic c=40f
.ends clockgen
