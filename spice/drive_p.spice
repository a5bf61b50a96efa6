.subckt drive_p vdd vss ibias vcm in inv out fb
xamp vdd vss ibias inp inn out drive_amp

* INPUT DIVIDER AND FEEDBACK
* The divider and the feedback both return to inv, the host's inverse of the
* sine, so inp stays near vcm and out = in whatever inv does. All four are the
* same 36 units of 21.0k. sine_n sees xrd2 and xr1 in parallel, 255 ohm at ff
* against 248 ohm with 37 units (sine_input).
xrd1 in inp vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=36 m=36   ; 584 ohm
xrd2 inp inv vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=36 m=36  ; 1:1 divide
xr1 inn inv vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=36 m=36   ; noise gain 2
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=20.15 mult=36 m=36    ; gain 2 from inp

* INPUT CAPACITANCE
* xc2 offsets part of the pair's input capacitance on inn, and xcd1 matches it
* across xrd1, so the two ratios stay equal at every frequency. A larger one
* speeds drive_p's loop beyond drive_n's, and the gain ratio then moves from
* 5 to 9.88 MHz. 0.26 pF keeps that within 0.051% (drive_match).
xc2 fb inn sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 mf=1 m=1            ; 0.26 pF, wRC 0.01 at 9.88 MHz
xcd1 in inp sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5 mf=1 m=1           ; as xc2
.ends drive_p
