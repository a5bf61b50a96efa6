# The pair's input capacitance on resistive networks

With the resistive networks, the pair's input capacitance sits on about 300 ohm at inn and makes a pole in each driver's feedback factor.

- The first resistive trial (900 um pair, no compensation) kept 61.2 deg for drive_p and 52.1 deg for drive_n at ff (drive_loop, schematic). drive_n's 0.18 pF lead adds to the pair's capacitance there.
- 1.0 pF across drive_p's xr2 and xrd1 and across drive_n's R2 raised ff to 74.5 and 67.4 deg. In drive_n that capacitor lags drv_n, and with 1.4 pF and the old lead drive_n lagged drive_p by 4.4 deg at ss_cold (drive_match, schematic).
- With xlead sized to keep the old lead on top of it, drv_n led drv by 0.5 deg as before, but drive_n's gain over drive_p's changed by 0.42% from 5 to 9.88 MHz at ss_cold (drive_match, schematic, 1500 um pair, 21k unit).

Cause: in drive_p the capacitor across xrd1 keeps the gain at exactly +1, so a capacitor across xr2 flattens the feedback factor and leaves the signal alone. In drive_n a flat feedback factor needs R2 C2 = R1 (C1 + Cin), which lags drv_n by w R1 Cin. With R1 C1 = R2 C2, drive_n keeps a feedback pole from Cin on R1 || R2. A fully compensated drive_p has none, and the two closed-loop gains then part in magnitude as the frequency rises.

Fix:

- drive_p's xc2 and xcd1 are 0.26 pF, a fraction of the pair's capacitance, so that drive_p keeps most of the same pole. With 0, 0.35 and 0.7 pF the gain ratio changed by -0.086 to -0.047%, -0.018 to +0.022% and +0.051 to +0.092% at ss_cold over C0 of 3.0 and 6.0 pF (drive_match, 1500 um pair, 15.1k unit).
- drive_n's unit is 15.9k, which brings R1 || R2 (306 ohm) near drive_p's 292 ohm. The 21k unit left 0.156% at ss_cold (drive_match).
- drive_n keeps 0.97 pF across R2 (xc2) with xlead matched to it. Without xc2 and with the old lead, drive_n kept 57.3 deg at ff (drive_loop).
- RZ is about 330 ohm. With 460 ohm its zero lifted the loop gain past the crossing, and drive_p kept 56.5 deg at ff against 71.6 deg with 330 ohm (drive_loop, 1500 um pair).
- CC is 5.0 pF, since 4.6 pF left 62.9 deg at ss_passive_low (drive_loop).

Status: both drivers keep 66.6 deg or more at every corner and crossing. The gain ratio changes by 0.051% at most and the lags differ by 0.076 deg at most at the corners, ff_hot_low and the crossings (drive_loop and drive_match, schematic).
