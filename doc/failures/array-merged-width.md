# Merged switches stronger than the drawn fingers

layout/merge.tcl wrote each switch as one device of the summed width (b6's nMOS as w=192), where the layout draws 64 fingers of 3 um. The kit's models depend on the width of a device, so at ss, 1.62 V and 0 C the merged nMOS conducted 18.06 mS against 12.37 mS for the fingers, and the MSB's RonC read 0.183 ns against 0.218 ns on Magic's full extraction. The MIMs made with m passed no mult, so each bit and the fixed part drew one unit's mismatch sigma, eight times too large for b6.

Cause: the merge summed widths, and neither the merge nor the schematic passed mult, by which the kit divides the mismatch sigma.

Fix: each merged device keeps its finger's width with m and mult equal to the finger count and its fingers' mean junctions, the schematic's switches and gate drivers are written the same way, and every MIM with m passes mult. The merged array's MSB RonC is 0.218 ns at ss_cold (array_steps, merged extraction). tests/merge.test merges eight drawn 3 um fingers and runs both in the kit's models at ss, 1.62 V and 0 C with mismatch: the same current within 0.01%, and a spread over 24 draws 1.2 times the fingers', where m without mult spread 3.7 times as much and the summed width conducted 5.5% more.
