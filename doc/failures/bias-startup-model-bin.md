# Start-up pull-up outside the model's range

The bias cell's start-up pull-up Ms1 was a pfet_01v8 of 0.42/20 um. At the ss corner the kit's BSIM4 parameter check stops on it (Pclm negative in its bin), and signoff's start-up settings (ng_nomodcheck) hid the message, so the device was simulated with a parameter set that the model itself refuses.

Fix: Ms1 is now 0.42/16 um, which passes the check at ss, tt and ff and draws 0.38 to 1.14 uA with its gate at ground (ngspice run without ng_nomodcheck, outside CI).
