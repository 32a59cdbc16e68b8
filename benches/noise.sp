* noise: differential output noise of the settled hold
* ------------------------------------------------------------------------------
* noise.sp: hold-state noise plus the sampled charge noise
* ------------------------------------------------------------------------------
* The sampled term is 2kT/(beta*Cs). Beta is read from the loop itself, as the
* ratio of the OTA input to the output in a differential voltage injection,
* and Cs from a spare hold capacitor array driven alone.

.include lib/loop.spice

* ---- Spare hold capacitor for Cs ------------------------------------------------
XCSM  0 CSXP CSXN CSGP CSGN holdcap
VCSX  CSXP 0 dc 0 ac 0
VCSY  CSXN 0 dc 0
VCSP  CSGP 0 dc 0
VCSN  CSGN 0 dc 0

.control
set num_threads=1

* ---- Settled transient ----------------------------------------------------------
* The operating point starts with gmin stepping, as in the pm bench. From a plain
* Newton start the transient stopped at the first hold at VINP.
option noopiter
tran 2n 4.5u 0 5n
let last = length(time) - 1
let stopped = time[last]
* A transient that stops at a clock edge is run once more with a 0.5 ns step.
if stopped lt 4.49u
  echo "settling transient stopped at $&stopped s, run again"
  tran 0.5n 4.5u 0 0.5n
  let last = length(time) - 1
  let stopped = time[last]
end
if stopped lt 4.49u
  echo "Error: settling transient stopped at $&stopped s"
  quit 1
end
let settled_gp = v(gp)[last]
let settled_gn = v(gn)[last]
let settled_cmctrl = v(cmctrl)[last]
let settled_outp = v(outp)[last]
let settled_outn = v(outn)[last]
let settled_tpad = v(tpad)[last]
let settled_cm = (settled_outp + settled_outn)/2
let settled_dm = settled_outp - settled_outn
set tranplot = $curplot
echo "settled gp $&settled_gp gn $&settled_gn cmctrl $&settled_cmctrl"
echo "settled outp $&settled_outp outn $&settled_outn"

* ---- Tied operating point -------------------------------------------------------
* Leakage moves the floating nodes by microvolts in a hold, and the OTA gain
* turns that into millivolts at the outputs. The ties therefore start at the
* settled voltages (the vectors themselves, since a $& substitution keeps six
* digits) and take Newton steps on CMCTRL and GP - GN until the outputs land on
* the settled ones. The slopes come from an AC analysis at 1 mHz, where the
* 1 GH ties carry the whole drive. At -40 C an operating point may fail for
* one tie and converge for a tie a few microvolts away, so a failed one is
* tried again with CMCTRL nudged by 2 uV each way, and the steps end once the
* outputs are within 0.5 mV. The bench stops if an operating point still
* fails, a tie moves by more than 1 mV or the outputs stay more than 2 mV off.
alter vttp = settled_tpad
alter rttp = 1
set tie_cm = 0
set tie_dm = 0
foreach step 1 2 3 4
  alter vtgp = {$tranplot}.settled_gp + 0.5*($tie_dm)
  alter vtgn = {$tranplot}.settled_gn - 0.5*($tie_dm)
  foreach nudge 0 2e-6 -2e-6
    alter vtcm = {$tranplot}.settled_cmctrl + ($tie_cm) + ($nudge)
    op
    let solved = 0
    let solved = length(v(outp))
    if solved gt 0
      let tie_cm = ($tie_cm) + ($nudge)
      set tie_cm = "$&tie_cm"
      break
    end
    echo "tied operating point failed, CMCTRL nudged"
  end
  if solved lt 1
    echo "Error: tied operating point failed"
    quit 1
  end
  let err_cm = (v(outp) + v(outn))/2 - {$tranplot}.settled_cm
  let err_dm = v(outp) - v(outn) - {$tranplot}.settled_dm
  set err_cm = "$&err_cm"
  set err_dm = "$&err_dm"
  let worst = abs(err_cm)
  if abs(err_dm) gt worst
    let worst = abs(err_dm)
  end
  if worst lt 5e-4 | $step eq 4
    break
  end
  if $step = 1
    alter vtcm acmag = 1
    ac lin 1 1m 1m
    let slope_cc = real(v(outp) + v(outn))/2
    let slope_dc = real(v(outp) - v(outn))
    set slope_cc = "$&slope_cc"
    set slope_dc = "$&slope_dc"
    alter vtcm acmag = 0
    alter vtgp acmag = 0.5
    alter vtgn acmag = -0.5
    ac lin 1 1m 1m
    let slope_cd = real(v(outp) + v(outn))/2
    let slope_dd = real(v(outp) - v(outn))
    set slope_cd = "$&slope_cd"
    set slope_dd = "$&slope_dd"
    alter vtgp acmag = 0
    alter vtgn acmag = 0
    echo "tie slopes cm/cmctrl $slope_cc, dm/cmctrl $slope_dc, cm/dm $slope_cd, dm/dm $slope_dd"
  end
* GP and GN follow VCMI in track, so only the common mode is corrected there.
  if abs($slope_dd) lt 0.5
    let step_cm = -($err_cm)/($slope_cc)
    let step_dm = 0
  else
    let det = ($slope_cc)*($slope_dd) - ($slope_cd)*($slope_dc)
    let step_cm = -(($err_cm)*($slope_dd) - ($slope_cd)*($err_dm))/det
    let step_dm = -(($slope_cc)*($err_dm) - ($slope_dc)*($err_cm))/det
  end
  let tie_cm = ($tie_cm) + step_cm
  let tie_dm = ($tie_dm) + step_dm
  set tie_cm = "$&tie_cm"
  set tie_dm = "$&tie_dm"
end
let drift = abs($err_cm) + 0.5*abs($err_dm)
let tie_moved = abs($tie_cm) + 0.5*abs($tie_dm)
echo "operating point outp $&v(outp) outn $&v(outn) after $step steps"
echo "tie correction cmctrl $tie_cm V, gp - gn $tie_dm V"
if drift gt 2e-3
  echo "Error: operating point is $&drift V from the settled transient"
  quit 1
end
if tie_moved gt 1e-3
  echo "Error: ties moved $&tie_moved V from the settled transient"
  quit 1
end
let kelvin = $temp + 273.15
set opplot = $curplot

* ---- Feedback factor and sampling capacitance ----------------------------------
alter vpp acmag = 1
alter vpn acmag = -1
alter vcsx acmag = 1
ac lin 1 10k 10k
let beta = mag((v(gp) - v(gn))/(v(outp) - v(outn)))
let cs = mag(i(vcsp))/(2*pi*real(frequency))
set acplot = $curplot
alter vpp acmag = 0
alter vpn acmag = 0
alter vcsx acmag = 0

* ---- Output noise ---------------------------------------------------------------
alter vinp acmag = 1
noise v(outp,outn) vinp dec 20 1k 10g 1
let ota_uv = 1e6*onoise_total
let sampled_uv = 1e6*sqrt(2*boltz*{$opplot}.kelvin/({$acplot}.beta*{$acplot}.cs))
let total_uv = sqrt(ota_uv^2 + sampled_uv^2)
let beta = {$acplot}.beta
let cs_pf = 1e12*{$acplot}.cs
let gp_v = {$tranplot}.settled_gp
let gn_v = {$tranplot}.settled_gn
let cmctrl_v = {$tranplot}.settled_cmctrl

echo "Netlist: schematic"
print gp_v
print gn_v
print cmctrl_v
print beta
print cs_pf
print ota_uv
print sampled_uv
print total_uv

* ---- Largest contributions ------------------------------------------------------
* The device densities of the spectrum plot, made just before the integrated
* one, are integrated here, since the integrated plot gives absurd totals for
* some devices. Each entry is a label,
* the P-side and N-side devices and the weight of the second (0 for a single
* device). The listed devices are summed as well, and a large contributor left
* off the list shows as a gap to the total.
set integrated = $curplot
set plot_list = ( $plots )
let earlier = $#plot_list - 1
set earlier = "$&earlier"
setplot $plot_list[$earlier]
define density(spectrum) integ(spectrum^2)[length(spectrum) - 1]
set noise_devices = ( )
set noise_devices = ( $noise_devices ota.xmip/xmin     n.xdut.xota.xmip.nsg13_lv_pmos  n.xdut.xota.xmin.nsg13_lv_pmos  1 )
set noise_devices = ( $noise_devices ota.xmsp/xmsn     n.xdut.xota.xmsp.nsg13_lv_nmos  n.xdut.xota.xmsn.nsg13_lv_nmos  1 )
set noise_devices = ( $noise_devices ota.xmncp/xmncn   n.xdut.xota.xmncp.nsg13_lv_nmos n.xdut.xota.xmncn.nsg13_lv_nmos 1 )
set noise_devices = ( $noise_devices ota.xmsrp/xmsrn   n.xdut.xota.xmsrp.nsg13_lv_pmos n.xdut.xota.xmsrn.nsg13_lv_pmos 1 )
set noise_devices = ( $noise_devices ota.xmcmp/xmcmn   n.xdut.xota.xmcmp.nsg13_lv_pmos n.xdut.xota.xmcmn.nsg13_lv_pmos 1 )
set noise_devices = ( $noise_devices ota.xmpcp/xmpcn   n.xdut.xota.xmpcp.nsg13_lv_pmos n.xdut.xota.xmpcn.nsg13_lv_pmos 1 )
set noise_devices = ( $noise_devices ota.xmt           n.xdut.xota.xmt.nsg13_lv_pmos   n.xdut.xota.xmt.nsg13_lv_pmos   0 )
set noise_devices = ( $noise_devices ota.xmb           n.xdut.xota.xmb.nsg13_lv_nmos   n.xdut.xota.xmb.nsg13_lv_nmos   0 )
set noise_devices = ( $noise_devices ota.xmbc          n.xdut.xota.xmbc.nsg13_lv_nmos  n.xdut.xota.xmbc.nsg13_lv_nmos  0 )
set noise_devices = ( $noise_devices ota.xmnp          n.xdut.xota.xmnp.nsg13_lv_nmos  n.xdut.xota.xmnp.nsg13_lv_nmos  0 )
set noise_devices = ( $noise_devices ota.xmnpc         n.xdut.xota.xmnpc.nsg13_lv_nmos n.xdut.xota.xmnpc.nsg13_lv_nmos 0 )
set noise_devices = ( $noise_devices ota.xmpd          n.xdut.xota.xmpd.nsg13_lv_pmos  n.xdut.xota.xmpd.nsg13_lv_pmos  0 )
set noise_devices = ( $noise_devices ota.xmpdc         n.xdut.xota.xmpdc.nsg13_lv_pmos n.xdut.xota.xmpdc.nsg13_lv_pmos 0 )
set noise_devices = ( $noise_devices ota.xmrn          n.xdut.xota.xmrn.nsg13_lv_pmos  n.xdut.xota.xmrn.nsg13_lv_pmos  0 )
set noise_devices = ( $noise_devices ota.xmrnd         n.xdut.xota.xmrnd.nsg13_lv_nmos n.xdut.xota.xmrnd.nsg13_lv_nmos 0 )
set noise_devices = ( $noise_devices ota.xmrpd         n.xdut.xota.xmrpd.nsg13_lv_pmos n.xdut.xota.xmrpd.nsg13_lv_pmos 0 )
set noise_devices = ( $noise_devices ota.xmrp          n.xdut.xota.xmrp.nsg13_lv_nmos  n.xdut.xota.xmrp.nsg13_lv_nmos  0 )
set noise_devices = ( $noise_devices ota.xmsu          n.xdut.xota.xmsu.nsg13_lv_nmos  n.xdut.xota.xmsu.nsg13_lv_nmos  0 )
set noise_devices = ( $noise_devices ota.xrrn          n.xdut.xota.xrrn.nr1            n.xdut.xota.xrrn.nr1            0 )
set noise_devices = ( $noise_devices ota.xrrp          n.xdut.xota.xrrp.nr1            n.xdut.xota.xrrp.nr1            0 )
set noise_devices = ( $noise_devices sw.xbpp/xbpn      n.xdut.xsw.xbpp.nsg13_lv_nmos   n.xdut.xsw.xbpn.nsg13_lv_nmos   1 )
set noise_devices = ( $noise_devices sw.xfpn/xfnn      n.xdut.xsw.xfpn.nsg13_lv_nmos   n.xdut.xsw.xfnn.nsg13_lv_nmos   1 )
set noise_devices = ( $noise_devices sw.xfpp/xfnp      n.xdut.xsw.xfpp.nsg13_lv_pmos   n.xdut.xsw.xfnp.nsg13_lv_pmos   1 )
set noise_devices = ( $noise_devices sw.xbpd           n.xdut.xsw.xbpd.nsg13_lv_nmos   n.xdut.xsw.xbpd.nsg13_lv_nmos   0 )
set noise_devices = ( $noise_devices sw.xorn           n.xdut.xsw.xorn.nsg13_lv_nmos   n.xdut.xsw.xorn.nsg13_lv_nmos   0 )
set noise_devices = ( $noise_devices sw.xorp           n.xdut.xsw.xorp.nsg13_lv_pmos   n.xdut.xsw.xorp.nsg13_lv_pmos   0 )
set noise_devices = ( $noise_devices sw.xprn           n.xdut.xsw.xprn.nsg13_lv_nmos   n.xdut.xsw.xprn.nsg13_lv_nmos   0 )
set noise_devices = ( $noise_devices sw.xprp           n.xdut.xsw.xprp.nsg13_lv_pmos   n.xdut.xsw.xprp.nsg13_lv_pmos   0 )
set noise_devices = ( $noise_devices cmfb.xnbp1/xnbn1  n.xdut.xcmf.xnbp1.nsg13_lv_nmos n.xdut.xcmf.xnbn1.nsg13_lv_nmos 1 )
set noise_devices = ( $noise_devices cmfb.xpbp1/xpbn1  n.xdut.xcmf.xpbp1.nsg13_lv_pmos n.xdut.xcmf.xpbn1.nsg13_lv_pmos 1 )
set noise_devices = ( $noise_devices cmfb.xntp1/xntn1  n.xdut.xcmf.xntp1.nsg13_lv_nmos n.xdut.xcmf.xntn1.nsg13_lv_nmos 1 )
set noise_devices = ( $noise_devices cmfb.xptp1/xptn1  n.xdut.xcmf.xptp1.nsg13_lv_pmos n.xdut.xcmf.xptn1.nsg13_lv_pmos 1 )
set noise_devices = ( $noise_devices cmfb.xnbp2/xnbn2  n.xdut.xcmf.xnbp2.nsg13_lv_nmos n.xdut.xcmf.xnbn2.nsg13_lv_nmos 1 )
set noise_devices = ( $noise_devices cmfb.xpbp2/xpbn2  n.xdut.xcmf.xpbp2.nsg13_lv_pmos n.xdut.xcmf.xpbn2.nsg13_lv_pmos 1 )
set noise_devices = ( $noise_devices cmfb.xntp2/xntn2  n.xdut.xcmf.xntp2.nsg13_lv_nmos n.xdut.xcmf.xntn2.nsg13_lv_nmos 1 )
set noise_devices = ( $noise_devices cmfb.xptp2/xptn2  n.xdut.xcmf.xptp2.nsg13_lv_pmos n.xdut.xcmf.xptn2.nsg13_lv_pmos 1 )
set noise_devices = ( $noise_devices cmfb.xrt          n.xdut.xcmf.xrt.nr1             n.xdut.xcmf.xrt.nr1             0 )
set noise_devices = ( $noise_devices cmfb.xrb          n.xdut.xcmf.xrb.nr1             n.xdut.xcmf.xrb.nr1             0 )
set noise_devices = ( $noise_devices refs.xrt1         n.xdut.xref.xrt1.nr1            n.xdut.xref.xrt1.nr1            0 )
set noise_devices = ( $noise_devices refs.xrt2         n.xdut.xref.xrt2.nr1            n.xdut.xref.xrt2.nr1            0 )
set noise_devices = ( $noise_devices refs.xrt3         n.xdut.xref.xrt3.nr1            n.xdut.xref.xrt3.nr1            0 )
set noise_devices = ( $noise_devices refs.xrb          n.xdut.xref.xrb.nr1             n.xdut.xref.xrb.nr1             0 )
set noise_devices = ( $noise_devices testmux.xtpn/xtnn n.xdut.xtm.xtpn.nsg13_lv_nmos   n.xdut.xtm.xtnn.nsg13_lv_nmos   1 )
set noise_devices = ( $noise_devices testmux.xtpp/xtnp n.xdut.xtm.xtpp.nsg13_lv_pmos   n.xdut.xtm.xtnp.nsg13_lv_pmos   1 )
set noise_devices = ( $noise_devices testmux.xtie      n.xdut.xtm.xtie.nsg13_lv_nmos   n.xdut.xtm.xtie.nsg13_lv_nmos   0 )
set noise_devices = ( $noise_devices nextstage.xsn     n.xldp.xsn.nsg13_lv_nmos        n.xldn.xsn.nsg13_lv_nmos        1 )
set noise_devices = ( $noise_devices nextstage.xsp     n.xldp.xsp.nsg13_lv_pmos        n.xldn.xsp.nsg13_lv_pmos        1 )
set noise_devices = ( $noise_devices nextstage.xrn     n.xldp.xrn.nsg13_lv_nmos        n.xldn.xrn.nsg13_lv_nmos        1 )
set noise_devices = ( $noise_devices nextstage.xrp     n.xldp.xrp.nsg13_lv_pmos        n.xldn.xrp.nsg13_lv_pmos        1 )
let group_count = $#noise_devices/4
set group_count = "$&group_count"
let listed_uv = 0
let index = 0
repeat $group_count
  let index = index + 1
  let field = 4*index - 2
  set one = "$&field"
  let field = 4*index - 1
  set two = "$&field"
  let field = 4*index
  set weight = "$&field"
  let listed_uv = listed_uv + 1e12*(density(onoise_{$noise_devices[$one]}) + $noise_devices[$weight]*density(onoise_{$noise_devices[$two]}))
end
let listed_uv = sqrt(listed_uv)
let previous = 1e9
foreach rank 1 2 3 4 5
  let best = -1
  set pick = 1
  let index = 0
  repeat $group_count
    let index = index + 1
    let field = 4*index - 2
    set one = "$&field"
    let field = 4*index - 1
    set two = "$&field"
    let field = 4*index
    set weight = "$&field"
    let value = 1e6*sqrt(density(onoise_{$noise_devices[$one]}) + $noise_devices[$weight]*density(onoise_{$noise_devices[$two]}))
    if value gt best & value lt previous
      let best = value
      let field = 4*index - 3
      set pick = "$&field"
    end
  end
  let previous = best
  echo "contribution $rank $noise_devices[$pick] $&best uV"
end
let ota_uv = {$integrated}.ota_uv
echo "contribution listed $&listed_uv uV of $&ota_uv uV"
.endc
.end
