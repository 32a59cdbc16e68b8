* ------------------------------------------------------------------------------
* testmux.spice: hold-only test bus multiplexer and bus tie
* ------------------------------------------------------------------------------

.subckt testmux VDD VSS OUTP OUTN TEST SELP SELN P2

* ---- Select inputs --------------------------------------------------------------
XFSP  VSS SELP SELPF gate_filter
XFSN  VSS SELN SELNF gate_filter

* ---- Select decode --------------------------------------------------------------
XNP   VDD VSS SELPF P2    ENPB gate_nand2s                   $ OUTP on the bus in hold only; P2 rises fast
XIP   VDD VSS ENPB  ENP   gate_inv
XNN   VDD VSS SELNF P2    ENNB gate_nand2s                   $ P2 on the lower device, kicks ENNB less
XIN   VDD VSS ENNB  ENN   gate_inv
XNT   VDD VSS SELPF SELNF TIE  gate_nor2                     $ neither output selected

* ---- Transmission gates ---------------------------------------------------------
XTPN  OUTP ENP  TEST VSS sg13_lv_nmos w=10u l=0.13u          $ 100 ohm against 587 ohm and 30 pF
XTPP  OUTP ENPB TEST VDD sg13_lv_pmos w=20u l=0.13u
XTNN  OUTN ENN  TEST VSS sg13_lv_nmos w=10u l=0.13u
XTNP  OUTN ENNB TEST VDD sg13_lv_pmos w=20u l=0.13u

* ---- Bus tie --------------------------------------------------------------------
* The tie holds the bus at VSS in normal mode, because pad leakage from the I/O
* supply would otherwise float it above the core devices' rating.
XTIE  TEST TIE  VSS  VSS sg13_lv_nmos w=2u l=0.13u           $ sinks pad leakage

* ---- Edge-rate loads ------------------------------------------------------------
* The P2 edge kicks the enables beyond VDD through the decode gates, so each
* carries a small cap_cmim.
XKPB  ENPB VSS cap_cmim w=4u l=4u                            $ 24 fF
XKNB  ENNB VSS cap_cmim w=4u l=4u

* ---- Wiring estimates -----------------------------------------------------------
XWTB  TEST VSS cparasitic c=150f                             $ bus route to the pad, about 1 mm
.ends testmux
