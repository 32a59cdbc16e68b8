# crossings (bootcheck at slow_bcsrc), attempt 3: a current from IBIAS into cap_cmim

## 1. Design

The timer node is discharged by a copy of the OTA's folding sink, so the window is cap_cmim times a voltage
over a current that the tester sets, and it follows neither rppd nor the transistors' corner. The circuit
(in place of XTC, XTR1, XTRN, XTIN and XTIP of circuit/clockgen.spice on commit 7395132, with IBIAS and VBNC
brought to the clock generator and VBNC out of the OTA):

    XTC   TRC    VSS    cap_cmim w=5.8u l=5.8u
    XTS   TRC    TDRV   TSW VSS sg13_lv_nmos w=2u l=0.13u     (steers the sink from VDD to the timer node)
    XTV   VDD    ARMB   TSW VSS sg13_lv_nmos w=2u l=0.13u
    XTKE  TSW    SHORTF TSC VSS sg13_lv_nmos w=4u l=0.13u     (sink on in short mode only)
    XTKC  TSC    VBNC   TSK VSS sg13_lv_nmos w=88u l=1u ng=18 (cascode at the OTA's 0.5 uA/um)
    XTK   TSK    IBIAS  VSS VSS sg13_lv_nmos w=44u l=1u ng=9  (sink at the OTA's 1 uA/um, 44 uA)
    XTRN  TRC    TDRV   VSS VSS sg13_lv_nmos w=0.3u l=4u      (shortens the window at fast)
    XTIN  TRIP   TRC    VSS VSS sg13_lv_nmos w=2u l=0.4u
    XTIP  TRIP   TRC    VDD VDD sg13_lv_pmos w=4u l=0.4u      (trip point with a small temperature slope)

The cascode keeps the sink at the OTA sinks' drain voltage. Without it, a 14/1 µm sink at 0.8 V of drain drew
29.5 µA at −40 °C and 25.6 µA at 85 °C where 14 µA was copied (DC runs at ss), since the diode sits at 0.37 V in
weak inversion. The short-mode switch sits at the cascode's drain: in the sink's source it degenerated the
sink, and moving it changed the ratio of the hot to the cold error from 1.11 to 1.06 in the exploration deck.

## 2. Result

`signoff sim` of bootcheck on this circuit with the extracted switch (bootstrap_error_mv):

| Part | slow_1p08V_m40C | slow_1p08V_85C | slow_bcsrc_1p08V_m40C | slow_bcsrc_1p08V_85C | fast_1p32V_85C |
|---|---|---|---|---|---|
| Healthy | 30.39 | 29.39 | 28.08 | 26.91 | 3.30 |
| Both boost capacitors halved | 35.25 | 32.33 | | | |

At typ_1p20V_25C the run stopped at 10.0017 µs with "timestep too small" in the bench's clock buffer; it was
not isolated, since the design was not kept. The exploration deck gave windows (end of p0s to the p1e fall) of
1.72 and 1.83 ns at the slow corners, 1.70 ns at fast_1p32V_85C and 1.86 ns at fast with wcs passives and
1.32 V, the longest corner of this timer.

So the passives no longer raise the healthy error (bcs reads below wcs), and a threshold of about 31.4 mV would
lie between the healthy parts (at most 30.39 mV) and the weak part (at least 32.33 mV). Eight fixed-seed
mismatch samples of the healthy part at slow_1p08V_m40C
(`signoff sim signoff/records/bootcheck_records.toml bootcheck --corner slow_1p08V_m40C`), however, read 28.80,
31.88, 28.96, 27.67, 28.21, 30.59, 32.35 and 33.71 mV (σ 2.2 mV), against 25.15 to 27.27 mV (σ about 0.7 mV)
for the committed timer with the same seeds, and three of the eight lie above that threshold.

## 3. Why the item stays open

The sink copies IBIAS through the OTA's reference diode XMB, 10 µm² in weak inversion, and the sink's own 44
µm². Their threshold mismatch, about 1.4 mV σ, moves the current by about 5 % σ; a 1.4 mV offset on the sink's
gate moved the error by 5.7 % in the exploration deck, while the healthy and weak errors differ by about 10 %.
A larger reference diode would change the OTA's bias. The window would have to be timed by a replica of the
input path itself, a bootstrapped switch into a hold-size cap_cmim at the input's common mode, which this
clock generator does not have.
