# Offset bench run time

The first offset bench ramped vref past the TIA output with the 5 MHz clock running, in a coarse pass of 1 mV a clock over 48 clocks and a fine pass of 0.1 mV a clock. One sample did not finish in 15 minutes, because the transient step was capped at the 0.5 ns print step over 16 us with the whole array and the TIA in the netlist.

We replaced the ramp by a bisection on the vref level. Each trial starts from the operating point and needs one clock edge, so it takes a 30 ns transient, and nine trials over +-25.6 mV leave a 0.1 mV interval. A sample now takes about 12 s. Because every trial starts from reset, the figure carries no hysteresis from earlier decisions, which the inverters ahead of the SR latch keep small in use (see comparator-latch-hysteresis.md).
