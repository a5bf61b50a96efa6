# Array step bench read 2.5% low

The first array step bench held the top plate at vcm through a 0 V ammeter, with vcm fed through 200 ohm. It read 2.385 pF for the fixed plate and 34.0 fF per unit at tt, where the kit's model gives 2.401 pF and 34.9 fF.

Cause: the array's current flowed through the 200 ohm vcm source, so vcm itself moved with the drive and the voltage across the array was smaller than the 1 V that the figure assumes. The off bits, whose bottom plates sit on vcm, added their own error.

Fix: the bench holds the top plate with its own stiff source, so vcm carries no signal. The bench now reads 2.401 pF and 34.94 fF at tt.
