* ------------------------------------------------------------------------------
* pad.spice: analog pad model from kit devices
* ------------------------------------------------------------------------------
* Built from the devices that the kit's analog pad cell lists in its CDL, since
* a deck cannot instance the kit's pad cells by name. PAD is the unprotected
* terminal, PADRES the one behind the 587 ohm secondary resistor.

* The pad is modelled without its dantenna diodes to VSS. The kit's darea model
* steps its stored charge where the junction passes -3nVt (-78 mV at 25 C,
* -93 mV at 85 C), so every transient in which the test bus falls through that
* level stops with "timestep too small", whatever the options. The small
* secondary diode fails at every corner and the primary pair at 85 C. On the
* inputs, which stay above 0.35 V, the primary pair still stopped one or two
* of eight sfdr mismatch samples at a clock edge in three runs. Their leakage at
* 0.6 V is about 2 nA at 25 C and up to 15 nA at 85 C, which drops at most
* 10 uV across the 587 ohm resistor and the multiplexer, and under 1 uV across
* the 50 ohm source.
.subckt padanalog PAD PADRES IOVDD VSS

* ---- Primary clamps -------------------------------------------------------------
XCL   PAD  IOVDD VSS padclamps

* ---- Secondary resistor ---------------------------------------------------------
XRS   PAD  PADRES VSS rppd w=1u l=2u b=0
.ends padanalog

* The pads are modelled without their dpantenna diodes as well. The kit's dparea
* model stopped transients with "timestep too small" at pads held 2 to 3 V in
* reverse: an input pad's secondary diode in an sfdr run at slow_1p32V_m40C, an
* input pad's primary diode in the test-mode runs at slow_1p08V_m40C, and the
* test-bus pad's primary diode in a bootcheck run at slow_1p08V_m40C, at a CLK
* rise that no other bench event met. The three diodes of a pad leak 19 pA and
* add 43 fF at 0.85 V and 85 C, which the 50 ohm source or the 30 pF tester load
* absorbs (under 3 uV over a 4 us hold on the bus). The inputs use the
* unprotected terminal, so their pads are the primary clamps alone.
.subckt padclamps PAD IOVDD VSS
XCP   PAD  CPG  IOVDD IOVDD sg13_hv_pmos w=266.4u l=0.6u ng=40
XRCP  CPG  IOVDD VSS  rppd w=0.5u l=12.9u b=0
XCN   PAD  CNG  VSS   VSS   sg13_hv_nmos w=88u l=0.6u ng=20
XRCN  VSS  CNG  VSS   rppd w=0.5u l=3.54u b=0
.ends padclamps
