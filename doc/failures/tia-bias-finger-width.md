# TIA tail ratio and finger width

Raising the tail source from 3900 to 4000 um while the bias diode MB went from 5 um to 10 um fingers was meant to add about 3% to the tail. The TIA drew 3.74 mA at tt instead of 3.30 mA, which is 6.7 mW against the 6.5 mW aim (tia bench, schematic).

The kit's models conduct differently per micron at the two finger widths. With 5 um fingers in MB and 10 um in MT the tail came to 0.87 of the width ratio, and with 10 um in both to 0.96.

MB, MT and M7 now all have 10 um fingers, and the tail ratio went down to 120. The tail is 2.68 mA and the TIA takes 3.37 mA at tt (tia bench), 6.07 mW in the readout (power_blocks at tt).
