.subckt drive_p vdd vss ibias vcm in inv out fb
xamp vdd vss ibias inp inn out drive_amp

* INPUT DIVIDER AND FEEDBACK
* The divider and R1 both return to inv, the host's inverse of the sine. inp
* then sits near vcm instead of following the sine, while out = in for any
* inv, since the two ratios are equal. With inv on vcm the gain is the same.
xrd1 in inp vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21   ; 21 x 21k unit = 1.0k, the unit of drive_n
xrd2 inp inv vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21  ; same as xrd1 for a 1:1 divide
xr1 inn inv vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21   ; 1.0k, noise gain 2 as in drive_n
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21    ; 1.0k, gain 2 from inp
.ends drive_p
