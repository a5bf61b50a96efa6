StrongARM comparator clock-to-output delay at 1 mV overdrive, both polarities

.param overdrive=1m

* SUPPLIES
vsup vdd 0 {vdd}
vcomp vddc 0 {vdd}

* INPUTS
* The overdrive is negative at the first edge, positive at the second and negative at the third,
* so the second edge gives a rising cmp and the third a falling one from a known state.
vinp sp 0 ac 1 pwl(0 {vdd/2-overdrive} 200n {vdd/2-overdrive} 201n {vdd/2+overdrive} 400n {vdd/2+overdrive} 401n {vdd/2-overdrive})
vinn sn 0 {vdd/2}
rp sp inp 300
rn sn inn 300

* CLOCK
vclock ckin 0 pulse({vdd} 0 100n 0.2n 0.2n 99.8n 200n)
xckbuf ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* DEVICE UNDER TEST
xcmp vddc 0 clk inp inn cmp comparator
xbuf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

.control
save v(vdd) v(clk) v(cmp) i(vcomp) v(inp) v(xcmp.inp_f)

* CLOCK TO OUTPUT
tran 20p 600n
meas tran supply find v(vdd) at=10n
let half = supply/2
set threshold = "$&half"
meas tran rise_s trig v(clk) val=$threshold rise=2 targ v(cmp) val=$threshold rise=1 td=250n
meas tran fall_s trig v(clk) val=$threshold rise=3 targ v(cmp) val=$threshold fall=1 td=450n
meas tran idle_a avg i(vcomp) from=100n to=500n
let delay_rise_ns = rise_s*1e9
let delay_fall_ns = fall_s*1e9
let icmp_ua = -idle_a*1e6
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_rise_ns"
echo "delay_ns = $&delay_fall_ns"
echo "icmp_ua = $&icmp_ua"

* INPUT FILTER DELAY
* The RC ahead of the pair delays the sampled signal, so the calibration clock adds this to its edge delay.
ac lin 1 5e6 5e6
let filter_ns = (cph(v(inp)) - cph(v(xcmp.inp_f)))/(2*pi*5e6)*1e9
echo "filter_ns = $&filter_ns"
.endc
.end
