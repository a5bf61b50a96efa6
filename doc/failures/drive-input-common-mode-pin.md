# drive_p's input common mode and the single sine pin

drive_p's input pair followed the divided sine, vcm plus and minus 0.23 V. At ss_cold its tail kept 112 mV at the sine's peak against 123 mV of saturation voltage, and at ss with res and cap low the second harmonic at the comparator's sampling instant reached -3.81 mV against the project's 2 mV rows (make crossings). The larger |Zt| that the residual's stretch row needs would scale that harmonic up by about 1.5.

Cause: with 0.5 V peak at the pin, a pMOS pair at ss, 1.62 V, 0 C needs the tail's saturation voltage (0.12 V), its own source-gate voltage (0.47 V at 415 uA), 0.5 V of swing, its drain's margin and the mirror's gate (0.67 V) in series, about 1.8 V. No pair that follows the input fits.

What was tried, on the schematic with the extracted array:

- An nMOS lvt pair (104 x 5/0.35 um) needs a gate-source voltage of 0.565 V at 415 uA at ss, 0 C, so its tail would sit at 0 V at the sine's trough (0.56 V). It only moves the squeeze from the peak to the trough (an operating point of the device alone).
- drive_p's divider and R1 returned to drv_n. The pair then sat still and drv's second harmonic fell from about 1 mV to 0.11 to 0.21 mV, but drive_n carried about 1 mA more peak current. Its second harmonic rose from 0.15 to 0.28 mV to 1.2 to 2.1 mV, its compression to 0.22 to 0.32% against the 0.2% rows, and the harmonic at the sampling instant to 2.4 to 4.4 mV (drive_match at tt and ss_cold). An output stage half as large again brought drive_n to 0.72 to 1.31 mV and 0.11 to 0.17%, still 2.3 to 4.4 mV at the sampling instant, and the class-AB current for the rest would have taken the readout past 18 mW.
- Both drivers inverting, drive_p from an inverse sine. Neither pair moved and each driver's second harmonic was 0.05 to 0.28 mV (drive_match at the four corners). The ratio of drv_n to drv then rested on the host's two phases: the design review put the host's match at 0.1% in amplitude from 5 to 9.88 MHz, 0.25 degree from antiphase and -77 dBc of second harmonic in their sum.

Fix: the host supplies sine_n, the inverse of sine, and drive_p's divider and R1 both return to it. Since the divider's ratio equals the feedback's, drv follows sine whatever sine_n does, and sine_n only holds the pair's inputs near vcm. A poor sine_n costs nothing but that, and with sine_n on vcm drive_p works as before. drv's second harmonic is 0.08 to 0.19 mV and the tail keeps 297 mV at ss_cold (drive_match at tt and ss_cold, with the drive amplifier as it stood).
