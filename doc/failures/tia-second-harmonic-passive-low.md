# TIA second harmonic at the sampling instant at ss_passive_low

With Rf at 112 kOhm the TIA output carried 2.48 mV of second harmonic at the comparator's sampling instant with C0 of 6.0 pF at ss_passive_low, against 2 mV (drive_match, schematic). The earlier op-amp read 2.41 mV there with the same feedback, and the new one 2.94 mV with RZ at 740 ohm.

The harmonic is made in the drivers (0.10 mV on drv and 0.22 mV on drv_n at that corner) and reaches the output through |Zt| at 10 MHz, which is largest where the MIM is low. How much of it falls on the sampling instant depends on the TIA's phase at 10 MHz against its phase at 5 MHz, and Rf's share of the feedback sets that difference.

We doubled Rf to 215 kOhm (L = 215 um), which leaves the gain to Cf even more. The harmonic at the sampling instant is now 1.38 mV at ss_passive_low with 6.0 pF (1.78 mV with 161 kOhm), and -0.48 to 0.15 mV at the four corners. Rf's own noise fell from 0.39 to 0.28 pA/rtHz at ss (noise_breakdown). |Zt| at 5 MHz at ss moved from 30.6 to 30.5 kOhm and the lag at 5 MHz grew by 7 to 13 degrees over the corners and crossings (tia). The calibration takes its clock delay from its own lag runs, and it still ends on the balance (cal at tt).
