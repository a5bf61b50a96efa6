.subckt drive_n vdd vss ibias vcm in out fb
xamp vdd vss ibias vcm inn out drive_amp

* FEEDBACK
* R1 and R2 are built from one 21k unit (21 and 20 in parallel), so R2/R1 = 21/20 tracks
* over process and temperature, and the mismatch averages over 41 units.
xr1 in inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21   ; 1.0k, low for noise, the short unit keeps the poly cap on inn near 15 fF
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=20 m=20   ; 1.05k, 20 units for R2/R1 = 21/20
.ends drive_n
