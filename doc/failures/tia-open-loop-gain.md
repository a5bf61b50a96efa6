# TIA open-loop gain with a short pair

With the degenerated load, a 1000/0.35 um pair and M7 at L = 0.5 um, |Zt| at 5 MHz was 26.2 kOhm at ss and 20.8 kOhm at ff_hot_low against 28, and 11.3 and 9.0 kOhm at 9.88 MHz (tia, schematic). The loop crossed at 9.9 MHz at ss (tia_loop), well below the gain-bandwidth limit.

The op-amp's DC gain was about 100. The pair's drain conductance at L = 0.35 um (1.0 mS against a gm of 11.9 mS, tia bench's operating point at tt) held the first stage to about 11. The degenerated second stage has a gm of about 1/R6, which gave about 10 into M7 at L = 0.5 um.

We lengthened the pair to L = 0.5 um (0.62 mS, a first-stage gain near 20) and widened it to 2000 um to keep its noise, put M7 at L = 1 um and later cascoded it with M8. |Zt| at 5 MHz is now 30.4 to 40.8 kOhm over the corners and crossings (tia). The longer pair also has a higher threshold, which lifts the tail by 34 to 57 mV and leaves the pair 0.26 V at ff_hot_low. A 2000/0.35 um pair read 2.26 pA/rtHz at ss but left the pair only 0.14 V at ff_hot_low (tia bench's operating point), and the old design left 0.17 V there.
