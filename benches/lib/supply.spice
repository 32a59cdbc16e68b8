* ------------------------------------------------------------------------------
* supply.spice: steady supplies and bias
* ------------------------------------------------------------------------------

VSUP  VDD   0 {vdd}
VBEN  VDDB  0 {vdd}
IBIAS VDD   IBIAS 10u
