* holdcap_ratio: plate-to-plate capacitance of the P side over the N side
* ------------------------------------------------------------------------------
* holdcap_ratio.sp: capacitance ratio of the two hold capacitors at 1 MHz
* ------------------------------------------------------------------------------

* ---- Two copies, each driven on one side ----------------------------------------
* Every net but the driven bottom plate is at AC ground, so the current into
* the top-plate source is the plate-to-plate capacitance alone.
XP 0 DRIVEP 0 SENSEP 0 holdcap
XN 0 0 DRIVEN 0 SENSEN holdcap

VDRIVEP DRIVEP 0 dc 0.6 ac 1
VSENSEP SENSEP 0 dc 0.3
VDRIVEN DRIVEN 0 dc 0.6 ac 1
VSENSEN SENSEN 0 dc 0.3

.control
set num_threads=1
ac lin 1 1meg 1meg
let cap_p = abs(i(vsensep))/(2*pi*1e6)
let cap_n = abs(i(vsensen))/(2*pi*1e6)
let cap_p_pf = cap_p*1e12
let cap_n_pf = cap_n*1e12
let ratio = cap_p/cap_n
print cap_p_pf cap_n_pf
print ratio
.endc
.end
