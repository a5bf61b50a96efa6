* LINEAR BALANCE AT 5 MHZ
* The search ends at the floor of the balance with done low, so the code is
* taken from the comparator's filtered input at codes 0 and 127: the balance is
* where that input, projected on the array's own change, crosses zero. The
* including deck holds the bits (vb0 to vb6) and done (vdone) at 0, gives
* vsine and vsine_n opposite AC values and sets no other AC source. The bits
* are then set to the code and done is raised, as after a calibration.
.csparam supply = {vdd}
.control
ac lin 1 5meg 5meg
let low = v(xdut.xcomparator.inp_f) - v(xdut.xcomparator.inn_f)
let low_re = real(low)
let low_im = imag(low)
set low_re = "$&low_re"
set low_im = "$&low_im"

alter vb0 dc = $&supply
alter vb1 dc = $&supply
alter vb2 dc = $&supply
alter vb3 dc = $&supply
alter vb4 dc = $&supply
alter vb5 dc = $&supply
alter vb6 dc = $&supply
ac lin 1 5meg 5meg
let high = v(xdut.xcomparator.inp_f) - v(xdut.xcomparator.inn_f)
let change_re = real(high) - $low_re
let change_im = imag(high) - $low_im
let change = change_re * change_re + change_im * change_im
if change = 0
  echo "error: the array code does not move the comparator input at 5 MHz"
else
  let balance_code = -127 * ($low_re * change_re + $low_im * change_im) / change
  let code = floor(balance_code)
  print balance_code
  if balance_code < 0 | balance_code >= 128
    echo "error: the balance lies at code $&balance_code, outside the array's codes 0 to 127"
  else
    print code
    let level = supply * (floor(code / 1) - 2 * floor(code / 2))
    alter vb0 dc = $&level
    let level = supply * (floor(code / 2) - 2 * floor(code / 4))
    alter vb1 dc = $&level
    let level = supply * (floor(code / 4) - 2 * floor(code / 8))
    alter vb2 dc = $&level
    let level = supply * (floor(code / 8) - 2 * floor(code / 16))
    alter vb3 dc = $&level
    let level = supply * (floor(code / 16) - 2 * floor(code / 32))
    alter vb4 dc = $&level
    let level = supply * (floor(code / 32) - 2 * floor(code / 64))
    alter vb5 dc = $&level
    let level = supply * (floor(code / 64) - 2 * floor(code / 128))
    alter vb6 dc = $&level
    alter vdone dc = $&supply
  end
end
.endc
