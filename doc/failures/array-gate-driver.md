# Array MSB gates driven by the minimum inverter

The bit cell's first inverter (0.5 um nMOS, 1 um pMOS) drove bn, which carries the gates of the MSB's drv_n pMOS and vcm nMOS, about 1.3 pF. The cell's note said that the second inverter drove the large gates. The array switching bench gave 10 to 90% edges of 5.5 ns (fall) and 6.3 ns (rise) on the MSB's bn at tt, against two clocks of settling that assume edges well under a nanosecond.

Cause: the gate load was assigned to the wrong inverter when the drv_n switches were widened, and only the second inverter grew with them.

Fix: both inverters scale with the bit's weight. The first is sized as the vcm switch (24 um nMOS and 48 um pMOS at the MSB) and the second at a third of that. The slowest gate edge of any bit is now 0.25 ns at tt and 0.29 ns at ss_cold.

The charge that drv_n delivers when b6 turns on did not change with the fix (1.43 pC before, 1.41 pC after, against 0.78 pC into the plates, at tt with drv_n 0.35 V above vcm). The rest is the channel charge of the MSB's transmission gate and the junctions on its bottom plate, which a faster gate edge does not remove.
