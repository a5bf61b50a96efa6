# TIA systematic offset from the output current ratio

With M6 and R6 a scaled copy of the degenerated load, n2 rests on n1 only if the output stage carries exactly its design share of the load's current. With a 900/1 um tail source the output sat 3.1 mV from vcm at ss_passive_low. A tail source of 3300 um brought it to +1.38 mV at ss_passive_low and -1.42 mV at ff_hot_low (tia bench's operating point, schematic), against 1 mV.

MT works at the tail's level, 0.20 to 0.71 V below vdd over the corners and crossings, while M7 sat at half the supply. Their current ratio moved from 0.578 to 0.658 against the 0.6 set by their widths, most of all where MT came near triode at ss and 0 C. Through R6 this is up to 29 mV on n2, and the first stage's gain of 8 to 20 does not divide it enough.

We added M8, a copy of M2 at half its current with its gate on vcm, between M7 and out. It holds M7's drain at the tail's voltage, so that M7 copies MT at every corner. The output is now within 0.21 mV of vcm at every corner and crossing (out_offset_mv, tia bench). M8 also cascodes M7, which raised |Zt| at 5 MHz at ss from 31.5 to 33.2 kOhm with RZ at 740 ohm (tia). The cost is upward swing, since M8 leaves saturation about 0.25 V above vcm at ff_hot_low. With 12 uA at 9.88 MHz into the input the output then carries 2.1 mV of second harmonic on 228 mV (a transient of the tia bench's circuit at ff_hot_low, outside signoff), against 0.9 mV on 147 mV before the redesign.
