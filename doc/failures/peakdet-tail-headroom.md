# Peak detector tail in triode at 1.62 V

With the peak detector fed from the bias cell, its tail Mt (2/1 um) sat at a Vds of 0.178 V against a Vdsat of 0.205 V at ss_cold, and carried 13.0 uA of the 16.1 uA that the cell gave. At ss it was 77 mV short with the input at vcm, and at ff with 1.62 V and 85 C 80 mV short. The pMOS bias diode Mb1 (4/1 um) needed 1.34 to 1.39 V, which left the bias cell's sink about 60 mV above saturation.

Cause: the lvt input pair's Vgs at mid-rail leaves only about 0.18 V for the tail at 1.62 V, and the block benches fed an ideal 20 uA, so neither shortfall showed.

Fix: Mt and its mirror diode Mb3 went to 16/1 um and Mb1 and Mb2 to 32/1 um. From the bias cell the tail now keeps 72 to 82 mV above Vdsat and the sink's output sits at 0.45 V or more at ss_cold, ss and ff with 1.62 V and 85 C (operating point run of the peak detector on the bias cell, outside CI). The loop's phase margin stayed at 83 degrees or more (peakdet_loop at tt, ss_cold and ff).
