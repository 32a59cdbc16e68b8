* ------------------------------------------------------------------------------
* switches.spice: bottom-plate, flip, output-reset and plate-reset switches
* ------------------------------------------------------------------------------

.subckt switches VDD VSS XP XN GP GN OUTP OUTN VCMI P1E P1 P1B P2 P2B P0 P0B

* ---- Bottom-plate switches ------------------------------------------------------
* GP and GN are opened by p1e alone, so the sampling instant is set here and the
* charge injected later by the input switches has no path into the held charge.
XBPP  GP   P1E VCMI VSS sg13_lv_nmos w=10u l=0.13u ng=2      $ 150 ohm at VCMI on ss 1.08 V
XBPN  GN   P1E VCMI VSS sg13_lv_nmos w=10u l=0.13u ng=2
XBPD  GP   P1E GN   VSS sg13_lv_nmos w=16u l=0.13u ng=2      $ the input switches set most of the track time constant

* ---- Flip switches --------------------------------------------------------------
XFPN  XP   P2  OUTP VSS sg13_lv_nmos w=8u l=0.13u            $ 0.29 to 0.91 V range, pair needed
XFPP  XP   P2B OUTP VDD sg13_lv_pmos w=16u l=0.13u           $ flip pole near 70 MHz at slow, -40 C
XFNN  XN   P2  OUTN VSS sg13_lv_nmos w=8u l=0.13u
XFNP  XN   P2B OUTN VDD sg13_lv_pmos w=16u l=0.13u

* ---- Output reset ---------------------------------------------------------------
XORN  OUTP P1  OUTN VSS sg13_lv_nmos w=2u l=0.13u            $ zero differential at each hold start
XORP  OUTP P1B OUTN VDD sg13_lv_pmos w=4u l=0.13u

* ---- Plate reset ----------------------------------------------------------------
XPRN  XP   P0  XN   VSS sg13_lv_nmos w=2u l=0.13u            $ 2.5 ns pulse, 1 kohm is enough
XPRP  XP   P0B XN   VDD sg13_lv_pmos w=4u l=0.13u

* ---- Wiring estimates -----------------------------------------------------------
XWOP  OUTP VSS cparasitic c=200f                             $ output route to the next stage
XWON  OUTN VSS cparasitic c=200f
.ends switches
