# Comparator offset spread

With an input pair of W = 16 um and L = 0.5 um and minimum-length latch devices, 30 mismatch samples of the TIA and comparator gave a sigma of 2.98 mV. Mean plus and minus 3 sigma spanned -9.6 to 8.3 mV at tt, which leaves no room for the systematic offset at ss_cold.

Fifteen samples of each block alone showed that the comparator gave 3.0 mV rms and the TIA 1.3 mV rms.

We enlarged the input pair to W = 32 um and L = 1 um and lengthened the latch transistors to L = 0.3 um. The comparator alone fell to 1.6 mV rms, and the clock-to-output delay at ss_cold rose from 0.78 ns to 1.0 ns.
