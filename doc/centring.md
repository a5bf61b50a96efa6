# Centring of the quantisation error

Written by `make centring` (bench/sweeps.tcl) on 2026-12-21 at commit 9e1a134, from `signoff sim signoff/readout.toml` on the schematics of every block but the array, whose extracted layout is simulated where signoff/readout.toml names it. Each line is the bench's output as signoff printed it. C0 steps by 5.0 fF, an eighth of one array step seen through drive_n at tt (40.1 fF), so the residuals span one step of the search.

| Bench | Corner | Condition | Printed |
|---|---|---|---|
| cal | tt | c0=4.15e-12 | cal tt c0=4.15e-12: clock_delay_ns=24.34, drive_lag_deg=1.6475, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.294, code=40, sat=0, clocks=23, tia_swing_v=0.76213, residual_signed_ff=-0.23234, residual_ff=0.23234, conductance_us=-0.53554, code_static=40, balance_code=40.542, search_error_steps=0, calibration_cpu_s=31.635<br>row cal_tt, met on the schematic: 0.232342 fF (at most 150) at tt c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.15e-12 |
| cal | tt | c0=4.155e-12 | cal tt c0=4.155e-12: clock_delay_ns=24.34, drive_lag_deg=1.6475, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.295, code=40, sat=0, clocks=23, tia_swing_v=0.76442, residual_signed_ff=4.7572, residual_ff=4.7572, conductance_us=-0.54024, code_static=40, balance_code=40.666, search_error_steps=0, calibration_cpu_s=36.025<br>row cal_tt, met on the schematic: 4.75717 fF (at most 150) at tt c0=4.155e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.155e-12 |
| cal | tt | c0=4.16e-12 | cal tt c0=4.16e-12: clock_delay_ns=24.34, drive_lag_deg=1.6476, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.297, code=40, sat=0, clocks=23, tia_swing_v=0.76673, residual_signed_ff=9.7466, residual_ff=9.7466, conductance_us=-0.54499, code_static=40, balance_code=40.79, search_error_steps=0, calibration_cpu_s=32.859<br>row cal_tt, met on the schematic: 9.74659 fF (at most 150) at tt c0=4.16e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.16e-12 |
| cal | tt | c0=4.165e-12 | cal tt c0=4.165e-12: clock_delay_ns=24.34, drive_lag_deg=1.6477, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.299, code=40, sat=0, clocks=23, tia_swing_v=0.76905, residual_signed_ff=14.736, residual_ff=14.736, conductance_us=-0.54979, code_static=40, balance_code=40.915, search_error_steps=0, calibration_cpu_s=35.535<br>row cal_tt, met on the schematic: 14.7359 fF (at most 150) at tt c0=4.165e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.165e-12 |
| cal | tt | c0=4.17e-12 | cal tt c0=4.17e-12: clock_delay_ns=24.34, drive_lag_deg=1.6477, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.3, code=40, sat=0, clocks=23, tia_swing_v=0.77119, residual_signed_ff=19.725, residual_ff=19.725, conductance_us=-0.55464, code_static=41, balance_code=41.039, search_error_steps=0.03902, calibration_cpu_s=33.171<br>row cal_tt, met on the schematic: 19.7251 fF (at most 150) at tt c0=4.17e-12<br>row search_balance, met on the schematic: 0.0390201 steps (at most 0.25) at tt c0=4.17e-12 |
| cal | tt | c0=4.175e-12 | cal tt c0=4.175e-12: clock_delay_ns=24.34, drive_lag_deg=1.6478, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.302, code=41, sat=0, clocks=23, tia_swing_v=0.77333, residual_signed_ff=-15.483, residual_ff=15.483, conductance_us=-0.53199, code_static=41, balance_code=41.163, search_error_steps=0, calibration_cpu_s=37.485<br>row cal_tt, met on the schematic: 15.4827 fF (at most 150) at tt c0=4.175e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.175e-12 |
| cal | tt | c0=4.18e-12 | cal tt c0=4.18e-12: clock_delay_ns=24.34, drive_lag_deg=1.6478, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.303, code=41, sat=0, clocks=23, tia_swing_v=0.77552, residual_signed_ff=-10.493, residual_ff=10.493, conductance_us=-0.53655, code_static=41, balance_code=41.288, search_error_steps=0, calibration_cpu_s=34.511<br>row cal_tt, met on the schematic: 10.4929 fF (at most 150) at tt c0=4.18e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.18e-12 |
| cal | tt | c0=4.185e-12 | cal tt c0=4.185e-12: clock_delay_ns=24.34, drive_lag_deg=1.6479, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.305, code=41, sat=0, clocks=23, tia_swing_v=0.77772, residual_signed_ff=-5.5032, residual_ff=5.5032, conductance_us=-0.54116, code_static=41, balance_code=41.412, search_error_steps=0, calibration_cpu_s=32.434<br>row cal_tt, met on the schematic: 5.50319 fF (at most 150) at tt c0=4.185e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.185e-12 |
