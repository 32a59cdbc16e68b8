* startup: held error after a supply ramp from 0 V
* ------------------------------------------------------------------------------
* startup.sp: supply ramp, then the DC staircase
* ------------------------------------------------------------------------------

.include lib/fixture.spice
.include lib/normal.spice
* Level 0 stands through the ramp and is read 2.5 us after it ends.
.param tstart = 11u

* ---- Supply ramp ----------------------------------------------------------------
* The sampler, its bias and the bench cells ramp together from 0 V in 9.9 us.
* The ramp ends 100 ns ahead of the CLK rise at 10 us. Ending on that edge
* stopped the run at fast_1p32V_85C, because the bench's clock buffer then
* switched at the corner of its own supply.
VSUP  VDD   0 pwl(0 0 9.9u {vdd})
VBEN  VDDB  0 pwl(0 0 9.9u {vdd})
IBIAS VDD   IBIAS pwl(0 0 9.9u 10u)
.include lib/staircase.spice

.control
set num_threads=1
save v(outp) v(outn)
tran 2n 20.5u 0 5n

* ---- Held samples ---------------------------------------------------------------
* The second hold of each level is read 10 ns before it ends.
let worst = 0
let level = 0
while level < 9
  let tread = 12.49e-6 + level*1e-6
  let expected = -0.5 + 0.125*level
  meas tran heldp find v(outp) at=$&tread
  meas tran heldn find v(outn) at=$&tread
  let error = heldp - heldn - expected
  echo "level $&level input $&expected error $&error"
  if abs(error) gt worst
    let worst = abs(error)
  end
  let level = level + 1
end
let max_error_mv = worst*1000
print max_error_mv
.endc
.end
