# Centring of the quantisation error

Written by `make centring` (bench/sweeps.tcl) on 2026-12-21 at commit 86978cc, from `signoff sim signoff/readout.toml` on the schematics of every block but the array, whose extracted layout is simulated where signoff/readout.toml names it. Each line is the bench's output as signoff printed it. C0 steps by 5.0 fF, an eighth of one array step seen through drive_n at tt (40.1 fF), so the residuals span one step of the search.

| Bench | Corner | Condition | Printed |
|---|---|---|---|
| cal | tt | c0=4.15e-12 | cal tt c0=4.15e-12: clock_delay_ns=55.978, drive_lag_deg=2.8319, tia_lag_deg=93.279, filter_lag_deg=4.6495, readout_lag_deg=99.731, code=39, sat=0, clocks=23, tia_swing_v=1.377, residual_signed_ff=15.537, residual_ff=15.537, conductance_us=-0.0883, code_static=39, balance_code=39.956, search_error_steps=0, calibration_cpu_s=60.054<br>row cal_tt, met on the schematic: 15.5371 fF (at most 150) at tt c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.15e-12 |
| cal | tt | c0=4.155e-12 | cal tt c0=4.155e-12: clock_delay_ns=55.978, drive_lag_deg=2.832, tia_lag_deg=93.279, filter_lag_deg=4.6495, readout_lag_deg=99.735, code=40, sat=0, clocks=23, tia_swing_v=1.3789, residual_signed_ff=-19.649, residual_ff=19.649, conductance_us=-0.035205, code_static=40, balance_code=40.08, search_error_steps=0, calibration_cpu_s=61.487<br>row cal_tt, met on the schematic: 19.6487 fF (at most 150) at tt c0=4.155e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.155e-12 |
| cal | tt | c0=4.16e-12 | cal tt c0=4.16e-12: clock_delay_ns=55.978, drive_lag_deg=2.8321, tia_lag_deg=93.279, filter_lag_deg=4.6495, readout_lag_deg=99.739, code=40, sat=0, clocks=23, tia_swing_v=1.3807, residual_signed_ff=-14.597, residual_ff=14.597, conductance_us=-0.040851, code_static=40, balance_code=40.204, search_error_steps=0, calibration_cpu_s=61.275<br>row cal_tt, met on the schematic: 14.5974 fF (at most 150) at tt c0=4.16e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.16e-12 |
| cal | tt | c0=4.165e-12 | cal tt c0=4.165e-12: clock_delay_ns=55.978, drive_lag_deg=2.8321, tia_lag_deg=93.279, filter_lag_deg=4.6495, readout_lag_deg=99.742, code=40, sat=0, clocks=23, tia_swing_v=1.3823, residual_signed_ff=-9.5456, residual_ff=9.5456, conductance_us=-0.046556, code_static=40, balance_code=40.327, search_error_steps=0, calibration_cpu_s=60.307<br>row cal_tt, met on the schematic: 9.54556 fF (at most 150) at tt c0=4.165e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.165e-12 |
| cal | tt | c0=4.17e-12 | cal tt c0=4.17e-12: clock_delay_ns=55.978, drive_lag_deg=2.8322, tia_lag_deg=93.279, filter_lag_deg=4.6495, readout_lag_deg=99.746, code=40, sat=0, clocks=23, tia_swing_v=1.3841, residual_signed_ff=-4.4932, residual_ff=4.4932, conductance_us=-0.052318, code_static=40, balance_code=40.451, search_error_steps=0, calibration_cpu_s=61.082<br>row cal_tt, met on the schematic: 4.49317 fF (at most 150) at tt c0=4.17e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.17e-12 |
| cal | tt | c0=4.175e-12 | cal tt c0=4.175e-12: clock_delay_ns=55.978, drive_lag_deg=2.8323, tia_lag_deg=93.279, filter_lag_deg=4.6495, readout_lag_deg=99.749, code=40, sat=0, clocks=23, tia_swing_v=1.3858, residual_signed_ff=0.55974, residual_ff=0.55974, conductance_us=-0.05814, code_static=40, balance_code=40.574, search_error_steps=0, calibration_cpu_s=62.445<br>row cal_tt, met on the schematic: 0.559744 fF (at most 150) at tt c0=4.175e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.175e-12 |
| cal | tt | c0=4.18e-12 | cal tt c0=4.18e-12: clock_delay_ns=55.978, drive_lag_deg=2.8323, tia_lag_deg=93.279, filter_lag_deg=4.6495, readout_lag_deg=99.753, code=40, sat=0, clocks=23, tia_swing_v=1.3877, residual_signed_ff=5.6132, residual_ff=5.6132, conductance_us=-0.064019, code_static=40, balance_code=40.698, search_error_steps=0, calibration_cpu_s=55.863<br>row cal_tt, met on the schematic: 5.61319 fF (at most 150) at tt c0=4.18e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.18e-12 |
| cal | tt | c0=4.185e-12 | cal tt c0=4.185e-12: clock_delay_ns=55.979, drive_lag_deg=2.8324, tia_lag_deg=93.279, filter_lag_deg=4.6495, readout_lag_deg=99.757, code=40, sat=0, clocks=23, tia_swing_v=1.3894, residual_signed_ff=10.667, residual_ff=10.667, conductance_us=-0.069957, code_static=40, balance_code=40.822, search_error_steps=0, calibration_cpu_s=56.734<br>row cal_tt, met on the schematic: 10.6672 fF (at most 150) at tt c0=4.185e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at tt c0=4.185e-12 |
