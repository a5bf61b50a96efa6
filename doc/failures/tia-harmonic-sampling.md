# The drivers' second harmonic at the sampling instant

With drive_p's input held still, both drivers carried 0.08 to 0.35 mV of second harmonic, yet the TIA output read 1.76 mV (tt) and 2.90 mV (ss_cold) at the comparator's sampling instant with C0 of 6.0 pF and the 18 kOhm feedback, against the project's 2 mV rows (drive_match). A resistive feedback of 27 kOhm with 0.65 pF, which the residual's offset cost called for, gave 0.91 to 4.5 mV at 6.0 pF over the four corners.

Cause: an even harmonic does not invert with the signal, so the two drivers' harmonics add at the TIA input. It is made in the output stages, inside each driver's loop, and reaches the comparator nearly at the phase that it samples. The design review worked this through on a one-pole and a two-stage driver: with a resistive feedback the comparator sees 0.8 to 1.0 of the harmonic's amplitude. Placing the feedback pole so that the TIA's lag at 10 MHz is twice its lag at 5 MHz only helps a harmonic made outside a loop.

Fix: the feedback is mostly capacitive, 112 kOhm with 0.85 pF, so that Cf sets |Zt| at both frequencies (29 to 36 kOhm at 5 MHz, 14 to 19 kOhm at 9.88 MHz) and the TIA's lag is near 90 degrees beyond its inversion. The sampling instant then falls near the harmonic's zero: 0.09 to 0.39 mV at 3.0 pF and 0.34 to 0.90 mV at 6.0 pF (drive_match at the four corners, the present op-amps). |Zt| at 5 MHz doubles, which halves the cost of the comparator's offset, and the loop margin is 96 to 99 degrees (tia_loop).
