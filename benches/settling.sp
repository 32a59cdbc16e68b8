* settling: held output 200 ns after a full-scale step
* ------------------------------------------------------------------------------
* settling.sp: full-scale steps into frozen holds
* ------------------------------------------------------------------------------

.include lib/fixture.spice
.include lib/powerup.spice

* ---- Steps ----------------------------------------------------------------------
* The input steps from -0.5 V to +0.5 V and back. Each new sample is held by
* FREEZE from 2.75 us and 4.75 us, and read 200 ns and 1 us after CLK falls.
VINP SRCP 0 pwl(0 0.35 2.30u 0.35 2.31u 0.85 4.30u 0.85 4.31u 0.35)
VINN SRCN 0 pwl(0 0.85 2.30u 0.85 2.31u 0.35 4.30u 0.35 4.31u 0.85)
VFRZ FRZSRC 0 pwl(0 0 2.80u 0 2.802u {vdd} 3.80u {vdd} 3.802u 0 4.80u 0 4.802u {vdd} 5.80u {vdd} 5.802u 0)
XBFR FREEZE FRZSRC VDDB 0 sg13g2_buf_1
VDIG DIGLOW 0 0
XBSH SHORT  DIGLOW VDDB 0 sg13g2_buf_1
XBSP SELP   DIGLOW VDDB 0 sg13g2_buf_1
XBSN SELN   DIGLOW VDDB 0 sg13g2_buf_1

.control
set num_threads=1
save v(outp) v(outn)
tran 0.5n 6u 0 2n
let outdiff = v(outp) - v(outn)
wrdata outdiff.txt outdiff
.endc
.end
