# Clock margin and sine input

Written by `make margins` (bench/sweeps.tcl) on 2026-12-21 at commit 5cb3346, from `signoff sim signoff/readout.toml` with the clock_margin and sine_input benches. Both simulate the whole readout on transistors, every block from its schematic and the array from its merged extraction. The corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, res and cap high), ss_cold (1.62 V, 0 C, res and cap high) and ff (1.98 V, 0 C, res and cap low).

## Clock margin

The comparator clock, reset release included, is moved by the shift from the delay that the calibration computes at each corner and C0 from the drive_p, TIA and filter lags at 5 MHz. The residual is then measured as in the residual bench, at 9.88 MHz with the motional branch removed. No offset is added at vref, except in the rows that add the offset row's bound of 10 mV with each sign. The balance is the fractional code at which the linear circuit's sampled level crosses zero at the same clock instant (operating point and AC at 5 MHz, as in the cal bench), so its move shows how far the shift is from changing the code. Changes are taken against the computed delay at the same corner, C0 and offset.

| Corner | C0 (pF) | Offset (mV) | Shift (ns) | Clock delay (ns) | Code | Code change | Balance (code) | Balance move (steps) | Clocks | Residual (fF) | In-phase (uS) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.00 | 0 | -5 | 19.33 | 11 | 0 | 11.957 | +0.031 | 23 | +16.0 | -0.28 |
| tt | 3.00 | 0 | 0 | 24.33 | 11 | 0 | 11.926 | +0.000 | 23 | +16.0 | -0.28 |
| tt | 3.00 | 0 | +5 | 29.33 | 11 | 0 | 11.895 | -0.031 | 23 | +16.0 | -0.28 |
| tt | 4.15 | 0 | -5 | 19.34 | 40 | 0 | 40.581 | +0.039 | 23 | -0.2 | -0.54 |
| tt | 4.15 | 0 | 0 | 24.34 | 40 | 0 | 40.542 | +0.000 | 23 | -0.2 | -0.54 |
| tt | 4.15 | 0 | +5 | 29.34 | 40 | 0 | 40.502 | -0.040 | 23 | -0.2 | -0.54 |
| tt | 6.00 | 0 | -5 | 19.35 | 86 | 0 | 86.649 | +0.063 | 23 | -0.3 | -1.24 |
| tt | 6.00 | 0 | 0 | 24.35 | 86 | 0 | 86.586 | +0.000 | 23 | -0.3 | -1.24 |
| tt | 6.00 | 0 | +5 | 29.35 | 86 | 0 | 86.523 | -0.063 | 23 | -0.3 | -1.24 |
| tt | 4.15 | 0 | -10 | 14.34 | 40 | 0 | 40.623 | +0.081 | 23 | -0.2 | -0.54 |
| tt | 4.15 | 0 | +10 | 34.34 | 40 | 0 | 40.461 | -0.081 | 23 | -0.2 | -0.54 |
| tt | 4.15 | +10 | -5 | 19.34 | 41 | 0 | 41.700 | +0.052 | 23 | -40.4 | -0.51 |
| tt | 4.15 | +10 | 0 | 24.34 | 41 | 0 | 41.648 | +0.000 | 23 | -40.4 | -0.51 |
| tt | 4.15 | +10 | +5 | 29.34 | 41 | 0 | 41.624 | -0.024 | 23 | -40.4 | -0.51 |
| tt | 4.15 | -10 | -5 | 19.34 | 39 | 0 | 39.454 | +0.028 | 23 | +39.3 | -0.59 |
| tt | 4.15 | -10 | 0 | 24.34 | 39 | 0 | 39.426 | +0.000 | 23 | +39.3 | -0.59 |
| tt | 4.15 | -10 | +5 | 29.34 | 39 | 0 | 39.370 | -0.056 | 23 | +39.3 | -0.59 |
| ss_cold | 3.00 | 0 | -5 | 24.78 | 1 | 0 | 1.579 | +0.004 | 23 | +7.1 | +0.41 |
| ss_cold | 3.00 | 0 | 0 | 29.78 | 1 | 0 | 1.575 | +0.000 | 23 | +7.1 | +0.41 |
| ss_cold | 3.00 | 0 | +5 | 34.78 | 1 | 0 | 1.568 | -0.007 | 23 | +7.1 | +0.41 |
| ss_cold | 4.15 | 0 | -5 | 24.79 | 26 | 0 | 26.327 | +0.029 | 23 | -7.1 | -0.46 |
| ss_cold | 4.15 | 0 | 0 | 29.79 | 26 | 0 | 26.298 | +0.000 | 23 | -7.1 | -0.46 |
| ss_cold | 4.15 | 0 | +5 | 34.79 | 26 | 0 | 26.265 | -0.033 | 23 | -7.1 | -0.46 |
| ss_cold | 6.00 | 0 | -5 | 24.80 | 65 | 0 | 66.135 | +0.079 | 23 | +26.3 | -2.32 |
| ss_cold | 6.00 | 0 | 0 | 29.80 | 65 | 0 | 66.056 | +0.000 | 23 | +26.3 | -2.32 |
| ss_cold | 6.00 | 0 | +5 | 34.80 | 66 | +1 | 65.974 | -0.082 | 23 | -20.3 | -2.28 |
| ss_cold | 4.15 | 0 | -10 | 19.79 | 26 | 0 | 26.355 | +0.057 | 23 | -7.1 | -0.46 |
| ss_cold | 4.15 | 0 | +10 | 39.79 | 26 | 0 | 26.229 | -0.069 | 23 | -7.1 | -0.46 |
| ss_cold | 4.15 | +10 | -5 | 24.79 | 27 | 0 | 27.242 | +0.041 | 23 | -53.6 | -0.50 |
| ss_cold | 4.15 | +10 | 0 | 29.79 | 27 | 0 | 27.201 | +0.000 | 23 | -53.6 | -0.50 |
| ss_cold | 4.15 | +10 | +5 | 34.79 | 27 | 0 | 27.180 | -0.021 | 23 | -53.6 | -0.50 |
| ss_cold | 4.15 | -10 | -5 | 24.79 | 25 | 0 | 25.412 | +0.018 | 23 | +39.5 | -0.48 |
| ss_cold | 4.15 | -10 | 0 | 29.79 | 25 | 0 | 25.394 | +0.000 | 23 | +39.5 | -0.48 |
| ss_cold | 4.15 | -10 | +5 | 34.79 | 25 | 0 | 25.350 | -0.044 | 23 | +39.5 | -0.48 |

- With the computed delay, the largest residual is 26.3 fF with no offset and 53.6 fF with the 10 mV bound at vref.
- With the clock 5 ns early or late, the code changes by at most 1, the balance moves by at most 0.082 step, and the largest residual is 26.3 fF with no offset and 53.6 fF with the 10 mV bound at vref.
- With the clock 10 ns early or late, no code changes, the balance moves by at most 0.081 step, and the largest residual is 7.1 fF with no offset.

## Sine input

The sine pin feeds drive_p's input divider (two 1.0 kOhm res_high_po to vcm) and drive_n's 778 ohm R1 to its virtual ground in parallel. The bench takes v(sine) over the current that the fixture's 50 ohm source delivers into the pin, at codes 0 and 127 with C0 of 4.15 pF and the resonator connected. The table gives the lower of the two codes' figures and the higher source voltage. The fixture holds no pad capacitance on the sine pin.

| Corner | Re Z at 5 MHz (ohm) | Magnitude at 5 MHz (ohm) | Re Z at 9.88 MHz (ohm) | Magnitude at 9.88 MHz (ohm) | Source for 0.5 V at the pin (mV peak) | Pin from 0.5 V at the source (mV peak) |
|---|---|---|---|---|---|---|
| tt | 563.6 | 563.6 | 563.4 | 563.5 | 544.4 | 459.3 |
| ss | 641.0 | 641.0 | 640.9 | 641.0 | 539.0 | 463.8 |
| ss_cold | 612.9 | 612.9 | 612.8 | 613.0 | 540.8 | 462.3 |
| ff | 491.3 | 491.3 | 491.1 | 491.1 | 550.9 | 453.8 |

Codes 0 and 127 differ by at most 0.48 ohm. For 0.5 V peak at the pin, the host must supply 551 mV peak (open circuit) behind 50 ohm, the most over the corners (ff), and about 1.02 mA peak flows into the pin. The project's benches put 0.5 V peak at the source, so their pin sees 454 to 464 mV peak.

