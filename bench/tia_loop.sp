TIA loop phase margin with a Tian probe between out and fb

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
rcm mid vcm 300
ccm vcm 0 100p

* BIAS
* The bias cell's other outputs feed idle drivers and the peak detector, as in the readout.
xbias vdd 0 ib_drp ib_drn ib_tia ib_pd bias

* DEVICE UNDER TEST
xtia vdd 0 ib_tia vcm in out fb tia

* PROBE
vprobe out fb dc 0 ac 1
iprobe 0 out dc 0 ac 0

* LOADS
.param c0_value=6.0p
.include ../bench/tia_loads.inc

* OUTPUT LOAD
vref ref 0 {vdd/2}
xcmp vdd 0 0 out ref cmp comparator
xbuf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

.control
save v(out) i(vprobe)

* C0 OF 6.0 PF
alter c0 = 6.0p
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 100 1e5 2e9
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1e5 2e9
let vx_u = {$voltage_run}.v(out)
let ix_u = {$voltage_run}.i(vprobe)
let vx_v = v(out)
let ix_v = i(vprobe)
let loop_gain = -1/(1 - 1/(2*(ix_u*vx_v - vx_u*ix_v) + vx_u + ix_v))
let loop_mag = mag(loop_gain)
let loop_phase = 180 + 180/pi*cph(loop_gain)
meas ac fc when loop_mag=1 fall=1
meas ac pm find loop_phase at=fc
let pm_deg = pm
let fc_mhz = fc/1e6
echo "pm_deg = $&pm_deg"
echo "fc_mhz = $&fc_mhz"

* C0 OF 3.0 PF
alter c0 = 3.0p
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 100 1e5 2e9
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 100 1e5 2e9
let vx_u = {$voltage_run}.v(out)
let ix_u = {$voltage_run}.i(vprobe)
let vx_v = v(out)
let ix_v = i(vprobe)
let loop_gain = -1/(1 - 1/(2*(ix_u*vx_v - vx_u*ix_v) + vx_u + ix_v))
let loop_mag = mag(loop_gain)
let loop_phase = 180 + 180/pi*cph(loop_gain)
meas ac fc when loop_mag=1 fall=1
meas ac pm find loop_phase at=fc
let pm_3p0_deg = pm
let fc_3p0_mhz = fc/1e6
echo "pm_3p0_deg = $&pm_3p0_deg"
echo "fc_3p0_mhz = $&fc_3p0_mhz"
.endc
.end
