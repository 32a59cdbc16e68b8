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

* ---- Settled hold ---------------------------------------------------------------
tran 2n 4.5u
let last = length(time) - 1
let settled_gp = v(gp)[last]
let settled_gn = v(gn)[last]
let settled_cmctrl = v(cmctrl)[last]
let settled_outp = v(outp)[last]
let settled_outn = v(outn)[last]
let settled_tpad = v(tpad)[last]
set tranplot = $curplot
echo "settled gp $&settled_gp gn $&settled_gn cmctrl $&settled_cmctrl"
echo "settled outp $&settled_outp outn $&settled_outn"

* ---- Tied operating point -------------------------------------------------------
* The ties take the vectors themselves, since a $& substitution keeps
* only six digits and the OTA gain turns that into millivolts.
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
let kelvin = $temp + 273.15
set opplot = $curplot
echo "operating point outp $&v(outp) outn $&v(outn)"
if drift gt 2e-3
  echo "Error: operating point is $&drift V from the settled transient"
  quit 1
end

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
noise v(outp,outn) vinp dec 20 1k 10g
let ota_uv = 1e6*onoise_total
let sampled_uv = 1e6*sqrt(2*boltz*{$opplot}.kelvin/({$acplot}.beta*{$acplot}.cs))
let total_uv = sqrt(ota_uv^2 + sampled_uv^2)
let beta = {$acplot}.beta
let cs_pf = 1e12*{$acplot}.cs
let gp_v = {$tranplot}.settled_gp
let gn_v = {$tranplot}.settled_gn
let cmctrl_v = {$tranplot}.settled_cmctrl
print gp_v
print gn_v
print cmctrl_v
print beta
print cs_pf
print ota_uv
print sampled_uv
print total_uv
.endc
.end
