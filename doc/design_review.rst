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
       steady start 2.51 over 1 to 3 us and 2.51 over 12 to 14 us. At
       ss_cold the steady start still read 0.12 mV/kOhm high after 3 us,
       so each measurement now runs 10 us (failure note on detector
       settling).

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
     - The drv_n switches were widened twice, to an MSB RonC read then as
       0.116 ns at ss_cold (0.218 ns with the fingers as drawn, R16), which
       left 4.84 uS at ss_cold and 6.0 pF. A 0.14 pF
       capacitor across drive_n's R1 then leads drv_n by about 0.5 degree,
       which offsets the switch lag in proportion to the selected array. The
       worst case was then 1.14 uS at the same corner and C0; with the
       fingers as drawn and drive_n's gain of 27/25 (its lead capacitor
       0.18 pF) it is 2.32 uS in the README's CI run.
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

Review of the first cut
-----------------------

The first cut met every built row on the schematics at the four corners. A
review of that cut, with runs at the range crossings, found the cases below.
Figures quoted as covered come from the ``signoff sim`` run named beside
them, on the schematics with the extracted array unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, 1.62 V and 85 C drive_amp's first stage ran out of range (pair
       transistor at 0.21 V, systematic offset -106 mV, drv_n over drv 0.947),
       and the calibration left 196 fF at 4.15 pF and saturated with 424 fF
       at 6.0 pF.
     - high
     - Mirror widened to a W/L of 72, M6 made lvt to track it, and the
       pair's well biased at 0.85 vdd (failure note "Drive first stage out of
       range at ff, 1.62 V, 85 C").
     - Project rows residual_fast_hot_low, drive_lag_match_fast_hot_low,
       drive_gain_match_fast_hot_low and the two compression rows there;
       doc/crossings.md.
   * - R2
     - Block benches fed an ideal 20 uA where the bias cell gives 16.1 to
       17.2 uA at ss_cold and 29 to 33 uA at ff, 1.62 V, 85 C.
     - medium
     - Every block bench takes its current from the bias cell, with its
       other outputs loaded by the blocks they serve.
     - Rows tia_zt, tia_pm, offset, offset_corners, peakdet_pm, drive_p_pm
       and drive_n_pm; bench tia prints ibias_ua.
   * - R3
     - readout::simulate matched no ngspice error in practice (``\b`` is a
       backspace in Tcl, ``error:`` missed ``Error:``), so a deck with an
       unknown device returned 1.0 for both phasors.
     - medium
     - Case-insensitive match with ``\y`` on every message that voids a run.
     - tests/simulate.test, which runs the real ngspice on broken decks in
       tests/cases.
   * - R4
     - Doubling the clock delay or reversing the bit order left the tests of
       make cal passing.
     - medium
     - Tests of the generated deck text and one in-range calibration at tt.
     - tests/deck.test (both slips fail named tests) and cal-in-range in
       tests/make.test.
   * - R5
     - The clock was placed from the whole readout's phase at the
       comparator's filtered input (42.4 degrees at tt) instead of the TIA's
       block bench (36.9 degrees).
     - medium
     - The clock rises at the sine's zero crossing plus drive_p's lag, the
       TIA block bench's lag and the comparator filter's lag, each at the
       bench's corner.
     - The cal and residual benches print the three lags and the whole
       readout's lag as a cross-check (within 0.6 degree at tt, ss_cold and
       ff); tests clock-delay-parts and clock-source-delay.
   * - R6
     - The start-up bench replaced a negative start-up time with 0.
     - medium
     - The signed time is printed. With the blocks as loads the bias settles
       before the supply reaches 90%, so the figure is negative and is
       listed under as_printed with its reason.
     - Row startup_time.
   * - R7
     - The minimum-size first inverter drove the MSB's switch gates (about
       1.3 pF), and the schematic note said the second one did.
     - medium
     - Both inverters scale with the bit's weight; the note is corrected.
       The slowest gate edge is 0.29 ns at ss_cold. Turning b6 on still
       draws 1.41 pC from drv_n against 0.78 pC for the plates, which is the
       switch's own channel and junction charge and not the edge.
     - Bench array_switching (outside CI, on the schematic).
   * - R8
     - peakdet's tail was in triode at ss_cold (Vds 0.177 V against Vdsat
       0.205 V) and its bias diode needed up to 1.39 V; the start-up bench
       loaded the bias outputs with diodes that match no block.
     - medium
     - Tail and its mirror 16/1 um, bias diodes 32/1 um; the start-up bench
       loads each output with its own block.
     - Rows peakdet_pm and startup_current; failure note "Peak detector tail
       in triode at 1.62 V".
   * - R9
     - Noise had 15% margin (6.79 pA/rtHz at ss).
     - medium
     - The TIA's first stage carries twice the current with a filtered bias;
       the drive amplifier's wider mirror added about 0.24 pA/rtHz.
     - Row noise, with the pads in.
   * - R10
     - No bench loaded drv and sense with a pad (2 pF each took the noise at
       ss from 6.79 to 7.39 pA/rtHz).
     - medium
     - Every bench that holds drv or sense puts 2 pF of estimated pad and
       ESD capacitance on each, stated in the README.
     - Rows noise, tia_pm, drive_p_pm, residual and inphase.
   * - R11
     - README and pending errors: sar_logic buffered only cmp, tests/cases
       was missing, the clock count, an unsourced driver current, the
       pending crossings line, and a plot script without signoff's start-up
       file.
     - low
     - Every logic input has a kit buffer, test inputs are in tests/cases,
       the README is corrected, and the plot script takes signoff's start-up
       file from the make cal run.
     - Reading the README against the CI run; make plots.
   * - R12
     - The search truncates, so its error spanned a whole step (0 to +1
       step) instead of half of one.
     - medium
     - A centring cell, switched in by done, shifts the array once the
       search has ended. It is sized by CR5 below, not at half a step.
     - make centring (doc/centring.md); rows residual and cal_tt.
   * - R13
     - The drivers' second harmonics added at the TIA and reached the
       comparator at 3.7 to 9.7 mV against a step of 8.3 to 10.2 mV, which
       biased the search one step low.
     - high
     - Class-AB output stages and the range fix above. drive_n's harmonic
       fell to 0.1 to 0.3 mV; drive_p's stays near 0.5 to 1.1 mV, set by its
       input's common-mode swing (failure note "drive_p's second harmonic
       comes from its input common mode").
     - Project rows harmonic_sample_3p0 and harmonic_sample_6p0 (at most
       2 mV at the sampling instant) and search_balance.
   * - R14
     - The start-up pull-up (0.42/20 um) failed the BSIM4 parameter check at
       ss, which ng_nomodcheck hid.
     - low
     - 0.42/16 um, inside the model's bins.
     - An ngspice run without ng_nomodcheck at ss, tt and ff (failure note
       "Start-up pull-up outside the model's range").

Review of the second revision
-----------------------------

The plan's second revision (centring cell, class-AB drivers, pads, the
clock from the block benches, the drawn array and the new rows) was reviewed
from the specification and the revised plan alone, by hand and with small
ngspice runs. Three cases rest on figures that the revised plan left out (the
first cut's in-phase conductance, the corners' passives and what the two
clock phases measured); they are answered from the project's runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR5
     - The search at 5 MHz balances C0 plus the motional branch, which looks
       like 11.3 fF there, so the residual without the motional branch lies
       between -11.3 fF and one step less 11.3 fF. A half-step cell would
       move it to about -31 to +8 fF at tt, which is worse.
     - medium
     - The centring cell is the kit's smallest MIM (2 x 2 um, 10.3 fF at tt
       extracted), near the half step less 11.3 fF that centres the error.
     - make centring (doc/centring.md): across one step at tt the
       residual ran from -17.4 to +17.6 fF with a mean of +0.8 fF, and runs
       from -15.5 to +19.7 fF with a mean of +2.2 fF through drive_n's gain
       of 27/25; failure note "Centring cell sized at half a step".
   * - CR6
     - A drive phase split of 1.4 degrees at 5 MHz, read from the two clock
       phases of the first cut, would leave 12.5 to 18 uS in phase at
       9.88 MHz; the pad on drv alone adds load asymmetry.
     - high
     - None needed: the two phases were the whole readout's and the TIA
       block's, not codes 0 and 127. The lag difference of the two drive
       paths at 9.88 MHz is 0.06 to 0.39 degree with the pads (drive_match
       at the four corners and the three crossings).
     - Project rows inphase and drive_lag_match (with the pads); rows
       cal_mismatch_conductance.
   * - CR7
     - A flat drive ratio of 0.947 cannot saturate the search by itself, so
       the first cut's failure at ff, 1.62 V, 85 C needs another cause; the
       TIA's systematic offset could be one.
     - medium
     - The failing case was broken down. The TIA's DC output sat 5 mV below
       vref there. The drive ratio in the readout at 9.88 MHz was 0.945
       while the block bench with an ideal 20 uA read 1.016, and drive_p's
       second harmonic at the TIA was 48 mV: the first stage was out of
       range at the bias cell's current (R1).
     - Rows residual_fast_hot_low and search_balance; bench drive_match
       prints the ratio and the compression at both frequencies.
   * - CR8
     - Exact equality of the calibrated and the linear code fails whenever
       the balance lies near a code boundary.
     - medium
     - The figure is the distance in steps from the calibrated code to the
       floor of the fractional balance, held at 0.25 step, and a row holds
       the harmonic at the sampling instant at a quarter step (2 mV).
     - Project rows search_balance, harmonic_sample_3p0 and
       harmonic_sample_6p0.
   * - CR9
     - Pairing ss with res low and ff with res high narrows the bias spread,
       and the opposite pairings are not run.
     - medium
     - None needed: the opposite pairings are ss_cold (ss, res and cap
       high), a CI corner, and ff, 1.62 V, 85 C with res and cap low, a
       crossing with its own rows.
     - All rows at ss_cold; the rows at the fast hot low-supply crossing.
   * - CR10
     - At cap high the array's bottom leaves little room under 3.0 pF, and
       the centring cell's tolerance is stated in femtofarads.
     - low
     - The extracted array reaches down to 2.73 pF at ss (2.92 pF through
       drive_n's gain of 27/25, R15) with 63 fixed units and 6 spares. The
       cell is given as a ratio to the mean step (0.265 to 0.285 over the
       corners).
     - Rows residual and cal_clocks at ss and ss_cold with 3.0 pF, project
       rows array_range_bottom and array_range_bottom_no_overlap; bench
       array_steps prints centre_ratio.

Review of the signed-off specification
--------------------------------------

With every row of the specification met and signed off, a review of that
state by reading and small runs found the cases below. The figures under
"Covered by" come from the CI run named in the README unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Magic counts the metal 4 over metal 3 inside each MIM's own capm as
       wiring on top of the kit's MIM model, 1.77 fF a 4.03 um unit. Without
       it the top of the C0 range at ff, 1.62 V, 85 C was 5.984 pF through
       drive_n's gain of 1.038, under the 6.0 pF of the specification's
       range, and the fixed part alone could hold both ends under both
       readings to about 1% at best.
     - high
     - drive_n's gain goes from 21/20 to 27/25 of one unit, which moves both
       ends alike; the fixed part stays at 63 units. make merged also writes
       the array without each unit's own overlap (failure note "Array range
       resting on Magic's count of the MIM overlap").
     - Project rows array_range_top, array_range_bottom and their
       no_overlap twins at every corner and at ff, 1.62 V, 85 C, each at
       least 1%; tests/extraction.test (the plates with and without capm,
       a lone unit); the tool item magic_mim_overlap in signoff/pending.
   * - R16
     - The merge wrote each switch as one device of the summed width, which
       the kit's models make stronger than the drawn fingers: at ss,
       1.62 V, 0 C the MSB's nMOS conducted 18.06 mS against 12.37 mS, and
       its RonC read 0.183 ns against 0.218 ns.
     - medium
     - Each merged device keeps its finger width with m and mult equal to
       the finger count, and the schematic's switches are written the same
       way.
     - tests/merge.test (merge-fingers, merge-kit-current,
       merge-kit-mismatch); bench array_steps prints ronc_msb_ns; rows
       inphase and cal_mismatch_conductance.
   * - R17
     - b0's bottom-plate track ran beside the fixed part's (drv_n) in every
       column, 107.8 fF from b0's plate to drv_n against 17.0 fF for b1, and
       every bit's track ran through columns with none of its units.
     - low
     - Tracks only where their net has units, up to its last one, and a vss
       track between the fixed track and b0's; b0's plate now sees 6.5 fF
       from drv_n. The README no longer claims equal track lengths.
     - Row array_step_error (array configuration) and project row
       array_step; LVS of the array.
   * - R18
     - MIMs made with m passed no mult, so each bit and the fixed part drew
       one unit's mismatch sigma, eight times too large for b6.
     - low
     - mult equal to m on every MIM in the schematic and the merge.
     - tests/merge.test (merge-units); rows cal_mismatch and
       cal_mismatch_conductance.
   * - R19
     - The merge's summary counted capacitors as transistors (74 for 64).
     - low
     - Counted apart.
     - tests/merge.test (merge-units).
   * - R21
     - At ss_cold the model's detector line has an offset of -14.83 mV, so
       the far sweep points read the floor and the -3 dB threshold sat
       4.3 mV high: Q read 55.2 where the levels give 48.6.
     - medium
     - fr and Q are taken on the amplitude, mapped back through the block
       bench's line; a band edge on the floor stops the bench (failure
       note "Model sweep Q read on the detector's dead zone").
     - Row sweep_q; tests/resonance.test (a Lorentzian through
       max(0, offset + slope x amplitude) at both offset signs, the old
       threshold shown to miss, dead-zone edges refused).
   * - R22
     - A bias that never started (2.8 pA with the start-up pull-down
       removed) read a start-up time of 4.23 us and met its row.
     - low
     - Under 5 uA the bench prints an error and no time, so both start-up
       rows fail (failure note "Start-up time of a bias that never
       started").
     - Rows startup_time and startup_current; tests/startup.test; a
       patched copy stopped at every corner.
   * - R23
     - noise.sp and power.sp held code 44 at every corner, where the
       calibration at 4.15 pF ends at 28 at ss.
     - low
     - Both decks take the code from the linear balance at 5 MHz and print
       it beside the figure.
     - Rows noise and power; tests/balance.test.
   * - R24
     - The model fixed Ch at 5 pF and Rb at 400 kOhm and copied
       peakdet_gain's two amplitudes.
     - low
     - Ch and Rb are measured in the kit's models at the bench's corner from
       their drawn lines in the netlist (5.03 pF and 428.8 kOhm at tt), and
       peakdet_gain.sp sets its amplitudes once, where the model reads them.
     - tests/model.test (parts and amplitudes cases, one in the kit's
       models); the model bench prints peakdet_hold_pf and
       peakdet_bleed_kohm.
   * - R25
     - ``make cal C0=abc`` emptied build/cal/tt, the last good calibration.
     - low
     - Each run goes to a fresh folder, and build/cal/CORNER links to the
       last one that passed.
     - tests/make.test (cal-garbled-keeps-last).
   * - R26
     - Notes that disagreed with the runs: the comparator's and vref's kick,
       a 20 uA bias where the cell gives 23.2 uA at tt, and the flow's time.
     - low
     - Each note restated from a run (failure note "Notes on the kick and the
       bias currents that disagreed with the runs").
     - The runs named in that note; the README's flow time from the CI run.

Review of the plan for the stretch rows
---------------------------------------

The runs of the signed-off design showed four cases (R20 and R27 to R29)
that the plan for the two stretch rows and the open crossing had to answer.
That plan was then worked through twice from the specification and the plan
alone, with arithmetic and small ngspice decks: BR11 to BR19 on its first
form, which returned drive_p's divider and R1 to drv_n and kept a resistive
TIA of 27 kOhm, and BR20 to BR26 on its second, in which both drivers
inverted a differential sine. Those findings led to the third form that was
built, in which the host's sine_n is only the return of drive_p's divider and
R1. Figures under "Covered by" come from the CI run named in the README
unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - drive_p's input pair followed the divided sine, so at ss_cold its tail
       M5 had 112 mV across it at the sine's peak against 123 mV of
       saturation voltage (gds up 12.6 times, tail current down 12%). That
       was the cause of the harmonic at the sampling instant at ss with res
       and cap low, -2.24 and -3.81 mV against the 2 mV rows.
     - medium
     - The host supplies sine_n, the inverse of sine, and drive_p's divider
       and R1 return to it. drv follows sine whatever sine_n does, and the
       pair's inputs sit near vcm (failure note "drive_p's input common mode
       and the single sine pin").
     - Rows harmonic_sample_3p0 and _6p0, +0.31 and -0.71 mV at worst; at
       ss with res and cap low +0.44 and +0.99 mV (make crossings,
       doc/crossings.md). drive_p's tail keeps 351 mV at ss_cold
       (drive_match at the crossings). Rows residual_sine_n_absent,
       residual_sine_n_skewed and inphase_sine_n_skewed.
   * - R27
     - An offset v at the comparator costs 1/(``|Zt(5 MHz)|`` w Vpin) per volt of
       residual: 4.3 fF/mV at tt and 4.8 at ff with ``|Zt(5 MHz)|`` of 14.2 and
       13.4 kOhm. The offset row's 10 mV bound alone took 48 fF at ff, and
       the stretch row missed at 1 of 24 points (67.3 fF).
     - medium
     - Cf sets the TIA's gain at 5 and 9.88 MHz (Rf 215 kOhm, Cf 0.85 pF), so
       ``|Zt(5 MHz)|`` is 30 to 41 kOhm (tia at the four corners and the
       crossings, schematic).
     - Rows residual and residual_stretch, 49.9 fF at worst over the 24
       points (ss_cold, 3.0 pF); rows residual_fast_hot_low and
       residual_stretch_fast_hot_low, 30.4 fF. The offset costs 1.89 to
       2.44 fF/mV over the corners (offset_cost in make margins,
       doc/margins.md).
   * - R28
     - The input noise at ss with the pads was 6.17 pA/rtHz: TIA 4.38 (its
       nMOS mirror 3.56, of which flicker 2.27; its pair 2.31; Rf 0.96),
       drive_p 3.30 (its four resistors 2.43), drive_n 2.61, bias 1.00, array
       0.42 (make noise at commit 5ea4ac7, doc/noise.md there). The stretch
       row is 4.
     - medium
     - The TIA's load is an lvt mirror over res_high_po degeneration under a
       2000/0.5 um pair on a 2.68 mA tail. The drivers take 2100 um pairs on
       1.07 mA tails over degenerated mirrors, and their networks are 584
       ohm (drive_p) and 588 and 636 ohm (drive_n).
     - Rows noise and noise_stretch, 2.93 pA/rtHz at tt and 3.56 at ss;
       make noise (doc/noise.md) gives the groups, and the README sets them
       beside the breakdown before the change.
   * - R29
     - The TIA's note on M3 said that a gm well under the pair's kept the
       mirror's noise low, while M3 and M4 were the largest source of the
       readout's noise.
     - low
     - The load is redesigned and every note in the TIA restates a figure of
       its run (noise_breakdown at tt and ss).
     - make noise (doc/noise.md).
   * - BR11
     - The first plan sized drive_amp's mirror for a gate near 1.0 V at
       ss_cold, but the gate sits highest at ff_hot_low, where the lvt pair's
       source falls to 1.11 V. The pair kept 85 mV from source to drain there
       and gm/gds of 1.0, so neither driver had first-stage gain.
     - high
     - The mirror is 60 fingers of 6/1 um lvt over 171 ohm of res_high_po
       degeneration, which keeps its gate low at every corner, and its noise
       comes down by the degeneration instead of a long gate.
     - drive_match's pair headroom, 303 mV for drive_p at ff_hot_low (make
       crossings); rows drive_lag_match_fast_hot_low,
       drive_gain_match_fast_hot_low and both compression rows there.
   * - BR12
     - A larger Rf raises the sampled second harmonic with ``|Zt(9.88 MHz)|``:
       from 1.65 mV to 2.5 to 2.9 mV at the four corners, and to 5.8 to 6.5
       mV at ss with res and cap low.
     - high
     - The feedback is mostly capacitive (BR20), and sine_n keeps drive_p's
       pair still, which removes its common-mode harmonic.
     - Rows harmonic_sample_3p0 and _6p0, -0.71 mV at worst (ss, 6.0 pF);
       +0.44 and +0.99 mV at ss with res and cap low (make crossings).
   * - BR13
     - The headroom fault of BR11 in the TIA left a systematic output offset
       of 1.05 to 3.70 mV over the corners in a replica, which no single
       ratio of M5 to M6 removes.
     - medium
     - A replica cascode (M8) holds the output device's current to the
       mirror's, and the TIA's load is an lvt mirror over degeneration with
       its gate low at ff_hot_low.
     - The tia bench prints out_offset_mv, within 0.09 mV at the four
       corners and 0.20 mV at the crossings (make crossings). Rows offset and
       offset_corners, 5.75 mV at 3 sigma at worst.
   * - BR14
     - The offset cost was scaled by ``|Zt|`` alone, while the loaded pin gives
       about 12% less amplitude, so every cost read 1.12 to 1.15 times low.
     - medium
     - The cost is measured, not scaled: the offset_cost bench runs the
       readout with the bench's 50 ohm sources and the residual bench adds the
       offset row's bound at vref as before.
     - offset_cost at the four corners and at ff, 1.62 V, 85 C (make margins,
       doc/margins.md), 1.89 to 2.44 fF/mV, or 18.9 to 24.4 fF for the
       10 mV bound.
   * - BR15
     - With a 215 ohm pin behind the bench's 50 ohm, the pin saw 0.41 V, 19%
       under the specification's 0.5 V drive.
     - medium
     - The networks rose to 584 ohm (drive_p) and 588 and 636 ohm (drive_n).
       The README and the datasheet give each pin's impedance and the host
       amplitude needed for 0.5 V at the pin.
     - sine_input at the four corners (make margins, doc/margins.md), 255
       to 336 ohm, so 418 to 435 mV at the pins behind 50 ohm.
   * - BR16
     - With drive_p's return on drv_n, drive_n had to sink up to 3.9 mA at
       ss_cold, beyond an output device at the mirror's current density.
     - medium
     - drv_n no longer carries drive_p's return, since the host supplies
       sine_n. drive_n keeps its class-AB stage at 0.95 mA at rest.
     - Rows drive_n_compression, 0.040% at worst, and
       drive_n_compression_fast_hot_low, 0.054%.
   * - BR17
     - The compensation was set at ss alone, while a replica left 55.4 deg at
       ss with res and cap low and 65.5 deg at ss_cold.
     - medium
     - The TIA's Miller capacitor (3.2 pF) and zero resistor (3.5 kOhm) were
       set with tia_loop at every corner and crossing.
     - Row tia_pm, 95.5 deg at worst; 97.2 deg at ss with res and cap low
       (make crossings).
   * - BR18
     - drive_n's lead capacitor across R1 was not scaled when R1 fell, so
       its lead at 9.88 MHz would halve.
     - low
     - Retuned with the networks: 1.11 pF across R1 and 0.97 pF across R2.
     - Rows drive_lag_match (0.076 deg), inphase (1.32 uS) and
       cal_mismatch_conductance (-3.85 uS).
   * - BR19
     - The noise budget was optimistic: raising the pair current 1.47 times
       raised gm only 1.39 times, and the total came to about 3.8 pA/rtHz.
     - low
     - Wider pairs as well as more current (2100 um in the drivers, 2000 um
       in the TIA), and degenerated mirrors.
     - Rows noise and noise_stretch, 3.56 pA/rtHz at ss; make noise.
   * - BR20
     - The rule that the sampled harmonic vanishes when the TIA's lag at 10
       MHz is twice its lag at 5 MHz holds only for a harmonic made outside
       the loop. The drivers make theirs inside their loops, and a one-pole
       driver model sampled 1.00 of it with 27 kOhm and 0.65 pF.
     - high
     - Cf sets the TIA's gain at both frequencies (Rf 215 kOhm, Cf 0.85 pF),
       which samples the drivers' harmonic near its zero.
     - Rows harmonic_sample_3p0 and _6p0 at the four corners, and at the
       crossings (make crossings).
   * - BR21
     - With both drivers fed from two host phases, the host's 0.25 deg from
       antiphase and the drivers' 0.75 deg of lag match added to 6.5 uS at
       6.0 pF against the 5 uS row.
     - medium
     - drv follows the sine whatever sine_n does, so the host's phase error
       between its two outputs does not reach the balance.
     - Row inphase_sine_n_skewed, 1.19 uS with sine_n 10 deg from antiphase
       (ss_cold, 6.0 pF), against 1.32 uS at the same corner with an exact
       inverse (row inphase).
   * - BR22
     - Two independently made phases carry harmonics and noise of the same
       sign, which add after drive_p's inversion: 6.8 mV of 10 MHz at the
       TIA output for -60 dBc per phase at 6.0 pF.
     - medium
     - sine_n enters both of drive_p's inputs alike and reaches neither
       output at gain, and the one sine feeds both drivers, so its harmonics
       and noise cancel at balance as before.
     - Rows residual_sine_n_absent and residual_sine_n_skewed (48.6 and
       24.4 fF). Not run: a harmonic on sine_n alone. The noise rows take the
       host's two 50 ohm sources as noiseless.
   * - BR23
     - The residual budget left out the search's quantisation, up to 0.73
       of a step below the balance, which put the worst case near 64 fF.
     - medium
     - The capacitive TIA halves the offset cost, which leaves the
       quantisation room under 60 fF with the centring cell as it is.
     - Rows residual and residual_stretch, 49.9 fF at worst; make centring
       (doc/centring.md).
   * - BR24
     - The drivers' noise targets did not fit the networks, pair currents
       and power that the pin, harmonic and power figures assumed.
     - medium
     - One budget: networks of 584 and 588/636 ohm, 1.07 mA tails and 0.95
       mA in each class-AB stage.
     - Rows noise (3.56 pA/rtHz at ss), power (13.71 mW at tt) and the
       harmonic rows; make noise and make power (doc/noise.md, doc/power.md).
   * - BR25
     - Nothing required sine_n to run before rst_n release, and with both
       drivers on the two phases a late sine_n ended the search at a wrong
       code (1.02 pF at tt with 6.0 pF).
     - low
     - The search no longer rests on sine_n. The README's host interface
       requires both phases to run before rst_n release and sine_n never to
       float. No flag was added to sar_cal.
     - Row residual_sine_n_absent, 48.6 fF with sine_n held at vcm (tt,
       6.0 pF). Not run: a floating sine_n.
   * - BR26
     - The two pins load the host differently, so equal host outputs gave a
       1.4% amplitude ratio at the pins, and the plan did not say where its
       limits applied.
     - low
     - Limits are given at the host's open-circuit outputs behind 50 ohm,
       and drv's amplitude no longer depends on sine_n's.
     - sine_input (make margins, doc/margins.md) prints both pins; row
       residual_sine_n_skewed runs sine_n at 0.9 of the sine's amplitude.

The third form, as built, was then worked through once more from the
specification and the plan alone (BR27 to BR30), with small
decks of the kit's pMOS and of behavioural amplifiers. No circuit of the project
was simulated in that pass.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - BR27
     - The specification's bench supplies one sine. A host built to it holds
       sine_n at vcm or leaves it open. At vcm, drive_p's pair follows half
       the sine, and a 2100 um pair at ss_cold keeps 96 to 185 mV across its
       tail at the sine's peak (L of 0.5 and 0.35 um, a DC
       sweep). Left open, sine_n follows the sine and the pair's source
       would have to rise above vdd.
     - medium
     - sine_n is a required input. The README's host interface and the
       datasheet's pin table say so, and record it as a departure from the
       specification's bench. The host must never leave it floating.
     - Rows residual_sine_n_absent (48.6 fF, tt, 6.0 pF) and one run of the
       residual bench at ss_cold with sine_n at vcm, 31.3 fF and 4.82 uS
       of in-phase conductance against the 5 uS row (signoff sim residual
       at 6.0 pF with host_ratio 0). Not run: the harmonic and compression
       rows with sine_n at vcm, and a floating sine_n.
   * - BR28
     - The host's second harmonic at 10 MHz passes the motional branch
       uncancelled during calibration. About 0.22 mV reaches the TIA output
       at ss for each mV at the pin, so -44 dBc at the worst phase would take
       the 2 mV row over with the drivers' -1.36 mV of that time.
     - low
     - The host interface limits the sine's second harmonic to -55 dBc
       during calibration.
     - The README's host interface. Not run: a harmonic on the bench's sine.
   * - BR29
     - The benches drive 0.5 V peak behind 50 ohm, so the resonator sees
       0.42 to 0.44 V, and the drivers' second harmonic grows with the
       square of the amplitude, by about 1.35 times at 0.5 V at the pin.
     - low
     - The convention stands and is stated in the README and the datasheet
       with the host amplitude needed for 0.5 V at each pin. After BR30's
       fix the sampled harmonic is within 1.0 mV at every corner and
       crossing, about 1.35 mV at 0.5 V at the pin (an estimate).
     - sine_input (make margins, doc/margins.md). Not run: the harmonic
       rows with 0.5 V at the pin.
   * - BR30
     - The plan gave no figure at the passive crossings. `make crossings`
       then read the harmonic at ss with res and cap low within the 2 mV
       rows, but -2.22 mV at ff_hot_low with 6.0 pF.
     - low
     - drive_amp's output nMOS widened from 21 to 32 fingers (failure note
       "Second harmonic at ff, 1.62 V, 85 C"), and the case is kept as two
       project rows.
     - Rows harmonic_sample_3p0_fast_hot_low and _6p0_fast_hot_low; make
       crossings (doc/crossings.md), every row held at the three crossings.
