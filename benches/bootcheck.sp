* bootcheck: test-mode bootstrap check against its threshold
* ------------------------------------------------------------------------------
* bootcheck.sp: short-track error at full scale and mid-scale
* ------------------------------------------------------------------------------

.include lib/fixture.spice
.include lib/powerup.spice
.include lib/testmode.spice

* ---- Inputs and starts --------------------------------------------------------------
* The first sequence is at +0.5 V throughout, so OUTP and OUTN are read from two
* short-track samples taken alike, and their difference is the held
* differential error. The second sequence is at mid-scale. Each START pulse
* lies two clock periods ahead of its sequence's first CLK fall, for the
* sequencer's synchronisers.
VINP SRCP 0 pwl(0 0.85 27.80u 0.85 27.81u 0.6)
VINN SRCN 0 pwl(0 0.35 27.80u 0.35 27.81u 0.6)
VSTA STASRC 0 pwl(0 0 0.15u 0 0.151u {vdd} 0.6u {vdd} 0.601u 0
+ 27.1u 0 27.101u {vdd} 27.6u {vdd} 27.601u 0)

.control
set num_threads=1
save v(test) v(freeze) v(vdd) v(xdut.xp) v(xdut.xn) v(xdut.p0s)
tran 2n 55u 0 10n

* ---- Bus readings ------------------------------------------------------------------
* FREEZE rises eight times: for each output of each sequence, first on the
* extended ordinary sample, then on the short-track sample. The bus is read
* 3.9 us into each of these holds, where it has settled. The sequencer drops
* the select at 4.0 us after a short-track hold, so a later reading sees the
* bus tie.
* The supply ramps from 0 V, so half supply is taken after the ramp.
meas tran supply find v(vdd) at=1u
let half = 0.5*supply
let reading = vector(8)
let edge = 1
while edge <= 8
  meas tran hold when v(freeze)=$&half rise=$&edge
  let tread = hold + 3.9e-6
  meas tran bus find v(test) at=$&tread
  let reading[edge-1] = bus
  let edge = edge + 1
end

* ---- Droop and ordinary sample --------------------------------------------------------
* The tester's droop check reads the bus 2.2 and 4.2 us into the extended
* ordinary holds of the full-scale sequence (the first and third FREEZE rises).
* Its ordinary sample is OUTP less OUTN of those holds, full scale less
* mid-scale, against the 0.5 V input step.
meas tran holdp when v(freeze)=$&half rise=1
meas tran holdn when v(freeze)=$&half rise=3
let openp = holdp + 2.2e-6
let closep = holdp + 4.2e-6
let openn = holdn + 2.2e-6
let closen = holdn + 4.2e-6
meas tran busp1 find v(test) at=$&openp
meas tran busp2 find v(test) at=$&closep
meas tran busn1 find v(test) at=$&openn
meas tran busn2 find v(test) at=$&closen
let tester_droop_mv = 1000*((busp2 - busp1) - (busn2 - busn1))
let ordinary_error_mv = 1000*((reading[0] - reading[2]) - (reading[4] - reading[6]) - 0.5)

* ---- Start level of the window --------------------------------------------------------
* XP less XN where the boosted reset of the first short track (full scale, OUTP)
* ends. The input switches stay on through it, so the level is set by the
* reset against the input path.
meas tran resetp find v(xdut.xp) when v(xdut.p0s)=$&half fall=1
meas tran resetn find v(xdut.xn) when v(xdut.p0s)=$&half fall=1
let start_level_mv = 1000*(resetp - resetn)

* ---- Bootstrap error ----------------------------------------------------------------
* Each side's ordinary reading less its short-track one, OUTP less OUTN, at full
* scale less at mid-scale. OUTP less OUTN removes the output common mode, which
* the short track moves by a few millivolts with mismatch, and mid-scale removes
* offset, gain error and the window's own charge error. bootstrap_p_mv and
* bootstrap_n_mv are the parts that OUTP and OUTN carry.
let errorp = (reading[0] - reading[1]) - (reading[4] - reading[5])
let errorn = (reading[3] - reading[2]) - (reading[7] - reading[6])
let bootstrap_p_mv = 1000*errorp
let bootstrap_n_mv = 1000*errorn
let bootstrap_error_mv = bootstrap_p_mv + bootstrap_n_mv
* The threshold lies midway between the largest healthy error at the four
* corners (26.99 mV at slow_1p08V_85C) and the smallest error of a part with
* both boost capacitors halved at a slow corner (29.92 mV at slow_1p08V_85C),
* both on the extracted switch. Each margin is 1.46 mV.
let threshold_mv = 28.45
let margin_mv = threshold_mv - abs(bootstrap_error_mv)
print bootstrap_p_mv
print bootstrap_n_mv
print bootstrap_error_mv
print threshold_mv
print margin_mv
print tester_droop_mv
print ordinary_error_mv
print start_level_mv
.endc
.end
