peak detector slope at 9.88 MHz

* The two amplitudes are the TIA output at resonance for Rm of 41 and 37 kOhm,
* so the slope is the one that the sensitivity sees.
xlow vdd 0 ibias_low vcm in_low drain_low drain_low det_low peakdet
xhigh vdd 0 ibias_high vcm in_high drain_high drain_high det_high peakdet

* SUPPLIES
vdd vdd 0 {vdd}
ibias_low ibias_low 0 20u
ibias_high ibias_high 0 20u
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 200

* INPUTS THROUGH THE TIA'S OUTPUT RESISTANCE
vin_low low_source 0 dc {vdd/2} sin({vdd/2} 0.122 9.88meg)
rin_low low_source in_low 100
vin_high high_source 0 dc {vdd/2} sin({vdd/2} 0.135 9.88meg)
rin_high high_source in_high 100

.ic v(det_low)={vdd/2 + 0.09} v(det_high)={vdd/2 + 0.1}
.save v(det_low) v(det_high)
.tran 0.2n 6u 0 1n
.meas tran det_low_average avg v(det_low) from=3.976u to=6u
.meas tran det_high_average avg v(det_high) from=3.976u to=6u
.meas tran gain param='(det_high_average - det_low_average) / 0.013'
.meas tran offset_mv param='(det_low_average - vdd/2 - gain * 0.122) * 1e3'
.end
