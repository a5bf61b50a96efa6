.subckt drive_p vdd vss ibias vcm in out fb
xamp vdd vss ibias inp inn out drive_amp

* INPUT DIVIDER
xrd1 in inp vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21   ; 21 x 21k unit = 1.0k, the unit of drive_n
xrd2 inp vcm vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21  ; same as xrd1 for a 1:1 divide

* FEEDBACK
xr1 inn vcm vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21   ; 1.0k, noise gain 2 as in drive_n
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21    ; 1.0k, gain 2 from inp
.ends drive_p
