* clockgen_phases: phase gaps and short-track window of the clock generator
* ------------------------------------------------------------------------------
* clockgen_phases.sp: phase gaps of the clock generator
* ------------------------------------------------------------------------------

XDUT VDD 0 CLK FREEZE SHORT P1 P1B P1E P1EB P2 P2B P0 P0B P0S P0SB clockgen

* ---- Supplies -------------------------------------------------------------------
VSUP  VDD  0 {vdd}
VBEN  VDDB 0 {vdd}

* ---- Clock and test inputs through kit buffers ----------------------------------
* Tracks start at 100, 600 and 1100 ns. SHORT is raised in the hold before the
* third track and dropped in the hold after it, as the sequencer does.
VCLK  CLKSRC   0 pulse(0 {vdd} 100n 0.2n 0.2n 249.8n 500n)
VSHS  SHORTSRC 0 pwl(0 0  900n 0  900.2n {vdd}  1400n {vdd}  1400.2n 0)
VDIG  DIGLOW   0 0
XBCK  CLK    CLKSRC   VDDB 0 sg13g2_buf_4
XBSH  SHORT  SHORTSRC VDDB 0 sg13g2_buf_1
XBFR  FREEZE DIGLOW   VDDB 0 sg13g2_buf_1

* ---- Phase-line loads -----------------------------------------------------------
* Gates of the devices each phase drives in the sampler: NMOS with the channel
* at VSS, PMOS at VDD. The wiring is the clock generator's own.
XLP1N  0   P1   0   0   sg13_lv_nmos w=6u   l=0.13u      $ boost switches, output reset, CMFB
XLP1P  VDD P1   VDD VDD sg13_lv_pmos w=2u   l=0.13u
XLQ1N  0   P1B  0   0   sg13_lv_nmos w=4.6u l=0.13u
XLQ1P  VDD P1B  VDD VDD sg13_lv_pmos w=6u   l=0.13u
XLP1E  0   P1E  0   0   sg13_lv_nmos w=36u  l=0.13u      $ bottom-plate switches
XLP2N  0   P2   0   0   sg13_lv_nmos w=20u  l=0.13u      $ flip, CMFB, test multiplexer
XLP2P  VDD P2   VDD VDD sg13_lv_pmos w=2u   l=0.13u
XLQ2P  VDD P2B  VDD VDD sg13_lv_pmos w=34u  l=0.13u
XLP0N  0   P0   0   0   sg13_lv_nmos w=2u   l=0.13u      $ plate reset
XLQ0P  VDD P0B  VDD VDD sg13_lv_pmos w=4u   l=0.13u
XLS0N  0   P0S  0   0   sg13_lv_nmos w=1u   l=0.13u      $ boosted plate reset
XLS0P  VDD P0S  VDD VDD sg13_lv_pmos w=1u   l=0.13u
XLT0N  0   P0SB 0   0   sg13_lv_nmos w=2.3u l=0.13u

.control
set num_threads=1
save v(vdd) v(p1) v(p1e) v(p2) v(p0) v(p0s)
tran 0.25n 1450n

* ---- Edges at half supply -------------------------------------------------------
* Normal track from 600 ns, its hold from 850 ns, short track from 1100 ns. The
* short window runs from the fall of the boosted reset's pulse p0s.
let half = 0.5*v(vdd)[0]
meas tran p0_on     when v(p0)=$&half  rise=1 td=590n
meas tran p0_off    when v(p0)=$&half  fall=1 td=590n
meas tran p1e_fall  when v(p1e)=$&half fall=1 td=700n
meas tran p1_fall   when v(p1)=$&half  fall=1 td=700n
meas tran p2_rise   when v(p2)=$&half  rise=1 td=700n
meas tran p2_fall   when v(p2)=$&half  fall=1 td=1000n
meas tran p1e_rise  when v(p1e)=$&half rise=1 td=1000n
meas tran p1_rise   when v(p1)=$&half  rise=1 td=1000n
meas tran sp0_on    when v(p0s)=$&half rise=1 td=1000n
meas tran sp0_off   when v(p0s)=$&half fall=1 td=1000n
meas tran sp1e_fall when v(p1e)=$&half fall=1 td=1000n

* ---- Resets kept apart ----------------------------------------------------------
* The transmission-gate reset must stay off in the short track and the boosted
* one in the ordinary tracks.
meas tran tg_short_v     max v(p0)  from=1050n to=1400n
meas tran boost_normal_v max v(p0s) from=50n   to=1050n

* ---- Gaps -----------------------------------------------------------------------
let p1e_lead_ns      = (p1_fall - p1e_fall)*1e9
let nonoverlap_ns    = (p2_rise - p1_fall)*1e9
let p1e_after_p2_ns  = (p1e_rise - p2_fall)*1e9
let p1_after_p2_ns   = (p1_rise - p2_fall)*1e9
let p0_ns            = (p0_off - p0_on)*1e9
let short_p0_ns      = (sp0_off - sp0_on)*1e9
let short_window_ns  = (sp1e_fall - sp0_off)*1e9
print p1e_lead_ns nonoverlap_ns p1e_after_p2_ns p1_after_p2_ns
print p0_ns short_p0_ns short_window_ns
print tg_short_v boost_normal_v
.endc
.end
