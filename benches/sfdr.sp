* sfdr: spurious-free dynamic range of a coherent 64-point record
* ------------------------------------------------------------------------------
* sfdr.sp: 0.96875 MHz full-scale sine, 64 held samples
* ------------------------------------------------------------------------------

.include lib/fixture.spice
.include lib/powerup.spice
.include lib/normal.spice

* ---- Coherent full-scale sine ---------------------------------------------------
* 31 cycles in 64 samples at 2 MS/s. The record starts after 4 us of settling.
.param fin = 0.96875meg
VINP SRCP 0 sin(0.6  0.25 {fin} 0 0 0)
VINN SRCN 0 sin(0.6 -0.25 {fin} 0 0 0)

* ---- Step control ---------------------------------------------------------------
* The charge tolerance is raised from 1e-14 to 5e-14 C, because the truncation
* error of the small gate charges sets the step at every clock edge. A tenfold
* rise moved the SFDR by up to 0.33 dB.
.option chgtol=5e-14

.control
set num_threads=1
save v(outp) v(outn)
tran 10n 36u
let outdiff = v(outp) - v(outn)
wrdata outdiff.txt outdiff
.endc
.end
