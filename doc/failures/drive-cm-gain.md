# drive_p gain changed with its input common mode

A mirror of regular nfet_01v8 (3/2 um, six fingers) gave drive_p 9.8% THD at ss with 0.5 V peak at the sine port, while drive_n stayed at 0.45%. A DC sweep then showed the in-phase gain moving from 1.023 to 0.999 over the input swing at ss even with an lvt mirror, and in the opposite direction (0.971 to 0.992) with a wider lvt mirror.

Cause: drive_p's pair follows the divided sine (vcm +-0.25 V), and drive_n's does not. The regular mirror sat at 0.95 V of gate voltage at ss, so the pair left saturation at the bottom of the swing. With lvt mirrors the remaining effect is the systematic offset (the mirror's gate voltage minus the output device's) divided by a first-stage gain of about 11, which falls as the pair's drain-source voltage shrinks at low common mode.

Fix: the mirror is nfet_01v8_lvt, 3/2 um with eight fingers, which puts its gate within about 15 mV of the output device's gate at tt and ss. The gain of drive_p now changes by about 1% over the swing at ss, and the THD at 9.88 MHz is 0.45% (tt) and 0.55% (ss) for drive_p and 0.38% and 0.49% for drive_n. A higher first-stage gain would reduce the rest.
