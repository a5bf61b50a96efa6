# Centring cell sized at half a step

The cell that is switched in once done rises was one unit of half length (4.03 by 1.94 um, 18.9 fF extracted at tt, 0.505 of the mean step). It was meant to shift the calibrated array by half a step, so the residual would be centred on zero.

Cause: the search runs at 5 MHz, where the motional branch looks like 11.3 fF of extra C0. The search therefore ends with the array between C0 + 11.3 fF less one step and C0 + 11.3 fF, and the residual with the motional branch removed already lies between -11.3 fF and one step less 11.3 fF (about +27 fF at tt). A half-step cell (19.7 fF through drive_n) moved that to -31 to +8 fF, which is worse than no cell.

Fix: the cell is now the kit's smallest cap_mim_m3_1, 2 um square, placed with its left edge where a unit's is. The array step bench on the extraction gives:

| Corner | Cell | Ratio to the mean step |
|---|---|---|
| tt | 10.27 fF | 0.275 |
| ss | 12.30 fF | 0.285 |
| ss_cold | 12.32 fF | 0.286 |
| ff | 8.52 fF | 0.265 |

Through drive_n this is about 10.7 fF at tt, against the 8 fF that would centre the residual, so the residual should lie between about -22 and +16 fF at tt. The remaining 2 to 3 fF would need a capacitor under the generator's minimum size.
