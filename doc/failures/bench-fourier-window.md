# False second harmonic from the Fourier window and the motional branch

The first large-signal runs of the drive benches read 0.2 mV of second harmonic on every node that sits near 0.9 V, and about 1.4 mV at the TIA output with ideal drivers.

Cause: two faults of the measurement.

- The window of two periods held N + 1 samples, so the DC level of 0.9 V leaked 2/N of itself into each cosine term, 0.22 mV with a 50 ps step.
- The sine started at full amplitude at t = 0, which rang the motional branch at its resonance near 9.88 MHz. With a decay time of 1.6 us the ringing was still there at 1 us, next to the 10 MHz bin.

Fix: drive_match drops the last sample of the window, subtracts the mean before the sums, and starts the sine under a 0.6 us raised-cosine envelope. With ideal drivers the TIA output then carries 0.6 mV of second harmonic, all from the array (the switches' nonlinear resistance and the vcm ripple).
