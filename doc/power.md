# Supply power by block

Written by `make power` (bench/sweeps.tcl) on 2026-12-21 at commit 86978cc, from `signoff sim signoff/readout.toml` with the power_blocks bench, which runs the power bench's transient (the whole readout on transistors at 9.88 MHz, C0 of 4.15 pF, the code of the linear balance at 5 MHz, the array's merged extraction) with each block on its own branch of vdd. vcm is the share drawn from the host's vcm pin at vdd/2, and the total is the power row's figure.

| | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| bias (mW) | 0.08 | 0.07 | 0.06 | 0.11 | 0.11 |
| drive_p (mW) | 3.72 | 3.15 | 2.43 | 4.92 | 4.79 |
| drive_n (mW) | 3.71 | 3.14 | 2.43 | 4.91 | 4.78 |
| array (mW) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| tia (mW) | 6.07 | 5.06 | 3.68 | 8.20 | 8.05 |
| peakdet (mW) | 0.12 | 0.10 | 0.08 | 0.16 | 0.15 |
| comparator (mW) | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 |
| vcm pin (mW) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| Total (mW) | 13.71 | 11.53 | 8.68 | 18.30 | 17.88 |

