# Degenerated long mirror let the tail's noise through

280 ohm of res_high_po under each side of a 6/4 um nfet_01v8_lvt mirror with 96 fingers cut drive_p's mirror share at ss from 1.76 to 0.65 pA/rtHz. Its other group rose from 0.50 to 1.04 and the bias cell's share of the readout from 1.0 to 1.6, so drive_p read 1.91 (noise_breakdown's deck at ss, schematic).

Cause: with 2300 um2 of gate per side and its gm cut by the degeneration, the mirror's pole came down towards 9.88 MHz. The tail's noise current (M5, RF and the bias cell) splits between the pair's halves and cancels at x1 only as far as the mirror copies its half.

Fix: the mirror is 6/1 um with 48 fingers, W/L of 288 and 290 um2 per side. With L = 1 the other group fell to 0.81 and the bias cell's share to 0.85, and CF raised from 1.8 to 5.0 pF with RAB from 190 to 500 kOhm then took them to 0.72 and 0.46 (same deck, with a 6/2 um mirror of 48 fingers). With the capacitive networks the cell gave 0.84 and 0.28 (noise_breakdown at ss). With the resistive networks, the 2100 um pair and the mirror at 60 fingers, drive_p's other group reads 0.64 and the bias cell 0.26 (noise_breakdown at ss, schematic).
