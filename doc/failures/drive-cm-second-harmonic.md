# drive_p's second harmonic comes from its input common mode

A class-AB output stage (M7 driven from x1 through CAB) cut the second harmonic of drive_n at tt from 0.73 to 0.16 mV, but left drive_p near 1 mV. Both amplifiers are the same cell, so the difference lies in drive_p's input, which follows the divided sine by 0.23 V.

Cause: the first stage's output resistance is set by the short pair (L = 0.35), and its gain is near 10. As the tail follows the input, M2's source-drain voltage swings by the same amount and its output resistance with it. The open-loop DC gain then moves with the input, and with it the dominant pole, which sits near 2 MHz. The phase of drive_p's loop gain at 5 MHz read -63, -70 and -73 degrees at input offsets of -0.5, 0 and +0.5 V (AC at each operating point, tt). The modulated error of about 1/30 of the signal makes a second harmonic in quadrature with the fundamental, which is the phase that counts at the comparator.

What was tried, at tt unless noted:

- An ideal tail current source lowered drv's second harmonic by about a tenth.
- Longer pairs at the same W/L (L = 0.5, 0.7, 1) gave 0.52, 0.41 and 0.38 mV, but the input capacitance on the 500 ohm feedback node took the phase margin to 50, 37 and 21 degrees, and L = 0.5 to 1 adds 80 to 125 mV to the pair's Vsg at ss_cold, where the tail already runs short.
- A pair twice as wide took the margin to 36 degrees.
- Cascodes on both sides, with gates bootstrapped from the tail, moved the phase at 5 MHz to -84 to -89 degrees and the second harmonic to 0.35 mV, but need about 0.2 V more between tail and x1 than the supply leaves at ff_hot_low (1.9 mV there) and at ss_cold (3.3 mV).
- Moving x1 0.1 V below d1 (lvt M6 with the first cut's mirror) took drv to 0.07 mV at tt, because M2 then keeps more voltage than M1. The wider mirror that ff_hot_low needs brings d1 back down to x1, and most of that gain is lost. A wider M6 (48 fingers) to lower x1 again gave 0.51 mV at tt and 0.15% compression at ff_hot_low.

Status: partly fixed. With the lvt M6, the wider mirror and the well bias, drv carries 0.46 to 1.12 mV at the four corners and 1.9 mV at ss_passive_low, where the tail keeps only 105 mV at the top of the swing. The TIA output carries 2.5 to 5.2 mV of second harmonic with C0 of 6.0 pF (7.5 mV at ss_passive_low), against 7.8 to 11 mV for the first cut, and at the comparator's sampling instant it reads 1.34 mV at most at the four corners and -4.4 mV at ss_passive_low (drive_match, schematic). The array's own switches add about 0.6 mV at tt with ideal drivers. A pair whose source does not follow the signal would remove the cause, and needs either a differential sine or more supply.
