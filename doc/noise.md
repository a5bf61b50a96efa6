# Input noise by block

Written by `make noise` (bench/sweeps.tcl) on 2026-12-21 at commit 5ea4ac7, from `signoff sim signoff/readout.toml` with the noise_breakdown bench, which runs the noise bench's circuit (the whole readout on transistors with C0 of 4.15 pF, the pads, the code of the linear balance at 5 MHz, and the array's merged extraction) and writes ngspice's contribution of every device at 9.88 MHz. Each figure is referred to the TIA input and is the root of the summed powers of its devices. In each driver and in the TIA, pair is M1 and M2 of the op-amp, mirror M3 and M4, network the driver's own resistors and capacitors and feedback the TIA's Rf; other is the rest of the block. Flicker is the 1/f part of the same devices. Bench is the host's vcm source resistance, which the noise row counts too.

| Block or group | tt (pA/rtHz) | ss (pA/rtHz) | flicker at tt | flicker at ss |
|---|---|---|---|---|
| **drive_p** | 2.81 | 3.30 |  |  |
| drive_p network | 2.09 | 2.43 | 0.00 | 0.00 |
| drive_p pair | 1.10 | 1.33 | 0.31 | 0.30 |
| drive_p mirror | 1.47 | 1.73 | 0.03 | 0.03 |
| drive_p other | 0.43 | 0.49 | 0.03 | 0.03 |
| **drive_n** | 2.22 | 2.61 |  |  |
| drive_n network | 1.28 | 1.48 | 0.00 | 0.00 |
| drive_n pair | 1.06 | 1.28 | 0.30 | 0.29 |
| drive_n mirror | 1.42 | 1.66 | 0.03 | 0.03 |
| drive_n other | 0.42 | 0.48 | 0.03 | 0.03 |
| **array** | 0.21 | 0.42 |  |  |
| **tia** | 3.59 | 4.38 |  |  |
| tia pair | 1.78 | 2.31 | 0.49 | 0.52 |
| tia mirror | 2.94 | 3.56 | 2.05 | 2.27 |
| tia feedback | 0.95 | 0.96 | 0.00 | 0.00 |
| tia other | 0.34 | 0.48 | 0.18 | 0.23 |
| **bias** | 0.92 | 1.00 |  |  |
| **peakdet** | 0.00 | 0.00 |  |  |
| **comparator** | 0.00 | 0.01 |  |  |
| **bench** | 0.00 | 0.00 |  |  |
| **total** | 5.16 | 6.17 |  |  |

