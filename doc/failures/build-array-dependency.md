# Array netlist not rebuilt after a bit-cell change

A change to the bit cell left build/xschem/array.spice unchanged, so the array step bench still simulated the old bit cell.

Cause: the netlist rule depended only on xschem/array.sch, while xschem writes the bit cell's subcircuit into the same file.

Fix: the Makefile names xschem/array_bit.sch and its symbol as prerequisites of the array netlist.
