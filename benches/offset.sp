* offset: held output at zero differential input
* ------------------------------------------------------------------------------
* offset.sp: untrimmed output offset of one mismatch sample
* ------------------------------------------------------------------------------

.include lib/fixture.spice
.include lib/powerup.spice
.include lib/normal.spice

* ---- Zero differential input ----------------------------------------------------
VINP SRCP 0 dc 0.6
VINN SRCN 0 dc 0.6

.control
set num_threads=1
save v(outp) v(outn)
tran 2n 2.5u 0 5n

* ---- Held samples ---------------------------------------------------------------
* The figure is signed, and is the mean of the holds ending at 1.5, 2.0 and 2.5 us,
* each read 10 ns before its end.
let outdiff = v(outp) - v(outn)
meas tran held1 find outdiff at=1.49u
meas tran held2 find outdiff at=1.99u
meas tran held3 find outdiff at=2.49u
let offset_mv = 1000*(held1 + held2 + held3)/3
print offset_mv
.endc
.end
