# make cal ran seven calibrations

A single calibration at tt with C0 of 4.15 pF, run as `signoff sim signoff/readout.toml cal --corner tt --at c0=4.15e-12`, took 3 minutes 55 seconds of wall time on two cores instead of about a minute. `make cal` runs the same command and does the same at every C0, the out-of-range test of tests/make.test included.

Cause: signoff sim runs every row of the bench that has samples, and an --at value replaces the row's own. The cal_mismatch and cal_mismatch_conductance rows (six samples, C0 of 6.0 pF) were therefore run at the C0 given, and one calibration became seven.

Fix: single calibrations run by hand take `--samples 0`. `make cal` should pass `--samples 0` as well, since it is meant as one calibration, and the mismatch rows belong to the signoff run.
