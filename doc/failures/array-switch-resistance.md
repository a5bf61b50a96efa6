# Array MSB switch too slow at ss_cold

The first array sized the drv_n transmission gate of the MSB at 24 um (lvt nMOS) and 48 um (lvt pMOS, L 0.35 um). The array step bench gave an MSB RonC of 0.22 ns at tt and 0.75 ns at ss_cold, against the 0.2 ns that keeps the array's in-phase current small at 9.88 MHz.

Cause: at 1.62 V the gates see only about 0.3 V of overdrive at mid-rail, and the lvt pMOS cannot be shorter than 0.35 um.

Fix: the drv_n gates were made four times wider (1.5 um nMOS and 3 um pMOS per unit capacitor). The MSB RonC is now 0.064 ns at tt, 0.16 ns at ss and 0.21 ns at ss_cold, just above the aim at the coldest corner.

The first whole-readout runs then showed inphase_us of 5.66 uS at ss_cold with C0 of 6.0 pF, above the 5 uS row. At 0.21 ns the switches alone lag 0.75 degree at 9.88 MHz, which is the whole allowance that the drive paths were given. The drv_n gates were doubled again (3 um nMOS and 6 um pMOS per unit, the vcm gates left as they were) and the second gate-driver inverter doubled with them. That run read the MSB RonC as 0.037 ns at tt and 0.116 ns at ss_cold, but on switches written as one device of the summed width, which the kit's models make stronger than the drawn 3 um fingers. With the fingers as drawn the MSB RonC is 0.096 ns at tt and 0.218 ns at ss_cold (array_steps, merged extraction; failure note "Merged switches stronger than the drawn fingers").
