* ------------------------------------------------------------------------------
* powerup.spice: supplies and bias ramped from 0 V
* ------------------------------------------------------------------------------
* Every transient starts from the operating point at zero supply, which has one
* solution at every corner. GP, GN and CMCTRL have no DC path in hold, so an
* operating point at full supply leaves them to gmin and often fails. The DC
* values are the full ones, for the tied operating points after a transient.

.param tramp = 200n
VSUP  VDD   0 dc {vdd} pwl(0 0 {tramp} {vdd})
VBEN  VDDB  0 dc {vdd} pwl(0 0 {tramp} {vdd})
IBIAS VDD   IBIAS dc 10u pwl(0 0 {tramp} 10u)
