# Array range moved up by the wiring

With 69 fixed units the extracted array spanned 2.99 to 8.48 pF at ss (array step bench, extracted), against 2.69 pF on the schematic. Through drive_n's gain of 1.046 the bottom of the range was 3.13 pF, so a C0 of 3.0 pF could not be cancelled at ss.

Cause: Magic extracts about 2.5 fF of wiring from each top plate to its bottom plate on top of the MIM model, 7% of a unit, and the schematic had no such term.

Fix: the fixed part now holds 63 units, and the six places that it gave up are spares with their top plate on top and their bottom plate on vss, so every active unit still has the same neighbours. The extracted range is 2.73 to 8.21 pF at ss (2.86 pF through drive_n) and 2.03 to 6.11 pF at ff (6.36 pF through drive_n, against the 6.01 pF that a C0 of 6.0 pF needs).
