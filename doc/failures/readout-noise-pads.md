# Readout noise above its aim with the pads in

With 2 pF of pad capacitance on drv and on sense, the input noise at ss rose from 6.79 to 7.39 pA/rtHz, against an aim of 6.4. The drive amplifier's wider mirror (W/L of 72, for the range at ff_hot_low) then added 0.24 pA/rtHz more.

Cause: the pads add to the capacitance at the TIA input, so the TIA's input voltage noise turns into more current noise. The TIA's nMOS mirror and pair were about a third of the noise power, and the bias cell's noise reached the TIA's tail and output source without a filter.

What was tried, at ss:

- A third more tail current in drive_amp, with the mirror scaled to hold d1, gave 7.52 pA/rtHz and cost 10 mV of tail headroom at ss_passive_low.
- An RC filter on the TIA's bias alone gave 7.44 pA/rtHz.

Fix: the TIA's tail, pair and mirror carry twice the current and width (1.2 mA tail, 600/0.35 um pair, 60/1 um mirror) with the Miller capacitor doubled to 1.6 pF, and its bias passes a 42 kOhm and 1.8 pF filter as in drive_amp. The noise bench reads 6.29 pA/rtHz at ss and 5.12 at tt, the TIA draws 2.60 mA at tt and the readout 12.7 mW.
