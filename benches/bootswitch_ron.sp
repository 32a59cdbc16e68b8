* bootswitch_ron: on-resistance of the bootstrapped switch in track
* ------------------------------------------------------------------------------
* bootswitch_ron.sp: switch on-resistance at 0.35 V and 0.85 V input
* ------------------------------------------------------------------------------

XDUT VDD 0 VIN VOUT P1 P1B bootswitch

* ---- Supply and phases ----------------------------------------------------------
VSUP VDD 0 {vdd}
VP1  P1  0 pwl(0 0  300n 0  301n {vdd}  600n {vdd}  601n 0  900n 0  901n {vdd})
VP1B P1B 0 pwl(0 {vdd}  295n {vdd}  296n 0  605n 0  606n {vdd}  895n {vdd}  896n 0)

* ---- Input and output held 10 mV apart -----------------------------------------
* The output source keeps the switch at a known small drop, so the current
* through it gives the resistance directly.
VIN  VIN  0 pwl(0 0.35  650n 0.35  700n 0.85)
VOUT VOUT 0 pwl(0 0.34  650n 0.34  700n 0.84)

.control
set num_threads=1
save i(vout)
tran 1n 1200n
meas tran current_low  avg i(vout) from=500n  to=590n
meas tran current_high avg i(vout) from=1100n to=1190n
let ron_low  = 0.01/abs(current_low)
let ron_high = 0.01/abs(current_high)
let ron_ohm  = max(ron_low, ron_high)
print ron_low ron_high
print ron_ohm
.endc
.end
