.subckt drive_n vdd vss ibias vcm in out fb
xamp vdd vss ibias vcm inn out drive_amp

* FEEDBACK
* R1 and R2 are 27 and 25 of one res_high_po unit, C1 and C2 27 and 25 of one
* MIM unit, so both branches share one time constant and the gain is 27/25 at
* every frequency, over process and temperature. The capacitors set the gain
* at 5 and 9.88 MHz, the resistors only the DC level.
xr1 in inn vss sky130_fd_pr__res_high_po W=0.35 L=217 mult=27 m=27    ; 8.0k
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=217 mult=25 m=25    ; 8.7k
xc1 in inn sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 mult=27 m=27      ; 17.2 pF
xc2 fb inn sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 mult=25 m=25      ; 15.9 pF
.ends drive_n
