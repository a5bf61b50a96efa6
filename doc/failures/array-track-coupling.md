# Bottom-plate tracks coupled to the top plates

The first clean extraction gave a step error of 7.0 fF at tt (array step bench, extracted), against the 10 fF row, with every corner near 7 fF. The worst step was the MSB transition (code 63 to 64).

Cause: the parasitic capacitance from top to each bit's bottom plate was 2.46 fF a unit plus about 1.5 fF a bit. The extra 1.5 fF came from the bit's metal 1 tracks, which see the edges of the top plates in the 1.2 um gaps between the rows. A fixed amount a bit adds once to b6 and six times to the bits below it, so the MSB step came out 5 x 1.5 fF short.

Fix: a metal 2 strip on vss covers every row gap over the tracks, tied to the dummy ring at both ends. The coupling is now between 2.41 and 2.49 fF a unit for every bit, and the step error 2.9 fF at tt, 3.7 fF at ss and 2.5 fF at ff (array step bench, extracted).
