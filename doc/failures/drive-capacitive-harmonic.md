# Second harmonic with the capacitive drive networks

With the capacitive networks and the first cut's amplifier, the second harmonic at tt with 6.0 pF rose from 0.10 to 0.18 mV on drv, and at the comparator's sampling instant it moved from +0.68 to -1.85 mV (drive_match's deck at tt, schematic). Once the output stage was cut to 1.18 mA, the first bench run at ff_hot_low read 0.27 mV on drv, 0.33 mV on drv_n and -2.36 mV at the sampling instant (drive_match, schematic).

Cause: drv's load current now leads its voltage by nearly 90 deg, so the output stage's even-order error turns towards the sampling instant. Its size follows the balance between M6 and M7 and, at ff_hot_low, M6's Vdsat of 0.18 V with 14 fingers against the 0.27 V left at the bottom of drv_n's swing.

Fix:

- CAB is 4.6 pF instead of 1.5 pF, so M7 takes nearly all of x1's swing. At tt with 6.0 pF drv_n fell from 0.27 to 0.15 mV, and the sampling instant from -1.92 to -1.09 mV (drive_match). It costs 3.5 deg of drive_p's margin at ss_passive_low (drive_loop).
- M6 has 28 fingers and the mirror 214 ohm in place of 280, which took ff_hot_low to 0.17 and 0.22 mV with -1.40 mV (drive_match).

With the capacitive networks every corner and crossing then read 0.23 mV or less on both outputs, and -1.68 mV at worst at the sampling instant (ss_cold, 6.0 pF). The first cut had 0.35 mV on drv_n at ss_cold.

Status: the networks are resistive again (drive-network-pin-limit.md), and the output stage now carries 0.95 mA with CAB at 12.8 pF and M6 at 21 fingers. The second harmonic with those networks is in drive-output-current.md.
