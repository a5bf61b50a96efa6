TIA transimpedance with C0 of 6.0 pF and the whole array

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vtia_supply vdd vdd_tia 0
vmid mid 0 {vdd/2}
rcm mid vcm 300
ccm vcm 0 100p

* BIAS
* The bias cell's other outputs feed idle drivers and the peak detector, as in the readout.
xbias vdd 0 ib_drp ib_drn ib_tia ib_pd bias

* DEVICE UNDER TEST
vbias_tia ib_tia tia_bias 0
xtia vdd_tia 0 tia_bias vcm in out out tia

* LOADS
.param c0_value=6.0p
.include ../bench/tia_loads.inc

* OUTPUT LOAD
vref ref 0 {vdd/2}
xcmp vdd 0 0 out ref cmp comparator
xbuf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2

* TEST CURRENT
iin 0 in dc 0 ac 1

.control
save v(out) v(vcm) i(vtia_supply) i(vbias_tia)
op
let itia_ma = i(vtia_supply)*1000
let ibias_ua = -i(vbias_tia)*1e6
let out_offset_mv = (v(out) - v(vcm))*1000
echo "itia_ma = $&itia_ma"
echo "ibias_ua = $&ibias_ua"
echo "out_offset_mv = $&out_offset_mv"

ac lin 1 5e6 5e6
let zt5_kohm = mag(v(out))/1000
let lag5_deg = 180 - 180/pi*cph(v(out))
echo "zt5_kohm = $&zt5_kohm"
echo "lag5_deg = $&lag5_deg"

ac lin 1 9.88e6 9.88e6
let zt_kohm = mag(v(out))/1000
echo "zt_kohm = $&zt_kohm"
.endc
.end
