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
* fails with the test pad selected. It is set again after each reset.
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
  tran 2n 4.5u
  let last = length(time) - 1
  let settled_gp = v(gp)[last]
  let settled_gn = v(gn)[last]
  let settled_cmctrl = v(cmctrl)[last]
  let settled_outp = v(outp)[last]
  let settled_outn = v(outn)[last]
  let settled_tpad = v(tpad)[last]
  set tranplot = $curplot
  echo "state $state settled gp $&settled_gp gn $&settled_gn cmctrl $&settled_cmctrl"
  echo "state $state settled outp $&settled_outp outn $&settled_outn"

* ---- Tied operating point -------------------------------------------------------
* The OTA gain turns a tie error into an output error, so the ties take the
* vectors themselves (a $& substitution keeps only six digits), and the bench
* stops if the operating point strays from the transient by more than 2 mV.
  alter vtgp = settled_gp
  alter vtgn = settled_gn
  alter vtcm = settled_cmctrl
  alter vttp = settled_tpad
  alter rttp = 1
  op
  let drift = abs(v(outp) - {$tranplot}.settled_outp)
  let drift_n = abs(v(outn) - {$tranplot}.settled_outn)
  if drift_n gt drift
    let drift = drift_n
  end
  echo "state $state operating point outp $&v(outp) outn $&v(outn)"
  if drift gt 2e-3
    echo "Error: state $state operating point is $&drift V from the settled transient"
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
print load_deg
print pad_deg
print cm_hold_deg
print cm_pad_deg
print cm_track_deg
print cm_deg
.endc
.end
