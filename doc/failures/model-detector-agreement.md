# Model detector agreement at the slow corners

The first model, built from the block benches, read the detector at resonance within 0.2% of the transistors at tt but -4.4% at ss, -8.0% at ss_cold and +4.5% at ff, against the 5% of the model_agreement row. Each step below was one run of `signoff sim signoff/readout.toml model` at the four corners, with the array's merged extraction.

| Step | Change | tt | ss | ss_cold | ff |
|---|---|---|---|---|---|
| 1 | first model, transistor detector from the 3 us steady start | +0.2 | -4.4 | -8.0 | +4.5 |
| 2 | transistor detector over 10 us, vcm fed as in the fixture with drive_p's returned current | +2.1 | -1.3 | -3.7 | +5.7 |
| 3 | TIA fit to Zt and Zin, with the op-amp's DC gain, pole and input capacitance | +0.6 | | | +4.4 |
| 4 | drivers and detector referenced to a clean mid-supply | -3.7 | -6.8 | -10.0 | -0.4 |
| 5 | unselected array units on vcm | -2.3 | | -8.0 | |
| 6 | drive_p's returned current split between its input and its output | -2.3 | -5.1 | -8.0 | +0.7 |
| 7 | the array's in-phase conductance at the code | +0.4 | -1.8 | -2.5 | +0.8 |

Causes, in the order they were found:
- The 3 us detector run that the sense bench used is not settled at ss_cold. The steady start leaves the motional branch and vcm a few mV off, and det was still falling by 2 mV at the end. The detector run now lasts 10 us, for the sense bench too (doc/failures/bench-detector-settling.md).
- vcm ripples by 1.5 mV per volt of sine at 9.88 MHz on the host's 200 ohm and 10 nF, driven by the current that drive_p's divider and feedback return into it. The TIA amplifies its reference by its noise gain, about 3% of the output. The model feeds vcm as the fixture does, with drive_p's returned current, and references the drivers to a clean mid-supply, because their block bench's gain already holds the ripple. Step 2 had the ripple twice in drive_n's output, which hid part of the next cause.
- A fit of Cf and the gain-bandwidth to Zt alone matched the injected current exactly but put the op-amp's gain at 40 where the transistors have 49 at 9.88 MHz, so the TIA answered vcm's ripple wrongly. Step 3 fits the op-amp's gain from Zt/Zin directly.
- The array's current leads 90 degrees slightly, by -0.4 uS at tt and -1.0 uS at ss_cold at the calibrated code, which adds 1.6% and 4% to the motional current. The model's array keeps that conductance (step 7).
- What is left at ss and ss_cold is the detector itself. The TIA output there sits 1.6 mV above vcm under signal and its positive peak is 2.9 mV above the linear amplitude, which a linear model cannot give.

Empty cells were not run. After step 7 the row is met at every corner, worst 2.5% at ss_cold.
