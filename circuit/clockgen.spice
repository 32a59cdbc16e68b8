* ------------------------------------------------------------------------------
* clockgen.spice: non-overlap phases and short-track timer
* ------------------------------------------------------------------------------

.subckt clockgen VDD VSS CLK FREEZE SHORT P1 P1B P1E P1EB P2 P2B P0 P0B P0S P0SB

* ---- Test inputs ----------------------------------------------------------------
XFFR  VSS FREEZE FREEZEF gate_filter                         $ pin meets a resistor only
XFSH  VSS SHORT  SHORTF  gate_filter

* ---- Track request --------------------------------------------------------------
* FREEZE and SHORT change only while CLK is low, so the gating below has no race.
XICK  VDD VSS CLK    CLKB   gate_inv
XTR   VDD VSS FREEZEF CLKB   TR     gate_nor2                $ track unless frozen
* XTRE is a NAND written out, so that its stack node TREM can be cleared. TOK
* rises at the timer reset while TR is low, and its edge lifted TREM of a plain
* NAND 71 mV above VDD at 1.32 V and -40 C. XTREC, on CLKB, pulls TREM down from
* the CLK fall, before the reset raises TOK, as XBE1C does for BEM. It is off in
* every track, so the trip sees only its drain. A 24 fF load on TREM cost the
* fast lot 0.6 mV of bootstrap margin, and a weaker XTOK pull-up moved the trip
* 54 ps earlier.
XTREA TREB   TR     TREM   VSS  sg13_lv_nmos w=1u l=0.13u    $ ends early once the timer trips; as gate_nand2
XTREB TREM   TOK    VSS    VSS  sg13_lv_nmos w=1u l=0.13u
XTREP TREB   TR     VDD    VDD  sg13_lv_pmos w=1u l=0.13u
XTREQ TREB   TOK    VDD    VDD  sg13_lv_pmos w=1u l=0.13u
XTREK TREM   TOK    VDD    VDD  sg13_lv_pmos w=1u l=0.13u    $ stack node keeper while TOK is low
XTREC TREM   CLKB   VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u  $ pulls TREM down against XTREK from the CLK fall until TOK rises
XTRI  VDD VSS TREB   TRE    gate_inv wn=1u wp=2u             $ p2 follows an early end of the track

* ---- Non-overlap core -----------------------------------------------------------
XNE   VDD VSS TREB   P2D    P1EI   gate_nor2                 $ p1e waits for p2 to fall
* XDE drives P1ED from a 2/4 um stage, because the XN1D edge kicked a minimum
* one 120 mV beyond the rails.
XDE   VDD VSS P1EI   P1ED   gate_delay rlen=10u cside=8.5u wn=2u wp=4u  $ p1 falls 0.7 ns after p1e
XN1   VDD VSS P1EI   P1ED   P1IB   gate_nor2
XN1D  VDD VSS P1EI   P1ED   P1IBD  gate_nor2 wn=2u wp=8u     $ copy of XN1 for the RC cells, so P1 falls as before
XI1   VDD VSS P1IB   P1I    gate_inv wp=2u                   $ holds P1I against the P0IB edge
XD1   VDD VSS P1IBD  P1D    gate_delayb rlen=10u cside=11.49u $ 1 ns gap before p2 at fast
XN2   VDD VSS TRE    P1D    P2I    gate_nor2 wn=1u wp=4u     $ doubled, gap edge
XD2   VDD VSS P2I    P2D    gate_delay rlen=10u cside=10u    $ 1.1 ns gap before p1e

* ---- Plate reset pulse ----------------------------------------------------------
XD0   VDD VSS P1IBD  P1D0   gate_delayb rlen=20u cside=14.2u $ 2 ns normal pulse at fast
XISH  VDD VSS SHORTF SHORTB gate_inv
XSN   VDD VSS P1D0   SHORTB SELNB  gate_nand2
XSEL  VDD VSS SELNB  SHORTB ENDP0  gate_nand2                $ no normal pulse in a short track
XIEP  VDD VSS ENDP0  ENDP0B gate_inv wp=0.5u                 $ slow rise kicks the XP0 stack node less
XP0   VDD VSS P1I    ENDP0B P0IB   gate_nand2s wn=0.5u       $ slow start of p0, shortens it most at slow

* ---- Short-track reset pulse ----------------------------------------------------
* In a short track the boosted reset stays on for about 15 ns, so the boosted
* gate has settled before the window opens. ARM is set at its end and cleared
* by the CLK fall, so the timer stays tripped after the early end of the track
* and the track cannot start again.
XDL   VDD VSS P1I    P1DL   gate_delay rlen=80u cside=18u    $ 15 ns short-mode pulse
XSS   VDD VSS P1DL   SHORTF SELSB  gate_nand2                $ end of the pulse, short mode only
* The latch is also held clear while SHORT is low. Cleared by TR alone it was
* bistable in track, and a DC operating point in track could find it set.
XTSN  VDD VSS TR     SHORTF TSHB   gate_nand2
XTSI  VDD VSS TSHB   TSH    gate_inv
XARM  VDD VSS SELSB  ARMB   ARM    gate_nand2                $ latch, set at the end of the pulse
XARB  VDD VSS TSH    ARM    ARMB   gate_nand2                $ latch, cleared by the CLK fall or SHORT low
XSPB  VDD VSS P1I    SHORTF SPB    gate_nand2 wn=0.5u wp=0.5u $ light load on P1I
XSP   VDD VSS SPB    SP     gate_inv                        $ start of the pulse, not timed
XPS   VDD VSS SP     ARMB   P0SIB  gate_nand2                $ the ARMB fall ends the pulse
XPSI  VDD VSS P0SIB  P0SI   gate_inv wp=2u                   $ as XI1

* ---- Short-track timer ----------------------------------------------------------
* The ARMB fall that ends the boosted reset also starts the timer, and the trip
* drops p1e through XBE1 and ends the track request, so p1 and p2 follow
* through the non-overlap core. The timer node discharges through rppd and an
* NMOS at full gate drive in series. An rppd alone follows the passives while
* the input-path time constant follows the transistors, and the window then
* held too few time constants at slow and hot. The NMOS share is set so that a
* healthy part reads alike at the two slow corners.
* Trip offset (Pelgrom, 3.9 and 2.2 mV um): 2/0.4 um NMOS and PMOS give 4.4 and
* 2.5 mV, about 3 mV at the trip, or 4 ps of window at 0.8 mV/ps.
XTD   VDD VSS ARMB   TDRV   gate_inv wn=1u wp=4u             $ sharp start of the timer
XTP   TRC    TDRV   VDD VDD sg13_lv_pmos w=1u l=0.13u        $ holds the timer node at VDD until the start
XTC   TRC    VSS    cap_cmim w=8.6u l=8.6u                   $ 111 fF
XTR1  TRC    TRS    VSS rppd w=0.5u l=11.1u b=0              $ 5.8 kohm
XTRN  TRS    TDRV   VSS VSS sg13_lv_nmos w=5u l=0.5u         $ about 0.4 kohm at full drive, a fifteenth of the timer resistance
XTIN  TRIP   TRC    VSS VSS sg13_lv_nmos w=2u l=0.4u         $ trip device, long for a small offset
XTIP  TRIP   TRC    VDD VDD sg13_lv_pmos w=2u l=0.4u         $ as XTIN, trip a little below VDD/2
XTOK  VDD VSS TRIP   TOK    gate_inv wn=1u wp=2u             $ drives XBE1 and XTRE

* ---- Phase drivers --------------------------------------------------------------
* XBE1 is an inverter with a NAND input for the timer. Its P1EI devices are
* those of the inverter before it, so ordinary tracks keep their p1e edges.
* After a trip XBE1K holds BEM at VDD. The timer's reset raises TOK a few gate
* delays after the CLK fall, and its edge lifted BEM 90 mV above VDD before
* XBE1S conducted, so XBE1C first pulls BEM down at the CLK fall. It is off
* in every track, so at the trip it adds only its drain to BEM.
XBE1N P1EB   P1EI   BEM    VSS  sg13_lv_nmos w=2u l=0.13u    $ as the inverter before
XBE1S BEM    TOK    VSS    VSS  sg13_lv_nmos w=4u l=0.13u    $ wide, so the stack hardly slows the rise of p1e
XBE1P P1EB   P1EI   VDD    VDD  sg13_lv_pmos w=4u l=0.13u    $ as the inverter before
XBE1T P1EB   TOK    VDD    VDD  sg13_lv_pmos w=1u l=0.13u    $ the trip drops p1e here, slowly, so P1EI is not kicked above VDD
XBE1K BEM    TOK    VDD    VDD  sg13_lv_pmos w=1u l=0.13u    $ stack node keeper
XBE1C BEM    CLKB   VSS    VSS  sg13_lv_nmos w=1u l=0.13u    $ outpulls XBE1K, BEM waits near 0.2 V for TOK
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
XBS1  VDD VSS P0SIB  P0S    gate_inv wn=3u wp=0.3u           $ boosted reset, same edges as P1
* P0SI drives the upper device of XBS2. Its fast rise at the start of a short
* track then finds the stack node tied to P0SB, and it kicked that node 43 mV
* above VDD at fast_1p32V_85C while the node floated below the lower device.
* At the end of the boosted reset both gates fall and the node floats at VSS;
* the stack-node load of gate_nand2s holds both kicks within 40 mV. It also
* slows the P0SB fall, so XMBOT of XBSR holds the bottom plate while the
* boosted gate starts to rise.
XBS2  VDD VSS P0SI   P0S    P0SB   gate_nand2s wn=1u wp=4u

* ---- Edge-rate loads ------------------------------------------------------------
* These nodes drive little, so the Miller kick of their drivers' input edges
* carried them 50 to 120 mV beyond the rails at fast_1p32V_85C. A small
* cap_cmim on each halves the kick.
XKTR  TR     VSS cap_cmim w=4u l=4u                          $ 24 fF
XKTE  TREB   VSS cap_cmim w=4u l=4u
XKCB  CLKB   VSS cap_cmim w=4u l=4u
XKD1  P1D    VSS cap_cmim w=4u l=4u
XKD2  P2D    VSS cap_cmim w=4u l=4u
XKDL  P1DL   VSS cap_cmim w=4u l=4u
XKSN  SELNB  VSS cap_cmim w=4u l=4u
XKTS  TRS    VSS cap_cmim w=4u l=4u                          $ XTRN's gate edge lifted TRS 89 mV above VDD
* XTRN's gate-drain overlap still lifted TRS 54 mV above VDD at the timer
* start. ARMB falls as TDRV rises, so a coupling capacitor from ARMB gives the
* opposite charge. A MOS of the same overlap cancelled it as well, but it
* carried ARMB less the reset dip of TRS, 1.39 to 1.42 V.
XKTC  ARMB   TRS    cap_cmim w=1.2u l=1.2u                   $ 2.3 fF, about the gate-drain overlap of XTRN
XKSP  SP     VSS cap_cmim w=4u l=4u                          $ the P0SIB edge lifted SP 57 mV above VDD
XKTH  TSH    VSS cap_cmim w=3u l=3u                          $ 13.5 fF; the TSHB edge at the CLK fall lifted TSH 52 mV above VDD
XKAR  ARM    VSS cap_cmim w=3u l=3u                          $ 13.5 fF; the ARMB edge lifted ARM 70 mV above VDD at 1.32 V, -40 C
XKPE  P1EI   VSS cap_cmim w=4u l=4u                          $ the trip's P1EB and BEM edges lifted P1EI 53 mV above VDD through XBE1N
XKPB  P1B    VSS cap_cmim w=4u l=4u                          $ the P1 rise took P1B 27 mV below VSS, and XMOFF of the switches carried 1.37 V

* ---- Wiring estimates -----------------------------------------------------------
XWP1  P1   VSS cparasitic c=40f                              $ phase lines across the core
XWP1B P1B  VSS cparasitic c=40f
XWE   P1E  VSS cparasitic c=40f
XWEB  P1EB VSS cparasitic c=40f
XWP2  P2   VSS cparasitic c=40f
XWP2B P2B  VSS cparasitic c=40f
XWP0  P0   VSS cparasitic c=40f
XWP0B P0B  VSS cparasitic c=40f
XWS   P0S  VSS cparasitic c=40f
XWSB  P0SB VSS cparasitic c=40f
.ends clockgen
