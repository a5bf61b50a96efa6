# Resistive drive networks could not meet the noise aim and the sine pins together

drive_p's four 1.0 kOhm resistors gave 2.43 pA/rtHz at the TIA input at ss, more than drive_p's whole budget of 2.0, and drive_n's R1 and R2 gave 1.48 (noise_breakdown at ss, schematic). At the same time sine_input at ff read 382 ohm on sine and 441 ohm on sine_n, under the 400 ohm that holds the host to 1.25 mA peak.

Cause: sine_n sees drive_p's xrd2 and xr1 in parallel, and sine sees xrd1 in parallel with drive_n's R1. res_high_po falls to 0.88 of nominal at ff, so the pins need about 910 ohm in every element. A resistive network's noise at the output grows with its value, and drive_p's alone would have stayed near 2.3 pA/rtHz at ss.

Fix: every element is now a res_high_po in parallel with a MIM capacitor, and both branches of each ratio share one time constant, so the gain is exact at every frequency. The capacitors set the gain and the magnitude that the pins see, and each resistor's noise reaches the output divided by 1 + (wRC)^2.

- A first trial with 3.9 kOhm and 17.5 pF (wRC near 4.2 at 9.88 MHz) left 0.86 pA/rtHz for drive_p's network and 0.60 for drive_n's (noise_breakdown's deck at ss, schematic).
- With 8.0 kOhm and 17.2 pF (wRC of 8.6 at tt) they give 0.62 and 0.43 at ss (noise_breakdown). The pins read 412 ohm at ss and ss_cold, 463 at tt and 524 at ff (sine_input, schematic), so cap high now sets the limit.

The networks take 164 MIM units, about 104 pF and 0.05 mm2, and 160 res_high_po units of 217 um.
