# Drive op-amp GBW below 200 MHz at ss

The first sizing of drive_amp had a 190 uA tail, a 200 um lvt pair and a 0.88 pF Miller capacitor. Its loop margin was ample (76 to 80 degrees) but the GBW, taken from |T| at 10 MHz, was 175 MHz at tt and 155 MHz at ss against the 200 MHz aim.

Cause: the pair runs in moderate inversion (gm/Id near 14) and loses about 15% of its gm at 85 C, while the MIM capacitor grows by 11% at cap high.

Fix: the tail was raised to 280 uA and the Miller capacitor cut to 0.76 pF (19.5 um square). A 1.2 kOhm res_high_po in series with it places a left half-plane zero near the output pole, which returns the margin lost to the higher crossing. The GBW is now 268 MHz at tt and 223 MHz (drive_p) and 217 MHz (drive_n) at ss, with 76 to 84 degrees of margin at every corner.
