.subckt drive_n vdd vss ibias vcm in out fb
xamp vdd vss ibias vcm inn out drive_amp

* FEEDBACK
* R1 and R2 are 27 and 25 of one 15.9k unit, so R2/R1 = 27/25 tracks over
* process and temperature. sine sees R1 beside drive_p's xrd1, 256 ohm at ff
* against 249.8 ohm with a 15.1k unit (sine_input).
xr1 in inn vss sky130_fd_pr__res_high_po W=0.35 L=15.0 mult=27 m=27     ; 588 ohm
xr2 fb inn vss sky130_fd_pr__res_high_po W=0.35 L=15.0 mult=25 m=25     ; 636 ohm, 1.08 x R1

* LOOP AND PHASE LEAD
* xc2 lifts the feedback pole that the pair's input capacitance makes with
* R1 and R2, which alone left 57 deg at ff (drive_loop). xlead matches it
* across R1 with 0.07 pF to spare, a lead of 0.14 deg at 9.88 MHz that offsets
* drive_n's lower feedback factor and the array switches' lag.
xc2 fb inn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mf=1 m=1                ; 0.97 pF, wRC 0.04 at 9.88 MHz
xlead in inn sky130_fd_pr__cap_mim_m3_1 w=23.6 l=23.6 mf=1 m=1          ; 1.11 pF, wRC 0.04 at 9.88 MHz
.ends drive_n
