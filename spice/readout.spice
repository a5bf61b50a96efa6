* RESONATOR READOUT
.subckt readout vdd vss vcm vref sine drv sense clk cmp b0 b1 b2 b3 b4 b5 b6 det

* BIAS
xbias vdd vss ib_drp ib_drn ib_tia ib_pd bias

* DRIVERS
* Both are fed from the sine in parallel, so their lags at 9.88 MHz match.
xdrive_p vdd vss ib_drp vcm sine drv drv drive_p
xdrive_n vdd vss ib_drn vcm sine drv_n drv_n drive_n

* CANCELLATION ARRAY
xarray vdd vss vcm drv_n sense b0 b1 b2 b3 b4 b5 b6 array

* TIA
xtia vdd vss ib_tia vcm sense tia_out tia_out tia

* PEAK DETECTOR
xpeakdet vdd vss ib_pd vcm tia_out pd_drain pd_drain det peakdet

* COMPARATOR
xcomparator vdd vss clk tia_out vref cmp comparator
.ends readout
