# Centring of the quantisation error

Written by `make centring` (bench/sweeps.tcl) on 2026-12-20 at commit 3db77bb, from `signoff sim signoff/readout.toml` on the schematics of every block but the array, whose extracted layout is simulated where signoff/readout.toml names it. Each line is the bench's output as signoff printed it. C0 steps by 4.6 fF, an eighth of one array step seen through drive_n at tt, so the residuals span one step of the search.

| Bench | Corner | Condition | Printed |
|---|---|---|---|
| cal | tt | c0=4.15e-12 | cal tt c0=4.15e-12: clock_delay_ns=24.344, drive_lag_deg=1.6561, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.254, code=43, sat=0, clocks=23, tia_swing_v=0.80181, residual_signed_ff=-10.391, residual_ff=10.391, conductance_us=0.16395, code_static=43, balance_code=43.312, search_error_steps=0, calibration_cpu_s=47.588<br>row cal_tt, met on the schematic: 10.3913 fF (at most 150) at tt c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.15e-12 |
| cal | tt | c0=4.155e-12 | cal tt c0=4.155e-12: clock_delay_ns=24.345, drive_lag_deg=1.6562, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.255, code=43, sat=0, clocks=23, tia_swing_v=0.8041, residual_signed_ff=-5.3999, residual_ff=5.3999, conductance_us=0.15933, code_static=43, balance_code=43.44, search_error_steps=0, calibration_cpu_s=51.169<br>row cal_tt, met on the schematic: 5.39991 fF (at most 150) at tt c0=4.155e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.155e-12 |
| cal | tt | c0=4.159e-12 | cal tt c0=4.159e-12: clock_delay_ns=24.345, drive_lag_deg=1.6562, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.257, code=43, sat=0, clocks=23, tia_swing_v=0.80588, residual_signed_ff=-1.4069, residual_ff=1.4069, conductance_us=0.1556, code_static=43, balance_code=43.542, search_error_steps=0, calibration_cpu_s=50.767<br>row cal_tt, met on the schematic: 1.40687 fF (at most 150) at tt c0=4.159e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.159e-12 |
| cal | tt | c0=4.164e-12 | cal tt c0=4.164e-12: clock_delay_ns=24.345, drive_lag_deg=1.6563, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.258, code=43, sat=0, clocks=23, tia_swing_v=0.80813, residual_signed_ff=3.5844, residual_ff=3.5844, conductance_us=0.1509, code_static=43, balance_code=43.67, search_error_steps=0, calibration_cpu_s=47.784<br>row cal_tt, met on the schematic: 3.58436 fF (at most 150) at tt c0=4.164e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.164e-12 |
| cal | tt | c0=4.168e-12 | cal tt c0=4.168e-12: clock_delay_ns=24.345, drive_lag_deg=1.6563, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.259, code=43, sat=0, clocks=23, tia_swing_v=0.80995, residual_signed_ff=7.5773, residual_ff=7.5773, conductance_us=0.1471, code_static=43, balance_code=43.772, search_error_steps=0, calibration_cpu_s=48.218<br>row cal_tt, met on the schematic: 7.57727 fF (at most 150) at tt c0=4.168e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.168e-12 |
| cal | tt | c0=4.173e-12 | cal tt c0=4.173e-12: clock_delay_ns=24.345, drive_lag_deg=1.6564, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.261, code=43, sat=0, clocks=23, tia_swing_v=0.81221, residual_signed_ff=12.568, residual_ff=12.568, conductance_us=0.14231, code_static=43, balance_code=43.9, search_error_steps=0, calibration_cpu_s=48.033<br>row cal_tt, met on the schematic: 12.5683 fF (at most 150) at tt c0=4.173e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.173e-12 |
| cal | tt | c0=4.178e-12 | cal tt c0=4.178e-12: clock_delay_ns=24.345, drive_lag_deg=1.6564, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.263, code=43, sat=0, clocks=23, tia_swing_v=0.81448, residual_signed_ff=17.559, residual_ff=17.559, conductance_us=0.13747, code_static=44, balance_code=44.028, search_error_steps=0.027718, calibration_cpu_s=46.724<br>row cal_tt, met on the schematic: 17.5593 fF (at most 150) at tt c0=4.178e-12<br>row search_balance, met on the schematic: 0.0277176 steps (at most 0.25) at tt c0=4.178e-12 |
| cal | tt | c0=4.182e-12 | cal tt c0=4.182e-12: clock_delay_ns=24.345, drive_lag_deg=1.6565, tia_lag_deg=37.514, filter_lag_deg=4.6495, readout_lag_deg=43.264, code=44, sat=0, clocks=23, tia_swing_v=0.81629, residual_signed_ff=-17.437, residual_ff=17.437, conductance_us=0.088873, code_static=44, balance_code=44.13, search_error_steps=0, calibration_cpu_s=47.883<br>row cal_tt, met on the schematic: 17.4374 fF (at most 150) at tt c0=4.182e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.182e-12 |
