bias start-up after a 10 us supply ramp

xdut vdd 0 ib_drp ib_drn ib_tia ib_pd bias

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
cdecouple vdd 0 100p

* LOADS
* Each output feeds the pMOS diode at the input of its block's mirror.
vmeas vdd tia_in 0
xload_tia ib_tia ib_tia tia_in tia_in sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_drp ib_drp ib_drp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_drn ib_drn ib_drn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_pd ib_pd ib_pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(vdd) i(vmeas)
tran 20n 40u
meas tran ibias_avg avg i(vmeas) from=38u to=40u
let supply_at = 0.9 * v(vdd)[length(v(vdd)) - 1]
meas tran t_supply when v(vdd)=$&supply_at rise=1
let ibias_at = 0.9 * ibias_avg
meas tran t_bias when i(vmeas)=$&ibias_at cross=last
let ibias_ua = ibias_avg * 1e6
let time_us = (t_bias - t_supply) * 1e6
if time_us < 0
  let time_us = 0
end
print ibias_ua time_us
.endc
.end
