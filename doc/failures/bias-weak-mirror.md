# Bias reference stuck with its pMOS gates near ground

The first cut of the constant-gm reference used 4/2 um pMOS mirror devices. At tt the output current hardly moved when Rs was changed from 9 kOhm to 3 kOhm, and the operating point showed the pMOS gate node at 0.17 V.

Cause: at 20 uA the 4/2 um pfet_01v8 needs about 1.6 V of source-gate voltage, so the mirror ran out of headroom and Mn2 dropped into triode. The loop then settled at a point that Rs no longer set.

Fix: the mirror devices are 16/1 um and the nMOS pair moved to W/L of 4 (Mn1 8/2 um, Mn2 32/2 um), which gives about 0.8 V across the mirror and 0.75 V on the nMOS gates. Rs was then trimmed to 11 um of res_high_po for 21 uA at tt.
