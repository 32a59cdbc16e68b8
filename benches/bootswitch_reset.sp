* bootswitch_reset: device voltages of the boosted plate reset
* ------------------------------------------------------------------------------
* bootswitch_reset.sp: bootswitch as the short-track plate reset
* ------------------------------------------------------------------------------

.include ../circuit/gates.spice
.include ../circuit/clockgen.spice

XDUT VDD 0 XP XN P0S P0SB bootswitch

* ---- Supplies -------------------------------------------------------------------
* The supplies and every bench source ramp from 0 V in 20 ns, so the operating
* point at zero has one solution. At full supply the clock generator's latch
* left it unsolved at slow_1p08V_m40C, and sources at full value over a supply
* at 0 V left it to the transient fallback there.
VSUP  VDD  0 pwl(0 0 20n {vdd})
VBEN  VDDB 0 pwl(0 0 20n {vdd})

* ---- Phases from the clock generator --------------------------------------------
* SHORT is high throughout, so both tracks (100 and 600 ns) are short ones and
* the reset gets the stretched pulse and its complement as the circuit makes
* them.
XCLK  VDD 0 CLK FREEZE SHORT P1 P1B P1E P1EB P2 P2B P0 P0B P0S P0SB clockgen
VCLK  CLKSRC   0 pulse(0 {vdd} 100n 0.2n 0.2n 249.8n 500n)
VSHS  SHORTSRC 0 pwl(0 0 20n {vdd})
VDIG  DIGLOW   0 0
XBCK  CLK    CLKSRC   VDDB 0 sg13g2_buf_4
XBSH  SHORT  SHORTSRC VDDB 0 sg13g2_buf_1
XBFR  FREEZE DIGLOW   VDDB 0 sg13g2_buf_1

* ---- Plates ---------------------------------------------------------------------
* Each plate is 2 pF of cap_cmim. A bench gate sets them in the hold before
* each track, first XP high and XN low, then the opposite polarity. The set
* levels change at 400 ns, while the gate is open.
XCXP  XP   0 cap_cmim w=36.5u l=36.5u
XCXN  XN   0 cap_cmim w=36.5u l=36.5u
VLVP  LVP  0 pwl(0 0  20n 0.85  400n 0.85  401n 0.35)
VLVN  LVN  0 pwl(0 0  20n 0.35  400n 0.35  401n 0.85)
VSET  SET  0 pwl(0 0  20n {vdd}  80n {vdd}  81n 0  420n 0  421n {vdd}  560n {vdd}  561n 0)
VSETB SETB 0 pwl(0 0  80n 0  81n {vdd}  420n {vdd}  421n 0  560n 0  561n {vdd})
XSPN  LVP  SET  XP  0   sg13_lv_nmos w=4u l=0.13u
XSPP  LVP  SETB XP  VDD sg13_lv_pmos w=8u l=0.13u
XSNN  LVN  SET  XN  0   sg13_lv_nmos w=4u l=0.13u
XSNP  LVN  SETB XN  VDD sg13_lv_pmos w=8u l=0.13u

.control
set num_threads=1
save v(vdd) v(xp) v(xn) v(p0s) v(p0sb) v(xdut.gate) v(xdut.mid) v(xdut.top) v(xdut.bot) v(xdut.pgate)
tran 0.1n 900n 0 0.1n

* ---- Terminal pairs -------------------------------------------------------------
* XMPR: gate VDD, drain GATE, source MID. XMTG: gate PGATE, drain GATE, source
* TOP. XMIN: gate GATE, drain BOT, source VIN (XP).
let pr_gs = abs(v(vdd) - v(xdut.mid))
let pr_gd = abs(v(vdd) - v(xdut.gate))
let pr_ds = abs(v(xdut.gate) - v(xdut.mid))
let tg_gs = abs(v(xdut.pgate) - v(xdut.top))
let tg_gd = abs(v(xdut.pgate) - v(xdut.gate))
let tg_ds = abs(v(xdut.gate) - v(xdut.top))
let in_gs = abs(v(xdut.gate) - v(xp))
let in_gd = abs(v(xdut.gate) - v(xdut.bot))
let in_ds = abs(v(xdut.bot) - v(xp))
let xmpr_v = vecmax(pr_gs)
let xmtg_v = vecmax(tg_gs)
let xmin_v = vecmax(in_gs)
foreach pair pr_gd pr_ds
  if vecmax($pair) gt xmpr_v
    let xmpr_v = vecmax($pair)
  end
end
foreach pair tg_gd tg_ds
  if vecmax($pair) gt xmtg_v
    let xmtg_v = vecmax($pair)
  end
end
foreach pair in_gd in_ds
  if vecmax($pair) gt xmin_v
    let xmin_v = vecmax($pair)
  end
end
let max_v = xmpr_v
if xmtg_v gt max_v
  let max_v = xmtg_v
end
if xmin_v gt max_v
  let max_v = xmin_v
end

* ---- Reset pulses ---------------------------------------------------------------
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran reset_on  when v(p0s)=$&half rise=1
meas tran reset_off when v(p0s)=$&half fall=1
meas tran plate_gap find v(xp) at=350n
meas tran plate_gapn find v(xn) at=350n
let reset_ns = (reset_off - reset_on)*1e9
let plate_diff_mv = 1000*(plate_gap - plate_gapn)
print reset_ns plate_diff_mv
print xmpr_v xmtg_v xmin_v
print max_v
.endc
.end
