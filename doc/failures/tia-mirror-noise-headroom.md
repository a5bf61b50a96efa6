# TIA load noise within the pair's headroom

The first trial of the low-noise op-amp kept an undegenerated load, nfet_01v8_lvt of 160/2 um at 1 mA, under a 1000/0.35 um pair on a 2.1 mA tail. The TIA gave 2.28 pA/rtHz at tt, 1.73 of it from the load and 1.40 from the pair (noise_breakdown at tt, schematic), against 2.0.

The load's gm was still half the pair's (6.1 against 11.9 mS, tia bench's operating point at tt), and in the kit's models its channel noise per unit of gm is about three times the pair's. A lower gm needs more overdrive than the pair can give up, since the load's gate must stay 0.2 V below the tail, which comes down to about 1.1 V at ff_hot_low.

We moved the load near weak inversion (lvt, 1200/1 um) over res_high_po source resistors of 183 ohm (R3, R4), so that most of its noise current is the resistors' 4kT/R. The load with its resistors now gives 0.79 pA/rtHz at tt and 1.00 at ss, against 1.29 and 1.65 from the pair (noise_breakdown, schematic). The output nMOS had to become a scaled copy with its own resistor (M6, R6), and the resulting offset is covered in tia-output-current-ratio.md.
