# Comparator hysteresis from the SR latch

The first comparator fed the StrongARM outputs straight into the cross-coupled NANDs. Driven from two equal 300 ohm sources, it did not resolve 1 mV or 3 mV, and it repeated its last decision until the input was 10 mV the other way.

The input capacitance of each NAND depends on the latch state. With cmp high, the lower nMOS of the reset NAND is on, so the upper nMOS gate on outp sees a channel tied to ground and outp carries more capacitance than outn. The heavier output falls more slowly, which favours the decision already held.

We placed two minimum inverters between each StrongARM output and its NAND. Both outputs now see the same load whatever the latch holds, and 0.2 mV resolves in both directions at tt.
