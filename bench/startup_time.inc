* START-UP MEASUREMENT
* The including deck ramps vdd over 10 us and passes one bias output through
* vmeas. A bias that ends under 5 uA, the startup_current row's bound, has not
* started: it gets an error line and no time, since 90% of a current that
* never rose would still give a time.
.control
save v(vdd) i(vmeas)
tran 20n 40u
meas tran ibias_avg avg i(vmeas) from=38u to=40u
let ibias_ua = ibias_avg * 1e6
print ibias_ua
if ibias_ua >= 5
  let supply_at = 0.9 * v(vdd)[length(v(vdd)) - 1]
  meas tran t_supply when v(vdd)=$&supply_at rise=1
  let ibias_at = 0.9 * ibias_avg
  meas tran t_bias when i(vmeas)=$&ibias_at cross=last
  let time_us = (t_bias - t_supply) * 1e6
  print time_us
else
  echo "error: the bias ended at $&ibias_ua uA, under the 5 uA of a started bias, so it has no start-up time"
end
.endc
