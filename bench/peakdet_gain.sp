peak detector slope at 9.88 MHz

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice

* The two amplitudes are the TIA output at resonance for Rm of 41 and 37 kOhm,
* so the slope is the one that the sensitivity sees. One detector takes both in
* turn, since the bias cell feeds one.
.param amplitude_low=0.167 amplitude_high=0.185
.param amplitude={amplitude_low} det_start=0.09
.csparam amplitude_low={amplitude_low}
.csparam amplitude_high={amplitude_high}

xdut vdd 0 ib_pd vcm in drain drain det peakdet

* BIAS
* The bias cell's other outputs feed idle drivers and the TIA, as in the readout.
xbias vdd 0 ib_drp ib_drn ib_tia ib_pd bias
xdrive_p vdd 0 ib_drp vcm vcm vcm drv drv drive_p
xdrive_n vdd 0 ib_drn vcm vcm drv_n drv_n drive_n
xtia vdd 0 ib_tia vcm sense tia_out tia_out tia

* SUPPLIES
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 200

* INPUT THROUGH THE TIA'S OUTPUT RESISTANCE
vin in_source 0 dc {vdd/2} sin({vdd/2} {amplitude} 9.88meg)
rin in_source in 100

.ic v(det)={vdd/2 + det_start}

* The idle drivers and TIA make each step slow, so this deck runs at reltol
* 1e-3: at tt the slope moved by 0.02% and the offset by 0.03 mV against 1e-4,
* in 45% of the CPU time.
.options reltol=1e-3

.control
save v(det) v(vdd)

* 41 KOHM
tran 0.2n 6u 0 1n
meas tran det_low_average avg v(det) from=3.976u to=6u
meas tran supply find v(vdd) at=1u
set low = "$&det_low_average"
set supply_level = "$&supply"

* 37 KOHM
alterparam amplitude=$&amplitude_high
alterparam det_start=0.1
reset
tran 0.2n 6u 0 1n
meas tran det_high_average avg v(det) from=3.976u to=6u

let gain = (det_high_average - $low)/(amplitude_high - amplitude_low)
let offset_mv = ($low - $supply_level/2 - gain*amplitude_low)*1e3
echo "gain = $&gain"
echo "offset_mv = $&offset_mv"
echo "amplitude_low = $&amplitude_low"
echo "amplitude_high = $&amplitude_high"
.endc
.end
