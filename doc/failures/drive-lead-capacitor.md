# The lead capacitor across R1

Kept with the capacitive networks, drive_n's 0.18 pF across R1 moved the drive ratio at 5 MHz from 1.0796 to 1.0901 and the lag difference at 9.88 MHz by only 0.02 deg at ss_cold (drive_match's AC points, schematic, without drive_p's shunts). Beside 17.2 pF of C1 it had become a gain error, so it was removed, and drive_p got equal 1.27 pF shunts on inp and inn to bring its loop gain down to drive_n's.

With the resistive networks the shunts are gone and xlead is back, now beside drive_n's xc2 (drive-input-capacitance.md):

- The old 0.18 pF on the reworked amplifier led drv_n by 0.56 deg at ss_cold (drive_match), and calibrations with 6.0 pF left +2.58 uS at ss_cold and +2.29 uS at tt (cal, schematic).
- xlead matched exactly to xc2 (R1 C1 = R2 C2) left drv_n 0.20 deg behind drv at ss_cold, and -2.16 uS at ss_cold and -1.45 uS at tt (drive_match and cal, schematic, 1500 um pair and 17k unit).
- 0.13 pF above the match, with drive_p's xc2 cut to 0.2 pF, gave +0.19 and +0.49 uS, but the gain ratio's change rose to 0.096% at ss_cold (drive_match).

Cause: the in-phase conductance is about wC0 times drv_n's lead over drv less the array switches' lag, 6.5 uS per degree at 9.88 MHz with 6.0 pF. The switches' lag at 6.0 pF is thus far below 0.56 deg. A lead on drive_n also raises its gain with frequency.

Fix: xlead exceeds the match by 0.07 pF (1.11 pF beside 0.97 pF of xc2), a lead of 0.14 deg at 9.88 MHz, and drv_n then trails drv by 0.07 deg at most, since drive_n's feedback factor is 25/52 against 1/2 (drive_match). Calibrations with 6.0 pF leave -0.71 uS at tt and -1.33 uS at ss_cold (cal, schematic), and the gain ratio's change stays at 0.051% or less (drive_match).
