* power: supply power at 2 MS/s with bias
* ------------------------------------------------------------------------------
* power.sp: average supply power over 20 samples
* ------------------------------------------------------------------------------

.include lib/fixture.spice
.include lib/powerup.spice
.include lib/normal.spice

* ---- Full-scale sine ------------------------------------------------------------
VINP SRCP 0 sin(0.6  0.25 0.96875meg 0 0 0)
VINN SRCN 0 sin(0.6 -0.25 0.96875meg 0 0 0)

.control
set num_threads=1
save i(vsup) v(vdd)
tran 2n 12u 0 5n
* IBIAS is fed from VDD, so the supply current holds the bias current too.
meas tran supply avg i(vsup) from=2u to=12u
meas tran supplyv avg v(vdd) from=2u to=12u
let total_mw = -supply*supplyv*1000
print total_mw
.endc
.end
