# Comparator clock placed from the whole readout

The calibration benches placed the comparator clock at the peak of the whole readout's response to the array at the comparator's filtered input, from two AC points at codes 0 and 127. At tt with C0 of 4.15 pF this gave 42.4 degrees after the sine's rising zero crossing, while the TIA's block bench lagged 36.9 degrees beyond its inversion. The specification places the clock at the drive's rising zero crossing, delayed by the TIA's lag from its block bench at that corner, so the benches sampled at an instant that the specification does not define and that no block bench could check.

Fix: the clock now rises at the sine's rising zero crossing plus three lags at 5 MHz, each at the bench's corner:

- drive_p from the sine to drv, with its real load (an AC point of the readout),
- the TIA beyond its inversion (lag5_deg of the TIA block bench, run by the command bench),
- the comparator's input filter, from the comparator's input to its filtered node.

The whole readout's lag is still printed as readout_lag_deg, as a cross-check. On the schematics with C0 of 4.15 pF (cal bench):

| Corner | drive_p | TIA | Filter | Clock delay | Whole readout |
|---|---|---|---|---|---|
| tt | 1.73 deg | 37.31 deg | 4.65 deg | 24.27 ns | 43.07 deg |
| ss_cold | 2.30 deg | 45.32 deg | 5.76 deg | 29.65 ns | 52.78 deg |
| ff | 1.25 deg | 28.80 deg | 3.55 deg | 18.67 ns | 33.03 deg |
