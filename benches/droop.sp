* droop: test-mode hold droop at full scale
* ------------------------------------------------------------------------------
* droop.sp: differential droop in the extended holds
* ------------------------------------------------------------------------------

.include lib/fixture.spice
.include lib/powerup.spice
.include lib/testmode.spice

* ---- Full-scale DC input and start -----------------------------------------------
VINP SRCP 0 0.85
VINN SRCN 0 0.35
VSTA STASRC 0 pwl(0 0 0.15u 0 0.151u {vdd} 0.6u {vdd} 0.601u 0)

.control
set num_threads=1
save v(outp) v(outn) v(test) v(freeze) v(vdd)
tran 10n 23.5u

* ---- Record for the datasheet -----------------------------------------------------
let outdiff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata droop.txt outdiff v(test) v(freeze)

* ---- Extended holds --------------------------------------------------------------
* The first and third FREEZE pulses extend the ordinary samples of OUTP and
* OUTN. Each hold starts on the CLK fall that raises FREEZE, and the window runs
* from 2.2 us to 4.2 us into it.
* The supply ramps from 0 V, so half supply is taken after the ramp.
meas tran supply find v(vdd) at=1u
let half = 0.5*supply
meas tran holdp when v(freeze)=$&half rise=1
meas tran holdn when v(freeze)=$&half rise=3
let openp = holdp + 2.2e-6
let closep = holdp + 4.2e-6
let openn = holdn + 2.2e-6
let closen = holdn + 4.2e-6

* ---- OUTP on the bus --------------------------------------------------------------
meas tran outp1 find v(outp) at=$&openp
meas tran outn1 find v(outn) at=$&openp
meas tran outp2 find v(outp) at=$&closep
meas tran outn2 find v(outn) at=$&closep
meas tran busp1 find v(test) at=$&openp
meas tran busp2 find v(test) at=$&closep
let changep = (outp2 - outn2) - (outp1 - outn1)

* ---- OUTN on the bus --------------------------------------------------------------
meas tran outp3 find v(outp) at=$&openn
meas tran outn3 find v(outn) at=$&openn
meas tran outp4 find v(outp) at=$&closen
meas tran outn4 find v(outn) at=$&closen
meas tran busn1 find v(test) at=$&openn
meas tran busn2 find v(test) at=$&closen
let changen = (outp4 - outn4) - (outp3 - outn3)

* ---- Worst droop ------------------------------------------------------------------
* The tester sees one output a hold, so its droop is the bus change with OUTP
* selected less the one with OUTN selected. The figure is the worst of the two
* held differences and the tester's.
let tester_droop_mv = 1000*((busp2 - busp1) - (busn2 - busn1))
let outp_hold_mv = 1000*changep
let outn_hold_mv = 1000*changen
let droop_mv = abs(outp_hold_mv)
if abs(outn_hold_mv) gt droop_mv
  let droop_mv = abs(outn_hold_mv)
end
if abs(tester_droop_mv) gt droop_mv
  let droop_mv = abs(tester_droop_mv)
end
print outp_hold_mv
print outn_hold_mv
print tester_droop_mv
print droop_mv
.endc
.end
