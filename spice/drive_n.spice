.subckt drive_n vdd vss ibias vcm in out fb
xamp vdd vss ibias vcm inn out drive_amp

* FEEDBACK
* R1 and R2 are built from one 21k unit (21 and 20 in parallel), so R2/R1 = 21/20 tracks
* over process and temperature, and the mismatch averages over 41 units.
xr1 in inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21   ; 1.0k, low for noise, the short unit keeps the poly cap on inn near 15 fF
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=20 m=20   ; 1.05k, 20 units for R2/R1 = 21/20

* PHASE LEAD
* A small capacitor across R1 leads drv_n by about 0.5 degree at 9.88 MHz. It
* offsets the lag of the array switches, which grows with the selected array
* just as this correction does, so the in-phase residual stays small at 6 pF.
xlead in inn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 mf=1 m=1   ; 0.14 pF, w R1 C near 0.009 at 9.88 MHz
.ends drive_n
