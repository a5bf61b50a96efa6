array code steps at 5 MHz

xdut vdd 0 vcm drv_n top b0 b1 b2 b3 b4 b5 b6 centre array

* SUPPLIES
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 200
ccm vcm 0 100p

* DRIVE AND SENSE
* drv_n and top are held by stiff sources, so the current in vtop is the
* array's alone and vcm carries no signal.
vdrv drv_n 0 dc {vdd/2} ac 1
vtop top 0 {vdd/2}

* BIT LEVELS
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vcentre centre 0 0

.control
op
let level = v(vdd)
setplot const
let supply = op1.level
destroy op1
let freq = 5e6
let cap = vector(128)
let conductance = vector(128)
let code = 0
while code < 128
  let rest = code
  let bit = 0
  while bit < 7
    let level = (rest - 2 * floor(rest / 2)) * supply
    let rest = floor(rest / 2)
    if bit = 0
      alter vb0 dc = $&level
    end
    if bit = 1
      alter vb1 dc = $&level
    end
    if bit = 2
      alter vb2 dc = $&level
    end
    if bit = 3
      alter vb3 dc = $&level
    end
    if bit = 4
      alter vb4 dc = $&level
    end
    if bit = 5
      alter vb5 dc = $&level
    end
    if bit = 6
      alter vb6 dc = $&level
    end
    let bit = bit + 1
  end
  ac lin 1 $&freq $&freq
  let value = imag(i(vtop)) / (2 * pi * freq)
  let loss = real(i(vtop))
  setplot const
  let cap[code] = ac1.value
  let conductance[code] = ac1.loss
  destroy ac1
  let code = code + 1
end

* CENTRING CELL AT CODE 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
alter vb6 dc = 0
alter vcentre dc = $&supply
ac lin 1 $&freq $&freq
let value = imag(i(vtop)) / (2 * pi * freq)
setplot const
let centre_cap = ac1.value
destroy ac1

* STEP FIGURES
let step = vector(127)
let k = 0
while k < 127
  let step[k] = cap[k + 1] - cap[k]
  let k = k + 1
end
let mean_step = (cap[127] - cap[0]) / 127
let cmin_pf = cap[0] * 1e12
let cmax_pf = cap[127] * 1e12
let step_min_ff = vecmin(step) * 1e15
let step_max_ff = vecmax(step) * 1e15
let lsb_ff = mean_step * 1e15
let step_excess_ff = step_max_ff - lsb_ff
let step_error_ff = vecmax(abs(step - mean_step)) * 1e15
let centre_ff = (centre_cap - cap[0]) * 1e15
let centre_ratio = centre_ff / lsb_ff

* MSB switch time constant
let msb_g = conductance[64] - conductance[0]
let msb_b = (cap[64] - cap[0]) * 2 * pi * freq
let ronc_msb_ns = msb_g * msb_b / ((msb_g * msb_g + msb_b * msb_b) * 2 * pi * freq) * 1e9
print cmin_pf cmax_pf lsb_ff step_min_ff step_max_ff step_excess_ff step_error_ff centre_ff centre_ratio ronc_msb_ns
.endc
.end
