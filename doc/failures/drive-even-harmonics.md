# Second harmonics of the two drivers add at the TIA input

Both drivers have a class-A output stage (an nMOS common source against a 0.96 mA pMOS source). At tt with 0.5 V peak at the sine port the second harmonic is 2.15 mV on drv and 1.89 mV on drv_n, and the two are within 26 degrees of each other in phase.

Cause: an even harmonic does not invert with the signal, so the antiphase driver produces it with the same sign as the in-phase one. The array then adds its second-harmonic current to that of C0 instead of cancelling it. With C0 of 6 pF this is about 2.9 uA at 19.76 MHz into the TIA, against a motional current of about 12.8 uA at resonance.

Status: partly fixed. It biased the calibration by one step at tt with 6.0 pF and at ss_cold with 4.15 pF. Both output stages are now class AB, which took drive_n's harmonic to 0.1 to 0.3 mV. drive_p's remains near 0.5 to 1.1 mV, for the reason in the note "drive_p's second harmonic comes from its input common mode".
