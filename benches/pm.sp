* pm: differential and common-mode loop phase margins
* ------------------------------------------------------------------------------
* pm.sp: loop gains of the settled hold and track states
* ------------------------------------------------------------------------------
* Each loop is broken at the OTA outputs and measured by voltage and current
* injection, combined as T = (Tv*Ti - 1)/(Tv + Ti + 2), which is exact for any
* loading at the break. The differential loop is judged in hold, with the
* next stage and then with the test pad on OUTP. The common-mode loop is judged
* in both hold states and in track, where its load is smallest, and the worst
* margin is reported.

.include lib/loop.spice

.control
set num_threads=1

* The operating points start with gmin stepping, because a plain Newton start
* fails with the test pad selected. It is set again after each reset, except
* before the tied operating point of track (below).
option noopiter
save v(vdd) v(xdut.p1) v(tpad) v(outp) v(outn) v(otap) v(otan) v(gp) v(gn) v(cmctrl) i(vpp) i(vpn)

set dm_0 = 0
set dm_1 = 0
set cm_0 = 0
set cm_1 = 0
set cm_2 = 0

foreach state 0 1 2

* ---- State ----------------------------------------------------------------------
* 0: hold with the next stage, 1: hold with the test pad on OUTP, 2: track
  if $state = 1
    alterparam selp = 1
    reset
    option noopiter
  end
  if $state = 2
    alterparam selp = 0
    alterparam clkend = 1
    reset
    option noopiter
  end

* ---- Settled transient ----------------------------------------------------------
  tran 2n 4.5u 0 5n
  let last = length(time) - 1
  let stopped = time[last]
* A transient that stops at a clock edge is run once more with a 0.5 ns step.
  if stopped lt 4.49u
    echo "state $state settling transient stopped at $&stopped s, run again"
    tran 0.5n 4.5u 0 0.5n
    let last = length(time) - 1
    let stopped = time[last]
  end
  if stopped lt 4.49u
    echo "Error: state $state settling transient stopped at $&stopped s"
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
  echo "state $state settled gp $&settled_gp gn $&settled_gn cmctrl $&settled_cmctrl"
  echo "state $state settled outp $&settled_outp outn $&settled_outn"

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
* The tied operating point of track starts with plain Newton from the starts
* of the boost nodes, since the test pad is not selected there. Started with
* gmin stepping it failed at slow_1p08V_m40C, and the transient fallback then
* put both outputs at -9 mV (design note 36).
  if $state = 2
    alterparam boosttrack = 1
    reset
  end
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
      echo "state $state tied operating point failed, CMCTRL nudged"
    end
    if solved lt 1
      echo "Error: state $state tied operating point failed"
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
      echo "state $state tie slopes cm/cmctrl $slope_cc, dm/cmctrl $slope_dc, cm/dm $slope_cd, dm/dm $slope_dd"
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
  echo "state $state operating point outp $&v(outp) outn $&v(outn) after $step steps"
  echo "state $state tie correction cmctrl $tie_cm V, gp - gn $tie_dm V"
  if drift gt 2e-3
    echo "Error: state $state operating point is $&drift V from the settled transient"
    quit 1
  end
  if tie_moved gt 1e-3
    echo "Error: state $state ties moved $&tie_moved V from the settled transient"
    quit 1
  end
  let in_track = v(xdut.p1) gt 0.5*v(vdd)
  let track_expected = $state gt 1
  if in_track ne track_expected
    echo "Error: state $state operating point is in the wrong phase"
    quit 1
  end

* ---- Loop gains -----------------------------------------------------------------
* The N-side injection has the sign of the mode: -1 differential, +1 common.
  foreach sign -1 1

    if $state lt 2 | $sign gt 0
      alter vpp acmag = 1
      alter vpn acmag = $sign
      ac dec 20 10k 10g
      let tv = -(v(otap) + $sign*v(otan))/(v(outp) + $sign*v(outn))
      set voltplot = $curplot
      alter vpp acmag = 0
      alter vpn acmag = 0
      alter iip acmag = 1
      alter iin acmag = $sign
      ac dec 20 10k 10g
      alter iip acmag = 0
      alter iin acmag = 0
      let ti = -(i(vpp) + $sign*i(vpn))/(i(vpp) + $sign*i(vpn) + 2)
      let loop = ({$voltplot}.tv*ti - 1)/({$voltplot}.tv + ti + 2)
      let loop_db = db(loop)
      let loop_deg = 180/pi*cph(loop)
      let crossing = -1
      let phase = 0
      meas ac crossing when loop_db=0 fall=1
      if crossing lt 0
        echo "Error: state $state mode $sign loop gain never crosses 0 dB"
        quit 1
      end
      meas ac phase find loop_deg at=crossing
      let margin = 180 + phase
      let loop_mag = mag(loop)
      wrdata loop{$state}{$sign}.txt loop_mag loop_deg
      let dc_db = loop_db[0]
      echo "state $state mode $sign dc gain $&dc_db dB crossing $&crossing Hz margin $&margin deg"
      if $sign lt 0
        set dm_$state = "$&margin"
      else
        set cm_$state = "$&margin"
      end
    end
  end
end

* ---- Margins --------------------------------------------------------------------
let load_deg = $dm_0
let pad_deg = $dm_1
let cm_hold_deg = $cm_0
let cm_pad_deg = $cm_1
let cm_track_deg = $cm_2
let cm_deg = cm_hold_deg
if cm_pad_deg lt cm_deg
  let cm_deg = cm_pad_deg
end
if cm_track_deg lt cm_deg
  let cm_deg = cm_track_deg
end
echo "Netlist: schematic"
print load_deg
print pad_deg
print cm_hold_deg
print cm_pad_deg
print cm_track_deg
print cm_deg
.endc
.end
