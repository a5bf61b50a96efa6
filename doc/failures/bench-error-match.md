# Readout benches went on after ngspice errors

readout::simulate looked for error lines with `\b`, which in a Tcl regular expression is a backspace, and matched `error:` in lower case only. A deck that altered a missing capacitor printed `Error: no such device or model name creferense`, returned 1.0 for both phasors, and the bench went on with a residual computed from them.

Fix: the log is matched case-insensitively with `\y` against every message that voids a run (unknown devices, commands and subcircuits, dropped lines, undefined parameters, wrong port counts, interrupted runs), and tests/simulate.test runs the real ngspice on small broken decks to show that each one stops the bench.
