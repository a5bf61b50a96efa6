# Clock margin and sine input

Written by `make margins` (bench/sweeps.tcl) on 2026-12-21 at commit 86978cc, from `signoff sim signoff/readout.toml` with the clock_margin and sine_input benches. Both simulate the whole readout on transistors, every block from its schematic and the array from its merged extraction. The corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C, res and cap high), ss_cold (1.62 V, 0 C, res and cap high) and ff (1.98 V, 0 C, res and cap low).

## Clock margin

The comparator clock, reset release included, is moved by the shift from the delay that the calibration computes at each corner and C0 from the drive_p, TIA and filter lags at 5 MHz. The residual is then measured as in the residual bench, at 9.88 MHz with the motional branch removed. No offset is added at vref, except in the rows that add the offset row's bound of 10 mV with each sign. The balance is the fractional code at which the linear circuit's sampled level crosses zero at the same clock instant (operating point and AC at 5 MHz, as in the cal bench), so its move shows how far the shift is from changing the code. Changes are taken against the computed delay at the same corner, C0 and offset.

| Corner | C0 (pF) | Offset (mV) | Shift (ns) | Clock delay (ns) | Code | Code change | Balance (code) | Balance move (steps) | Clocks | Residual (fF) | In-phase (uS) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.00 | 0 | -5 | 50.97 | 11 | 0 | 11.502 | -0.006 | 23 | -1.5 | +0.19 |
| tt | 3.00 | 0 | 0 | 55.97 | 11 | 0 | 11.508 | +0.000 | 23 | -1.5 | +0.19 |
| tt | 3.00 | 0 | +5 | 60.97 | 11 | 0 | 11.515 | +0.007 | 23 | -1.5 | +0.19 |
| tt | 4.15 | 0 | -5 | 50.98 | 39 | 0 | 39.957 | +0.001 | 23 | +15.5 | -0.09 |
| tt | 4.15 | 0 | 0 | 55.98 | 39 | 0 | 39.956 | +0.000 | 23 | +15.5 | -0.09 |
| tt | 4.15 | 0 | +5 | 60.98 | 39 | 0 | 39.955 | -0.001 | 23 | +15.5 | -0.09 |
| tt | 6.00 | 0 | -5 | 50.99 | 85 | 0 | 85.754 | +0.022 | 23 | +5.3 | -0.73 |
| tt | 6.00 | 0 | 0 | 55.99 | 85 | 0 | 85.732 | +0.000 | 23 | +5.3 | -0.73 |
| tt | 6.00 | 0 | +5 | 60.99 | 85 | 0 | 85.710 | -0.022 | 23 | +5.3 | -0.73 |
| tt | 4.15 | 0 | -10 | 45.98 | 39 | 0 | 39.958 | +0.002 | 23 | +15.5 | -0.09 |
| tt | 4.15 | 0 | +10 | 65.98 | 39 | 0 | 39.954 | -0.002 | 23 | +15.5 | -0.09 |
| tt | 4.15 | +10 | -5 | 50.98 | 40 | 0 | 40.489 | +0.006 | 23 | -24.7 | -0.03 |
| tt | 4.15 | +10 | 0 | 55.98 | 40 | 0 | 40.483 | +0.000 | 23 | -24.7 | -0.03 |
| tt | 4.15 | +10 | +5 | 60.98 | 40 | 0 | 40.490 | +0.007 | 23 | -24.7 | -0.03 |
| tt | 4.15 | -10 | -5 | 50.98 | 39 | 0 | 39.417 | -0.003 | 23 | +15.5 | -0.09 |
| tt | 4.15 | -10 | 0 | 55.98 | 39 | 0 | 39.420 | +0.000 | 23 | +15.5 | -0.09 |
| tt | 4.15 | -10 | +5 | 60.98 | 39 | 0 | 39.411 | -0.009 | 23 | +15.5 | -0.09 |
| ss_cold | 3.00 | 0 | -5 | 54.75 | 1 | 0 | 1.452 | -0.029 | 23 | -2.5 | +1.06 |
| ss_cold | 3.00 | 0 | 0 | 59.75 | 1 | 0 | 1.481 | +0.000 | 23 | -2.5 | +1.06 |
| ss_cold | 3.00 | 0 | +5 | 64.75 | 1 | 0 | 1.511 | +0.030 | 23 | -2.5 | +1.06 |
| ss_cold | 4.15 | 0 | -5 | 54.76 | 26 | 0 | 26.103 | -0.009 | 23 | -20.7 | +0.33 |
| ss_cold | 4.15 | 0 | 0 | 59.76 | 26 | 0 | 26.112 | +0.000 | 23 | -20.7 | +0.33 |
| ss_cold | 4.15 | 0 | +5 | 64.76 | 26 | 0 | 26.121 | +0.009 | 23 | -20.7 | +0.33 |
| ss_cold | 6.00 | 0 | -5 | 54.77 | 65 | 0 | 65.762 | +0.035 | 23 | +7.4 | -1.32 |
| ss_cold | 6.00 | 0 | 0 | 59.77 | 65 | 0 | 65.727 | +0.000 | 23 | +7.4 | -1.32 |
| ss_cold | 6.00 | 0 | +5 | 64.77 | 65 | 0 | 65.692 | -0.035 | 23 | +7.4 | -1.32 |
| ss_cold | 4.15 | 0 | -10 | 49.76 | 26 | 0 | 26.093 | -0.019 | 23 | -20.7 | +0.33 |
| ss_cold | 4.15 | 0 | +10 | 69.76 | 26 | 0 | 26.131 | +0.019 | 23 | -20.7 | +0.33 |
| ss_cold | 4.15 | +10 | -5 | 54.76 | 26 | 0 | 26.630 | -0.004 | 23 | -20.7 | +0.33 |
| ss_cold | 4.15 | +10 | 0 | 59.76 | 26 | 0 | 26.634 | +0.000 | 23 | -20.7 | +0.33 |
| ss_cold | 4.15 | +10 | +5 | 64.76 | 26 | 0 | 26.650 | +0.016 | 23 | -20.7 | +0.33 |
| ss_cold | 4.15 | -10 | -5 | 54.76 | 25 | 0 | 25.576 | -0.014 | 23 | +26.7 | +0.31 |
| ss_cold | 4.15 | -10 | 0 | 59.76 | 25 | 0 | 25.590 | +0.000 | 23 | +26.7 | +0.31 |
| ss_cold | 4.15 | -10 | +5 | 64.76 | 25 | 0 | 25.591 | +0.001 | 23 | +26.7 | +0.31 |

- With the computed delay, the largest residual is 20.7 fF with no offset and 26.7 fF with the 10 mV bound at vref.
- With the clock 5 ns early or late, no code changes, the balance moves by at most 0.035 step, and the largest residual is 20.7 fF with no offset and 26.7 fF with the 10 mV bound at vref.
- With the clock 10 ns early or late, no code changes, the balance moves by at most 0.019 step, and the largest residual is 20.7 fF with no offset.

## Sine inputs

The sine pin feeds drive_p's input divider and drive_n's R1 to its virtual ground in parallel, and sine_n is the far end of drive_p's divider and of its R1. Each pin's voltage is taken over the current that the fixture's 50 ohm source delivers into it, at codes 0 and 127 with C0 of 4.15 pF and the resonator connected, with sine_n the exact inverse of sine. The table gives the lower of the two codes' figures and the higher source voltage. The fixture holds no pad capacitance on either pin.

| Corner | Pin | Re Z at 5 MHz (ohm) | Magnitude at 5 MHz (ohm) | Re Z at 9.88 MHz (ohm) | Magnitude at 9.88 MHz (ohm) | Source for 0.5 V at the pin (mV peak) | Pin from 0.5 V at the source (mV peak) |
|---|---|---|---|---|---|---|---|
| tt | sine | 294.2 | 294.2 | 294.6 | 294.6 | 585.0 | 427.4 |
| tt | sine_n | 292.9 | 292.9 | 293.4 | 293.4 | 585.3 | 427.1 |
| ss | sine | 334.8 | 334.8 | 335.6 | 335.6 | 574.7 | 435.0 |
| ss | sine_n | 333.3 | 333.4 | 334.3 | 334.4 | 575.0 | 434.8 |
| ss_cold | sine | 320.3 | 320.3 | 321.1 | 321.1 | 578.1 | 432.5 |
| ss_cold | sine_n | 318.8 | 318.9 | 319.8 | 320.0 | 578.4 | 432.2 |
| ff | sine | 256.4 | 256.4 | 256.6 | 256.6 | 597.5 | 418.4 |
| ff | sine_n | 255.1 | 255.2 | 255.3 | 255.4 | 598.0 | 418.1 |

Codes 0 and 127 differ by at most 0.23 ohm. For 0.5 V peak at a pin, the host must supply up to 598 mV peak (open circuit) behind 50 ohm (sine_n at ff), where about 1.96 mA peak flows into the pin. The project's benches put 0.5 V peak at the sources, so their pins see 418 to 435 mV peak.

## Offset cost

An offset at vref moves the linear circuit's balance at 5 MHz, and with it the code that the search finds. The offset_cost bench takes the balance at +10 and -10 mV at the calibration's clock and divides its move by the move for 20 fF more C0, at C0 of 4.15 pF. The step is the array's mean step seen through drive_n. The residual bench adds the offset row's bound, 10 mV, at both signs.

| Corner | Cost (fF/mV) | The 10 mV bound (fF) | Step (fF) |
|---|---|---|---|
| tt | 2.15 | 21.5 | 40.4 |
| ss | 2.44 | 24.4 | 46.8 |
| ss_cold | 2.44 | 24.4 | 46.8 |
| ff | 1.89 | 18.9 | 34.8 |
| ff, 1.62 V, 85 C | 1.99 | 19.9 | 34.8 |

