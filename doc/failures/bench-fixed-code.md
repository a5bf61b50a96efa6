# Noise and power at a fixed code

The noise and power benches held the array at code 44 at every corner. The calibration at C0 of 4.15 pF ends at code 43 at tt and 28 at ss (cal at tt and ss, extracted array), so at ss the noise row was judged with the array 16 steps from where the readout measures. The noise at ss read 6.46 pA/rtHz at code 44 (the former deck, rerun by hand on the noise bench's netlist at ss with signoff's ngspice settings) and 6.23 pA/rtHz at code 28 (noise at ss, the deck below). Both are on the extracted array. Without signoff's settings the same two runs read 6.51 and 6.28 pA/rtHz.

Cause: the code was written into the decks when the calibration at tt ended near 44, and it was never tied to the corner.

Fix: both decks now include bench/balance.inc, which takes the linear balance at 5 MHz from two AC points of the comparator's filtered input at codes 0 and 127 with done low and the motional branch in, projected on the array's own change. Its floor sets the bits, done is raised, and the code is printed beside the figure. A balance outside codes 0 to 127 stops the deck with an error. The deck's code matches the calibration at both corners:

| Corner | Deck balance | Deck code | Calibration balance | Calibration code | Noise | Power |
|---|---|---|---|---|---|---|
| tt | 43.296 | 43 | 43.312 | 43 | 5.22 pA/rtHz | 12.73 mW |
| ss | 28.903 | 28 | 28.913 | 28 | 6.23 pA/rtHz | 10.64 mW |

The deck's figures are from the noise and power benches, the calibration's from the cal bench (balance_code and code), all on the extracted array. tests/balance.test runs the include on a linear stand-in with a known crossing and a large quadrature part, at two codes with no bit in common, and on crossings outside the array, an array that does not move the input and a deck without the comparator.
