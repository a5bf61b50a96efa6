# Clock margin and sine input

Written by `make margins` (bench/sweeps.tcl) on 2026-12-20 at commit 99e1776, from `signoff sim signoff/readout.toml` with the clock_margin and sine_input benches. Both simulate the whole readout on transistors, every block from its schematic and the array from its merged extraction. The corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, res and cap high), ss_cold (1.62 V, 0 C, res and cap high) and ff (1.98 V, 0 C, res and cap low).

## Clock margin

The comparator clock, reset release included, is moved by the shift from the delay that the calibration computes at each corner and C0 from the drive_p, TIA and filter lags at 5 MHz. The residual is then measured as in the residual bench, at 9.88 MHz with the motional branch removed. No offset is added at vref, except in the rows that add the offset row's bound of 10 mV with each sign. The balance is the fractional code at which the linear circuit's sampled level crosses zero at the same clock instant (operating point and AC at 5 MHz, as in the cal bench), so its move shows how far the shift is from changing the code. Changes are taken against the computed delay at the same corner, C0 and offset.

| Corner | C0 (pF) | Offset (mV) | Shift (ns) | Clock delay (ns) | Code | Code change | Balance (code) | Balance move (steps) | Clocks | Residual (fF) | In-phase (uS) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.00 | 0 | -5 | 19.34 | 13 | 0 | 13.945 | +0.020 | 23 | +14.7 | +0.19 |
| tt | 3.00 | 0 | 0 | 24.34 | 13 | 0 | 13.925 | +0.000 | 23 | +14.7 | +0.19 |
| tt | 3.00 | 0 | +5 | 29.34 | 13 | 0 | 13.906 | -0.019 | 23 | +14.7 | +0.19 |
| tt | 4.15 | 0 | -5 | 19.34 | 43 | 0 | 43.331 | +0.019 | 23 | -10.4 | +0.16 |
| tt | 4.15 | 0 | 0 | 24.34 | 43 | 0 | 43.312 | +0.000 | 23 | -10.4 | +0.16 |
| tt | 4.15 | 0 | +5 | 29.34 | 43 | 0 | 43.293 | -0.019 | 23 | -10.4 | +0.16 |
| tt | 6.00 | 0 | -5 | 19.36 | 90 | 0 | 90.630 | +0.038 | 23 | -1.6 | -0.36 |
| tt | 6.00 | 0 | 0 | 24.36 | 90 | 0 | 90.592 | +0.000 | 23 | -1.6 | -0.36 |
| tt | 6.00 | 0 | +5 | 29.36 | 90 | 0 | 90.555 | -0.037 | 23 | -1.6 | -0.36 |
| tt | 4.15 | 0 | -10 | 14.34 | 43 | 0 | 43.352 | +0.040 | 23 | -10.4 | +0.16 |
| tt | 4.15 | 0 | +10 | 34.34 | 43 | 0 | 43.273 | -0.039 | 23 | -10.4 | +0.16 |
| tt | 4.15 | +10 | -5 | 19.34 | 44 | 0 | 44.466 | +0.032 | 23 | -49.4 | +0.12 |
| tt | 4.15 | +10 | 0 | 24.34 | 44 | 0 | 44.434 | +0.000 | 23 | -49.4 | +0.12 |
| tt | 4.15 | +10 | +5 | 29.34 | 44 | 0 | 44.429 | -0.005 | 23 | -49.4 | +0.12 |
| tt | 4.15 | -10 | -5 | 19.34 | 42 | 0 | 42.195 | +0.004 | 23 | +28.6 | +0.20 |
| tt | 4.15 | -10 | 0 | 24.34 | 42 | 0 | 42.191 | +0.000 | 23 | +28.6 | +0.20 |
| tt | 4.15 | -10 | +5 | 29.34 | 42 | 0 | 42.159 | -0.032 | 23 | +28.6 | +0.20 |
| ss_cold | 3.00 | 0 | -5 | 24.79 | 3 | 0 | 3.268 | -0.017 | 23 | -7.8 | +1.05 |
| ss_cold | 3.00 | 0 | 0 | 29.79 | 3 | 0 | 3.285 | +0.000 | 23 | -7.8 | +1.05 |
| ss_cold | 3.00 | 0 | +5 | 34.78 | 3 | 0 | 3.300 | +0.015 | 23 | -7.8 | +1.05 |
| ss_cold | 4.15 | 0 | -5 | 24.79 | 28 | 0 | 28.659 | -0.002 | 23 | +7.7 | +0.58 |
| ss_cold | 4.15 | 0 | 0 | 29.79 | 28 | 0 | 28.661 | +0.000 | 23 | +7.7 | +0.58 |
| ss_cold | 4.15 | 0 | +5 | 34.79 | 28 | 0 | 28.660 | -0.001 | 23 | +7.7 | +0.58 |
| ss_cold | 6.00 | 0 | -5 | 24.81 | 69 | 0 | 69.489 | +0.026 | 23 | -6.3 | -0.18 |
| ss_cold | 6.00 | 0 | 0 | 29.81 | 69 | 0 | 69.463 | +0.000 | 23 | -6.3 | -0.18 |
| ss_cold | 6.00 | 0 | +5 | 34.81 | 69 | 0 | 69.434 | -0.029 | 23 | -6.3 | -0.18 |
| ss_cold | 4.15 | 0 | -10 | 19.79 | 28 | 0 | 28.653 | -0.008 | 23 | +7.7 | +0.58 |
| ss_cold | 4.15 | 0 | +10 | 39.79 | 29 | +1 | 28.657 | -0.004 | 23 | -39.4 | +0.69 |
| ss_cold | 4.15 | +10 | -5 | 24.79 | 29 | 0 | 29.595 | +0.014 | 23 | -39.4 | +0.69 |
| ss_cold | 4.15 | +10 | 0 | 29.79 | 29 | 0 | 29.581 | +0.000 | 23 | -39.4 | +0.69 |
| ss_cold | 4.15 | +10 | +5 | 34.79 | 29 | 0 | 29.588 | +0.007 | 23 | -39.4 | +0.69 |
| ss_cold | 4.15 | -10 | -5 | 24.79 | 27 | 0 | 27.737 | -0.013 | 23 | +51.8 | +0.83 |
| ss_cold | 4.15 | -10 | 0 | 29.79 | 27 | 0 | 27.750 | +0.000 | 23 | +51.8 | +0.83 |
| ss_cold | 4.15 | -10 | +5 | 34.79 | 27 | 0 | 27.736 | -0.014 | 23 | +51.8 | +0.83 |

- With the computed delay, the largest residual is 14.7 fF with no offset and 51.8 fF with the 10 mV bound at vref.
- With the clock 5 ns early or late, no code changes, the balance moves by at most 0.038 step, and the largest residual is 14.7 fF with no offset and 51.8 fF with the 10 mV bound at vref.
- With the clock 10 ns early or late, the code changes by at most 1, the balance moves by at most 0.040 step, and the largest residual is 39.4 fF with no offset.

## Sine input

The sine pin feeds drive_p's input divider (two 1.0 kOhm res_high_po to vcm) and drive_n's 1.0 kOhm R1 to its virtual ground in parallel. The bench takes v(sine) over the current that the fixture's 50 ohm source delivers into the pin, at codes 0 and 127 with C0 of 4.15 pF and the resonator connected. The table gives the lower of the two codes' figures and the higher source voltage. The fixture holds no pad capacitance on the sine pin.

| Corner | Re Z at 5 MHz (ohm) | Magnitude at 5 MHz (ohm) | Re Z at 9.88 MHz (ohm) | Magnitude at 9.88 MHz (ohm) | Source for 0.5 V at the pin (mV peak) | Pin from 0.5 V at the source (mV peak) |
|---|---|---|---|---|---|---|
| tt | 670.2 | 670.2 | 670.0 | 670.1 | 537.3 | 465.3 |
| ss | 762.2 | 762.2 | 762.1 | 762.2 | 532.8 | 469.2 |
| ss_cold | 728.8 | 728.8 | 728.7 | 728.9 | 534.3 | 467.9 |
| ff | 584.2 | 584.2 | 584.0 | 584.0 | 542.8 | 460.6 |

Codes 0 and 127 differ by at most 0.51 ohm. For 0.5 V peak at the pin, the host must supply 543 mV peak (open circuit) behind 50 ohm, the most over the corners (ff), and about 0.86 mA peak flows into the pin. The project's benches put 0.5 V peak at the source, so their pin sees 461 to 469 mV peak.

