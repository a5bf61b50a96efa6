# drive_p's margin with a fast mirror and a capacitive load

With the short mirror, CC scaled with the pair's gm to 2.7 pF and the first cut's 0.85 kOhm RZ, drive_p kept 54 deg at tt, with its crossing at 174 MHz. Raising CC to 3.5 pF alone gave 54.5 deg, with the crossing still at 172 MHz (drive_loop's deck at tt, schematic).

Cause: the first cut's slow mirror made a pole-zero pair that held the loop gain down above 30 MHz. Without it the loop gain fell by only 16 dB per decade from 10 to 100 MHz, and RZ's zero, near 1/(RZ CC), moved down with every increase of CC. drv's load also grew, from C0 and a 2 kOhm path to C0 and the series of the network's capacitors, about 9 pF.

Fix: RZ became about 460 ohm and CC 3.2 pF, which gave drive_p 69.4 deg at tt and 64.6 deg at ss_passive_low with the capacitive networks (drive_loop).

Status: the networks are resistive again, and the pair's input capacitance on them now sets the margin (drive-input-capacitance.md). RZ is about 330 ohm and CC 5.0 pF, and both drivers keep 66.6 deg or more at every corner and crossing (drive_loop). The GBW is 160 MHz at ss, so both drivers lag about 7.4 deg at 9.88 MHz there, and the lags match within 0.08 deg (drive_match, schematic).
