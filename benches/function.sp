* function: held error over a nine-level input staircase
* ------------------------------------------------------------------------------
* function.sp: held-sample error over a DC staircase
* ------------------------------------------------------------------------------

.include lib/fixture.spice
.include lib/powerup.spice
.include lib/normal.spice
* Level 0 is read after 2.5 us, once the common-mode loop has settled.
.param tstart = 1u
.include lib/staircase.spice

.control
set num_threads=1
save v(outp) v(outn)
tran 2n 10.5u 0 5n

* ---- Held samples ---------------------------------------------------------------
* The second hold of each level is read 10 ns before it ends.
let worst = 0
let level = 0
while level < 9
  let tread = 2.49e-6 + level*1e-6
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
