supply power while measuring at 9.88 MHz

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice
.include ../spice/readout.spice

xdut vdd 0 vcm vref sine sine_n drv sense clk cmp b0 b1 b2 b3 b4 b5 b6 done det readout

* SUPPLIES AND REFERENCES
* vcm comes from the host through 200 ohm with its decoupling, and vref is
* tied to it.
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 200
ccm vcm 0 10n
rref vcm vref 1k

* SINE AND CLOCK
vsine sine_source 0 dc {vdd/2} ac 1 sin({vdd/2} 0.5 9.88meg)
rsine sine_source sine 50
vsine_n sine_n_source 0 dc {vdd/2} ac 1 180 sin({vdd/2} -0.5 9.88meg)
rsine_n sine_n_source sine_n 50
vclock_source clock_source 0 pulse({vdd} 0 20n 0.2n 0.2n 99.8n 200n)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* BENCH RESONATOR
c0 drv sense 4.15p
rmotional drv m1 39k
cmotional m1 m2 8.4f
lmotional m2 sense 30.9m

* PADS
cpad_drv drv 0 2p
cpad_sense sense 0 2p

* CODE
* Set by the balance below.
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vdone done 0 0

.include ../bench/balance.inc

* The vcm source's share is counted too, since the IP draws it.
.control
save i(vdd) i(vcm_source)
tran 0.2n 2u 0 1n
meas tran supply_current avg i(vdd) from=1u to=2u
meas tran vcm_current avg i(vcm_source) from=1u to=2u
let power_mw = -(supply_current * supply + vcm_current * supply / 2) * 1e3
print power_mw
.endc
.end
