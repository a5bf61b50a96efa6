# Start-up time of a bias that never started

The start-up bench timed 90% of whatever current the bias reached at the end of the run. On a copy of the bias cell with the start-up pull-down (Ms3) removed, the TIA's bias line ended at 2.8 pA at ss_cold, and 90% of that was reached 4.23 us after the supply's 90% point. The startup_time row (at most 10 us) was met by a bias that never started (startup at ss_cold on the patched schematic, 3.35 us and 15.3 pA at tt).

Cause: the time was taken against the bias's own final current with no check that the bias had started, so any final level, however small, produced a time.

Fix: the measurement moved into bench/startup_time.inc, which the bench and the test decks in tests/cases include. When the final current is under the 5 uA that the startup_current row requires, it prints the current and an error line and no time, so both rows fail. On the patched copy the bench now stops at every corner with the error (2.8e-6 uA at ss_cold, 1.5e-5 uA at tt, 1.3e-4 uA at ss and 9.3e-6 uA at ff). The real cell still reads 23.2 uA and -1.00 us at tt and 17.1 uA and -0.36 us at ss_cold (startup, schematic). tests/startup.test runs the include on ideal currents with known start times, on a current that never starts, one that ends at 4 uA, one of the wrong sign and a deck without the current probe.
