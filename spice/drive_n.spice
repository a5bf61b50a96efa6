.subckt drive_n vdd vss ibias vcm in out fb
xamp vdd vss ibias vcm inn out drive_amp

* FEEDBACK
* R1 and R2 are built from one 21k unit (27 and 25 in parallel), so R2/R1 = 27/25 tracks
* over process and temperature, and the mismatch averages over 52 units.
xr1 in inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=27 m=27   ; 778 ohm, low for noise
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=25 m=25   ; 840 ohm, 1.08 x R1, centres the C0 range between both array extraction readings

* PHASE LEAD
* A small capacitor across R1 leads drv_n by about 0.5 degree at 9.88 MHz. It
* offsets the lag of the array switches, which grows with the selected array
* just as this correction does, so the in-phase residual stays small at 6 pF.
xlead in inn sky130_fd_pr__cap_mim_m3_1 w=9.1 l=9.1 mf=1 m=1   ; 0.18 pF, w R1 C near 0.009 at 9.88 MHz
.ends drive_n
