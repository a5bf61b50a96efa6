# Sine amplitude set at the source

The whole-readout benches described their 0.5 V peak as the sine at the driver inputs, but the fixture sets 0.5 V peak on the source behind its 50 ohm. The drivers' inputs in parallel present 584 ohm at ff to 762 ohm at ss (sine_input bench, `make margins`), so the sine pin sees 461 to 469 mV peak, 6 to 8% under the 0.5 V drive of the specification. The drive_loop, drive_match, noise and power decks feed the sine the same way.

Cause: the amplitude is the source's open-circuit voltage, and the 50 ohm source resistance divides it with the pin's resistance.

Fix: the fixture's comment now names 0.5 V as the source's amplitude, and doc/margins.md gives the source that puts 0.5 V peak on the pin, 543 mV peak behind 50 ohm at the most (ff). The benches still set 0.5 V at the source, so the figures that grow with the drive (sensitivity, TIA swing, the harmonic and compression rows) are taken at 461 to 469 mV peak at the pin. Raising the source to about 540 mV would move signed-off figures, and is left open.
