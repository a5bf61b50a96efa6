# TIA systematic offset at ss_cold

With an L = 2 um mirror load and an L = 0.5 um second-stage nMOS, the TIA output sat 0.2 mV from vcm at tt but 3.1 mV from it at ss_cold. The output settles at vcm plus the op-amp offset, so this adds straight to the offset row.

The second stage needs a gate voltage set by its own current density, while the mirror fixes that node at the gate voltage of the load. With different channel lengths the two gate voltages track differently over process and temperature, and the first stage has only about 40 dB of gain to divide the difference.

We gave the load and the second stage the same length (L = 1 um) and set the second stage to 140 um, so that it runs at the load's width per unit current, which nulls the offset at tt. The ss_cold offset fell to 1.5 mV and the ff one is -0.2 mV. The shorter load costs about 0.8 pA/rtHz of input noise at tt (3.7 to 4.5 pA/rtHz with the real array at code 44), which the 8 pA/rtHz limit still covers.
