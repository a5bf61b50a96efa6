Design review
=============

The plan was reviewed before any circuit was drawn, and again after the first
schematics changed it. Each finding below names its failing case, its
severity, the fix taken, and the row, bench or test that covers it. Figures
quoted as covered are schematic figures from ``signoff sim`` at the named
corner unless a row says otherwise.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With the clock on the sine's rising zero crossing and an inverting
       drive_p, an array that is too large gave cmp = 0, so every bit was
       kept and the search ended at code 127 (-2.70 pF at 4.15 pF).
     - high
     - The clock follows drv's rising zero crossing plus the TIA's lag, and
       cmp = 1 clears the trial bit.
     - Row cal_tt; rows residual and cal_clocks at 3.0 and 6.0 pF with sat
       printed; row logic_bench, whose comparator sign comes from the TIA's
       inversion of the net current.
   * - DR2
     - A cascaded antiphase driver lagging 7.6 degrees at 9.88 MHz put about
       41 uS in phase with drv, against a motional 24 to 27 uS, so the
       resonance peak became a dip.
     - high
     - drive_p and drive_n are fed in parallel from the sine and use the same
       op-amp at the same noise gain.
     - Project rows inphase (residual.inphase_us, at most 5 uS) and
       drive_lag_match (at most 0.75 degree); row sensitivity.
   * - DR3
     - At ff with C0 of 6.0 pF the array topped out at 5.90 pF and the search
       saturated with 110 to 180 fF left.
     - high
     - Antiphase gain of 1.05 from 21 and 20 equal res_high_po units.
     - Rows residual at ff and 6.0 pF with sat printed; bench drive_match
       prints the gain ratio at 5 MHz.
   * - DR4
     - The budgets used Rf where the TIA's magnitude belongs, which gave
       1.65 mV/kOhm against the 1.8 limit.
     - medium
     - Rf near 18 kOhm, budgets on the magnitude at each frequency.
     - Bench tia prints zt_kohm and zt5_kohm; bench peakdet_gain prints the
       detector slope; row sensitivity.
   * - DR5
     - At ss with 14 pF on the TIA input and Cf of 0.84 pF the loop had 51
       degrees.
     - medium
     - Cf set on tia_loop for about 60 degrees at ss.
     - Row tia_pm at every corner, with pm_3p0_deg printed beside it.
   * - DR6
     - A peak detector with two integrators in its loop had about 2 degrees.
     - high
     - Rz between the pMOS drain and Ch, fb taken from the drain.
     - Row peakdet_pm at the bleed and at the charging current (CR2).
   * - DR7
     - A signed residual of -30 fF fails a lone maximum, and a signed figure
       kept as printed would pass DR1's -2.70 pF.
     - medium
     - residual_ff is a magnitude; the signed values go under other names.
     - Tests residual-positive and residual-negative (+100 fF and -100 fF
       both read 100), residual-no-reference, values-garbled and
       pick-missing.
   * - DR8
     - A sample 5 degrees off the capacitive peak at ss mixed in 44 fF of
       quadrature current, and the budget reached 157 fF.
     - high
     - The clock delay comes from the phase of the readout's own response at
       5 MHz, and the drivers' lags are matched.
     - Rows residual at every corner; the benches print clock_delay_ns.
   * - DR9
     - Benches with their own settles took about 285 core-minutes, beyond
       the CI limit on 2 cores.
     - medium
     - One calibration a bench and corner; later points start from the code.
     - The calibration transient's CPU time is printed (calibration_cpu_s)
       and recorded in the README.

Second review of the plan
-------------------------

These cases were found by reading the plan, and each was then run at one
corner where a run could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - With drive_n's path 2.5 degrees behind drive_p's, the array at 6.0 pF
       subtracts 16 uS in phase from the motional 25.6 uS. residual_ff reads
       only the real part of the ratio, so no row saw it.
     - high
     - The residual bench prints inphase_us at every C0, offset sign and
       corner, and a project row holds it at 5 uS.
     - Project row inphase; project row drive_lag_match.
   * - SR2
     - A monotonic array can still have one wide step (bit 6 100 fF large
       gives a 142 fF step through G = 1.05) that leaves 165 fF at C0 of
       5.00 pF, between the three C0 that the residual rows test.
     - medium
     - The array step bench measures all 128 codes at 5 MHz.
     - Project rows array_monotonic (every step at least 1 fF) and
       array_step (no step more than 10 fF beyond the mean), on the
       schematic now and on the extracted array once it is drawn.
   * - SR3
     - Joining the peak detector's out and fb shorted Rz or moved the sense
       point to Ch, so the loop lost its zero, or the probe did not break
       the real loop.
     - high
     - peakdet has separate ports: out at the pMOS drain, fb at the OTA
       input, det at Ch. out and fb are joined above, where the probe goes.
     - Row peakdet_pm (bench peakdet_loop breaks the loop between out and
       fb).
   * - SR4
     - A 3 us measurement from rest ends before the resonator rings up
       (amplitude time constant 1.6 us), so the sensitivity reads low.
     - high
     - Each measurement starts the motional branch in its steady state: the
       sine's phase puts the motional current at zero and .ic sets the Cm
       voltage from an AC run, and Ch starts just under its expected level.
     - Row sensitivity. A one-off run at tt with code 42 gave, from rest,
       0.74 mV/kOhm over 1 to 3 us and 2.50 over 12 to 14 us; with the
       steady start 2.51 over 1 to 3 us and 2.51 over 12 to 14 us.

Review of the changed plan
--------------------------

The first schematics changed the plan: the peak detector's ports, the steady
start of measurements, the clock delay taken from an AC run of the whole
readout, the in-phase and array step rows, the array switches, the bias
spread, the logic's three clocks a bit and the noise bench's vcm. A review of
those changes alone, by hand and with small ngspice runs of its own, found
the cases below. It found no fault in the steady start, the clock delay, the
in-phase formula, the logic's clock count or the noise bench's vcm, and it
did not check the bias spread's effect on the blocks at ss_cold or anything
extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR1
     - The peak detector's gain, (det - vcm) over one amplitude, read 0.82,
       while an ideal tracking loop with the same Rz, Ch and Rb has a slope of
       0.75 between the amplitudes at 41 and 37 kOhm. The offset in the
       figure does nothing for the sensitivity.
     - medium
     - The gain bench now drives two detectors at 122 and 135 mV and prints
       the slope and the offset apart; Rz was halved.
     - Bench peakdet_gain (slope 0.77 at tt); row sensitivity.
   * - CR2
     - The tracking loop's margin was measured with the pMOS at its 0.25 uA
       bleed current. At its 1.6 uA charging current the pMOS gm is six times
       higher, and the margin was estimated at about 22 degrees.
     - medium
     - The bench measures both currents. A run showed 5 to 8 degrees at
       1.6 uA, so Rz was halved to 10 kOhm and 0.2 pF was added on the OTA
       output (failure note "Peak detector loop unstable at its charging
       current").
     - Row peakdet_pm, both points at every corner (82 to 86 degrees at
       tt).
   * - CR3
     - An MSB RonC of 0.21 ns at ss_cold lags 0.75 degree at 9.88 MHz, the
       whole allowance that the drive paths had, so the switches alone put
       2.6 uS in phase at 6.0 pF.
     - medium
     - The drv_n switches were widened twice, to an MSB RonC of 0.116 ns at
       ss_cold, which left 4.84 uS at ss_cold and 6.0 pF. A 0.14 pF
       capacitor across drive_n's R1 then leads drv_n by about 0.5 degree,
       which offsets the switch lag in proportion to the selected array. The
       worst case in the CI run is 1.14 uS, at the same corner and C0.
     - Project row inphase at every corner and C0; bench array_steps prints
       ronc_msb_ns; project row drive_lag_match.
   * - CR4
     - The array step row allows a step 10 fF above the mean, which widens
       the quantisation term to +42 fF and the worst-case residual budget to
       118 fF.
     - low
     - The 10 fF stays in the row, as the coupling budget needs, and the
       budget carries it explicitly (32 fF margin).
     - Project row array_step; the budget in the README.
