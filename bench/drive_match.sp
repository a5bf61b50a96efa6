drive_match: lag and gain match of the drive_p and drive_n paths, array calibrated to C0

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice

.param c0=6p
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0
.param amplitude=0.5 ramp=0.6u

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
* The transient sine rises under a raised-cosine envelope. A hard start rings
* the motional branch near 9.88 MHz for microseconds, and that ringing lands
* next to the second harmonic of 5 MHz.
vsine sine_base 0 dc {vdd/2} ac 1
bsine sine_src sine_base v = {amplitude}*sin(2*pi*5e6*time)*(time < {ramp} ? 0.5 - 0.5*cos(pi*time/{ramp}) : 1)
rsine sine_src sine 50
vsine_n sine_n_base 0 dc {vdd/2} ac 1 180
bsine_n sine_n_src sine_n_base v = -{amplitude}*sin(2*pi*5e6*time)*(time < {ramp} ? 0.5 - 0.5*cos(pi*time/{ramp}) : 1)
rsine_n sine_n_src sine_n 50

* IN-PHASE DRIVER AND RESONATOR
xdp vdd 0 ibias_p vcm sine sine_n drv drv drive_p
rm drv m1 39k
lm m1 m2 30.9m
cm m2 sense 8.4f
cc0 drv sense {c0}

* PADS
* Estimated pad and ESD capacitance of the resonator's two pins.
cpad_drv drv 0 2p
cpad_sense sense 0 2p

* ANTIPHASE DRIVER AND ARRAY
xdn vdd 0 ibias_n vcm sine drv_n drv_n drive_n
xarr vdd 0 vcm drv_n sense b0 b1 b2 b3 b4 b5 b6 vdd array
vb0 b0 0 {b0*vdd}
vb1 b1 0 {b1*vdd}
vb2 b2 0 {b2*vdd}
vb3 b3 0 {b3*vdd}
vb4 b4 0 {b4*vdd}
vb5 b5 0 {b5*vdd}
vb6 b6 0 {b6*vdd}

* TIA AND ITS LOADS
vsense sense tia_in dc 0
xtia vdd 0 ibias_t vcm tia_in tia_out tia_out tia
xpeakdet vdd 0 ibias_pd vcm tia_out pd_drain pd_drain det peakdet
xcmp vdd 0 0 tia_out vcm cmp comparator

.control
set noaskquit
save v(drv) v(drv_n) v(sine) v(tia_out) i(vsense) v(vdd)
save v(xdp.xamp.tail) v(xdp.xamp.d1) v(xdn.xamp.tail) v(xdn.xamp.d1)
foreach cap 3 6
  alterparam c0 = {$cap}p

* SAMPLING PHASE
* The comparator samples where the TIA output's response to the array peaks,
* found as in the calibration bench from codes 127 and 0.
  foreach bit 0 1 2 3 4 5 6
    alterparam b{$bit} = 1
  end
  reset
  ac lin 1 5e6 5e6
  let response_full = v(tia_out)
  set plot_full = $curplot
  foreach bit 0 1 2 3 4 5 6
    alterparam b{$bit} = 0
  end
  reset
  ac lin 1 5e6 5e6
  let response_phase = ph({$plot_full}.response_full - v(tia_out))
  set plot_phase = $curplot

* STATIC BALANCE AT 5 MHZ
* The net TIA input current is j*w*(C0 - 1.08*Carr)*V, so a negative imaginary part
* means the array is too large and the trial bit is cleared.
  setplot const
  let code = 0
  foreach bit 6 5 4 3 2 1 0
    alterparam b{$bit} = 1
    reset
    ac lin 1 5e6 5e6
    let cnet = imag(i(vsense)/v(drv))
    if cnet lt 0
      alterparam b{$bit} = 0
    else
      let code = code + 2^{$bit}
    end
  end

* LAGS AND GAIN RATIO
  reset
  ac lin 1 5e6 5e6
  let ratio_low = mag(v(drv_n))/mag(v(drv))
  let gain_p = mag(v(drv)/v(sine))
  let gain_n = mag(v(drv_n)/v(sine))
  set plot_low = $curplot
  ac lin 1 9.88e6 9.88e6
  let lag_p_deg = -180/pi*ph(v(drv)/v(sine))
  let lag_n_deg = -180/pi*ph(-v(drv_n)/v(sine))
  let lag_diff_deg = abs(lag_n_deg - lag_p_deg)
  let change = 100*(mag(v(drv_n))/mag(v(drv))/{$plot_low}.ratio_low - 1)
  let change_magnitude = abs(change)
  let ratio_5mhz = {$plot_low}.ratio_low
  echo "code_{$cap}p0 = $&code"
  echo "lag_p_{$cap}p0_deg = $&lag_p_deg"
  echo "lag_n_{$cap}p0_deg = $&lag_n_deg"
  echo "lag_diff_{$cap}p0_deg = $&lag_diff_deg"
  echo "gain_ratio_change_{$cap}p0_pct = $&change"
  echo "gain_ratio_5mhz_{$cap}p0 = $&ratio_5mhz"
  echo "lag_diff_deg = $&lag_diff_deg"
  echo "gain_ratio_change_pct = $&change_magnitude"

* LARGE SIGNAL AT 5 MHZ
* Fourier sums over the two periods from 1.0 to 1.4 us, on a fixed 50 ps grid.
* The last sample is dropped so that the window holds whole periods.
  reset
  tran 0.05n 1.4u 1.0u 0.05n
  linearize v(drv) v(drv_n) v(sine) v(tia_out) v(vdd) v(xdp.xamp.tail) v(xdp.xamp.d1) v(xdn.xamp.tail) v(xdn.xamp.d1)
  let last = length(time) - 2
  let t = time[0,last]
  let w = 2*pi*5e6
  foreach node drv drv_n sine tia_out
    let y = v({$node})[0,last]
    let y = y - mean(y)
    let a1_{$node} = 2*mean(y*cos(w*t))
    let b1_{$node} = 2*mean(y*sin(w*t))
    let a2_{$node} = 2*mean(y*cos(2*w*t))
    let b2_{$node} = 2*mean(y*sin(2*w*t))
  end
  let h1_sine = sqrt(a1_sine^2 + b1_sine^2)
  let compression_p = 100*(sqrt(a1_drv^2 + b1_drv^2)/h1_sine/{$plot_low}.gain_p - 1)
  let compression_n = 100*(sqrt(a1_drv_n^2 + b1_drv_n^2)/h1_sine/{$plot_low}.gain_n - 1)
  let compression_p_magnitude = abs(compression_p)
  let compression_n_magnitude = abs(compression_n)
  let hd2_p_mv = 1000*sqrt(a2_drv^2 + b2_drv^2)
  let hd2_n_mv = 1000*sqrt(a2_drv_n^2 + b2_drv_n^2)
  let tia_hd2 = 1000*sqrt(a2_tia_out^2 + b2_tia_out^2)

* The sine starts as sin(wt), a quarter period behind the AC phasor, so the
* response peaks at wt = pi/2 - phase.
  let sample_angle = pi/2 - {$plot_phase}.response_phase
  let tia_hd2_sample = 1000*(a2_tia_out*cos(2*sample_angle) + b2_tia_out*sin(2*sample_angle))

* FIRST STAGE HEADROOM
* Smallest voltage across the tail source and across the pair over the cycle.
  let tail_p_mv = 1000*vecmin(v(vdd)[0,last] - v(xdp.xamp.tail)[0,last])
  let pair_p_mv = 1000*vecmin(v(xdp.xamp.tail)[0,last] - v(xdp.xamp.d1)[0,last])
  let tail_n_mv = 1000*vecmin(v(vdd)[0,last] - v(xdn.xamp.tail)[0,last])
  let pair_n_mv = 1000*vecmin(v(xdn.xamp.tail)[0,last] - v(xdn.xamp.d1)[0,last])
  echo "gain_compression_p_{$cap}p0_pct = $&compression_p"
  echo "gain_compression_n_{$cap}p0_pct = $&compression_n"
  echo "gain_compression_p_pct = $&compression_p_magnitude"
  echo "gain_compression_n_pct = $&compression_n_magnitude"
  echo "hd2_drv_{$cap}p0_mv = $&hd2_p_mv"
  echo "hd2_drv_n_{$cap}p0_mv = $&hd2_n_mv"
  echo "tia_hd2_{$cap}p0_mv = $&tia_hd2"
  echo "tia_hd2_sample_{$cap}p0_mv = $&tia_hd2_sample"
  echo "tia_hd2_mv = $&tia_hd2"
  echo "headroom_tail_p_{$cap}p0_mv = $&tail_p_mv"
  echo "headroom_pair_p_{$cap}p0_mv = $&pair_p_mv"
  echo "headroom_tail_n_{$cap}p0_mv = $&tail_n_mv"
  echo "headroom_pair_n_{$cap}p0_mv = $&pair_n_mv"
  foreach bit 0 1 2 3 4 5 6
    alterparam b{$bit} = 0
  end
end
.endc
.end
