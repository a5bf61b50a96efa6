drive_match: lag and gain match of the drive_p and drive_n paths, array calibrated to C0

.include ../spice/drive_p.spice
.include ../spice/drive_n.spice

.param c0=6p
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcmsrc vcm_src 0 {vdd/2}
rcm vcm_src vcm 200
ccm vcm 0 10n
ibp ibias_p 0 20u
ibn ibias_n 0 20u

* SINE
vsine sine_src 0 dc {vdd/2} ac 1
rsine sine_src sine 50

* IN-PHASE DRIVER AND RESONATOR
xdp vdd 0 ibias_p vcm sine drv drv drive_p
rm drv m1 39k
lm m1 m2 30.9m
cm m2 sense 8.4f
cc0 drv sense {c0}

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
ibt ibias_t 0 20u
xpeakdet vdd 0 ibias_pd vcm tia_out pd_drain pd_drain det peakdet
ibpd ibias_pd 0 20u
xcmp vdd 0 0 tia_out vcm cmp comparator

.control
set noaskquit
save v(drv) v(drv_n) v(sine) i(vsense)
foreach cap 3 6
  alterparam c0 = {$cap}p

* STATIC BALANCE AT 5 MHZ
* The net TIA input current is j*w*(C0 - 1.05*Carr)*V, so a negative imaginary part
* means the array is too large and the trial bit is cleared.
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
  foreach bit 0 1 2 3 4 5 6
    alterparam b{$bit} = 0
  end
end
.endc
.end
