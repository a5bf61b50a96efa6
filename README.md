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
 sine_n ------+ (return of drive_p's divider and R1)
        +-->[drive_p  x(+1)   ]--> drv ----> resonator (off chip) ---> sense --+
 sine --+                                                                      |
        +-->[drive_n  x(-1.08)]--> drv_n -->[array 2.4 pF + 7 bits]--> sense --+
                                              ^ centre cell, in once done      v
 vcm --> every amplifier                                       [tia  Rf || Cf] --> tia_out
 [bias] --> 23 uA to drive_p, drive_n, tia, peakdet                              |
                                                 tia_out -->[peakdet]--> det     |
                                  vref -->[comparator]<--------------------------+
                                   clk -->     | cmp
                                               v
                                   rst_n -->[sar_cal]--> b0..b6, done --> array, sat
```

The resonator is off chip, so drv and sense each carry an estimated 2 pF of
pad and ESD capacitance to ground in every bench.

## Results

Every figure below is the worst over its corners and conditions from one
`signoff run signoff/readout.toml` in .ci/run on 2026-12-21 at commit 86978cc (the CI run). The
array and its switches are simulated from their merged extraction, every
other block from its schematic. The array's own row comes from `signoff run
signoff/array.toml` in the same CI run.

| Figure | Limit | Worst | Where | From |
|---|---|---|---|---|
| Residual C0 after calibration, typical (cal_tt) | at most 150 fF | 15.5 fF | tt, 4.15 pF | extracted array |
| Residual C0, offset bound at both signs (residual) | at most 150 fF | 49.9 fF | ss_cold, 3.0 pF | extracted array |
| Residual C0, stretch (residual_stretch) | at most 60 fF | 49.9 fF, met at all 24 points | ss_cold, 3.0 pF | extracted array |
| Clocks from reset release to done (cal_clocks) | at most 64 | 26 | ss and ss_cold, 3.0 pF | extracted array |
| TIA and comparator offset, 3 sigma of 30 (offset) | within 10 mV | 5.57 mV | tt | extracted array |
| Sensitivity, 37 to 41 kOhm (sensitivity) | at least 1.8 mV/kOhm | 2.89 mV/kOhm | ss_cold | extracted array |
| TIA transimpedance at 9.88 MHz (tia_zt) | at least 7.5 kOhm | 13.4 kOhm | ss | extracted array |
| TIA phase margin (tia_pm) | at least 55 deg | 95.5 deg | ff | extracted array |
| Input current noise (noise) | at most 8 pA/rtHz | 3.56 pA/rtHz | ss | extracted array |
| Input current noise, stretch (noise_stretch) | at most 4 pA/rtHz | 3.56 pA/rtHz | ss | extracted array |
| drive_p phase margin (drive_p_pm) | at least 55 deg | 70.6 deg | ff | extracted array |
| drive_n phase margin (drive_n_pm) | at least 55 deg | 71.1 deg | ff | extracted array |
| Peak detector phase margin (peakdet_pm) | at least 45 deg | 80.8 deg | ss_cold | schematic |
| Bias current after the supply ramp (startup_current) | at least 5 uA | 17.1 uA | ss_cold | schematic |
| Bias start-up time (startup_time) | at most 10 us | -0.36 us | ss_cold | schematic |
| Power while measuring (power) | at most 18 mW | 13.7 mW | tt | extracted array |
| Logic bench failures (logic_bench) | 0 | 0 | Icarus | RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | RTL |
| Step error of the array (array_step_error, array configuration) | at most 10 fF | 1.78 fF | ss_cold | extracted array |
| In-phase conductance (inphase, project row) | at most 5 uS | 1.32 uS | ss_cold, 6.0 pF | extracted array |
| Offset at ss_cold and ff (offset_corners, project row) | within 10 mV | 5.75 mV | ff | extracted array |
| Residual with mismatch, 6 samples (cal_mismatch, project row) | at most 150 fF | 11.1 fF | tt, 6.0 pF | extracted array |
| In-phase conductance with mismatch (cal_mismatch_conductance, project row) | within 5 uS | -3.85 uS | tt, 6.0 pF | extracted array |
| Search against the linear balance (search_balance, project row) | at most 0.25 step | 0 step | every corner and C0 | extracted array |
| Second harmonic at the sampling instant (harmonic_sample_3p0 and _6p0, project rows) | within 2 mV | -0.71 mV | ss, 6.0 pF | extracted array |
| Drive compression at 0.5 V peak (drive_p_compression, drive_n_compression, project rows) | at most 0.2% | 0.040% | ss | extracted array |
| Drive lag difference (drive_lag_match, project row) | at most 0.75 deg | 0.076 deg | ss_cold | extracted array |
| Drive gain change 5 to 9.88 MHz (drive_gain_match, project row) | at most 0.2% | 0.046% | tt | extracted array |
| Smallest array step (array_monotonic, project row) | at least 1 fF | 31.3 fF | ff | extracted array |
| Array step beyond the mean (array_step, project row) | at most 10 fF | 1.78 fF | ss_cold | extracted array |
| C0 range beyond 3.0 and 6.0 pF (array_range_top, array_range_bottom, project rows) | at least 1% | 9.86% top, 2.28% bottom | ff, ss_cold | extracted array |
| The same without each MIM's own overlap (array_range_top_no_overlap, array_range_bottom_no_overlap, project rows) | at least 1% | 3.82% top, 6.29% bottom | ff, ss_cold | extracted array less the overlap |
| Residual at ff, 1.62 V, 85 C (residual_fast_hot_low, project row, and its stretch row) | at most 150 fF (60 fF stretch) | 30.4 fF | 4.15 pF | extracted array |
| C0 range at ff, 1.62 V, 85 C (four project rows) | at least 1% | 3.83% top without the overlap | | extracted array |
| Drive match and compression at ff, 1.62 V, 85 C (four project rows) | 0.75 deg, 0.2%, 0.2% | 0.077 deg, 0.031%, 0.054% | |
| Second harmonic at the sampling instant at ff, 1.62 V, 85 C (harmonic_sample_3p0_fast_hot_low and _6p0_fast_hot_low, project rows) | within 2 mV | -0.66 mV | 6.0 pF | extracted array | extracted array |
| Residual with sine_n held at vcm (residual_sine_n_absent, project row) | at most 150 fF | 48.6 fF | tt, 6.0 pF | extracted array |
| Residual with sine_n at 0.9 and 10 deg from antiphase (residual_sine_n_skewed, project row) | at most 150 fF | 24.4 fF | ss_cold, 6.0 pF | extracted array |
| In-phase conductance with the same sine_n (inphase_sine_n_skewed, project row) | at most 5 uS | 1.19 uS | ss_cold, 6.0 pF | extracted array |
| Model detector at resonance against transistors (model_agreement) | at most 5% | 3.20% | ss_cold | model, transistors with extracted array |
| Model sweep resonance (sweep_fr) | 9.830 to 9.928 MHz | 9.8712 MHz | tt | model |
| Model sweep quality factor (sweep_q) | 34.3 to 63.7 | 48.5 | tt | model |
| Routing violations after the flow (flow_route) | 0 | 0 | | routed logic |
| Setup slack at slow and fast (flow_setup_slow, flow_setup_fast) | at least 0 ns | 19.37 ns | slow | routed logic |
| Hold slack at slow and fast (flow_hold_slow, flow_hold_fast) | at least 0 ns | 0.197 ns | fast | routed logic |

Both stretch rows are met at every point that they name. They are printed
and gate nothing. signoff's table says "met on the schematic" for the rows of
the readout configuration, and the From column says whether the bench held the
extracted array. signoff/pending holds one planted case that is kept as a
miss (array_bits_exchanged) and one tool item: Magic's extraction counts the
wiring inside each MIM's own plates on top of the kit's model
(magic_mim_overlap), and the array_range rows without that overlap stand in
for it.

![Calibration at tt](doc/plots/calibration.png)

The plot shows one calibration at tt with C0 of 4.15 pF (`make plots`): the
TIA output at 5 MHz and the array code, which settles at 39 after 23 clocks.

![Array layout](doc/plots/array_layout.png)

`signoff` is a tool this project needs: it is installed on the design
machines and in CI, and it judges every row above. Only a run whose last line
is SIGNOFF PASS is signed off. The CI run of the table ended in SIGNOFF PASS
for both configurations. signoff/pending lists the project's own open items,
which CI prints and signoff does not judge.

## Use

```
make cal C0=4.15p CORNER=tt    # one calibration on transistors and the extracted array, logic under d_cosim
make test                      # the project's own tests
make layout                    # the array's layout, build/layout/array.gds
make lvs                       # signoff's DRC and LVS of the array
make pex                       # the merged extraction and its reading without the MIM overlap, then make cal
make plots                     # the calibration plot and the layout plot
make crossings                 # short benches and calibrations at the range crossings (doc/crossings.md)
make centring                  # calibrations across one array step at tt (doc/centring.md)
make margins                   # calibrations with the clock moved, the sine pins' impedance and the offset cost (doc/margins.md)
make noise                     # the input noise by block and device group at tt and ss (doc/noise.md)
make power                     # the supply power by block at every corner (doc/power.md)
make datasheet                 # the transimpedance and detector plots
make model CORNER=tt           # the model bench: calibration, block parameters, detector agreement, fr and Q
make sweep C0=4.15p CORNER=tt  # the model's sweep from 8 to 12 MHz, its fr and Q, and its curve in build/sweep
make flow                      # sar_cal through the stock OpenROAD flow in build/flow, with its route and slack figures
```

The flow needs the SKY130 PDK at PDK_ROOT, xschem, ngspice with its d_cosim
code model and Icarus's ivlng library, Icarus Verilog, Magic, Netgen, Tcl 8.6,
OpenVAF, make and signoff. make plots also needs gnuplot and KLayout, make
datasheet gnuplot, and make flow OpenROAD, Yosys and OpenROAD-flow-scripts at
FLOW_HOME.

`make cal` takes C0 in farads with SPICE suffixes (default 4.15p) and one
of the corners tt, ss, ss_cold and ff (default tt). It netlists the
schematics, draws and extracts the array, compiles the logic and runs the
calibration bench through `signoff sim` on one core, which prints the code,
sat, the clocks to done, the clock delay and its parts, and the residual. A C0
outside the array's range still calibrates and reports sat; a C0 that is no
capacitance, or an unknown corner, stops with an error. Each run goes to a
fresh folder (build/cal/CORNER.a or .b), and build/cal/CORNER links to the
last run that passed, which `make plots` redraws, so a failed run loses
nothing.

`.ci/run` installs what the scripts use, builds everything from source, runs
`make test`, runs `signoff run` whole on signoff/array.toml and
signoff/readout.toml, and prints the open items.

## Blocks

Leaf cells are xschem schematics in xschem/, netlisted by `make netlist`
into build/xschem/. The levels above them are hand-written SPICE in spice/.
Each amplifier closes its loop through an out and an fb port that are joined
one level up, so a stability bench can break the loop there with a Tian probe
and change nothing else.

| Block | Kind | Ports | Function |
|---|---|---|---|
| bias | xschem | vdd vss ib_drp ib_drn ib_tia ib_pd | constant-gm reference with res_high_po and a start-up branch, four sinks of about 23 uA at tt (17 at ss_cold, 28 at ff) |
| drive_amp | xschem | vdd vss ibias inp inn out | two-stage Miller op-amp with a 2100 um lvt input pair on a biased well, a degenerated lvt mirror and a class-AB output whose pMOS gate is coupled from the first stage, used by both drivers |
| drive_p | SPICE | vdd vss ibias vcm in inv out fb | drive_amp behind a 1:1 divider, gain +1, four 584 ohm elements; the divider and R1 return to inv (sine_n), so the input pair sits near vcm |
| drive_n | SPICE | vdd vss ibias vcm in out fb | drive_amp inverting, R2/R1 = 27/25 from equal res_high_po units (588 and 636 ohm), 1.11 pF across R1 and 0.97 pF across R2 |
| array | xschem, drawn | vdd vss vcm drv_n top b0..b6 centre | 63 fixed units and bits of 2^k units of cap_mim_m3_1 (4.03 um square), a 2 um square centring cell, bottom plates switched between drv_n and vcm by lvt gates |
| tia | xschem | vdd vss ibias vcm in out fb | two-stage Miller op-amp (lvt pair, lvt load over res_high_po degeneration, a replica cascode that holds the output current) with Rf of 215 kOhm and Cf of 0.85 pF from fb to in, so that Cf sets the gain at 5 and 9.88 MHz |
| peakdet | xschem | vdd vss ibias vcm in out fb det | OTA and charging pMOS (drain on out), Rz to the hold capacitor on det, bleed resistor to vcm |
| comparator | xschem | vdd vss clk inp inn cmp | StrongARM latch with an lvt pair, SR latch and clock buffer |
| readout | SPICE | vdd vss vcm vref sine sine_n drv sense clk cmp b0..b6 done det | the top level; vref is decoupled on chip, done switches the centring cell in |
| sar_cal | SystemVerilog | clk rst_n cmp code[6:0] done sat | successive-approximation search, wrapped by sar_cosim for d_cosim |
| sar_logic | SPICE | vdd vss clk rst_n cmp b0..b6 done sat | sar_cosim under d_cosim, with kit buffers on every input and output |

## Calibration

The host holds rst_n low, drives the sine at 5 MHz and clocks the comparator
at 5 MHz. Each rising clock edge is the sine's rising zero crossing delayed by
three lags at 5 MHz, each taken at the bench's corner: drive_p's lag from the
sine to drv with its real load, the TIA's lag beyond its inversion from its
block bench (bench/tia.sp, run by the command bench), and the lag of the
comparator's input RC filter. At that instant the net current into the TIA is
capacitive, so cmp = 1 means that the array is too large and the trial bit is
cleared. The whole readout's lag at the filtered comparator input is printed
beside it as a cross-check. The two agree within 1.9 degrees at every corner
and C0 of the CI run (cal bench).

sar_cal starts from code 1000000. Each bit takes three clocks: the code
changes on a falling edge, the comparator decides on the rising edge two and a
half clocks later, and cmp is registered on the next falling edge. done rises
23 clocks after reset release, or 26 when the search ends at code 0 and
compares once more there. sat flags a search that ends at code 0 or 127 with
the last decision pointing further out.

The search ends at the largest code whose array does not exceed C0 plus the
motional branch, once each trial's sample has settled. Near the first trial's
decision point it has not, and the search can end above that code, as a case
at ss with C0 near 5.86 pF did (one run of the readout with the extracted
array and sar_cal under d_cosim, outside CI). The motional branch looks like
11.3 fF at 5 MHz. Without correction the residual would lie between -11.3 fF
and one step less 11.3 fF. done switches in the centring cell (10.3 fF at tt,
0.265 to 0.285 of a step over the corners), which moves that interval toward
zero. At zero offset the calibrations of the CI run left -20.7 to +15.5 fF
over the four corners and three C0 (cal bench). Across one step at tt near
4.15 pF the residual runs from -19.6 to +15.5 fF with a mean of -2.0 fF (`make
centring`, doc/centring.md).

The cal bench also repeats the search on the linear circuit: the readout's
operating point and AC points at 5 MHz, sampled at the clock instant. It
prints the fractional balance code and search_error_steps, the distance from
the calibrated code to the floor of that balance, which shows any bias from
harmonics, kickback or settling.

The residual is the equivalent capacitance of the TIA input current at
9.88 MHz with the motional branch removed. The bench repeats the AC point with
a 1.00 pF capacitor from drv to sense, and Ceq = 1 pF x Re(Va / (Vb - Va)),
where Va and Vb are the TIA output phasors without and with it. The
imaginary part gives the in-phase conductance inphase_us. residual_ff is
printed as a magnitude, and the signed value goes under another name. The
residual bench adds the offset row's bound, 10 mV, at vref with each sign.

Measurements at 9.88 MHz start from the calibrated code with done high and
the motional branch in its steady state: an AC run gives the Cm voltage, the
sine's phase puts the motional current at zero at t = 0, and .ic sets the Cm
voltage and the hold capacitor. That start still leaves det a few mV off at
the slow corners, so each run lasts 10 us and det is averaged over its last
20 periods.

## Array layout

The array is drawn by layout/array.tcl with the kit's own device generators
in Magic, about 200 by 190 um. A 16 by 16 grid of 4.03 um units holds a ring
of 59 dummies, with the centring cell in one corner, around a 14 by 14
common-centroid core of 63 fixed units, 127 bit units and 6 spare units on
vss. Each bit's units pair with their mirror images through the centre and
spread over the core in bit-reversed order. The top plates rise to metal 5
straps that meet in a bus to the top port, and nothing else uses metal 5. A
column carries a metal 1 track for each bottom-plate net with units in it,
from the net's bus up to its last unit there, so the tracks differ in length,
and vss strips in metal 2 shield them between rows. A vss track tied to those
strips runs between the fixed part's track, which carries drv_n, and b0's.
The switches and their gate drivers sit in a row south of the array, each
device drawn as fingers of 3 um (nMOS) or 6 um (pMOS) as the schematic gives
them.

Magic writes every finger and unit as its own device, so the readout is
signed off on build/extracted/array_merged.spice (`make merged`,
layout/merge.tcl). It merges parallel units into one MIM with m and mult
equal to their count, and parallel fingers into one device of the finger's
width with m and mult equal to the finger count, so the kit's models see the
drawn width and the mismatch the drawn area. It drops the shorted dummies,
keeps all 3,232 fF of Magic's wiring capacitance, and passes LVS against the
schematic. Its step error agrees with the full extraction's within 0.003 fF,
and the MSB's RonC within 0.1% (0.2177 against 0.2176 ns at ss_cold; CI run,
array_steps in both configurations). One calibration at tt took
128 CPU-seconds on the full extraction against 48 on the merged one, with the
same code and residuals of 0.236 and 0.232 fF (cal bench, both at once on a
loaded machine).

Magic also counts the metal 4 over metal 3 inside each MIM's own capm as
wiring, on top of the kit's MIM model, which already holds the whole
capacitor: two 10 um plates extract 8.403 fF with or without capm between
them, and a lone 4.03 um unit carries 1.77 fF between its own plates
(tests/extraction.test), about 5% of a unit. layout/mim_overlap.tcl extracts
a lone unit and a lone centring cell, and `make merged` writes the array
again without their share (build/extracted/array_no_overlap.spice, 347 fF
less). The array_range bench reads both ends of the C0 range from both
netlists, through both drivers at 5 MHz, so the range holds whichever reading
is right. The readout itself is signed off on Magic's reading, and
signoff/pending lists the double count as a tool item.

The planted layout fault (tests/faults/layout_unit_swap.patch) puts one of
b1's units on b0 in the script, and LVS on the array configuration catches it.

## Logic layout

sar_cal goes through the stock OpenROAD flow for sky130hd (flow/config.mk,
run by flow/run.tcl) with SystemVerilog read by Yosys's slang frontend. It
places and routes 22 registers in a 68 um square die at 39% utilisation. The
flow times two corners in one session, and every delay carries a 5% derate,
early and late:

| Corner | Liberty | Use |
|---|---|---|
| slow | ss, 1.60 V, 100 C | setup |
| fast | ff, 1.95 V, -40 C | hold |

The clock is the comparator's 200 ns. cmp is given up to 10 ns after the
rising edge, ten times the comparator's delay at ss, and the outputs keep
50 ns of the half clock before the next rising edge. rst_n has a 20 ns bound
and no hold check, because its release passes through the synchroniser.
Timing is repaired after the tree with the port delays taken from the mean
clock arrival, to a 0.2 ns margin for setup and hold.

The stock reports give the worst slack of both corners together, so the
final stage also writes each corner's endpoint tables, and the flow bench
reads its slacks from them and its violations from the router's metrics. The
flow bench took 98 s of wall time in the CI run, beside the other benches on
8 cores. It left no routing violation, setup
slacks of 19.37 ns (slow) and 19.73 ns (fast), which are those of the reset
bound, and hold slacks of 0.835 ns (slow) and 0.197 ns (fast). The flow's own
KLayout DRC (`make drc` of OpenROAD-flow-scripts, outside the bench) found no
violation in its GDS.

## Model

The Verilog-A model in model/ has one module for each block whose equations
differ, compiled by OpenVAF into build/model (`make osdi`, part of `make all`).
Every module is continuous in time.

| Module | Equations | Parameters from |
|---|---|---|
| drive | gain and one pole from the sine's source to the output (sine_n is taken as its exact inverse) | an AC run of both drivers with C0, the motional branch and the array into the TIA's virtual ground, at 9.88 MHz |
| array | (fixed + code x unit) from drv_n to the top plate, the other units from vcm, and the in-phase conductance at the code | AC runs of the array alone at codes 0, 127 and the calibrated code |
| tia | Rf parallel Cf around a one-pole op-amp (DC gain and pole) with its input capacitance | a current injected at the TIA's input with its loads as in the readout, near DC and at 9.88 MHz |
| peakdet | a fast rectifier onto the hold capacitor with its bleed, scaled to the block bench's slope and offset | the peakdet_gain bench, the model detector alone at the same two amplitudes, and Ch and Rb from their lines in the bench's netlist, measured in the kit's models at the corner |

The model bench (bench/model.tcl, name model) runs at each corner. It
calibrates the transistors at C0 of 4.15 pF for the code, runs the block
decks above through the corner's header and netlist, and then prints:
- detector_error_pct, the model's det at 9.88 MHz with Rm of 39 kOhm and the
  calibrated code, against the transistors' det at the same point (a 10 us
  run from the steady start, averaged over the last 20 periods), in percent
  of the transistors' signal above their level with the drive off;
- fr_mhz and q, from the model swept from 8 to 12 MHz with that code, through
  the resonance extractor (bench/resonance.tcl). Each det level is mapped back
  to the TIA amplitude through the peakdet_gain bench's line (det - vcm =
  offset + slope x amplitude), and the -3 dB points are taken at 1/sqrt(2) of
  the peak amplitude. Below about 20 mV of amplitude at ss_cold the detector
  reads its floor, and a band edge that would fall there stops the bench with
  an error (failure note "Model sweep Q read on the detector's dead zone").

The sweep takes 45 points, 20 kHz apart within 300 kHz of 9.88 MHz and up to
400 kHz apart outside. Each point runs 20 us from rest. At tt every point
read within 2 uV of the same deck run for 40 us (one rerun of the model bench's
sweep deck outside the benches), and the whole sweep takes about 18
CPU-seconds (model bench at tt).
`make sweep` runs the sweep bench alone at one corner and C0 and keeps its
curve (build/sweep/sweep.txt, drawn by doc/plots/sweep.sh). The steps that
brought the model within 5% of the transistors are in the failure notes
"Model detector agreement at the slow corners" and "Class-AB coupling
settled over microseconds".
With Ch and Rb taken at each corner (5.03 pF and 429 kOhm at tt, 5.63 pF and
466 kOhm at ss_cold), the detector's line taken at the corner's own TIA
amplitudes and drive_p settled within the 10 us run, the CI run reads 1.11%
at tt, 2.21% at ss, 3.20% at ss_cold and 0.72% at ff.

The planted circuit fault (tests/faults/peakdet_bleed_ground.patch) ties the
peak detector's vcm pin to vss in spice/readout.spice, which no block bench
sees. In the CI run's fault check it moved detector_error_pct to 79 to
98% over the four corners, a figure and no error, with fr and Q unchanged.
An exchange of the array's bits b4 and b5 in the readout was tried first.
On the present design it leaves detector_error_pct at 0.78% at tt, because
the model and the transistors share the wrong code (47), though fr reads
9.9306 MHz and Q 22.7, outside the sweep rows. At ss_cold the search ends at
code 42 for 26, the model's sweep then has no upper -3 dB point below 12 MHz,
and the bench stops with the extractor's error (model on a patched copy at
tt and ss_cold). It is kept as a listed miss in signoff/pending.

## Budgets

Figures named as the CI run come from the run of the results table; the
others name their bench, run with `signoff sim` at the corner given.

- Array range. The extracted array spans 2.36 to 7.11 pF at tt, 2.73 to
  8.21 pF at ss and 2.03 to 6.11 pF at ff, in mean steps of 37.4, 43.2 and
  32.1 fF (CI run, array_steps). drv_n over drv reads 1.080 to 1.081 at
  5 MHz at every corner (CI run, drive_match and array_range), so the C0
  range spans 2.54 to 7.67 pF at tt, its top clears 6.0 pF by 9.86% at ff
  and its bottom clears 3.0 pF by 2.28% at ss_cold. Without each MIM's own
  overlap the top clears 6.0 pF by 3.82% at ff and at ff, 1.62 V, 85 C (CI
  run, array_range). A fixed unit moves the top by 0.52% and the bottom by
  1.51%, so the fixed part stays at 63 units and drive_n's gain of 27/25
  centres the range (failure note "Array range resting on Magic's count of
  the MIM overlap"). With both drivers' input pairs near vcm, the ratio no
  longer spreads over the corners.
- Residual. An offset at the comparator moves the code by its cost in fF
  per mV, which Cf now sets through |Zt(5 MHz)| of 30 to 41 kOhm. The
  residual bench adds the offset row's 10 mV bound at both signs, so the
  bound costs about 20 to 24 fF, and the quantisation with the centring cell
  adds up to about 27 fF. The worst case in the CI run is 49.9 fF at ss_cold
  with 3.0 pF, and 30.4 fF at ff, 1.62 V, 85 C, so both stretch rows of the
  residual are met at every point that they name. The cost at C0 of 4.15 pF
  (offset_cost in `make margins`, doc/margins.md):

| Corner | Cost (fF/mV) | The 10 mV bound (fF) | Mean step (fF) |
|---|---|---|---|
| tt | 2.15 | 21.5 | 40.4 |
| ss | 2.44 | 24.4 | 46.8 |
| ss_cold | 2.44 | 24.4 | 46.8 |
| ff | 1.89 | 18.9 | 34.8 |
| ff, 1.62 V, 85 C | 1.99 | 19.9 | 34.8 |

- In-phase residual. The lead capacitor across drive_n's R1 offsets the
  array switches' lag, and the worst inphase_us is 1.32 uS at ss_cold with
  6.0 pF (CI run) against the 5 uS row.
- Harmonics. At the comparator's sampling instant the TIA output carries at
  most 0.71 mV at the four corners (CI run) and 0.99 mV at the crossings
  (make crossings), under a quarter step. drive_amp's output nMOS is wide
  enough that its gm comes near the coupled pMOS's, so the push and pull
  halves cancel most of their second harmonic (failure note "Second
  harmonic at ff, 1.62 V, 85 C").
- Peak detector. Its slope from TIA amplitude to det is 0.80 at tt and
  0.78 at ss_cold (peakdet_gain at tt, and make crossings at ss_cold, both
  fed from the bias cell). The sensitivity reads 3.58 mV/kOhm at tt and
  2.89 at ss_cold (CI run).
- Noise. The input noise with the pads is 2.93 pA/rtHz at tt and 3.56 at
  ss (CI run), each at the code that the linear balance gives for 4.15 pF,
  so the noise stretch row is met. The breakdown at ss below comes from
  `make noise` (doc/noise.md) before the change, at commit 5ea4ac7, and on
  the present design. Each figure is referred to the TIA input and is the
  root of its devices' summed powers.

| Group at ss | Before (pA/rtHz) | Now (pA/rtHz) |
|---|---|---|
| **drive_p** | 3.30 | 2.25 |
| drive_p network | 2.43 | 1.85 |
| drive_p pair | 1.33 | 0.93 |
| drive_p mirror | 1.73 | 0.59 |
| drive_p other | 0.49 | 0.65 |
| **drive_n** | 2.61 | 1.78 |
| drive_n network | 1.48 | 1.28 |
| drive_n pair | 1.28 | 0.90 |
| drive_n mirror | 1.66 | 0.57 |
| drive_n other | 0.48 | 0.63 |
| **tia** | 4.38 | 2.07 |
| tia pair | 2.31 | 1.65 |
| tia mirror | 3.56 | 0.50 |
| tia feedback | 0.96 | 0.28 |
| tia other | 0.48 | 1.10 |
| **array** | 0.42 | 0.42 |
| **bias** | 1.00 | 0.16 |
| **comparator** | 0.01 | 0.02 |
| **total** | 6.17 | 3.56 |

  The TIA's mirror now sits over res_high_po degeneration with lvt devices,
  its pair is 2000/0.5 um on 2.68 mA, and Rf is 215 kOhm. The drivers'
  networks are 584 and 588/636 ohm, their pairs 2100 um on 1.07 mA, and
  their mirrors degenerated too.
- Power. The readout takes 13.71 mW at tt (CI run) against the 18 mW limit,
  which the specification sets at the typical corner alone. At ff it reaches
  18.30 mW. By block (`make power`, doc/power.md):

| Block (mW) | tt | ss | ss_cold | ff | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| bias | 0.08 | 0.07 | 0.06 | 0.11 | 0.11 |
| drive_p | 3.72 | 3.15 | 2.43 | 4.92 | 4.79 |
| drive_n | 3.71 | 3.14 | 2.43 | 4.91 | 4.78 |
| tia | 6.07 | 5.06 | 3.68 | 8.20 | 8.05 |
| peakdet | 0.12 | 0.10 | 0.08 | 0.16 | 0.15 |
| total | 13.71 | 11.53 | 8.68 | 18.30 | 17.88 |

- CPU time. One calibration transient (7.5 us of the whole readout on
  transistors with the merged array and the logic under d_cosim) runs at
  reltol 1e-3 and a 2 ns step limit and stops two clocks after the 28th,
  which gave the same codes as the benches' 1e-4 and 1 ns in 40% of the time
  (cal at tt, ss_cold and ff). A CI run holds 64 calibrations: 18 in the cal
  bench, 32 in the residual bench, 4 in sense, 4 in the model bench and 4
  more in its planted fault, and 2 in make test. The CI run took 127.3
  CPU-minutes (user plus system over all its processes) and 23 min 57 s on 8
  cores in a clean clone with an empty HOME. That misses the aim of 100
  CPU-minutes, though it stays within the 150 that the CI machine allows
  and near the 30-minute wall-time aim. A clean-clone run of the same design
  an hour earlier, before peakdet_gain went to reltol 1e-3, took 101.3
  CPU-minutes and 20 min 21 s. The machine's speed varies that much: the
  same calibration deck at tt took 33.5 CPU-seconds in the first run and
  54.6 in the second. A last clean-clone run at commit 1df05c5, whose
  changes since were in the documents alone, gave the same worst residual
  (49.9 fF) and noise (3.56 pA/rtHz) in 118.1 CPU-minutes and 20 min 45 s,
  with nothing else running. The ngspice
  runs of each bench in the CI run:

| Bench | ngspice runs | CPU-minutes |
|---|---|---|
| residual (32 calibrations with their AC points) | 96 | 28.6 |
| offset, for the offset and offset_corners rows (90 mismatch samples) | 90 | 23.2 |
| cal, for cal_tt and cal_mismatch (12 calibrations, 6 mismatch samples) | 90 | 21.8 |
| drive_match (4 corners and ff, 1.62 V, 85 C) | 5 | 12.3 |
| model | 60 | 11.8 |
| model's planted fault, rerun at every corner | 60 | 10.6 |
| sense | 28 | 7.6 |
| make test's calibrations | 10 | 1.6 |
| every other bench, array_range included | 37 | 1.6 |
| all ngspice runs | 476 | 119.1 |
| the other faults, Magic, Netgen, the OpenROAD flow, Icarus, xschem, OpenVAF and Tcl | | 8.2 |

  signoff keeps no CPU time for the decks that it runs itself (offset,
  drive_match and every other bench), so those rows come from the CI run's
  own decks rerun eight at a time after it ended, one thread each. The Tcl
  benches record each ngspice run's CPU time as they go.

## Range crossings

Each block's shortest bench and the calibration were run once at the
crossings that the specification's ranges allow: slow and cold, fast and hot
at low supply, and the passives against the transistors. doc/crossings.md
holds every figure of its last run, on the present design (`make crossings`,
outside CI), and every row holds at every crossing. Two cases that once
missed are now project rows run by CI at ff, 1.62 V and 85 C: the drive
amplifier's range and the second harmonic at the sampling instant with
6.0 pF (-2.22 mV before drive_amp's output nMOS was widened). At ss with res
and cap low, where drive_p's input pair once followed the sine, the harmonic
reads +0.44 mV at 3.0 pF and +0.99 mV at 6.0 pF.

## Host interface

The host supplies the drive on two pins, sine and its inverse sine_n, both
centred on vcm. The specification's bench names one drive sine, so sine_n is
a departure from its interface. sine feeds drive_p's divider and drive_n's
588 ohm R1 to its virtual ground. sine_n is the far end of drive_p's divider
and of its R1, so it enters both of drive_p's inputs alike: drv follows sine
whatever sine_n does, and sine_n only keeps drive_p's input pair near vcm.
Its amplitude, phase, harmonics and noise reach drv through the mismatch of
drive_p's four resistors alone.

| Pin | Impedance, 5 and 9.88 MHz | Host amplitude for 0.5 V peak at the pin | Peak current |
|---|---|---|---|
| sine | 257 ohm (ff) to 336 ohm (ss), resistive | up to 598 mV peak behind 50 ohm | 1.96 mA |
| sine_n | 255 ohm (ff) to 335 ohm (ss), resistive | the same | 1.96 mA |

The host must meet these conditions:
- Both phases run and have settled before rst_n is released.
- sine_n is never left floating. With sine_n held at vcm, drive_p's pair
  follows half the sine as in the earlier single-pin design, and the
  calibration still holds (residual_sine_n_absent, 48.6 fF at tt with
  6.0 pF; one residual run at ss_cold with 6.0 pF read 31.3 fF and 4.82 uS
  of in-phase conductance, near the 5 uS row). A floating sine_n was not
  run.
- sine_n within 10% of the sine's amplitude and 10 degrees of antiphase.
  Row residual_sine_n_skewed runs that case at ss_cold with 6.0 pF (24.4 fF,
  and 1.19 uS in row inphase_sine_n_skewed).
- The sine's second harmonic at most -55 dBc during calibration. Near
  10 MHz the motional branch passes it uncancelled, and about 0.22 mV
  reaches the TIA output at ss for each mV at the pin (arithmetic of the
  design review's BR28, not run on the readout).

Both pins present the figures above at codes 0 and 127 within 0.23 ohm.
The benches set 0.5 V peak on each 50 ohm source, so the pins see 418 to
435 mV peak, and every figure that grows with the drive is taken at that
level (failure note "Sine amplitude set at the source"). The impedances
come from the sine_input bench in `make margins` (doc/margins.md).

The comparator clock may stray from its computed delay by 5 ns either way.
At tt and ss_cold, with C0 of 3.0, 4.15 and 6.0 pF and with no offset or the
offset row's 10 mV at either sign, the clock 5 ns early or late moved the
linear circuit's balance by at most 0.035 step and changed no code, and
10 ns early or late at 4.15 pF moved it by at most 0.019 step.

These figures come from `make margins` (doc/margins.md), which runs the
clock_margin, sine_input and offset_cost benches on transistors with the
merged array extraction, four at a time.
No specification row names these benches, so `signoff run` leaves them out.

![TIA transimpedance](doc/plots/transimpedance.png)

The TIA's transimpedance with C0 of 6.0 pF and the whole array, from the tia
bench's circuit at each corner (`make datasheet`, transistors with the
extracted array). At 9.88 MHz it reads 13.4 kOhm at ss to 19.4 kOhm at ff.

![Detector output against Rm](doc/plots/detector.png)

The detector output against Rm at tt, with the code that the calibration sets
at C0 of 4.15 pF (39), measured as in the sense bench (`make datasheet`,
transistors with the extracted array). It falls from 1.0433 to 1.0290 V,
3.58 mV/kOhm. make datasheet takes about 2 minutes on one core.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and the project's xschemrc |
| spice/ | drive_p, drive_n, readout and sar_logic |
| rtl/ | sar_cal, sar_cosim and their make rules |
| flow/ | the OpenROAD flow's configuration, constraints and hooks, its run script and its report reader |
| layout/ | the array's layout script, the lone MIMs' extraction, the extraction merge and their make rules |
| model/ | the Verilog-A modules and the model's parameter fits and decks (model.tcl) |
| bench/ | ngspice decks, the Tcl calibration and model benches and their measurement code (measure.tcl, resonance.tcl), the crossing corners and the sweep script |
| signoff/ | the two configurations, the locked limits (those of the drawn TIA and comparator too) and the pending list |
| tests/ | the project's own tests, test inputs (cases) and planted faults (faults) |
| doc/ | the design review, the crossing, centring, margin, noise and power tables, the notes on design failures, the plots and their scripts |
