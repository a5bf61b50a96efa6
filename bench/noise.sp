input current noise at 9.88 MHz

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice
.include ../spice/readout.spice
.option sparse

xdut vdd 0 vcm vref sine sine_n drv sense clk cmp b0 b1 b2 b3 b4 b5 b6 done det readout

* SUPPLIES AND REFERENCES
* vcm comes from the host through 200 ohm with its decoupling, which stays
* noisy, and vref is tied to it.
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 200
ccm vcm 0 10n
rref vcm vref 1k
vclock clk 0 0

* SINE INPUTS AT THEIR QUIESCENT LEVEL
* Their AC sources serve the balance runs alone.
vsine sine_source 0 dc {vdd/2} ac 1
rsine sine_source sine 50 noisy=0
vsine_n sine_n_source 0 dc {vdd/2} ac 1 180
rsine_n sine_n_source sine_n 50 noisy=0

* BENCH RESONATOR
* Its elements are noiseless, since the row is the readout's own noise.
c0 drv sense 4.15p
rmotional drv m1 39k noisy=0
cmotional m1 m2 8.4f
lmotional m2 sense 30.9m

* PADS
* Estimated pad and ESD capacitance of the resonator's two pins.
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

* TEST CURRENT
* Its AC value is raised after the balance, and the sine's is removed, so
* that the noise is referred to this source alone.
iin 0 sense dc 0 ac 0

.include ../bench/balance.inc

.control
alter vsine acmag = 0
alter vsine_n acmag = 0
alter iin acmag = 1
noise v(xdut.tia_out) iin lin 1 9.88meg 9.88meg
let in_pa = inoise_spectrum * 1e12
let out_nv = onoise_spectrum * 1e9
print in_pa out_nv
.endc
.end
