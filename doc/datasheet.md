# bonny-null resonator readout

bonny-null reads a Butterworth-Van Dyke resonator for an implantable biochemical sensor chip, on SKY130 at 1.8 V. It drives the resonator in phase and an on-chip MIM array in antiphase, so that the array cancels the resonator's shunt capacitance C0. A shunt-feedback TIA converts the summed current, and a peak detector reports the motional resistance Rm as a DC level on det. At start-up a successive-approximation search, clocked by a StrongARM comparator at 5 MHz, sets the array code.

```
 sine_n ------+ (return of drive_p's divider and R1)
        +-->[drive_p  x(+1)   ]--> drv ----> resonator (off chip) ---> sense --+
 sine --+                                                                      |
        +-->[drive_n  x(-1.08)]--> drv_n -->[array 2.4 pF + 7 bits]--> sense --+
                                              ^ centring cell, in once done    v
 vcm --> every amplifier                                       [tia  Rf || Cf] --> tia_out
 [bias] --> 23 uA to drive_p, drive_n, tia, peakdet                              |
                                                 tia_out -->[peakdet]--> det     |
                                  vref -->[comparator]<--------------------------+
                                   clk -->     | cmp
                                               v
                                   rst_n -->[sar_cal]--> b0..b6, done --> array, sat
```

## Features

- C0 of 3.0, 4.15 and 6.0 pF cancelled at start-up to within 50 fF at the four corners with the comparator and TIA offset bound, 15.5 fF typical, and 30 fF at ff, 1.62 V and 85 C. Between those values the first trial can be decided before the TIA output has settled from the code change, and a case at ss with C0 near 5.86 pF failed 50 fF (one run of the readout with the extracted array and sar_cal under d_cosim, outside CI). The C0 range clears both ends by at least 2.2% at every corner, whether or not the MIMs' own overlap is counted.
- Seven-bit binary array of cap_mim_m3_1 units on a common centroid, with a centring cell that halves the quantisation error.
- Calibration done 23 clocks (4.6 us) after reset release, 26 when the search ends at code 0.
- Sensitivity of 2.89 mV/kOhm or more at det over Rm of 37 to 41 kOhm at 9.88 MHz.
- Input current noise of 3.6 pA/rtHz or less at 9.88 MHz.
- 13.7 mW while measuring.
- A Verilog-A model for system work, within 3.2% of the transistors at det.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| C0 | 3.0 | 4.15 | 6.0 | pF |
| Rm | 37 | 39 | 41 | kOhm |
| Sine frequency, calibration | | 5 | | MHz |
| Sine frequency, measurement (series resonance) | | 9.88 | | MHz |
| Sine and sine_n amplitude, at a 50 ohm source | | 0.50 | | V peak |
| Sine and sine_n amplitude, at the pin | 0.418 | | 0.435 | V peak |
| sine_n amplitude against the sine's | 0.9 | 1.0 | | |
| sine_n phase from antiphase | -10 | 0 | +10 | deg |
| Sine second harmonic during calibration | | | -55 | dBc |
| Comparator clock | | 5 | | MHz |
| Comparator clock delay error | -5 | | +5 | ns |
| vcm source (host) | | vdd/2 through 200 ohm, 10 nF to ground | | |
| Pad and ESD capacitance on drv and sense | | 2 | | pF |

The benches set 0.5 V peak on each 50 ohm source, so the sine and sine_n pins see 418 to 435 mV peak, and every figure below that grows with the drive is taken at that level. No bench has run with 0.5 V peak at the pins themselves, for which the host would supply up to 598 mV peak behind 50 ohm and 1.96 mA peak would flow into each pin (doc/margins.md). Both phases must run before rst_n is released, and sine_n must never float. The sine's second-harmonic limit comes from arithmetic and was not run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| vcm | input | mid-supply reference from the host, vdd/2 |
| vref | input | comparator reference, tied to vcm by the host; decoupled on chip by 3.2 pF |
| sine | input | drive sine, 5 MHz during calibration and 9.88 MHz while measuring; 257 to 336 ohm, resistive |
| sine_n | input | the sine's inverse, required; it returns drive_p's divider and R1 and keeps drive_p's input pair near vcm, but drv follows sine alone; 255 to 335 ohm, resistive. The specification's bench names one sine, so this pin departs from its interface |
| drv | output | in-phase drive to the resonator's first terminal |
| sense | input | TIA input, the resonator's second terminal |
| clk | input | comparator clock, 5 MHz, rising edge at the sine's rising zero crossing plus the clock delay |
| cmp | output | comparator decision, 1 when the array is too large |
| b0..b6 | input | array code from sar_cal |
| done | input | switches the centring cell in once the search has ended |
| det | output | peak detector output, a DC level that falls as Rm rises |

The calibration logic sar_cal has the ports clk, rst_n (asynchronous assertion, synchronised release), cmp, code[6:0], done and sat. sat is set when the search ends at code 0 or 127 with the last decision pointing further out.

## Electrical characteristics

Worst values over the four corners of the specification (tt at 1.8 V and 27 C; ss at 1.62 V and 85 C and ff at 1.98 V and 0 C, both with res and cap at their own extreme; ss_cold at 1.62 V and 0 C with res and cap high), with the source of each figure. "Extracted" means transistors from the schematics with the array from its merged extraction. Every figure comes from `signoff run` in one `.ci/run` on 2026-12-21 (CI run), in a clean clone.

| Parameter | Conditions | Limit | Worst | Source | Run |
|---|---|---|---|---|---|
| Residual C0 after calibration | tt, 4.15 pF, no offset | 150 fF max | 15.5 fF | extracted | CI run |
| Residual C0 after calibration | every corner, 3.0, 4.15 and 6.0 pF, 10 mV offset at each sign | 150 fF max | 49.9 fF | extracted | CI run |
| Residual C0, stretch | same | 60 fF max | 49.9 fF | extracted | CI run |
| Residual C0 at ff, 1.62 V, 85 C | 4.15 and 6.0 pF, 10 mV offset | 150 fF max (60 stretch) | 30.4 fF | extracted | CI run |
| Residual C0 with sine_n held at vcm | tt, 6.0 pF, 10 mV offset | 150 fF max | 48.6 fF | extracted | CI run |
| Residual C0 with sine_n at 0.9 and 10 deg from antiphase | ss_cold, 6.0 pF, 10 mV offset | 150 fF max | 24.4 fF | extracted | CI run |
| In-phase conductance left after calibration | every corner and C0 | 5 uS max | 1.32 uS | extracted | CI run |
| Clocks from reset release to done | every corner and C0 | 64 max | 26 | extracted | CI run |
| Comparator and TIA offset, 3 sigma | tt, 30 samples | 10 mV max | 5.57 mV | extracted | CI run |
| Sensitivity at det | Rm 37 to 41 kOhm, 9.88 MHz | 1.8 mV/kOhm min | 2.89 mV/kOhm | extracted | CI run |
| TIA transimpedance | 9.88 MHz, C0 6.0 pF | 7.5 kOhm min | 13.4 kOhm | extracted | CI run |
| TIA phase margin | C0 6.0 pF | 55 deg min | 95.5 deg | extracted | CI run |
| Input current noise | 9.88 MHz, C0 4.15 pF at its calibrated code, drivers included, tt and ss | 8 pA/rtHz max (4 stretch) | 3.56 pA/rtHz | extracted, .noise | CI run |
| Drive amplifier phase margin | drive_p, drive_n | 55 deg min | 70.6 deg | extracted | CI run |
| Second harmonic of the TIA output at the sampling instant | every corner and ff at 1.62 V and 85 C, 3.0 and 6.0 pF | 2 mV max | 0.71 mV | extracted | CI run |
| Peak detector phase margin | | 45 deg min | 80.8 deg | schematic | CI run |
| Bias current after the supply ramp | | 5 uA min | 17.1 uA | schematic | CI run |
| Bias start-up time from 90% of the supply | | 10 us max | -0.36 us | schematic | CI run |
| Power while measuring | tt | 18 mW max | 13.7 mW | extracted | CI run |
| Array step error | 128 codes | 10 fF max | 1.78 fF | extracted | CI run |
| C0 range beyond 3.0 and 6.0 pF | code 0 and 127 through both drivers, 5 MHz, every corner and ff at 1.62 V and 85 C, with and without the MIMs' own overlap | 1% min | 2.28% | extracted | CI run |
| Model det against transistors | 9.88 MHz, Rm 39 kOhm, calibrated code, C0 4.15 pF | 5% max | 3.20% | model and extracted | CI run |
| Model series resonance | 8 to 12 MHz sweep, calibrated code | 9.830 to 9.928 MHz | 9.8712 MHz | model | CI run |
| Model quality factor | same, on the detector's input amplitude | 34.3 to 63.7 | 48.5 | model | CI run |
| Logic routing violations | stock OpenROAD flow, sky130hd | 0 | 0 | routed logic | CI run |
| Logic setup slack | slow and fast, 5% derate | 0 ns min | 19.37 ns | routed logic | CI run |
| Logic hold slack | slow and fast, 5% derate | 0 ns min | 0.197 ns | routed logic | CI run |

The noise figure is an estimate from .noise on the linear circuit, since ngspice has no periodic noise analysis. Both stretch rows (residual at 60 fF, noise at 4 pA/rtHz) are met; they are printed and gate nothing. Every row also holds at the three range crossings outside the four corners (doc/crossings.md). At ff the power reaches 18.3 mW, over the 18 mW that the specification sets at the typical corner alone.

## Calibration sequence

1. Power up with rst_n low. The bias settles before the supply reaches 90%.
2. Drive the sine at 5 MHz and tie vref to vcm. Clock the comparator at 5 MHz, each rising edge at the sine's rising zero crossing plus the clock delay: drive_p's lag to drv, the TIA's lag beyond its inversion and the comparator filter's lag, each at 5 MHz (about 56 ns at tt and 60 ns at ss_cold, most of it the TIA's lag, since Cf sets its gain). With the clock 5 ns early or late at tt and ss_cold and every C0, or 10 ns at 4.15 pF, no code changed (doc/margins.md).
3. Release rst_n. sar_cal starts from code 1000000 and takes three clocks a bit: the code changes on a falling edge, the comparator decides on the rising edge two and a half clocks later, and cmp is registered on the next falling edge.
4. done rises 23 clocks after release (26 when the search ends at code 0) and switches the centring cell in. Check sat: a set sat means that C0 lies outside the array's range.
5. Move the sine to 9.88 MHz. The resonator rings up with a 1.6 us time constant and the detector bleeds with about 2 us, so det settles within about 10 us. It falls by 2.89 mV or more for each kOhm that Rm rises.

![Calibration at tt](plots/calibration.png)

One calibration at tt with C0 of 4.15 pF (`make plots`, extracted): the TIA output at 5 MHz and the array code, which settles at 39 after 23 clocks.

## Measurement

![Detector output against Rm](plots/detector.png)

det against Rm at tt with the code that calibration sets at 4.15 pF, 39 (`make datasheet`, extracted): 1.0433 V at 37 kOhm to 1.0290 V at 41 kOhm, 3.58 mV/kOhm.

![TIA transimpedance](plots/transimpedance.png)

The TIA's transimpedance with C0 of 6.0 pF and the whole array at each corner (`make datasheet`, extracted): 13.4 to 19.4 kOhm at 9.88 MHz. Cf sets the gain at both 5 and 9.88 MHz.

![Model sweep](plots/model_sweep.png)

The model swept from 8 to 12 MHz at tt with C0 of 4.15 pF and the calibrated code 39 (`make sweep`, model): fr of 9.8712 MHz and Q of 48.5, taken on the detector's input amplitude, with the -3 dB points at 9.7653 and 9.9687 MHz.

## Layout

![Array layout](plots/array_layout.png)

The array is drawn in Magic with the kit's own device generators, about 200 by 190 um: 63 fixed units and 127 bit units of 4.03 um square on a 14 by 14 common centroid inside a ring of dummies, with the switch row to the south (`make layout`). It passes DRC and LVS in signoff's array configuration. The other blocks are schematics.
