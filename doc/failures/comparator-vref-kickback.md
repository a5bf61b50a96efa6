# Calibration ended at code 28 instead of 44

The first calibration at tt with C0 of 4.15 pF ended at code 28. The comparator returned 1 with the TIA output 80 to 100 mV below vref, although the comparator alone decided those levels correctly.

Cause: the StrongARM's kickback pulled vref down by 100 mV at each rising clock edge. vref is fed through the host's 1 kOhm source impedance and had nothing but wiring capacitance on it, so it was still low when the latch resolved. The TIA output, driven by its op-amp, recovered within the same time.

Fix: vref is decoupled inside the readout by a 3.2 pF MIM capacitor. At ss_cold the kick then pulls vref down by 3.6 mV within 1 ns of each clock edge and by 8.6 mV at most about 4 ns later, and vref is back within 0.5 mV after 20 ns (note "Notes on the kick and the bias currents that disagreed with the runs").

The comparator itself was later given equal RC filters at both inputs, so that its kick stays common mode whatever drives inp and inn (note "Comparator offset from kickback"). The on-chip vref capacitor was kept.
