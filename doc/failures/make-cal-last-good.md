# make cal emptied the last good calibration

`make cal C0=abc CORNER=tt` stopped with the error on C0 as it should, but signoff sim had already emptied build/cal/tt, so the calibration that `make plots` redraws was gone until the next good run.

Cause: every run wrote to build/cal/CORNER, and signoff sim empties its output folder before it starts.

Fix: each run goes to a fresh folder, build/cal/CORNER.a or .b, whichever is not the last good one, and build/cal/CORNER is a link that moves to the new run only when signoff sim passes. A failed run stays in its own folder for its logs. The runs are never renamed, because the decks that signoff writes include their header and cells by the run folder's absolute path, which the plot script reruns. tests/make.test checks that a garbled C0 after the good calibration at tt leaves every file of that run with its size and time. With the former rule that test fails.
