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
`signoff run signoff/readout.toml` in .ci/run on 2026-12-21 (the CI run). The
array and its switches are simulated from their merged extraction, every
other block from its schematic. The array's own row comes from `signoff run
signoff/array.toml` in the same CI run.

| Figure | Limit | Worst | Where | From |
|---|---|---|---|---|
| Residual C0 after calibration, typical (cal_tt) | at most 150 fF | 0.23 fF | tt, 4.15 pF | extracted array |
| Residual C0, offset bound at both signs (residual) | at most 150 fF | 67.3 fF | ff, 4.15 pF, +10 mV | extracted array |
| Residual C0, stretch (residual_stretch) | at most 60 fF | 67.3 fF, 1 of 24 over | ff, 4.15 pF | extracted array |
| Clocks from reset release to done (cal_clocks) | at most 64 | 26 | ss and ss_cold, 3.0 pF, -10 mV | extracted array |
| TIA and comparator offset, 3 sigma of 30 (offset) | within 10 mV | 6.2 mV | tt | extracted array |
| Sensitivity, 37 to 41 kOhm (sensitivity) | at least 1.8 mV/kOhm | 2.50 mV/kOhm | ss_cold | extracted array |
| TIA transimpedance at 9.88 MHz (tia_zt) | at least 7.5 kOhm | 11.2 kOhm | ss | extracted array |
| TIA phase margin (tia_pm) | at least 55 deg | 87.9 deg | ss_cold | extracted array |
| Input current noise (noise) | at most 8 pA/rtHz | 6.17 pA/rtHz | ss | extracted array |
| Input current noise, stretch (noise_stretch) | at most 4 pA/rtHz | 6.17 pA/rtHz | ss | extracted array |
| drive_p phase margin (drive_p_pm) | at least 55 deg | 69.2 deg | ff | extracted array |
| drive_n phase margin (drive_n_pm) | at least 55 deg | 63.7 deg | ff | extracted array |
| Peak detector phase margin (peakdet_pm) | at least 45 deg | 80.7 deg | ss_cold | schematic |
| Bias current after the supply ramp (startup_current) | at least 5 uA | 17.1 uA | ss_cold | schematic |
| Bias start-up time (startup_time) | at most 10 us | -0.36 us | ss_cold | schematic |
| Power while measuring (power) | at most 18 mW | 12.7 mW | tt | extracted array |
| Logic bench failures (logic_bench) | 0 | 0 | Icarus | RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | RTL |
| Step error of the array (array_step_error, array configuration) | at most 10 fF | 1.78 fF | ss_cold | extracted array |
| In-phase conductance (inphase, project row) | at most 5 uS | 2.32 uS | ss_cold, 6.0 pF | extracted array |
| Offset at ss_cold and ff (offset_corners, project row) | within 10 mV | 7.0 mV | ss_cold | extracted array |
| Residual with mismatch, 6 samples (cal_mismatch, project row) | at most 150 fF | 24.6 fF | tt, 6.0 pF | extracted array |
| In-phase conductance with mismatch (cal_mismatch_conductance, project row) | within 5 uS | -2.07 uS | tt, 6.0 pF | extracted array |
| Search against the linear balance (search_balance, project row) | at most 0.25 step | 0.056 step | ss_cold, 6.0 pF | extracted array |
| Second harmonic at the sampling instant (harmonic_sample_3p0 and _6p0, project rows) | within 2 mV | 1.65 mV | tt, 6.0 pF | extracted array |
| Drive compression at 0.5 V peak (drive_p_compression, drive_n_compression, project rows) | at most 0.2% | 0.095% | ss | extracted array |
| Drive lag difference (drive_lag_match, project row) | at most 0.75 deg | 0.16 deg | ff | extracted array |
| Drive gain change 5 to 9.88 MHz (drive_gain_match, project row) | at most 0.2% | 0.075% | ss_cold | extracted array |
| Smallest array step (array_monotonic, project row) | at least 1 fF | 31.3 fF | ff | extracted array |
| Array step beyond the mean (array_step, project row) | at most 10 fF | 1.78 fF | ss_cold | extracted array |
| C0 range beyond 3.0 and 6.0 pF (array_range_top, array_range_bottom, project rows) | at least 1% | 9.05% top, 2.63% bottom | ff, ss_cold | extracted array |
| The same without each MIM's own overlap (array_range_top_no_overlap, array_range_bottom_no_overlap, project rows) | at least 1% | 3.05% top, 6.63% bottom | ff, ss_cold | extracted array less the overlap |
| Residual at ff, 1.62 V, 85 C (residual_fast_hot_low, project row) | at most 150 fF | 76.7 fF | 6.0 pF, +10 mV | extracted array |
| C0 range at ff, 1.62 V, 85 C (four project rows) | at least 1% | 2.36% top without the overlap | | extracted array |
| Drive match and compression at ff, 1.62 V, 85 C (four project rows) | 0.75 deg, 0.2%, 0.2% | 0.10 deg, 0.042%, 0.088% | | extracted array |
| Model detector at resonance against transistors (model_agreement) | at most 5% | 3.07% | ss_cold | model, transistors with extracted array |
| Model sweep resonance (sweep_fr) | 9.830 to 9.928 MHz | 9.8750 MHz | ff | model |
| Model sweep quality factor (sweep_q) | 34.3 to 63.7 | 48.7 | ss | model |
| Routing violations after the flow (flow_route) | 0 | 0 | | routed logic |
| Setup slack at slow and fast (flow_setup_slow, flow_setup_fast) | at least 0 ns | 19.37 ns | slow | routed logic |
| Hold slack at slow and fast (flow_hold_slow, flow_hold_fast) | at least 0 ns | 0.197 ns | fast | routed logic |

The two stretch rows are printed and gate nothing. signoff's table says "met
on the schematic" for the rows of the readout configuration, and the From
column says whether the bench held the extracted array. signoff/pending holds
the one project row that is not met at a range crossing (harmonic_passive_low),
one planted case that is kept as a miss (array_bits_exchanged) and one tool
item: Magic's extraction counts the wiring inside each MIM's own plates on top
of the kit's model (magic_mim_overlap), and the array_range rows without that
overlap stand in for it.

![Calibration at tt](doc/plots/calibration.png)

The plot shows one calibration at tt with C0 of 4.15 pF (`make plots`): the
TIA output at 5 MHz and the array code, which settles at 40 after 23 clocks.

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
make margins                   # calibrations with the clock moved, and the sine pin's impedance (doc/margins.md)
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
| drive_amp | xschem | vdd vss ibias inp inn out | two-stage Miller op-amp with an lvt input pair on a biased well and a class-AB output, used by both drivers |
| drive_p | SPICE | vdd vss ibias vcm in inv out fb | drive_amp behind a 1:1 divider, gain +1; the divider and R1 return to inv (sine_n), so the input pair sits near vcm |
| drive_n | SPICE | vdd vss ibias vcm in out fb | drive_amp inverting, R2/R1 = 27/25 from equal res_high_po units (778 and 840 ohm) |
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
beside it as a cross-check. The two agree within 1.1 degrees at every corner
and C0 of the CI run (cal bench).

sar_cal starts from code 1000000. Each bit takes three clocks: the code
changes on a falling edge, the comparator decides on the rising edge two and a
half clocks later, and cmp is registered on the next falling edge. done rises
23 clocks after reset release, or 26 when the search ends at code 0 and
compares once more there. sat flags a search that ends at code 0 or 127 with
the last decision pointing further out.

The search ends at the largest code whose array does not exceed C0 plus the
motional branch, which looks like 11.3 fF at 5 MHz. Without correction the
residual would lie between -11.3 fF and one step less 11.3 fF. done switches
in the centring cell (10.3 fF at tt, 0.265 to 0.285 of a step over the
corners), which moves that interval toward zero. At zero offset the
calibrations of the CI run left -12.5 to +26.3 fF over the four corners and
three C0 (cal bench). Across one step at tt near 4.15 pF the residual runs
from -15.5 to +19.7 fF with a mean of +2.2 fF (`make centring`,
doc/centring.md).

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
brought the model within 2.5% of the transistors at every corner are in
doc/failures/model-detector-agreement.md. With Ch and Rb taken at each
corner (5.03 pF and 429 kOhm at tt, 5.63 pF and 466 kOhm at ss_cold) and
drive_n's gain of 27/25 the CI run reads 0.14% at tt, 1.90% at ss, 3.07% at
ss_cold and 0.99% at ff.

The planted circuit fault (tests/faults/peakdet_bleed_ground.patch) ties the
peak detector's vcm pin to vss in spice/readout.spice, which no block bench
sees. In the CI run's fault check it moved detector_error_pct to 114 to
145% over the four corners, a figure and no error, with fr and Q unchanged.
An exchange of the array's bits b4 and b5 in the readout was tried first. It
reads 5.19% at tt (with fr of 9.929 MHz and Q of 23.3), but at ss_cold the
search ends at code 42 for 26, the model's sweep then has no upper -3 dB
point below 12 MHz, and the bench stops with the extractor's error (model on
a patched copy at tt and ss_cold). It is kept as a listed miss in
signoff/pending.

## Budgets

Figures named as the CI run come from the run of the results table; the
others name their bench, run with `signoff sim` at the corner given.

- Array range. The extracted array spans 2.36 to 7.11 pF at tt, 2.73 to
  8.21 pF at ss and 2.03 to 6.11 pF at ff, in mean steps of 37.4, 43.2 and
  32.1 fF (CI run, array_steps). drv_n over drv runs from 1.065 at ff,
  1.62 V, 85 C to 1.077 at ss_cold at 5 MHz (CI run, drive_match and
  array_range), so the C0 range spans 2.52 to 7.62 pF at tt, its top clears
  6.0 pF by 9.05% at ff and its bottom clears 3.0 pF by 2.63% at ss_cold.
  Without each MIM's own overlap the top clears 6.0 pF by 3.05% at ff and
  2.36% at ff, 1.62 V, 85 C (CI run, array_range). A fixed unit moves the top
  by 0.52% and the bottom by 1.51%, so the fixed part stays at 63 units and
  drive_n's gain of 27/25 centres the range (failure note "Array range
  resting on Magic's count of the MIM overlap"). The ratio spreads because
  drive_n's open-loop gain falls to 84 at ff, 1.62 V, 85 C, while drive_p's
  is held up by its moving input common mode (AC runs of the two drivers
  alone, outside the benches).
- Residual. The offset bound moves the code by two or three steps between
  its two signs, about 40 fF each way at tt. The worst case in the CI run is
  67.3 fF at ff with 4.15 pF and +10 mV, against the 150 fF limit, and
  76.7 fF at ff, 1.62 V, 85 C. The 60 fF stretch row misses at 1 of 24
  points. The offset measured 6.2 mV at tt and 7.0 mV at ss_cold at 3 sigma
  (CI run). At about 4.8 fF per mV at ff, injecting that measured bound in
  place of the offset row's 10 mV would bring the worst case near 53 fF (an
  estimate, not run), but the residual bench adds the row's bound, as the
  offset row states.
- In-phase residual. The lead capacitor across drive_n's R1 offsets the
  array switches' lag, and the worst inphase_us is 2.32 uS at ss_cold with
  6.0 pF (CI run) against the 5 uS row, with the switches simulated as the
  fingers are drawn (MSB RonC 0.218 ns at ss_cold).
- Harmonics. The class-AB output stages leave drive_n with 0.08 to 0.37 mV of
  second harmonic and drive_p with 0.44 to 1.08 mV, which comes from its
  input common mode. At the comparator's sampling instant the TIA output
  carries at most 1.65 mV (CI run), under a quarter step. Every calibration
  of the CI run without mismatch ended on the floor of the linear balance
  but one, at ss_cold with 6.0 pF, where the balance lay 0.056 step above
  code 66 and the search ended at 65.
- Peak detector. Its slope from TIA amplitude to det is 0.78 at tt and 0.73
  at ss_cold (peakdet_gain at tt, and make crossings at ss_cold, fed from the
  bias cell). The sensitivity reads 2.74 mV/kOhm at tt and 2.50 at ss_cold
  (CI run).
- Noise. The TIA's first stage carries twice the current of the first cut,
  with a filtered bias, so the input noise with the pads is 5.16 pA/rtHz at
  tt and 6.17 at ss (CI run), each at the code that the linear balance gives
  for 4.15 pF at that corner (40 and 26).
- Power. The readout takes 12.7 mW at tt (CI run) against the 18 mW limit.
  The TIA draws 2.89 mA at tt (tia bench, CI run).
- CPU time. One calibration transient (7.5 us of the whole readout on
  transistors with the merged array and the logic under d_cosim) took 25 to
  39 s of one core in the CI run, with every core busy. It runs at reltol
  1e-3 and a 2 ns step limit and stops two clocks after the 28th, which gave
  the same codes as the benches' 1e-4 and 1 ns in 40% of the time (cal at tt,
  ss_cold and ff). A CI run holds 60 calibrations: 18 in the cal bench, 28
  in the residual bench, 4 in sense, 4 in the model bench and 4 more in its
  planted fault, and 2 in make test. The whole of .ci/run took 68.9
  CPU-minutes (user plus system over all its processes) and 13 min 53 s on
  8 cores in a clean clone with an empty HOME, against the 30-minute aim and
  the 120 CPU-minutes that a 2-core machine allows in an hour. Two later
  clean-clone runs of the same design took 91.5 and 103.2 CPU-minutes
  (17 min 54 s and 19 min 25 s) with the same figures. The CPU time grows
  with the machine's load: one calibration deck took 32 CPU-seconds alone
  and 46 with every core busy (the same deck run by hand, outside the
  benches). The ngspice runs of
  each bench, timed one by one in the first run:

| Bench | ngspice runs | CPU-minutes |
|---|---|---|
| residual (28 calibrations with their AC points) | 84 | 15.7 |
| offset, for the offset and offset_corners rows (90 mismatch samples) | 90 | 13.3 |
| cal, for cal_tt and cal_mismatch (12 calibrations, 6 mismatch samples) | 90 | 10.8 |
| drive_match (4 corners and ff, 1.62 V, 85 C) | 5 | 6.8 |
| model, and its planted fault rerun at every corner | 104 | 10.9 |
| sense | 28 | 4.3 |
| make test's calibrations | 10 | 1.3 |
| every other bench, fault and test | 71 | 1.8 |
| all ngspice runs | 482 | 64.9 |
| Magic, Netgen, the OpenROAD flow, Icarus, xschem, OpenVAF and Tcl | | 4.0 |

## Range crossings

Each block's shortest bench and the calibration were run once at the
crossings that the specification's ranges allow: slow and cold, fast and hot
at low supply, and the passives against the transistors. doc/crossings.md
holds every figure of its last run, on the present design (`make crossings`,
outside CI). The calibration at ff, 1.62 V and 85 C, where the first drive
amplifier ran out of range, is kept as project rows run by CI. Every row
holds at every crossing but the harmonic at the sampling instant at ss with
res and cap low, -2.24 mV at 3.0 pF and -3.81 mV at 6.0 pF against the
project's 2 mV bound, where every calibration still ends on the linear
balance's floor; it stands in signoff/pending.

## Host interface

The sine pin feeds both drivers' inputs in parallel: drive_p's divider of two
1.0 kOhm units to vcm, and drive_n's 778 ohm R1 to its virtual ground. It
presents 564 ohm at tt, 613 ohm at ss_cold, 641 ohm at ss and 491 ohm at ff,
with almost no reactance, at 5 and 9.88 MHz and at codes 0 and 127 alike.
For 0.5 V peak at the pin, the host must supply up to 551 mV peak (open
circuit) behind 50 ohm, and up to 1.02 mA peak flows into the pin. Note that
the benches set 0.5 V peak on the source behind 50 ohm, so their pin sees 454
to 464 mV peak, and every figure that grows with the drive is taken at that
level (doc/failures/bench-sine-amplitude.md).

The comparator clock may stray from its computed delay by 5 ns either way.
At tt and ss_cold, with C0 of 3.0, 4.15 and 6.0 pF and with no offset or the
offset row's 10 mV at either sign, the clock 5 ns early or late moved the
linear circuit's balance by at most 0.082 step, and one calibration changed
its code: at ss_cold with 6.0 pF, where the balance lies 0.056 step above
code 66, the clock 5 ns late moved it to 65.974 and the search followed it
from 65 to 66. With the clock 10 ns early or late at 4.15 pF no code changed.

Both facts come from `make margins` (doc/margins.md), which runs the
clock_margin and sine_input benches on transistors with the merged array
extraction, four at a time, in about 12 minutes (21 CPU-minutes of ngspice).
No specification row names these benches, so `signoff run` leaves them out.

![TIA transimpedance](doc/plots/transimpedance.png)

The TIA's transimpedance with C0 of 6.0 pF and the whole array, from the tia
bench's circuit at each corner (`make datasheet`, transistors with the
extracted array). At 9.88 MHz it reads 11.2 kOhm at ss to 11.9 kOhm at tt.

![Detector output against Rm](doc/plots/detector.png)

The detector output against Rm at tt, with the code that the calibration sets
at C0 of 4.15 pF (40), measured as in the sense bench (`make datasheet`,
transistors with the extracted array). It falls from 1.0084 to 0.9974 V,
2.74 mV/kOhm. make datasheet takes about 2 minutes on one core.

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
| doc/ | the design review, the crossing, centring and margin tables, the notes on design failures, the plots and their scripts |
