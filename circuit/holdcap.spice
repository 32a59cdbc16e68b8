* ------------------------------------------------------------------------------
* holdcap.spice: common-centroid hold capacitors with dummy ring
* ------------------------------------------------------------------------------
* Each side is eight 0.25 pF units. The units are placed in a 4 x 4 core
* (rows A B B A, B A A B, B A A B, A B B A, where A is the P side) inside a
* ring of twenty dummies with both plates on VSS. The top plate (PLUS) is on
* GP and GN, so the bottom plate, with its larger parasitic, is driven.

.subckt holdcap VSS XP XN GP GN

* ---- Core, row 1 ----------------------------------------------------------------
XC11 GP XP cap_cmim w=12.85u l=12.85u                        $ 0.25 pF unit, 2 pF a side
XC12 GN XN cap_cmim w=12.85u l=12.85u
XC13 GN XN cap_cmim w=12.85u l=12.85u
XC14 GP XP cap_cmim w=12.85u l=12.85u

* ---- Core, row 2 ----------------------------------------------------------------
XC21 GN XN cap_cmim w=12.85u l=12.85u
XC22 GP XP cap_cmim w=12.85u l=12.85u
XC23 GP XP cap_cmim w=12.85u l=12.85u
XC24 GN XN cap_cmim w=12.85u l=12.85u

* ---- Core, row 3 ----------------------------------------------------------------
XC31 GN XN cap_cmim w=12.85u l=12.85u
XC32 GP XP cap_cmim w=12.85u l=12.85u
XC33 GP XP cap_cmim w=12.85u l=12.85u
XC34 GN XN cap_cmim w=12.85u l=12.85u

* ---- Core, row 4 ----------------------------------------------------------------
XC41 GP XP cap_cmim w=12.85u l=12.85u
XC42 GN XN cap_cmim w=12.85u l=12.85u
XC43 GN XN cap_cmim w=12.85u l=12.85u
XC44 GP XP cap_cmim w=12.85u l=12.85u

* ---- Dummy ring -----------------------------------------------------------------
XD01 VSS VSS cap_cmim w=12.85u l=12.85u                      $ edge matching for the core
XD02 VSS VSS cap_cmim w=12.85u l=12.85u
XD03 VSS VSS cap_cmim w=12.85u l=12.85u
XD04 VSS VSS cap_cmim w=12.85u l=12.85u
XD05 VSS VSS cap_cmim w=12.85u l=12.85u
XD06 VSS VSS cap_cmim w=12.85u l=12.85u
XD07 VSS VSS cap_cmim w=12.85u l=12.85u
XD08 VSS VSS cap_cmim w=12.85u l=12.85u
XD09 VSS VSS cap_cmim w=12.85u l=12.85u
XD10 VSS VSS cap_cmim w=12.85u l=12.85u
XD11 VSS VSS cap_cmim w=12.85u l=12.85u
XD12 VSS VSS cap_cmim w=12.85u l=12.85u
XD13 VSS VSS cap_cmim w=12.85u l=12.85u
XD14 VSS VSS cap_cmim w=12.85u l=12.85u
XD15 VSS VSS cap_cmim w=12.85u l=12.85u
XD16 VSS VSS cap_cmim w=12.85u l=12.85u
XD17 VSS VSS cap_cmim w=12.85u l=12.85u
XD18 VSS VSS cap_cmim w=12.85u l=12.85u
XD19 VSS VSS cap_cmim w=12.85u l=12.85u
XD20 VSS VSS cap_cmim w=12.85u l=12.85u
.ends holdcap
