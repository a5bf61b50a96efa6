# Doubling the drive tail current raised the readout noise

With the feedback and divider networks at 1 kOhm, we doubled the tail current of drive_amp (560 uA) and the pair (400 um), kept the 24/2 um lvt mirror and doubled the Miller capacitor. The readout's input noise at ss rose from 8.0 to 10.2 pA/rtHz instead of falling, and drv's output noise from 18.3 to 23.4 nV/rtHz.

Cause: the mirror's gate voltage rose by 150 mV with the current, so d1 sat 175 mV above x1 (which follows the output device's gate) and M1 kept only 0.14 V above its Vdsat. The unbalanced pair no longer cancelled the tail current's noise, and that noise comes from the bias cell through the tail mirror (28:1 in this trial). The bias cell's share at drv went from 7.5 to 17.4 nV/rtHz. Separately, the models give nfet_01v8_lvt at L = 2 um about 1.6 times the thermal noise per unit gm of the same device at L = 4 um (gamma near 2.8 against 1.8), so the mirror was the largest source even before the change.

Fix:

- The mirror is 6/4 um with 20 fingers per side, which keeps d1 within 10 mV of x1 at 360 uA per side.
- The gates of the tail (M5) and the output source (M7) are fed from ibias through a 42 kOhm res_high_po, with a 1.8 pF MIM capacitor to vdd. The pole near 0.7 MHz brings the bias cell's share at drv down to 0.8 nV/rtHz at ss.
- The output source and sink were scaled together (56 x MB, 28 fingers of 5/0.15 um), so x1 stays at d1 with the larger load of the 1 kOhm networks.

The readout's input noise is now 5.46 pA/rtHz at tt and 6.79 at ss. The TIA is now the largest share (about half of the noise power at ss, mostly its own nMOS mirror), and the same change of mirror length would help there.
