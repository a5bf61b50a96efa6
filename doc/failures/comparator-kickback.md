# Comparator offset from kickback

In the offset bench the comparator compares the TIA output with vref through 300 ohm. With no mismatch, the bisection on vref pushed the threshold past +25 mV, while the delay bench with equal source impedances resolved 0.2 mV.

At the clock edge the pair drains jump above vdd through the reset switches and then fall to ground within a few hundred picoseconds. The gate-drain capacitance of the input pair couples this onto both inputs. vref recovers through 300 ohm in tens of picoseconds while the TIA output, loaded by Cf and the input node, does not, so a common-mode kick turns into a differential error larger than the signal.

We added an equal RC (res_high_po of about 2 kOhm and a 0.97 pF MIM capacitor) ahead of each gate inside the comparator. The kick then lands on two matched internal capacitors and stays common mode. The nominal offset at tt is 0.25 mV, and it changes by 0.3 mV when the vref source resistance goes from 30 ohm to 1 kOhm. The filter delays the sampled signal by 2.0 to 3.3 ns at 5 MHz, which the comparator bench prints as filter_ns for the calibration clock edge.
