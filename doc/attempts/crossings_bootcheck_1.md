# crossings (bootcheck at slow_bcsrc), attempt 1: a larger NMOS share in the rppd timer

## 1. Design

The short-track timer discharges 111 fF of cap_cmim through rppd and an NMOS at full gate drive (XTR1, XTRN in
circuit/clockgen.spice). At the slow crossings with bcs passives the rppd is 0.82 times its wcs value while the
input path's time constant follows the transistors, so the window holds fewer time constants and the healthy
error rises. A larger NMOS share makes the timer resistance follow the transistors. Two versions were run:

- about 2 kΩ of NMOS under 3.6 kΩ of rppd, at the grounded end (design note 27);
- 3.6 kΩ of rppd (w = 0.5 µm, l = 6.9 µm) over a 1/0.5 µm NMOS at full drive, on the circuit of commit 7395132.

## 2. Result

The first gave single-ended errors of 18.08 mV at slow_1p08V_m40C and 12.76 mV at slow_1p08V_85C (bootcheck on
the extracted switch, design note 27). The second was run as an exploration deck, outside signoff: the
bootcheck deck that signoff wrote for commit 7395132 (extracted switch and hold capacitors), stopped at 10.1 µs
after the first short-track sample, with the inputs held at +0.5 V and, in a second run, at mid-scale. Its
figure is the differential plate residual 1 ns after the p1e fall, full less mid-scale; on the committed timer
it reads 0.85 to 0.88 times the bench's bootstrap_error_mv (23.14 against 26.40 mV at slow_1p08V_m40C, 30.58
against 35.96 mV at slow_bcsrc_1p08V_m40C).

| Timer | slow, wcs, −40 °C | slow, wcs, 85 °C | slow, bcs, −40 °C | slow, bcs, 85 °C |
|---|---|---|---|---|
| Committed (5.8 kΩ rppd, 0.4 kΩ NMOS) | 23.14 mV, 2.04 ns | 23.53 mV, 2.12 ns | 30.58 mV, 1.70 ns | 30.46 mV, 1.75 ns |
| 3.6 kΩ rppd, 1/0.5 µm NMOS | 24.48 mV, 2.02 ns | 15.26 mV, 2.31 ns | 27.59 mV, 1.75 ns | 17.28 mV, 2.00 ns |

(window from the ARMB fall to the p1e fall)

## 3. Why the item stays open

The larger share halves the step from wcs to bcs passives (3.1 mV against 7.4 mV) but splits the two
temperatures by 9 mV: an NMOS at full gate drive has a resistance that rises by about half from −40 to 85 °C at
ss (the RC part of the full-drive timer of attempt 2 grew 52 %), while the input path's time constant rises by
about 4 % (the committed window grows 4 % at equal errors), because its devices run at a lower overdrive: the P
switch at 0.85 V with its body effect, XBPD at VCMI. The weak boost capacitor raises the error as much as 46 ps
less window would (2 % of it, at slow_1p08V_85C in the exploration deck), so neither split can be spent.
