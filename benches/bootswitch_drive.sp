* bootswitch_drive: boosted gate drive of the sampling switch in track
* ------------------------------------------------------------------------------
* bootswitch_drive.sp: gate drive at 0.85 V input
* ------------------------------------------------------------------------------

XDUT VDD 0 VIN VOUT P1 P1B bootswitch

* ---- Supply and phases ----------------------------------------------------------
* Two tracks, so the boost capacitor starts the second one from a full recharge.
VSUP VDD 0 {vdd}
VP1  P1  0 pwl(0 0  300n 0  301n {vdd}  600n {vdd}  601n 0  900n 0  901n {vdd})
VP1B P1B 0 pwl(0 {vdd}  295n {vdd}  296n 0  605n 0  606n {vdd}  895n {vdd}  896n 0)

* ---- Input at the top of the range ----------------------------------------------
VIN  VIN  0 0.85
VOUT VOUT 0 0.84

.control
set num_threads=1
save v(vdd) v(vin) v(xdut.gate)
tran 1n 1200n
meas tran gate_high avg v(xdut.gate) from=1100n to=1190n
let gate_drive_v = gate_high - 0.85
let drive_ratio  = gate_drive_v/v(vdd)[0]
print gate_drive_v
print drive_ratio
.endc
.end
