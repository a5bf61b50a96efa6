# The lead capacitor across R1 became a gain error

Kept with the capacitive networks, drive_n's 0.18 pF across R1 moved the drive ratio at 5 MHz from 1.0796 to 1.0901 and the lag difference at 9.88 MHz by only 0.02 deg at ss_cold (drive_match's AC points, schematic, without drive_p's shunts).

Cause: beside 17.2 pF of C1, the lead capacitor adds 1% to the element that now sets the gain. It shifts the branch's time constant, and the phase that this gives falls with frequency, so it no longer tracks the array switches' lag.

Fix: xlead is gone. drive_p has equal 1.27 pF shunts on inp and inn, which keep its gain at +1 and bring its loop gain down to drive_n's. drive_p now lags drive_n by 0.02 to 0.10 deg at 9.88 MHz, and the gain ratio's change from 5 to 9.88 MHz at ss_cold with 3.0 pF fell from 0.086 to 0.062% (drive_match). Calibrations with 6.0 pF leave -0.20 uS at tt and -0.54 uS at ss_cold (cal).
