# Tian probe read the loop gain inverted

The first version of the drive_loop probe placed the voltage source with its + terminal on the op-amp output and injected the test current into that side. On a test loop with a known answer (60 dB, poles at 1 MHz and 100 MHz, 18 degrees of margin by hand) it returned -6 dB at low frequency, a phase of -180 degrees and a crossing at 201 MHz.

Cause: the formula T = -1/(1 - 1/(2(Iu Vv - Vu Iv) + Vu + Iv)) assumes that the probe current is measured flowing from the feedback side into the driving side, and that the current run injects into the feedback side.

Fix: the probe is `vprobe fb out` with the current source injecting into fb, and Vx is taken at fb. The test loop then gives 60 dB, a crossing at 308 MHz and 18.2 degrees. The bench keeps a comment on the orientation.
