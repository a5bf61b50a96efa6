# Second harmonic at ff, 1.62 V, 85 C

With the capacitive TIA merged, `make crossings` read the second harmonic at the comparator's sampling instant at -2.22 mV with 6.0 pF at ff_hot_low, against the 2 mV bound of row harmonic_sample_6p0. The four corners held (-1.36 mV at ss).

Cause: drv and drv_n each carried about 0.2 mV of second harmonic there, and the TIA, whose gain at 10 MHz Cf now sets, gives about 21 kOhm to it. Splitting the TIA input current at 10 MHz showed 46 nA through C0 and 59 nA through the array from the drivers' harmonics, sampled as -0.95 and -1.20 mV, and only -0.10 mV from the rest (a copy of the drive_match deck at ff_hot_low). M6, 21 fingers at 9 uA/um, had less gm than the part of M7 that CAB drives, so the push and pull halves did not cancel.

Trials, each drive_match at ff_hot_low with 6.0 pF:

- RAB of 52 or 104 kOhm in place of 21: -2.22 mV. The previous RAB of 520 kOhm to pbias read -2.40 mV.
- Output stage at 1.3 and 1.5 times its current (M7 and M6 scaled together): -1.91 and -1.70 mV, for 0.6 and 1.0 mW more per driver.
- Miller capacitor of 4.3 pF in place of 5.0: -2.14 mV.
- MB and M7 at twice the width, the same current: -2.67 mV.
- M6 of 27 fingers: -1.20 mV, and up to -1.47 mV at ff with res and cap high at 1.62 V, 85 C.
- M6 of 32 fingers: -0.66 mV.

Fix: M6 has 32 fingers. The sampled harmonic is within 1.0 mV at the four corners and the three crossings, and -1.24 mV at ff with res and cap high at 1.62 V and 85 C (drive_match through bench/crossings.toml). drv sits 14 mV under vcm at ff_hot_low, against 6 mV before, and the drivers keep 69.0 deg of phase margin (drive_loop).
