bias start-up after a 10 us supply ramp

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice

xdut vdd 0 ib_drp ib_drn ib_tia ib_pd bias

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
cdecouple vdd 0 100p

* MID-SUPPLY REFERENCE
* vcm follows the ramp, as a host divider would.
rcm_top vdd vcm 20k
rcm_bottom vcm 0 20k
ccm vcm 0 10p

* LOADS
* Each output feeds its own block, idle with its loop closed as in the
* readout, so the sinks see the blocks' own diodes and headroom.
vmeas tia_bias ib_tia 0
xdrive_p vdd 0 ib_drp vcm vcm vcm drv drv drive_p
xdrive_n vdd 0 ib_drn vcm vcm drv_n drv_n drive_n
xtia vdd 0 tia_bias vcm vcm tia_out tia_out tia
xpeakdet vdd 0 ib_pd vcm tia_out pd_drain pd_drain det peakdet

.include ../bench/startup_time.inc
.end
