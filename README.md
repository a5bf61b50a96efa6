# bonny-null

bonny-null is a resonator readout IP for an implantable biochemical sensor
chip, on SKY130 at 1.8 V. It drives a Butterworth-Van Dyke resonator in
phase and a MIM capacitor array in antiphase, converts the summed current with
a shunt-feedback TIA, and reports the motional resistance Rm as the DC level
of a peak detector. At start-up a successive-approximation search, clocked by
a StrongARM comparator at 5 MHz, sets the array code that cancels the
resonator's shunt capacitance C0. The residual C0 after calibration is the
main figure.

```
        +-->[drive_p  x(+1)   ]--> drv ----> resonator (off chip) ---> sense --+
 sine --+                                                                      |
        +-->[drive_n  x(-1.05)]--> drv_n -->[array 2.4 pF + 7 bits]--> sense --+
                                                                               v
 vcm --> every amplifier                                       [tia  Rf || Cf] --> tia_out
 [bias] --> 20 uA to drive_p, drive_n, tia, peakdet                              |
                                                 tia_out -->[peakdet]--> det     |
                                  vref -->[comparator]<--------------------------+
                                   clk -->     | cmp
                                               v
                                   rst_n -->[sar_cal]--> b0..b6 --> array, done, sat
```

## Results

Every figure below is the worst over its corners and conditions from one
`signoff run signoff/readout.toml` in .ci/run on 2026-12-20, simulated on
the schematics (no block is drawn yet, so nothing is extracted). The
residual rows call for the extracted array and are judged on the schematic
array until it is drawn.

| Figure | Limit | Worst | Where | From |
|---|---|---|---|---|
| Residual C0 after calibration, typical (cal_tt) | at most 150 fF | 8.8 fF | tt, 4.15 pF | schematic |
| Residual C0, offset bound at both signs (residual) | at most 150 fF | 94.0 fF | ss_cold, 4.15 pF | schematic |
| Residual C0, stretch (residual_stretch) | at most 60 fF | 94.0 fF, 6 of 24 over | ss_cold, 4.15 pF | schematic |
| Clocks from reset release to done (cal_clocks) | at most 64 | 23 | every corner | schematic |
| TIA and comparator offset, 3 sigma of 30 (offset) | within 10 mV | 5.4 mV | tt | schematic |
| Sensitivity, 37 to 41 kOhm (sensitivity) | at least 1.8 mV/kOhm | 2.46 mV/kOhm | ss_cold | schematic |
| TIA transimpedance at 9.88 MHz (tia_zt) | at least 7.5 kOhm | 11.5 kOhm | ss | schematic |
| TIA phase margin (tia_pm) | at least 55 deg | 78.6 deg | ff | schematic |
| Input current noise (noise) | at most 8 pA/rtHz | 6.79 pA/rtHz | ss | schematic |
| Input current noise, stretch (noise_stretch) | at most 4 pA/rtHz | 6.79 pA/rtHz | ss | schematic |
| drive_p phase margin (drive_p_pm) | at least 55 deg | 85.2 deg | ss_cold | schematic |
| drive_n phase margin (drive_n_pm) | at least 55 deg | 81.6 deg | ff | schematic |
| Peak detector phase margin (peakdet_pm) | at least 45 deg | 81.8 deg | ff | schematic |
| Bias current after the supply ramp (startup_current) | at least 5 uA | 13.8 uA | ss_cold | schematic |
| Bias start-up time (startup_time) | at most 10 us | 0.73 us | ss_cold | schematic |
| Power while measuring (power) | at most 18 mW | 11.5 mW | tt | schematic |
| Logic bench failures (logic_bench) | 0 | 0 | Icarus | RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | RTL |
| In-phase conductance (inphase, project row) | at most 5 uS | 1.14 uS | ss_cold, 6.0 pF | schematic |
| Drive lag difference (drive_lag_match, project row) | at most 0.75 deg | 0.37 deg | ss_cold | schematic |
| Drive gain change 5 to 9.88 MHz (drive_gain_match, project row) | at most 0.2% | 0.066% | tt | schematic |
| Smallest array step (array_monotonic, project row) | at least 1 fF | 29.7 fF | ff | schematic |
| Array step beyond the mean (array_step, project row) | at most 10 fF | 0.001 fF | ss | schematic |
| Model agreement, fr and Q (model_agreement, sweep_fr, sweep_q) | 5%, 9.830 to 9.928 MHz, 34.3 to 63.7 | not built | | pending |
| Flow routing and slack (flow_route and four slacks) | 0, and no negative slack | not built | | pending |

The two stretch rows are printed and gate nothing. The rows that are not
built stand in signoff/pending with their reasons, with the parts that are
not built yet (the model, the logic's flow, the array layout and their
planted faults).

![Calibration at tt](doc/plots/calibration.png)

The plot shows one calibration at tt with C0 of 4.15 pF (`make plots`): the
TIA output at 5 MHz and the array code, which settles at 45 after 23 clocks.

`signoff` is a tool this project needs: it is installed on the design
machines and in CI, and it judges every row above. Only a run whose last line
is SIGNOFF PASS is signed off. While rows or parts stand in
signoff/pending, a run ends in SIGNOFF OPEN.

## Use

```
make cal C0=4.15p CORNER=tt    # one calibration on transistors, logic under d_cosim
make test                      # the project's own tests
make plots                     # the calibration plot, from the deck that make cal leaves
```

The flow needs the SKY130 PDK at PDK_ROOT, xschem, ngspice with its d_cosim
code model and Icarus's ivlng library, Icarus Verilog, Tcl 8.6, make and
signoff. make plots also needs gnuplot.

`make cal` takes C0 in farads with SPICE suffixes (default 4.15p) and one
of the corners tt, ss, ss_cold and ff (default tt). It netlists the
schematics, compiles the logic and runs the calibration bench through
`signoff sim`, which prints the code, sat, the clocks to done and the
residual. A C0 outside the array's range still calibrates and reports sat;
a C0 that is no capacitance, or an unknown corner, stops with an error.

`.ci/run` installs what the scripts use, builds everything from source, runs
`make test`, runs `signoff run signoff/readout.toml` whole, and prints the
open items.

## Blocks

Leaf cells are xschem schematics in xschem/, netlisted by `make netlist`
into build/xschem/. The levels above them are hand-written SPICE in spice/.
Each amplifier closes its loop through an out and an fb port that are joined
one level up, so a stability bench can break the loop there with a Tian probe
and change nothing else.

| Block | Kind | Ports | Function |
|---|---|---|---|
| bias | xschem | vdd vss ib_drp ib_drn ib_tia ib_pd | constant-gm reference with res_high_po and a start-up branch, four 20 uA sinks |
| drive_amp | xschem | vdd vss ibias inp inn out | two-stage Miller op-amp with an lvt input pair, used by both drivers |
| drive_p | SPICE | vdd vss ibias vcm in out fb | drive_amp behind a 1:1 divider, gain +1 |
| drive_n | SPICE | vdd vss ibias vcm in out fb | drive_amp inverting, R2/R1 = 21/20 from equal res_high_po units |
| array | xschem | vdd vss vcm drv_n top b0..b6 | fixed 2.4 pF and bits of 35 fF x 2^k in cap_mim_m3_1, bottom plates switched between drv_n and vcm by lvt gates |
| tia | xschem | vdd vss ibias vcm in out fb | two-stage Miller op-amp with Rf and Cf from fb to in |
| peakdet | xschem | vdd vss ibias vcm in out fb det | OTA and charging pMOS (drain on out), Rz to the hold capacitor on det, bleed resistor to vcm |
| comparator | xschem | vdd vss clk inp inn cmp | StrongARM latch with an lvt pair, SR latch and clock buffer |
| readout | SPICE | vdd vss vcm vref sine drv sense clk cmp b0..b6 det | the top level; vref is decoupled on chip |
| sar_cal | SystemVerilog | clk rst_n cmp code[6:0] done sat | successive-approximation search, wrapped by sar_cosim for d_cosim |
| sar_logic | SPICE | vdd vss clk rst_n cmp b0..b6 done sat | sar_cosim under d_cosim, with kit buffers on every input and output |

## Calibration

The host holds rst_n low, drives the sine at 5 MHz and clocks the comparator
at 5 MHz. The clock rises at the peak of the TIA output's response to the
array, which the bench finds from one AC analysis of the whole readout at the
corner (codes 0 and 127). At that instant the net current into the TIA is
capacitive, so cmp = 1 means that the array is too large and the trial bit is
cleared.

sar_cal starts from code 1000000. Each bit takes three clocks: the code
changes on a falling edge, the comparator decides on the rising edge two and a
half clocks later, and cmp is registered on the next falling edge. done rises
24 clocks after reset release, or 27 when the search ends at code 0 and
compares once more there. sat flags a search that ends at code 0 or 127 with
the last decision pointing further out.

The residual is the equivalent capacitance of the TIA input current at
9.88 MHz with the motional branch removed. The bench repeats the AC point with
a 1.00 pF capacitor from drv to sense, and Ceq = 1 pF x Re(Va / (Vb - Va)),
where Va and Vb are the TIA output phasors without and with it. The
imaginary part gives the in-phase conductance inphase_us. residual_ff is
printed as a magnitude, and the signed value goes under another name.

Measurements at 9.88 MHz start from the calibrated code with the motional
branch in its steady state: an AC run gives the Cm voltage, the sine's phase
puts the motional current at zero at t = 0, and .ic sets the Cm voltage and
the hold capacitor. A 3 us run then needs no ring-up.

## Budgets

The plan's budgets stand with the changes below. Figures named as the CI run
come from the run of the results table; the others name their bench, run
with `signoff sim` at the corner given, on the schematics.

- Array range. The array step bench gives 2.40 to 6.84 pF at tt, 2.69 to
  7.87 pF at ss and 2.13 to 5.90 pF at ff, in steps of 34.9, 40.8 and
  29.7 fF (CI run). drive_n's gain over drive_p's is 1.040 (ff) to 1.046
  (ss_cold) at 5 MHz (CI run, drive_match), not 1.05, because drive_p's gain
  moves with its input common mode, so the top of the range at ff is about 6.14 pF
  against the 6.01 pF that a C0 of 6.0 pF needs. At ff and 6.0 pF the search
  ended at code 124 with sat clear (CI run).
- Residual. The 10 fF coupling term of the plan is carried as an allowed
  step size (row array_step), which widens the quantisation term to -11 to
  +42 fF and the worst-case sum to 118 fF, leaving 32 fF against the 150 fF
  limit. The offset row measured 5.4 mV at 3 sigma (CI run), and the 10 mV
  bound at vref moves the code by two or three steps between its two signs
  (CI run).
- In-phase residual. The array's switches lag as well as drive_n, so the
  switches were widened until their MSB RonC was 0.037 ns at tt and
  0.116 ns at ss_cold (array step bench), which still left 4.84 uS at
  ss_cold with C0 of 6.0 pF (residual bench at ss_cold). A 0.14 pF capacitor
  across drive_n's R1 now leads drv_n by about 0.5 degree at 9.88 MHz, which
  offsets the switch lag in proportion to the selected array. drv_n then
  leads drv by at most 0.37 degree, and the worst inphase_us is 1.14 uS at
  ss_cold with C0 of 6.0 pF (CI run), against the 5 uS row.
- Peak detector. Its slope from TIA amplitude to det is 0.77 at tt
  (peakdet_gain at tt), under the plan's 0.8, because Rz was halved to keep
  the loop stable at the peak charging current. The sensitivity reads 2.77
  mV/kOhm at tt and 2.46 at ss_cold (CI run).
- Noise. The drivers use 1 kOhm networks, so the input noise is 5.46
  pA/rtHz at tt and 6.79 at ss (CI run). The TIA's mirror is now its
  largest part.
- Power. The readout takes 11.5 mW at tt (CI run) against the 18 mW limit.
  The TIA draws 2.02 mA (tia bench at tt, CI run) and each driver about
  2.0 mA (transient of the drivers in the readout at tt, outside CI).
- CPU time. One calibration transient (8.3 us of the whole readout on
  transistors with the logic under d_cosim) took 62.5 s of one core at tt
  (cal bench at tt, calibration_cpu_s, on an otherwise idle machine) and
  92.6 s in the CI run, with every core busy. Each residual run holds two of
  them and each sense run one, with two 3 us measurements. The whole of
  .ci/run took about 15 minutes on 8 cores, of which the specification rows
  took 456 s.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the project's xschemrc |
| spice/ | drive_p, drive_n, readout and sar_logic |
| rtl/ | sar_cal, sar_cosim and their make rules |
| bench/ | ngspice decks, the Tcl calibration benches and their measurement code (measure.tcl) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the project's own tests, test inputs (cases) and planted faults (faults) |
| doc/ | the design review table and the notes on design failures |
