* TIA LOADS
* As in the readout: C0 and the array return to the drivers' outputs, drv and
* the TIA input (in) carry 2 pF of pad, and the peak detector loads out. The
* including deck sets c0_value and places the bias cell (xbias).
vsine sine_source 0 {vdd/2}
rsine sine_source sine 50
vsine_n sine_n_source 0 {vdd/2}
rsine_n sine_n_source sine_n 50
xdrive_p vdd 0 ib_drp vcm sine sine_n drv drv drive_p
xdrive_n vdd 0 ib_drn vcm sine drv_n drv_n drive_n
c0 drv in {c0_value}
xarr vdd 0 vcm drv_n in vdd vdd vdd vdd vdd vdd vdd vdd array
cpad_drv drv 0 2p
cpad_sense in 0 2p
xpeakdet vdd 0 ib_pd vcm out pd_drain pd_drain det peakdet
