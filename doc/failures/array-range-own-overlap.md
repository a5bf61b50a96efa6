# Array range resting on Magic's count of the MIM overlap

The array's 63 fixed units were chosen on Magic's extraction, which counts the metal 4 over metal 3 inside each MIM's own capm as wiring, on top of the kit's MIM model that already holds the whole capacitor. Two 10 um plates extract 8.403 fF with or without capm between them, and a lone 4.03 um unit carries 1.77 fF between its own plates beside the device (tests/extraction.test), about 5% of a unit. With that part taken out, 196 units and the centring cell, 347 fF in all, the top of the C0 range at ff, 1.62 V and 85 C was 5.984 pF through drive_n's gain of 1.038, 0.27% under the 6.0 pF that the specification's C0 range needs (array_range at ff, 1.62 V, 85 C, extracted array, before the fix). The search would have ended at code 127 with sat set inside the specified range.

Cause: the fixed part was set on one reading of the extraction. Each fixed unit moves the top by 0.52% and the bottom by 1.51% (one step of array_range's ends: top at ff, 1.62 V, 85 C without the overlap; bottom at ss_cold with it), so the fixed part alone could hold both ends under both readings to about 1% at best. drive_n's gain over drive_p's spreads from 1.038 there to 1.049 at ss_cold, because drive_n's open-loop gain falls to 84 at ff, 1.62 V, 85 C while drive_p's apparent gain is held up by its moving input common mode (AC runs of the two drivers alone at 1 kHz and 5 MHz, outside the benches).

Fix: drive_n's gain goes from 21/20 to 27/25 of the same res_high_po unit (778 and 840 ohm), which moves both ends of the range alike by about 2.6%, and the fixed part stays at 63 units. The lead capacitor across R1 grows to 9.1 um square to keep its time constant. The array_range bench reads both ends from the merged extraction and from the same netlist without each unit's own overlap. Worst margins: top 2.36% at ff, 1.62 V and 85 C without the overlap, bottom 2.63% at ss_cold with it (array_range, extracted array). The ratio drv_n over drv now runs from 1.065 at ff, 1.62 V, 85 C to 1.077 at ss_cold.
