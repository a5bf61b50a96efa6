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

RESULTS_TABLE

`signoff` is a tool this project needs: it is installed on the design
machines and in CI, and it judges every row above. Only a run whose last line
is SIGNOFF PASS is signed off. While rows or parts stand in
signoff/pending, a run ends in SIGNOFF OPEN.

## Use

```
make cal C0=4.15p CORNER=tt    # one calibration on transistors, logic under d_cosim
make test                      # the project's own tests
```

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

The plan's budgets stand with the changes below; each number here names the
schematic run that gave it.

- Array range. The array step bench (signoff sim, schematic) gives 2.40 to
  6.84 pF at tt, 2.69 to 7.87 pF at ss and 2.13 to 5.90 pF at ff, in steps of
  34.9, 40.8 and 29.7 fF. drive_n's gain over drive_p's is 1.041 to 1.046 at
  5 MHz (drive_match), not 1.05, because drive_p's gain moves with its input
  common mode, so the top of the range at ff is about 6.14 pF against the
  6.01 pF that a C0 of 6.0 pF needs.
- Residual. The 10 fF coupling term of the plan is carried as an allowed
  step size (row array_step), which widens the quantisation term to -11 to
  +42 fF and the worst-case sum to 118 fF, leaving 32 fF against the
  150 fF limit. The comparator and TIA offset row measured 5.4 mV at 3 sigma
  (offset bench, 30 samples at tt), and 10 mV at vref moves the residual by
  about 55 fF at tt (residual bench, 6.0 pF).
- In-phase residual. The array's switches lag as well as drive_n, so the
  switches were widened until their MSB RonC was 0.037 ns at tt and 0.116 ns
  at ss_cold (array step bench). The drive paths differ by at most 0.35
  degree (drive_match). The worst inphase_us seen is 4.84 uS at ss_cold with
  C0 of 6.0 pF (residual bench), against the 5 uS row.
- Peak detector. Its slope from TIA amplitude to det is 0.77 at tt
  (peakdet_gain), under the plan's 0.8, because Rz was halved to keep the
  loop stable at the peak charging current. The sensitivity still reads
  2.5 mV/kOhm at tt (sense bench).
- Noise. The drivers use 1 kOhm networks, so the input noise is 5.5 pA/rtHz
  at tt and 6.8 at ss (noise bench); the TIA is now its largest part.
- Power. The readout takes about 11.5 mW at tt (power bench) against the
  18 mW limit.
- CPU time. One calibration transient (8.3 us, whole readout on transistors,
  logic under d_cosim) takes 79 s of one core at tt (cal bench,
  calibration_cpu_s). Each residual run holds two of them and each sense run
  one and two 3 us measurements.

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
