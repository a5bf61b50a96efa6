# Class-AB coupling settled over microseconds

After the drivers' retune the model bench missed its 5% bound: the detector read 19.0% apart from the model at ss_cold (whole sign-off run), and 5.4, 9.5 and 2.7% at tt, ss and ff. The transistor detector at 10 us still stood above its settled level.

Cause: CAB (12.8 pF) couples x1 to M7's gate, and RAB returned that gate to pbias over about 520 kOhm, with RF's 43 kOhm and CF's 5 pF behind it. The readout's start leaves drive_p sourcing about 0.12 mA, so CAB's charge must change once the sine runs; the loop shares that change between M6 and M7, which stretches RAB x CAB (6.7 us) by about 1 + gm7/gm6. drv's phase against drv_n then settled from 3.6 to 0.1 degrees over 7 us, and every 1 degree moves about 1.9 uA of the C0 and array currents into the TIA (ss_cold, transient of the model bench's detector deck).

Fix: RAB is 21 kOhm and returns to ibias, where MB's diode takes the charge; pbias keeps its RF and CF for the tail.

- RAB of 52 kOhm to pbias: 8.1% at ss_cold (model bench).
- RAB of 21 kOhm to pbias: 6.8% at ss_cold, drv's phase still settling with about 2 us through RF.
- RAB of 21 kOhm to ibias: 2.6% at ss_cold, 0.9% at tt, 1.7% at ss and 0.6% at ff (model bench, schematic with the extracted array).

Status: after M6 was widened (failure note "Second harmonic at ff, 1.62 V, 85 C") the CI run reads 3.20% at ss_cold and 2.21% at worst elsewhere.
