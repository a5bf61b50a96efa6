# Notes on the kick and the bias currents that disagreed with the runs

Several schematic and netlist notes gave figures that the runs do not show. The comparator's input filter was said to hold the pair's kick at a few mV common mode, the vref capacitor to hold its kick under 2 mV, and the bias cell to give 20 uA, with the drive amplifier and TIA currents scaled from that.

Cause: the notes were written from the design targets and the first runs, and were not restated when the bias cell settled above 20 uA and the comparator gained its input filters.

Fix: the notes now give the figures of two runs, both with the array from its merged extraction and every other block from its schematic.

The kick was measured in the calibration at ss_cold with C0 of 4.15 pF, the deck that `make cal CORNER=ss_cold` leaves, rerun by hand with the comparator's filtered inputs and latch outputs, vref and tia_out saved (code 28 as in the bench, 74 CPU-seconds). Over the 36 clock edges after reset release:

| Figure | Inputs within 10 mV of balance | Every edge |
|---|---|---|
| Dip of inp_f and inn_f within 1 ns of the edge | 55 to 59 mV | 14 to 110 mV |
| Latch outputs 10 mV apart, after the edge | 0.33 to 0.35 ns | 0.16 to 0.35 ns |
| Change of inp_f - inn_f until then | 0.38 to 0.86 mV, toward zero | 1.5 to 17% of the input, toward zero |
| Dip of vref within 1 ns | 3.3 to 3.6 mV | 3.2 to 3.6 mV |
| Largest dip of vref, 3.4 to 4.1 ns after the edge | 7.9 mV | 7.8 to 8.6 mV |
| Dip of tia_out within 1 ns | 4.1 to 4.2 mV | 0.3 to 9.4 mV |

vref is back within 0.5 mV of its level 19 to 20 ns after each edge. The kick is common mode to within the shrink of the differential input before the latch regenerates, which never reverses a decision. Near balance, inp_f - inn_f moves by a further 3 to 4 mV after regeneration, in the direction already decided.

The currents were taken from the idle readout at each corner: the noise bench's netlist at code 0 with the clock held and the sine at rest, run by hand for 2 us, each device's current read at the end (1.0 to 2.0 CPU-seconds a corner). The peak output current of the drivers comes from the power bench's netlist at tt and ss_cold, run by hand with the drivers' output devices saved (code 43 and 28, 8.6 and 9.1 CPU-seconds).

| Current | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Bias reference branch (Mn2) | 22.8 uA | 21.6 uA | 17.2 uA | 27.0 uA |
| Sinks into drive_p and drive_n | 22.6 uA | 21.3 uA | 16.7 uA | 27.1 uA |
| Sink into the TIA | 23.2 uA | 21.8 uA | 17.2 uA | 27.8 uA |
| Sink into the peak detector | 22.5 uA | 21.2 uA | 16.6 uA | 27.0 uA |
| Start-up pull-up Ms1 | 0.68 uA | 0.38 uA | 0.38 uA | 1.14 uA |
| drive_amp tail (M5) | 763 uA | 718 uA | 543 uA | 923 uA |
| drive_amp output pair at rest (M7, M6) | 1.24 mA | 1.17 mA | 0.90 mA | 1.49 mA |
| TIA tail (MT) | 1.32 mA | 1.21 mA | 0.83 mA | 1.68 mA |
| TIA input device (M1, M2 each) | 662 uA | 603 uA | 414 uA | 839 uA |
| TIA second stage (M6, M7) | 1.55 mA | 1.41 mA | 1.09 mA | 1.91 mA |

At ff, 1.62 V and 85 C the drivers' sinks give 32.3 uA and d1 sits at 0.65 V. The drive pair's gm is 5.0 mS at tt and 4.0 mS at ss_cold, the TIA pair's 7.7 mS at tt. drive_n's output current peaks at 0.56 mA at tt and 0.54 mA at ss_cold in the power bench, against 1.24 and 0.90 mA at rest. The drive amplifier's tail carries 33.8 times its bias diode's current, against the device ratio of 36.
