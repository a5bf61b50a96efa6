# Input noise by block

Written by `make noise` (bench/sweeps.tcl) on 2026-12-21 at commit 86978cc, from `signoff sim signoff/readout.toml` with the noise_breakdown bench, which runs the noise bench's circuit (the whole readout on transistors with C0 of 4.15 pF, the pads, the code of the linear balance at 5 MHz, and the array's merged extraction) and writes ngspice's contribution of every device at 9.88 MHz. Each figure is referred to the TIA input and is the root of the summed powers of its devices. In each driver and in the TIA, pair is M1 and M2 of the op-amp, mirror M3 and M4, network the driver's own resistors and capacitors and feedback the TIA's Rf; other is the rest of the block. Flicker is the 1/f part of the same devices. Bench is the host's vcm source resistance, which the noise row counts too.

| Block or group | tt (pA/rtHz) | ss (pA/rtHz) | flicker at tt | flicker at ss |
|---|---|---|---|---|
| **drive_p** | 1.92 | 2.25 |  |  |
| drive_p network | 1.59 | 1.85 | 0.00 | 0.00 |
| drive_p pair | 0.76 | 0.93 | 0.15 | 0.15 |
| drive_p mirror | 0.50 | 0.59 | 0.02 | 0.02 |
| drive_p other | 0.56 | 0.65 | 0.02 | 0.02 |
| **drive_n** | 1.50 | 1.78 |  |  |
| drive_n network | 1.10 | 1.28 | 0.00 | 0.00 |
| drive_n pair | 0.73 | 0.90 | 0.15 | 0.15 |
| drive_n mirror | 0.48 | 0.57 | 0.02 | 0.02 |
| drive_n other | 0.54 | 0.63 | 0.02 | 0.02 |
| **array** | 0.21 | 0.42 |  |  |
| **tia** | 1.61 | 2.07 |  |  |
| tia pair | 1.29 | 1.65 | 0.23 | 0.26 |
| tia mirror | 0.38 | 0.50 | 0.01 | 0.01 |
| tia feedback | 0.27 | 0.28 | 0.00 | 0.00 |
| tia other | 0.84 | 1.10 | 0.05 | 0.06 |
| **bias** | 0.14 | 0.16 |  |  |
| **peakdet** | 0.00 | 0.00 |  |  |
| **comparator** | 0.01 | 0.02 |  |  |
| **bench** | 0.00 | 0.00 |  |  |
| **total** | 2.93 | 3.56 |  |  |

