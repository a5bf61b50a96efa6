# Block benches on an ideal bias

The TIA, TIA loop, offset and peak detector benches fed their block from an ideal 20 uA sink, and drv and the TIA input carried no pad capacitance. In the readout the bias cell sets every block's current, and it gives 23.2 uA at tt, 17.2 uA at ss_cold and 27.8 uA at ff (tia bench, ibias_ua, on the schematics). The block figures were therefore taken at a current that the readout never runs at, and the TIA rows were judged without the 2 pF of pad and ESD capacitance that each off-chip resonator pin adds.

Cause: the benches were written before the bias cell was finished, and the 20 uA sink was never replaced.

Fix: each block bench now instantiates the bias cell. Its other outputs feed idle copies of the blocks that they serve in the readout (the drivers with their inputs at mid-supply, the TIA or the peak detector), and in the TIA benches C0 and the array return to the drivers' outputs. drv and the TIA input carry 2 pF each, here and in the readout fixture of the command benches. The peak detector slope bench now runs one detector twice, because one bias cell feeds one detector.

The figures that moved most, before and after, on the schematics:

| Figure | Corner | Ideal 20 uA, no pads | Bias cell and pads |
|---|---|---|---|
| TIA supply current (tia, itia_ma) | ss_cold | 1.76 mA | 1.52 mA |
| TIA supply current (tia, itia_ma) | ff | 2.26 mA | 2.78 mA |
| Peak detector slope (peakdet_gain, gain) | ss_cold | 0.772 | 0.735 |
| TIA phase margin (tia_loop, pm_deg) | ff | 78.6 deg | 82.0 deg |
