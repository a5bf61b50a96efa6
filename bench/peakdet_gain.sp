peak detector gain at 9.88 MHz

xdut vdd 0 ibias vcm in det_drain det_drain det peakdet

* SUPPLIES
vdd vdd 0 {vdd}
ibias ibias 0 20u
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 200

* INPUT
* A 130 mV sine stands for the TIA output at resonance; 100 ohm for its output.
vin_source in_source 0 dc {vdd/2} sin({vdd/2} 0.13 9.88meg)
rin in_source in 100

.ic v(det)={vdd/2 + 0.1}
.save v(det)
.tran 0.2n 6u 0 1n
.meas tran det_average avg v(det) from=3.976u to=6u
.meas tran gain param='(det_average - vdd/2) / 0.13'
.end
