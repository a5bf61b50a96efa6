TIA and comparator offset at the comparator input, one mismatch sample

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice

.param ref_offset=0 c0_value=4.15p

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
rcm mid vcm 200
ccm vcm 0 10n

* BIAS
* The bias cell's other outputs feed idle drivers and the peak detector, as in the readout.
xbias vdd 0 ib_drp ib_drn ib_tia ib_pd bias

* TIA WITH ITS INPUT LOAD
* The input has no DC path apart from Rf, so out settles at vcm plus the TIA offset.
xtia vdd 0 ib_tia vcm in out out tia
.include ../bench/tia_loads.inc

* REFERENCE
* vref is tied to vcm through the host's 1 kOhm and decoupled on chip as in the readout.
voffset ref vcm {ref_offset}
rref ref inn 1k
xvref_decouple inn 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mf=1 m=1

* CLOCK
vclock ckin 0 pulse({vdd} 0 20n 0.2n 0.2n 99.8n 200n)
xckbuf ckin 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* COMPARATOR
xcmp vdd 0 clk out inn cmp comparator
xbuf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

.control
save v(cmp) v(vdd)

* BISECTION ON THE REFERENCE
* Each trial starts from the operating point and takes one clock edge at 20 ns, so no earlier
* decision is carried over. Nine halvings of +-25.6 mV leave a 0.1 mV interval.
set low = -25.6e-3
set high = 25.6e-3
repeat 9
  let trial = ($low + $high)/2
  set trial_value = $&trial
  alterparam ref_offset = $trial_value
  reset
  tran 0.1n 30n
  let decision = v(cmp)[length(v(cmp))-1] - v(vdd)[0]/2
  if decision > 0
    set low = $trial_value
  else
    set high = $trial_value
  end
end
let offset_mv = ($low + $high)/2*1000
echo "offset_mv = $&offset_mv"
.endc
.end
