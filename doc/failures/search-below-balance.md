# Search ends a step below the linear balance

The cal bench now repeats the search on the linear circuit (the readout's operating point and AC points at 5 MHz, sampled at the clock instant) and prints how far the transient's code lies from the floor of that balance as search_error_steps. On the schematics with no mismatch, the transient search ended one step low at two points:

| Corner | C0 | Transient code | Balance | search_error_steps |
|---|---|---|---|---|
| ss_cold | 4.15 pF | 30 | 31.35 | 0.35 |
| tt | 6.0 pF | 95 | 96.32 | 0.32 |
| ss | 4.15 pF | 31 | 32.02 | 0.02 |

At the other points run (tt at 3.0 and 4.15 pF, ss_cold at 3.0 and 6.0 pF, ff at 3.0, 4.15 and 6.0 pF) the code is the floor of the balance. In every miss the transient cleared the last trial bit although the linear level there was negative. At ss_cold and 4.15 pF the level at trial code 31 is -3.6 mV with a step of 10.3 mV, so the comparator saw about 3.6 mV more than the linear circuit gives. The TIA and comparator offset at ss_cold without mismatch is +1.25 mV (offset bench), which accounts for about a third of it.

Cause: not found yet. The rest of the bias is dynamic and has the sign of a positive error at the sampling instant. The drivers' second harmonics (note "Second harmonics of the two drivers add at the TIA input") are the first suspect, since the linear circuit has none.

Status: not fixed. The figure is printed at every corner, so a row on it will show the misses above.
