# Calibration on the full extraction too slow

One calibration at tt with C0 of 4.15 pF took 113.5 CPU-seconds on Magic's extraction of the array (cal bench at tt, calibration_cpu_s), against the 62 to 83 s of the schematic array and the 100 s that the CI budget allows.

Cause: Magic writes every finger and every MIM unit as its own device, so the array brought 356 transistors and 197 capacitors into each time step, and 59 shorted dummies besides.

Fix: make merged writes a merged extraction from signoff's (layout/merge.tcl). Parallel fingers become one transistor with the summed width and junctions, parallel units one capacitor with m units, shorted dummies are dropped, and every wiring capacitance of Magic's is kept, summed over each pair of nets. signoff/readout.toml names it as the array's extraction. It matches the schematic in LVS with all 3,957 fF of Magic's wiring. The same calibration took 46.5 CPU-seconds with the same code (43) and a residual within 0.03 fF of the full extraction's.
