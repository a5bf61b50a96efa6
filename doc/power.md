# Supply power by block

Written by `make power` (bench/sweeps.tcl) on 2026-12-21 at commit 5ea4ac7, from `signoff sim signoff/readout.toml` with the power_blocks bench, which runs the power bench's transient (the whole readout on transistors at 9.88 MHz, C0 of 4.15 pF, the code of the linear balance at 5 MHz, the array's merged extraction) with each block on its own branch of vdd. vcm is the share drawn from the host's vcm pin at vdd/2, and the total is the power row's figure.

| | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| bias (mW) | 0.08 | 0.07 | 0.06 | 0.11 | 0.11 |
| drive_p (mW) | 3.66 | 3.09 | 2.37 | 4.85 | 4.72 |
| drive_n (mW) | 3.66 | 3.10 | 2.39 | 4.86 | 4.72 |
| array (mW) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| tia (mW) | 5.21 | 4.28 | 3.13 | 7.16 | 6.86 |
| peakdet (mW) | 0.12 | 0.10 | 0.08 | 0.16 | 0.15 |
| comparator (mW) | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 |
| vcm pin (mW) | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| Total (mW) | 12.74 | 10.64 | 8.02 | 17.14 | 16.57 |

