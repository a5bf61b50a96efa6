# Drive first stage out of range at ff, 1.62 V, 85 C

At ff, 1.62 V, 85 C (the ff_hot_low crossing) calibration failed: 196 fF left at C0 of 4.15 pF and a saturated search at 6.0 pF. The drive_match bench, fed from the bias cell and with the pads in, showed 16 mV of second harmonic on drv, 48 mV at the TIA output and a large-signal gain of drive_p 2.6% above its small-signal gain.

Cause: three effects stacked at the bottom of drive_p's input swing.

- The bias cell gives about 1.5 times its nominal current there. The lvt mirror (L = 4, W/L of 30) runs in strong inversion, and with the lower mobility at 85 C its gate sat at 0.82 V.
- The lvt pair needs only 0.2 V of Vsg there, so at 0.25 V below vcm the tail fell to about 0.85 V and M1 kept 58 mV across it.
- x1 follows the gate of M6 (nfet_01v8, L = 0.15), which tracks the lvt mirror poorly, so x1 - d1 moved from +57 mV at ss_cold to -106 mV.

Fix:

- The mirror is 6/4 um with 48 fingers per side (W/L of 72), which puts d1 near 0.65 V at ff_hot_low.
- M6 is nfet_01v8_lvt. x1 sits near 0.65 V at tt and tracks the mirror.
- The pair's well is biased at 0.85 vdd from a res_high_po divider with 3.2 pF to vdd. At the bottom of the swing at ff_hot_low the well is 0.55 V above the tail, and the body effect lifts the tail by about 0.1 V.

The pair now keeps 232 mV at ff_hot_low and the gain compression is 0.09% (drive_p) and 0.06% (drive_n), with the search ending at code 123 for 6.0 pF (drive_match at ff_hot_low, schematic).

Tying the well to vdd gave more room at ff_hot_low (0.05% compression) but raised the pair's Vsg by about 25 mV at the top of the swing at ss_passive_low, where the tail then kept 82 mV and drive_p's compression reached 0.28%. The divider gives a small forward bias there instead (0.15 V at most), which returned the tail to 105 mV and the compression to 0.12%.
