# Second harmonic after the output stage gave current to the tail

With the resistive networks, cutting M7 from 1.18 to 0.89 mA with the tail unchanged saved 0.5 mW per driver but raised the second harmonic on drv at ss_cold with 6.0 pF from 0.27 to 0.34 mV, over the 0.3 mV aim (drive_match, schematic). With 0.95 mA in the output stage and 1.07 mA in the tail, drv read 0.29 mV and drv_n 0.28 mV there.

Cause: each output drives its feedback resistor to a virtual ground, about 0.8 mA peak at 0.5 V, nearly as much as the output stage's rest current, and the loop gain at 10 MHz is only about 7 at ss_cold. drv_n's share grows as drive_n's unit falls, and with a 15.1k unit and CAB at 4.6 pF it read 0.43 mV (drive_match at ss_cold).

Fix: CAB is larger, so that M7 follows x1 nearly in full.

- At ss_cold with 6.0 pF, drv_n read 0.247 mV with 7.2 pF and 0.222 mV with 9.8 pF (drive_match, 1500 um pair, 21k unit).
- In the present cell 12.8 pF takes drv_n from 0.278 to 0.258 mV there. It turns the TIA's second harmonic at the sampling instant from -1.39 to -1.53 mV at ff_hot_low (drive_match).

Status: drv reads 0.21 mV and drv_n 0.26 mV at most at every corner, ff_hot_low and the crossings, and the sampling instant -1.53 mV at most (drive_match, schematic). The ff_passive_high crossing also runs ff_hot_low's 1.62 V and 85 C on its high passives, where drv_n reads 0.29 mV.

Later, with the capacitive TIA, the sampled harmonic at ff, 1.62 V, 85 C missed its 2 mV bound at 6.0 pF (failure note "Second harmonic at ff, 1.62 V, 85 C"), and M6 was widened to 32 fingers. drv and drv_n then read up to 0.25 and 0.32 mV at ss_cold, but their sum samples at most 1.0 mV at every corner and crossing (drive_match).
