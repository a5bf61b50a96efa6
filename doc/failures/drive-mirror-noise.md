# Drive output noise dominated by the first-stage mirror

With the first nMOS mirror (nfet_01v8, 8/1 um in total at 95 uA) the output noise at 9.88 MHz was 19.7 nV/rtHz on drv and 18.2 nV/rtHz on drv_n at tt, against about 14.

Cause: the small mirror added flicker noise that is still large at 9.88 MHz, and its thermal noise was comparable to that of the pair, because the mirror's gm was almost half the pair's.

Fix: the mirror is now 24/2 um of nfet_01v8_lvt per side and the pair current was raised to 140 uA per side. The output noise is 16.7 nV/rtHz (drive_p) and 14.9 nV/rtHz (drive_n) at tt, and 19.5 and 17.4 at ss. drive_p stays above 14 because of its input divider, which adds two 2 kOhm terms at a noise gain of 2. A lower mirror gm would lower the noise further but raise the mirror's gate voltage, which costs input range at low common mode (see drive-cm-gain).
