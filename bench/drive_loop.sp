drive_loop: loop gain of drive_p and drive_n with their real loads, Tian probe between out and fb

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice

.param vp=0 ip=0 vn=0 inj=0

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcm_src 0 {vdd/2}
rcm vcm_src vcm 200
ccm vcm 0 10n

* BIAS
* Every amplifier takes its current from the bias cell, which gives 16 to
* 33 uA over the corners against the 20 uA of its design.
xbias vdd 0 ibias_p ibias_n ibias_t ibias_pd bias

* SINE
vsine sine_src 0 dc {vdd/2} ac 0
rsine sine_src sine 50
vsine_n sine_n_src 0 dc {vdd/2} ac 0
rsine_n sine_n_src sine_n 50

* IN-PHASE DRIVER AND RESONATOR
* The probe's + terminal faces fb and the current is injected into fb. This orientation
* gives 18.2 deg on a two-pole test loop whose margin is 18 deg by hand.
xdp vdd 0 ibias_p vcm sine sine_n drv fb_p drive_p
vprobe_p fb_p drv dc 0 ac {vp}
iprobe_p 0 fb_p dc 0 ac {ip}
rm drv m1 39k
lm m1 m2 30.9m
cm m2 sense 8.4f
c0 drv sense 6p

* PADS
* Estimated pad and ESD capacitance of the resonator's two pins.
cpad_drv drv 0 2p
cpad_sense sense 0 2p

* ANTIPHASE DRIVER AND WHOLE ARRAY
xdn vdd 0 ibias_n vcm sine drv_n fb_n drive_n
vprobe_n fb_n drv_n dc 0 ac {vn}
iprobe_n 0 fb_n dc 0 ac {inj}
xarr vdd 0 vcm drv_n sense bits bits bits bits bits bits bits bits array
vbits bits 0 {vdd}

* TIA AND ITS LOADS
xtia vdd 0 ibias_t vcm sense tia_out tia_out tia
xpeakdet vdd 0 ibias_pd vcm tia_out pd_drain pd_drain det peakdet
xcmp vdd 0 0 tia_out vcm cmp comparator

.control
set noaskquit
save v(fb_p) i(vprobe_p) v(fb_n) i(vprobe_n)

* IN-PHASE LOOP
alterparam vp=1
reset
ac dec 40 100k 3g
let vx_u = v(fb_p)
let ix_u = i(vprobe_p)
set plot_u = $curplot
alterparam vp=0
alterparam ip=1
reset
ac dec 40 100k 3g
let tp = -1/(1 - 1/(2*({$plot_u}.ix_u*v(fb_p) - {$plot_u}.vx_u*i(vprobe_p)) + {$plot_u}.vx_u + i(vprobe_p)))
let tp_db = db(tp)
let tp_deg = 180/pi*cph(tp)
meas ac fc_p when tp_db=0
meas ac ph_p find tp_deg at=fc_p
let pm_p_deg = 180 + ph_p
let fc_p_mhz = fc_p/1e6
* A second 0 dB crossing above fc would show here as a positive figure.
let f_above = 2*fc_p
meas ac above_p_db max tp_db from=$&f_above to=3e9
* GBW estimate: |T| at 10 MHz over the feedback factor of 1/2
meas ac t10_p find tp_db at=10e6
let gbw_p_mhz = 10*2*10^(t10_p/20)
echo "pm_p_deg = $&pm_p_deg"
echo "fc_p_mhz = $&fc_p_mhz"
echo "gbw_p_mhz = $&gbw_p_mhz"
alterparam ip=0

* ANTIPHASE LOOP
alterparam vn=1
reset
ac dec 40 100k 3g
let vx_u = v(fb_n)
let ix_u = i(vprobe_n)
set plot_u = $curplot
alterparam vn=0
alterparam inj=1
reset
ac dec 40 100k 3g
let tn = -1/(1 - 1/(2*({$plot_u}.ix_u*v(fb_n) - {$plot_u}.vx_u*i(vprobe_n)) + {$plot_u}.vx_u + i(vprobe_n)))
let tn_db = db(tn)
let tn_deg = 180/pi*cph(tn)
meas ac fc_n when tn_db=0
meas ac ph_n find tn_deg at=fc_n
let pm_n_deg = 180 + ph_n
let fc_n_mhz = fc_n/1e6
let f_above = 2*fc_n
meas ac above_n_db max tn_db from=$&f_above to=3e9
meas ac t10_n find tn_db at=10e6
let gbw_n_mhz = 10*2.05*10^(t10_n/20)
echo "pm_n_deg = $&pm_n_deg"
echo "fc_n_mhz = $&fc_n_mhz"
echo "gbw_n_mhz = $&gbw_n_mhz"
.endc
.end
