* RESONATOR READOUT
.subckt readout vdd vss vcm vref sine sine_n drv sense clk cmp b0 b1 b2 b3 b4 b5 b6 done det

* BIAS
xbias vdd vss ib_drp ib_drn ib_tia ib_pd bias

* DRIVERS
* Both are fed from the sine in parallel, so their lags at 9.88 MHz match.
* drive_p's input network returns to sine_n, which keeps its input pair still.
xdrive_p vdd vss ib_drp vcm sine sine_n drv drv drive_p
xdrive_n vdd vss ib_drn vcm sine drv_n drv_n drive_n

* CANCELLATION ARRAY
xarray vdd vss vcm drv_n sense b0 b1 b2 b3 b4 b5 b6 done array

* TIA
xtia vdd vss ib_tia vcm sense tia_out tia_out tia

* PEAK DETECTOR
xpeakdet vdd vss ib_pd vcm tia_out pd_drain pd_drain det peakdet

* COMPARATOR
* vref is decoupled on chip, because the latch's kickback through the host's
* source impedance moved it by 100 mV at each decision. What is left dips
* vref by 3.6 mV within 1 ns of each clock edge and by 8.6 mV at most about
* 4 ns later, and vref is back within 0.5 mV after 20 ns (calibration at
* ss_cold, schematic comparator).
xcomparator vdd vss clk tia_out vref cmp comparator
xvref_decouple vref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1 m=1 $ 3.2 pF, kick 3.6 mV within 1 ns, 8.6 mV at most
.ends readout
