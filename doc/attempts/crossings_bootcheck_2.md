# crossings (bootcheck at slow_bcsrc), attempt 2: an NMOS-only timer at reduced gate drive

## 1. Design

With the timer resistance all NMOS, the window is an NMOS resistance times cap_cmim, as the input path's time
constant is a switch resistance times cap_cmim, so both follow the passives alike. The gate drive sets the
NMOS's temperature coefficient, and three drives were run in place of XTR1 and XTRN (circuit of commit 7395132):

- full drive, gate on TDRV, 1/1.5 µm;
- 0.8 × VDD, from an rppd divider on TDRV (5 kΩ over 20 kΩ), 1/0.65 µm;
- 0.7 × VDD, from a divider of 7.5 kΩ over 17.5 kΩ, 1/0.4 µm.

Each NMOS had 0.26 kΩ of rppd in its source.

## 2. Result

The exploration deck of attempt 1 (plate residual, full less mid-scale, about 0.87 times the bench figure)
gave these errors, with the window from the ARMB fall to the p1e fall. None was resized to the committed
window, since each first run showed its defect.

| Gate drive | slow, wcs, −40 °C | slow, wcs, 85 °C | slow, bcs, −40 °C | slow, bcs, 85 °C |
|---|---|---|---|---|
| VDD | 9.99 mV, 2.43 ns | 2.20 mV, 3.23 ns | 9.58 mV, 2.16 ns | 2.14 mV, 2.85 ns |
| 0.8 × VDD | 6.22 mV, 2.65 ns | 2.78 mV, 3.12 ns | 5.72 mV, 2.35 ns | 2.54 mV, 2.77 ns |
| 0.7 × VDD | 2.08 mV, 3.15 ns | 1.73 mV, 3.33 ns | 1.94 mV, 2.80 ns | 1.67 mV, 2.95 ns |

At 0.7 × VDD the same timer gave 5.08 mV at typ_1p20V_25C (1.88 ns), 10.66 mV at fast_1p32V_85C (1.38 ns) and
6.40 mV at fast_1p32V_85C with wcs passives and 1.08 V (2.13 ns).

## 3. Why the item stays open

Every drive follows the passives: the bcs errors sit within 10 % of the wcs ones. At full drive the window
grows 33 % from −40 to 85 °C, at 0.8 × VDD 18 %, and only at 0.7 × VDD does it grow about 6 %, as the input
path does. At that drive the NMOS runs in saturation at a low overdrive, so its current follows the threshold
voltage and the supply much more than the bootstrapped switch does: the window is 2.28 times longer at slow than
at fast, and the fast part already reads five times the slow error. Shortened to the committed slow window, the
healthy part at fast_1p32V_85C would read above the slow corners (an estimate from these runs, not run), and
the threshold could not pass every healthy part at every corner.
