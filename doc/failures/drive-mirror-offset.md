# Degenerated mirror lifted d1 above x1

With 363 ohm under each side of the mirror and the first cut's lvt M6 (5/0.15 um, 28 fingers), d1 sat 0.15 V above x1 at tt and 0.25 V above it at ff_hot_low, and drv carried -23 and -68 mV of offset (drive_loop's circuit at its operating point, schematic). 526 ohm gave -36 and -147 mV and left M1 with 111 mV at ff_hot_low.

Cause: the difference between the mirror's gate and M6's gate appears at the input divided by the first stage's gain, only 7 to 13 here, and at drv multiplied by the noise gain of 2.

What was tried: a regular-Vt M6 (nfet_01v8, 5/0.15 um, 20 fingers) lifted x1 to 0.75 V at tt. The offset fell to -7 mV at tt and -38 mV at ff_hot_low, but the second harmonic at tt with 6.0 pF rose to 0.48 mV on drv and 0.55 mV on drv_n, and to -5.6 mV at the sampling instant (drive_match's deck at tt, schematic).

Fix: the mirror is 6/1 um over a res_high_po in each source, which puts d1 at 0.67 V at tt, and M6 is lvt, 5/0.25 um. With the capacitive networks the mirror had 48 fingers over 214 ohm and M6 28 fingers, and x1 stayed within 31 mV of d1 and drv's offset within 7 mV at every corner and crossing (drive_loop's circuit at its operating point).

With the resistive networks the tail grew to 1.07 mA at tt and the output stage fell to 0.95 mA:

- The mirror is 60 fingers over 171 ohm, the same drop at the larger current. 283 ohm under 96 fingers cut the mirror side's noise power by 30% but put drv's offset at -16 mV at ff_hot_low (drive_loop's circuit at its operating point).
- M6 has 21 fingers. 22 fingers left -7.2 mV at ff_hot_low.

x1 now stays within 27 mV of d1, and drv's offset runs from -6.3 mV at ff_hot_low to +3.6 mV at ss_cold (drive_loop's circuit at its operating point, schematic).
