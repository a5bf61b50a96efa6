peak detector tracking loop phase margin

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice

xdut vdd 0 ib_pd vcm in out fb det peakdet

* BIAS
* The bias cell's other outputs feed idle drivers and the TIA, as in the readout.
xbias vdd 0 ib_drp ib_drn ib_tia ib_pd bias
xdrive_p vdd 0 ib_drp vcm vcm vcm drv drv drive_p
xdrive_n vdd 0 ib_drn vcm vcm drv_n drv_n drive_n
xtia vdd 0 ib_tia vcm sense tia_out tia_out tia

* SUPPLIES AND INPUT
* The input sits 0.1 V above vcm, so the pMOS carries the bleed current. The
* second point adds a bench sink on det, so the pMOS carries 1.6 uA, its peak
* charging current at 9.88 MHz.
vdd vdd 0 {vdd}
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 200
vin_source in_source 0 {vdd/2 + 0.1}
rin in_source in 100
isink det 0 0

* TIAN PROBE
vprobe fb out dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
let point = 0
while point < 2
  if point = 1
    alter isink dc = 1.35u
  end
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 50 1e3 1e10
  let vx_u = v(fb)
  let ix_u = i(vprobe)
  set voltage_run = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 50 1e3 1e10
  let vx_v = v(fb)
  let ix_v = i(vprobe)
  let loop = -1 / (1 - 1 / (2 * ({$voltage_run}.ix_u * vx_v - {$voltage_run}.vx_u * ix_v) + {$voltage_run}.vx_u + ix_v))
  let loop_mag = abs(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossover_hz when loop_mag=1 fall=1
  meas ac phase_deg find loop_phase when loop_mag=1 fall=1
  let pm_deg = 180 + phase_deg
  print pm_deg
  let point = point + 1
end
.endc
.end
