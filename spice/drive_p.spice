.subckt drive_p vdd vss ibias vcm in out fb
xamp vdd vss ibias vcm inn out drive_amp

* FEEDBACK
* Inverting from the host's sine_n, as drive_n is from sine, so neither input
* pair follows the signal.
xr1 in inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21   ; 21 x 21k unit = 1.0k, the unit of drive_n
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=21 m=21   ; 1.0k, gain -1 at noise gain 2 as in drive_n
.ends drive_p
