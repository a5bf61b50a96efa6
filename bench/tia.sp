TIA transimpedance with C0 of 6.0 pF and the whole array

* SUPPLIES AND REFERENCES
vsup vdd 0 {vdd}
vmid mid 0 {vdd/2}
rcm mid vcm 300
ccm vcm 0 100p
ib ibias 0 20u

* DEVICE UNDER TEST
xtia vdd 0 ibias vcm in out out tia

* INPUT LOAD
vdrv drv 0 {vdd/2}
c0 drv in 6.0p
vdrvn drvn 0 {vdd/2}
xarr vdd 0 vcm drvn in vdd vdd vdd vdd vdd vdd vdd vdd array

* OUTPUT LOAD
vref ref 0 {vdd/2}
xcmp vdd 0 0 out ref cmp comparator
xbuf cmp 0 0 vdd vdd cmp_buf sky130_fd_sc_hd__buf_2
cpd out 0 100f

* TEST CURRENT
iin 0 in dc 0 ac 1

.control
save v(out) i(vsup)
op
let itia_ma = -i(vsup)*1000
echo "itia_ma = $&itia_ma"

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
