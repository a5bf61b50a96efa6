# Peak detector loop unstable at its charging current

The first peak detector (single-stage OTA, Rz of 20 kOhm, no compensation) showed 50 to 53 degrees of loop phase margin with the pMOS carrying the 0.25 uA bleed current. At 1.6 uA, the peak charging current at 9.88 MHz, the margin fell to 5 to 8 degrees at every corner, with the loop crossing near 900 MHz.

Cause: above the Rz Ch zero the loop gain is proportional to the pMOS gm times Rz, and gm grows about six times from the bleed current to the charging current. The bench that measured only the bleed point could not see it.

Fix: Rz was halved to about 10 kOhm and a 0.2 pF MIM capacitor was added from the OTA output to vdd. The margin is now 82 to 86 degrees at both currents, and the bench reports both points. The detector slope fell from about 0.8 to 0.77, which still leaves the sensitivity above its limit.
