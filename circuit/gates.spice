* ------------------------------------------------------------------------------
* gates.spice: inverter, NAND and NOR for the clock logic
* ------------------------------------------------------------------------------

* ---- Inverter -----------------------------------------------------------------
.subckt gate_inv VDD VSS A Y wn=0.5u wp=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u       $ minimum length for speed
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u       $ twice wn for balanced edges
.ends gate_inv

* ---- Two-input NAND -------------------------------------------------------------
* XMK holds the stack node at VDD while B is low. A floating stack node is kicked
* beyond the rail by the gate edges and puts more than VDD across the upper device.
.subckt gate_nand2 VDD VSS A B Y wn=1u wp=1u
XMNA Y   A MID VSS sg13_lv_nmos w={wn} l=0.13u     $ stacked pair, doubled width
XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA Y   A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y   B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMK  MID B VDD VDD sg13_lv_pmos w=1u l=0.13u        $ stack node keeper, holds it within 50 mV at fast
.ends gate_nand2

* ---- Two-input NAND with a stack-node load --------------------------------------
* Where B rises fast while A is low, the keeper lets go while the gate-drain
* capacitance of XMNB and XMK lifts MID, before XMNB conducts. At 1.32 V and
* -40 C this put 1.40 V across XMNB on the slow lot. The cap_cmim on MID divides
* the kick; it loads Y only through XMNA.
.subckt gate_nand2s VDD VSS A B Y wn=1u wp=1u
XMNA Y   A MID VSS sg13_lv_nmos w={wn} l=0.13u     $ as gate_nand2
XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA Y   A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y   B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMK  MID B VDD VDD sg13_lv_pmos w=1u l=0.13u
XKM  MID VSS cap_cmim w=4u l=4u                    $ 24 fF, holds the kick to about 20 mV
.ends gate_nand2s

* ---- Two-input NOR --------------------------------------------------------------
* XMK holds the stack node at VSS while A is high, for the same reason as in the
* NAND, mirrored.
.subckt gate_nor2 VDD VSS A B Y wn=0.5u wp=2u
XMNA Y   A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y   B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA MID A VDD VDD sg13_lv_pmos w={wp} l=0.13u     $ stacked pair, four times wn
XMPB Y   B MID VDD sg13_lv_pmos w={wp} l=0.13u
XMK  MID A VSS VSS sg13_lv_nmos w=1u l=0.13u        $ stack node keeper, holds it within 50 mV at fast
.ends gate_nor2

* ---- RC delay -------------------------------------------------------------------
* The delay is set by kit rppd and cap_cmim rather than by gate speed. The kit
* pairs wcs passives with the slow corner, so the RC still grows 1.49 times from
* fast to slow, against about three times for a gate delay.
.subckt gate_delay VDD VSS A Y rlen=10u cside=10u wn=0.5u wp=1u
XR  A   RC  VSS rppd w=0.5u l={rlen} b=0          $ 520 ohm per um of length
XC  RC  VSS cap_cmim w={cside} l={cside}           $ 1.5 fF/um2
XI1 VDD VSS RC  MID gate_inv
XI2 VDD VSS MID Y   gate_inv wn={wn} wp={wp}
.ends gate_delay

* ---- Inverting RC delay ---------------------------------------------------------
* One inverter after the RC. Fed from the complement of the edge, it carries two
* gate delays fewer than gate_delay.
.subckt gate_delayb VDD VSS A YB rlen=10u cside=10u
XR  A   RC  VSS rppd w=0.5u l={rlen} b=0          $ 520 ohm per um of length
XC  RC  VSS cap_cmim w={cside} l={cside}           $ 1.5 fF/um2
XI1 VDD VSS RC  YB  gate_inv wn=2u wp=4u           $ drives the edge-rate load
.ends gate_delayb

* ---- Input filter ---------------------------------------------------------------
* A test input from the sequencer's buffer is kicked beyond the rails by that
* buffer's own edges. Behind this RC the pin meets a resistor only, and the
* gates see a slowed edge that no longer kicks their outputs.
.subckt gate_filter VSS A Y rlen=10u cside=8u
XR  A   Y   VSS rppd w=0.5u l={rlen} b=0          $ 5.2 kohm
XC  Y   VSS cap_cmim w={cside} l={cside}           $ 96 fF, 0.5 ns
.ends gate_filter
