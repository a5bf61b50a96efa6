# Residual offset from vcm ripple

The first residual runs read -75 fF at tt and -118 fF at ff (6.0 pF, +10 mV at vref), and only -2 and -25 fF at -10 mV. The calibration was biased by about 40 to 70 fF toward an array that is too large, and inphase_us read 5.4 uS at ff.

Cause: the bench fed vcm through 200 ohm with no decoupling and vref from a separate ideal source. The drivers' networks return about 250 uA peak into vcm, so vcm carried tens of mV of ripple at 5 MHz and a DC shift. The TIA amplifies its reference by its noise gain, while vref did not follow, so the comparator saw the ripple as signal.

Fix: the benches now model the host's vcm as 200 ohm with 10 nF of decoupling, and vref is tied to vcm through 1 kOhm with the offset under test in series, as in use. The same case then reads -39 and +71 fF at tt and -69 and +24 fF at ff, and inphase_us is 2.6 and 1.8 uS.
