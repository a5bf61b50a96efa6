.subckt drive_p vdd vss ibias vcm in inv out fb
xamp vdd vss ibias inp inn out drive_amp

* INPUT DIVIDER AND FEEDBACK
* The divider and the feedback both return to inv, the host's inverse of the
* sine, so inp stays near vcm and out = in whatever inv does. Each element is
* drive_n's R1 in parallel with its C1. The capacitors set the gain and the
* sine pins' impedance at 5 and 9.88 MHz, the resistors only the DC level,
* which keeps their thermal noise off drv.
xrd1 in inp vss sky130_fd_pr__res_high_po W=0.35 L=217 mult=27 m=27     ; 27 x 217k unit = 8.0k
xrd2 inp inv vss sky130_fd_pr__res_high_po W=0.35 L=217 mult=27 m=27    ; 1:1 divide
xr1 inn inv vss sky130_fd_pr__res_high_po W=0.35 L=217 mult=27 m=27     ; noise gain 2
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=217 mult=27 m=27      ; gain 2 from inp
xcd1 in inp sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 mult=27 m=27       ; 17.2 pF, wRC of 8.6 at 9.88 MHz
xcd2 inp inv sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 mult=27 m=27      ; as xcd1
xc1 inn inv sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 mult=27 m=27       ; as xcd1
xc2 fb inn sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 mult=27 m=27        ; as xcd1

* LOOP TRIM
* Equal shunts on both inputs keep the gain at exactly +1, with inv on vcm
* too, and bring the feedback factor down towards drive_n's 25/52. drive_p
* then lags drive_n by up to 0.1 deg at 9.88 MHz, which offsets the array
* switches' lag, and the gain ratio moves less from 5 to 9.88 MHz.
xsp inp vss sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 mult=2 m=2         ; 2 units, 1.27 pF
xsn inn vss sky130_fd_pr__cap_mim_m3_1 w=17.7 l=17.7 mult=2 m=2         ; as xsp
.ends drive_p
