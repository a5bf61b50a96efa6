array gate edges and the charge drawn from drv_n when b6 turns on

xdut vdd 0 vcm drv_n top b0 b1 b2 b3 b4 b5 b6 centre array

* SUPPLIES
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 200
ccm vcm 0 100p

* DRIVE AND SENSE
* drv_n sits 0.35 V above vcm, so the plates of b6 take a known charge.
vdrv drv_n 0 {vdd/2 + 0.35}
vtop top 0 {vdd/2}

* BIT DRIVERS
* b6 switches alone from 10 to 110 ns, the other bits and centre from 60 to 160 ns.
vmsb msb_in 0 pulse(0 {vdd} 10n 0.2n 0.2n 100n 400n)
vrest rest_in 0 pulse(0 {vdd} 60n 0.2n 0.2n 100n 400n)
xbuf6 msb_in 0 0 vdd vdd b6 sky130_fd_sc_hd__buf_2
xbuf0 rest_in 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf1 rest_in 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf2 rest_in 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf3 rest_in 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf4 rest_in 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf5 rest_in 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
xbufc rest_in 0 0 vdd vdd centre sky130_fd_sc_hd__buf_2

.control
save i(vdrv) i(vtop) v(vdd) v(xdut.xb6.bn) v(xdut.xb6.bp) v(xdut.xb5.bn) v(xdut.xb5.bp) v(xdut.xb0.bn) v(xdut.xb0.bp) v(xdut.xcentre.bn) v(xdut.xcentre.bp)
tran 5p 200n
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]

* CHARGE WHEN B6 TURNS ON
meas tran q_drvn integ i(vdrv) from=5n to=55n
meas tran q_top integ i(vtop) from=5n to=55n
let q_drvn_pc = -q_drvn * 1e12
let q_plates_pc = q_top * 1e12
let extra_pc = q_drvn_pc - q_plates_pc

* GATE EDGES, 10 TO 90 PERCENT
let edges = vector(16)
let index = 0
foreach cell xb6 xb5 xb0 xcentre
  meas tran bn_fall trig v(xdut.{$cell}.bn) val=$&high fall=1 targ v(xdut.{$cell}.bn) val=$&low fall=1
  meas tran bn_rise trig v(xdut.{$cell}.bn) val=$&low rise=1 targ v(xdut.{$cell}.bn) val=$&high rise=1
  meas tran bp_fall trig v(xdut.{$cell}.bp) val=$&high fall=1 targ v(xdut.{$cell}.bp) val=$&low fall=1
  meas tran bp_rise trig v(xdut.{$cell}.bp) val=$&low rise=1 targ v(xdut.{$cell}.bp) val=$&high rise=1
  let edges[index] = bn_fall
  let edges[index + 1] = bn_rise
  let edges[index + 2] = bp_fall
  let edges[index + 3] = bp_rise
  if index = 0
    let msb_bn_fall_ns = bn_fall * 1e9
    let msb_bn_rise_ns = bn_rise * 1e9
    let msb_bp_fall_ns = bp_fall * 1e9
    let msb_bp_rise_ns = bp_rise * 1e9
  end
  let index = index + 4
end
let gate_edge_max_ns = vecmax(edges) * 1e9
print q_drvn_pc q_plates_pc extra_pc msb_bn_fall_ns msb_bn_rise_ns msb_bp_fall_ns msb_bp_rise_ns gate_edge_max_ns
.endc
.end
