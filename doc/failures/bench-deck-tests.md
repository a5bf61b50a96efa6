# Slips in the generated decks passed the tests

Two slips were planted in the command benches: the comparator clock's delay doubled, and the bit order of readout::bits reversed. Both left `make test` at 33 passed. The first moves the sample by about 40 degrees, and the second holds every measurement run at another code than the calibrated one.

Cause: the tests covered the measurement procedures, the log checks and `make cal`'s handling of bad inputs, but never read the decks that the benches write. A slip between a measured value and the deck that uses it was invisible.

Fix: tests/deck.test builds every deck of the command benches with ngspice replaced by a stand-in that keeps each deck and answers with known values. It checks the bit levels of a code and the level of done, the three clock lags and their sum, the clock source's delay in the calibration deck against that sum, the sine's phase, the initial state and the 20-period window of the sense bench's detector run, and the trial codes and weights of the static balance run. tests/make.test also runs one calibration at tt with C0 of 4.15 pF and holds its code within two steps of 45. Both planted slips now fail deck.test (a doubled delay fails clock-delay-parts and clock-source-delay, reversed bits fail bits-code, bits-msb, bits-done-low, sense-bits and balance-deck).
