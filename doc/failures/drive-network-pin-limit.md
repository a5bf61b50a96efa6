# Resistive drive networks at the sine pins' limit

The specification names both drivers two-stage Miller amplifiers with res_high_po feedback, so the resistors must set their gain. A capacitive trial set it with MIM capacitors instead. Every network element was an 8.0 kOhm res_high_po in parallel with 17.2 pF (wRC of 8.6 at 9.88 MHz), which gave 1.80 pA/rtHz for drive_p and 1.63 for drive_n at ss, with the pins at 412 ohm or more (noise_breakdown and sine_input, schematic). We dropped it because the capacitors, not the resistors, set the gain, and because the networks took 164 MIM units, about 104 pF and 0.05 mm2.

The sine pins must read at least 250 ohm at every corner, which holds the host to 2 mA peak. sine_n sees drive_p's xrd2 and xr1 in parallel, and sine sees xrd1 beside drive_n's R1. A resistive network's noise at the output grows with the square root of its resistance, so the pins fix the networks' share of the noise.

The first resistive trial kept the reworked amplifier (900 um pair, 851 uA tail) with drive_p's four elements at 36 units of 21k (584 ohm) and drive_n's R1 and R2 at 27 and 25 units of 21k with the old 0.18 pF lead:

- drive_p read 2.43 and drive_n 2.10 pA/rtHz at ss, of which the networks gave 1.84 and 1.46 (noise_breakdown at ss, schematic).
- sine_n read 252 ohm at ff (sine_input), and 37 units read 248 ohm there with the final cell. drive_p's network therefore stays at 1.84 pA/rtHz, and the amplifier must give up the rest.
- drive_p kept 61.2 deg and drive_n 52.1 deg at ff (drive_loop), see drive-input-capacitance.md.

What was tried on the amplifier, drive_p at ss (noise_breakdown, schematic):

- A 1500 um pair gave 2.35.
- 400 ohm of degeneration under a mirror of 96 fingers, with the 900 um pair, gave 2.36 but moved drv's offset to -9 mV at tt and -24 mV at ff_hot_low (drive_loop's circuit at its operating point).
- 215 uA moved from the output stage to the tail (1.07 mA at tt), with the 1500 um pair, gave 2.27 at 3.72 mW per driver (power_blocks at tt).
- A 2100 um pair then gave 2.25. Another 45 uA in the tail gave 2.235, but cost 2 deg of margin at ff and took each driver to 3.75 mW, so it was not kept.

drive_n's unit is 15.9k, which puts sine at 256 ohm at ff. A 15.1k unit reads 249.8 ohm there (sine_input), and the 21k unit leaves the gain ratio's change at 0.156% at ss_cold (drive_match).

Status: drive_p reads 2.24 and drive_n 1.78 pA/rtHz at ss, and 1.92 and 1.50 at tt, of which the networks give 1.84 and 1.28 at ss (noise_breakdown, schematic). At ff sine_n reads 255 ohm and sine 256 ohm (sine_input). The networks' capacitors, which offset the pair's input capacitance and lead drv_n, add up to 2.6 pF.

Open: at the ss_passive_low crossing the pins read 240 ohm (sine) and 239 ohm (sine_n), about 2.1 mA peak from the host (sine_input, schematic). The ss process widens the poly, which takes res_high_po about 3% below res low alone. 34 units of 21k in drive_p with a 16.8k unit in drive_n read 254 and 253 ohm there, but leave drive_p at 2.29 pA/rtHz at ss (noise_breakdown), so the networks stay sized for the four corners.
