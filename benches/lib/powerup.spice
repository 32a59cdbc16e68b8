* ------------------------------------------------------------------------------
* powerup.spice: supplies and bias ramped from 0 V
* ------------------------------------------------------------------------------
* Every transient starts from the operating point at zero supply, which has one
* solution at every corner. GP, GN and CMCTRL have no DC path in hold, so an
* operating point at full supply leaves them to gmin and often fails.

.param tramp = 200n
VSUP  VDD   0 pwl(0 0 {tramp} {vdd})
VBEN  VDDB  0 pwl(0 0 {tramp} {vdd})
IBIAS VDD   IBIAS pwl(0 0 {tramp} 10u)
