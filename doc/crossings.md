# Range crossings

Written by `make crossings` (bench/sweeps.tcl) on 2026-12-21 at commit 86978cc, from `signoff sim bench/crossings.toml` on the schematics of every block but the array, whose extracted layout is simulated where signoff/readout.toml names it. Each line is the bench's output as signoff printed it. The corners are ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot_low (ff, 1.62 V, 85 C, res and cap low), ss_passive_low (ss, 1.62 V, 0 C, res and cap low) and ff_passive_high (ff, 1.98 V, 85 C, res and cap high).

| Bench | Corner | Condition | Printed |
|---|---|---|---|
| startup | ss_cold |  | startup ss_cold: ibias_avg=1.7111e-05, ibias_ua=17.111, t_supply=8.9868e-06, t_bias=8.6237e-06, time_us=-0.36311<br>row startup_current, met on the schematic: 17.1114 uA (at least 5) at ss_cold<br>row startup_time, met on the schematic: -0.363114 us (at most 10) at ss_cold |
| drive_loop | ss_cold |  | drive_loop ss_cold: fc_p=8.8693e+07, ph_p=-97.006, above_p_db=-4.9607, t10_p=17.383, pm_p_deg=82.994, fc_p_mhz=88.693, gbw_p_mhz=147.98, fc_n=7.816e+07, ph_n=-96.879, above_n_db=-5.2248, t10_n=17.274, pm_n_deg=83.121, fc_n_mhz=78.16, gbw_n_mhz=149.78<br>row drive_p_pm, met on the schematic: 82.994 deg (at least 55) at ss_cold<br>row drive_n_pm, met on the schematic: 83.1211 deg (at least 55) at ss_cold |
| drive_match | ss_cold |  | drive_match ss_cold: code_3p0=1, lag_p_3p0_deg=7.8636, lag_n_3p0_deg=7.8983, lag_diff_3p0_deg=0.034655, gain_ratio_change_3p0_pct=-0.0010329, gain_ratio_5mhz_3p0=1.0805, lag_diff_deg=0.034655..0.075518, gain_ratio_change_pct=0.0010329..0.035195, gain_compression_p_3p0_pct=-0.027445, gain_compression_n_3p0_pct=-0.031799, gain_compression_p_pct=0.027246..0.027445, gain_compression_n_pct=0.031799..0.031883, hd2_drv_3p0_mv=0.23316, hd2_drv_n_3p0_mv=0.2285, tia_hd2_3p0_mv=1.1531, tia_hd2_sample_3p0_mv=-0.03295, tia_hd2_mv=1.1531..3.8498, headroom_tail_p_3p0_mv=351.11, headroom_pair_p_3p0_mv=572.79, headroom_tail_n_3p0_mv=349.98, headroom_pair_n_3p0_mv=570.4, code_6p0=65, lag_p_6p0_deg=7.9566, lag_n_6p0_deg=8.0321, lag_diff_6p0_deg=0.075518, gain_ratio_change_6p0_pct=0.035195, gain_ratio_5mhz_6p0=1.0806, gain_compression_p_6p0_pct=-0.027246, gain_compression_n_6p0_pct=-0.031883, hd2_drv_6p0_mv=0.25247 and 7 more<br>drive_match ss_cold temp=85 vdd=1.62: code_3p0=1, lag_p_3p0_deg=7.2074, lag_n_3p0_deg=7.2178, lag_diff_3p0_deg=0.010378, gain_ratio_change_3p0_pct=-0.0051966, gain_ratio_5mhz_3p0=1.0804, lag_diff_deg=0.010378..0.065633, gain_ratio_change_pct=0.0051966..0.036488, gain_compression_p_3p0_pct=-0.032633, gain_compression_n_3p0_pct=-0.038747, gain_compression_p_pct=0.032548..0.032633, gain_compression_n_pct=0.038747..0.040388, hd2_drv_3p0_mv=0.15912, hd2_drv_n_3p0_mv=0.16285, tia_hd2_3p0_mv=0.79834, tia_hd2_sample_3p0_mv=-0.18624, tia_hd2_mv=0.79834..2.9421, headroom_tail_p_3p0_mv=469.03, headroom_pair_p_3p0_mv=447.72, headroom_tail_n_3p0_mv=467.81, headroom_pair_n_3p0_mv=445.46, code_6p0=65, lag_p_6p0_deg=7.3065, lag_n_6p0_deg=7.3721, lag_diff_6p0_deg=0.065633, gain_ratio_change_6p0_pct=0.036488, gain_ratio_5mhz_6p0=1.0806, gain_compression_p_6p0_pct=-0.032548, gain_compression_n_6p0_pct=-0.040388, hd2_drv_6p0_mv=0.1765 and 7 more<br>row drive_lag_match, met on the schematic: 0.0755176 deg (at most 0.75) at ss_cold; 2 values from 0.034655 to 0.075518<br>row drive_gain_match, met on the schematic: 0.0351949 % (at most 0.2) at ss_cold; 2 values from 0.0010329 to 0.035195<br>row drive_p_compression, met on the schematic: 0.0274446 % (at most 0.2) at ss_cold; 2 values from 0.027246 to 0.027445<br>row drive_n_compression, met on the schematic: 0.0318827 % (at most 0.2) at ss_cold; 2 values from 0.031799 to 0.031883<br>row harmonic_sample_3p0, met on the schematic: -0.0329496 mV (at least -2, at most 2) at ss_cold<br>row harmonic_sample_6p0, met on the schematic: -0.557422 mV (at least -2, at most 2) at ss_cold<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.065633 deg (at most 0.75) at ss_cold temp=85 vdd=1.62; 2 values from 0.010378 to 0.065633<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.0364876 % (at most 0.2) at ss_cold temp=85 vdd=1.62; 2 values from 0.0051966 to 0.036488<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.0326326 % (at most 0.2) at ss_cold temp=85 vdd=1.62; 2 values from 0.032548 to 0.032633<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0403876 % (at most 0.2) at ss_cold temp=85 vdd=1.62; 2 values from 0.038747 to 0.040388<br>row harmonic_sample_3p0_fast_hot_low, met on the schematic: -0.186237 mV (at least -2, at most 2) at ss_cold temp=85 vdd=1.62<br>row harmonic_sample_6p0_fast_hot_low, met on the schematic: -0.713943 mV (at least -2, at most 2) at ss_cold temp=85 vdd=1.62 |
| array_steps | ss_cold |  | array_steps ss_cold: cmin_pf=2.7301, cmax_pf=8.2109, lsb_ff=43.156, step_min_ff=42.228, step_max_ff=44.937, step_excess_ff=1.7815, step_error_ff=1.7815, centre_ff=12.298, centre_ratio=0.28496, ronc_msb_ns=0.21772<br>row array_monotonic, met: 42.22841 fF (at least 1) at ss_cold<br>row array_step, met: 1.7815 fF (at most 10) at ss_cold |
| tia | ss_cold |  | tia ss_cold: itia_ma=2.2737, ibias_ua=17.136, out_offset_mv=-0.029619, zt5_kohm=30.593, lag5_deg=97.834, zt_kohm=13.55<br>row tia_zt, met on the schematic: 13.5498 kOhm (at least 7.5) at ss_cold |
| tia_loop | ss_cold |  | tia_loop ss_cold: fc=3.2288e+07..4.2815e+07, pm=88.444..98.412, pm_deg=98.412, fc_mhz=32.288, pm_3p0_deg=88.444, fc_3p0_mhz=42.815<br>row tia_pm, met on the schematic: 98.4123 deg (at least 55) at ss_cold |
| peakdet_loop | ss_cold |  | peakdet_loop ss_cold: crossover_hz=4.1825e+06..2.4338e+07, phase_deg=-99.196..-94.649, pm_deg=80.804..85.351<br>row peakdet_pm, met on the schematic: 80.80439 deg (at least 45) at ss_cold; 2 values from 80.804 to 85.351 |
| peakdet_gain | ss_cold |  | peakdet_gain ss_cold: det_low_average=0.91835, supply=1.62, det_high_average=0.93242, gain=0.78139, offset_mv=-22.138, amplitude_low=0.167, amplitude_high=0.185 |
| comparator | ss_cold |  | comparator ss_cold: supply=1.62, rise_s=9.6921e-10, fall_s=1.0049e-09, idle_a=-2.2274e-06, delay_rise_ns=0.96921, delay_fall_ns=1.0049, delay_ns=0.96921..1.0049, icmp_ua=2.2274, filter_ns=3.1974 |
| cal | ss_cold | c0=3.0e-12 | cal ss_cold c0=3e-12: clock_delay_ns=59.747, drive_lag_deg=3.9556, tia_lag_deg=97.834, filter_lag_deg=5.7552, readout_lag_deg=105.78, code=1, sat=0, clocks=23, tia_swing_v=1.5044, residual_signed_ff=-2.5149, residual_ff=2.5149, conductance_us=1.0627, code_static=1, balance_code=1.4811, search_error_steps=0, calibration_cpu_s=55.883<br>row cal_tt, met on the schematic: 2.5149 fF (at most 150) at ss_cold c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_cold c0=3e-12 |
| cal | ss_cold | c0=4.15e-12 | cal ss_cold c0=4.15e-12: clock_delay_ns=59.757, drive_lag_deg=3.9723, tia_lag_deg=97.834, filter_lag_deg=5.7552, readout_lag_deg=106.7, code=26, sat=0, clocks=23, tia_swing_v=1.3466, residual_signed_ff=-20.701, residual_ff=20.701, conductance_us=0.3338, code_static=26, balance_code=26.112, search_error_steps=0, calibration_cpu_s=55.356<br>row cal_tt, met on the schematic: 20.7005 fF (at most 150) at ss_cold c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_cold c0=4.15e-12 |
| cal | ss_cold | c0=6.0e-12 | cal ss_cold c0=6e-12: clock_delay_ns=59.772, drive_lag_deg=3.9991, tia_lag_deg=97.834, filter_lag_deg=5.7552, readout_lag_deg=108.14, code=65, sat=0, clocks=23, tia_swing_v=1.5085, residual_signed_ff=7.3744, residual_ff=7.3744, conductance_us=-1.3231, code_static=65, balance_code=65.727, search_error_steps=0, calibration_cpu_s=58.133<br>row cal_tt, met on the schematic: 7.37443 fF (at most 150) at ss_cold c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_cold c0=6e-12 |
| startup | ff_hot_low |  | startup ff_hot_low: ibias_avg=3.3036e-05, ibias_ua=33.036, t_supply=8.9968e-06, t_bias=8.7495e-06, time_us=-0.24733<br>row startup_current, met on the schematic: 33.03605 uA (at least 5) at ff_hot_low<br>row startup_time, met on the schematic: -0.247333 us (at most 10) at ff_hot_low |
| drive_loop | ff_hot_low |  | drive_loop ff_hot_low: fc_p=1.4919e+08, ph_p=-110.97, above_p_db=-6.3467, t10_p=22.226, pm_p_deg=69.026, fc_p_mhz=149.19, gbw_p_mhz=258.42, fc_n=1.3601e+08, ph_n=-108.85, above_n_db=-7.3921, t10_n=22.185, pm_n_deg=71.15, fc_n_mhz=136.01, gbw_n_mhz=263.63<br>row drive_p_pm, met on the schematic: 69.0261 deg (at least 55) at ff_hot_low<br>row drive_n_pm, met on the schematic: 71.1502 deg (at least 55) at ff_hot_low |
| drive_match | ff_hot_low |  | drive_match ff_hot_low: code_3p0=23, lag_p_3p0_deg=4.4197, lag_n_3p0_deg=4.4288, lag_diff_3p0_deg=0.0091052, gain_ratio_change_3p0_pct=0.003432, gain_ratio_5mhz_3p0=1.0805, lag_diff_deg=0.0091052..0.076656, gain_ratio_change_pct=0.003432..0.03065, gain_compression_p_3p0_pct=-0.044808, gain_compression_n_3p0_pct=-0.05281, gain_compression_p_pct=0.044808..0.0449, gain_compression_n_pct=0.05281..0.053566, hd2_drv_3p0_mv=0.084169, hd2_drv_n_3p0_mv=0.10759, tia_hd2_3p0_mv=0.74126, tia_hd2_sample_3p0_mv=-0.32293, tia_hd2_mv=0.74126..2.094, headroom_tail_p_3p0_mv=616.69, headroom_pair_p_3p0_mv=302.73, headroom_tail_n_3p0_mv=615.62, headroom_pair_n_3p0_mv=301.88, code_6p0=109, lag_p_6p0_deg=4.5054, lag_n_6p0_deg=4.582, lag_diff_6p0_deg=0.076656, gain_ratio_change_6p0_pct=0.03065, gain_ratio_5mhz_6p0=1.0806, gain_compression_p_6p0_pct=-0.0449, gain_compression_n_6p0_pct=-0.053566, hd2_drv_6p0_mv=0.094878 and 7 more<br>drive_match ff_hot_low temp=85 vdd=1.62: code_3p0=23, lag_p_3p0_deg=4.4197, lag_n_3p0_deg=4.4288, lag_diff_3p0_deg=0.0091052, gain_ratio_change_3p0_pct=0.003432, gain_ratio_5mhz_3p0=1.0805, lag_diff_deg=0.0091052..0.076656, gain_ratio_change_pct=0.003432..0.03065, gain_compression_p_3p0_pct=-0.044808, gain_compression_n_3p0_pct=-0.05281, gain_compression_p_pct=0.044808..0.0449, gain_compression_n_pct=0.05281..0.053566, hd2_drv_3p0_mv=0.084169, hd2_drv_n_3p0_mv=0.10759, tia_hd2_3p0_mv=0.74126, tia_hd2_sample_3p0_mv=-0.32293, tia_hd2_mv=0.74126..2.094, headroom_tail_p_3p0_mv=616.69, headroom_pair_p_3p0_mv=302.73, headroom_tail_n_3p0_mv=615.62, headroom_pair_n_3p0_mv=301.88, code_6p0=109, lag_p_6p0_deg=4.5054, lag_n_6p0_deg=4.582, lag_diff_6p0_deg=0.076656, gain_ratio_change_6p0_pct=0.03065, gain_ratio_5mhz_6p0=1.0806, gain_compression_p_6p0_pct=-0.0449, gain_compression_n_6p0_pct=-0.053566, hd2_drv_6p0_mv=0.094878 and 7 more<br>row drive_lag_match, met on the schematic: 0.0766557 deg (at most 0.75) at ff_hot_low; 2 values from 0.0091052 to 0.076656<br>row drive_gain_match, met on the schematic: 0.0306498 % (at most 0.2) at ff_hot_low; 2 values from 0.003432 to 0.03065<br>row drive_p_compression, met on the schematic: 0.0449002 % (at most 0.2) at ff_hot_low; 2 values from 0.044808 to 0.0449<br>row drive_n_compression, met on the schematic: 0.0535661 % (at most 0.2) at ff_hot_low; 2 values from 0.05281 to 0.053566<br>row harmonic_sample_3p0, met on the schematic: -0.322927 mV (at least -2, at most 2) at ff_hot_low<br>row harmonic_sample_6p0, met on the schematic: -0.65502 mV (at least -2, at most 2) at ff_hot_low<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.0766557 deg (at most 0.75) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.0091052 to 0.076656<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.0306498 % (at most 0.2) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.003432 to 0.03065<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.0449002 % (at most 0.2) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.044808 to 0.0449<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0535661 % (at most 0.2) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.05281 to 0.053566<br>row harmonic_sample_3p0_fast_hot_low, met on the schematic: -0.322927 mV (at least -2, at most 2) at ff_hot_low temp=85 vdd=1.62<br>row harmonic_sample_6p0_fast_hot_low, met on the schematic: -0.65502 mV (at least -2, at most 2) at ff_hot_low temp=85 vdd=1.62 |
| array_steps | ff_hot_low |  | array_steps ff_hot_low: cmin_pf=2.0316, cmax_pf=6.1113, lsb_ff=32.124, step_min_ff=31.305, step_max_ff=33.41, step_excess_ff=1.2866, step_error_ff=1.2866, centre_ff=8.5234, centre_ratio=0.26533, ronc_msb_ns=0.097119<br>row array_monotonic, met: 31.30454 fF (at least 1) at ff_hot_low<br>row array_step, met: 1.286584 fF (at most 10) at ff_hot_low |
| tia | ff_hot_low |  | tia ff_hot_low: itia_ma=4.9667, ibias_ua=33.137, out_offset_mv=0.20352, zt5_kohm=38.465, lag5_deg=97.046, zt_kohm=16.472<br>row tia_zt, met on the schematic: 16.4721 kOhm (at least 7.5) at ff_hot_low |
| tia_loop | ff_hot_low |  | tia_loop ff_hot_low: fc=1.6435e+07..2.2293e+07, pm=105.15..107.38, pm_deg=105.15, fc_mhz=16.435, pm_3p0_deg=107.38, fc_3p0_mhz=22.293<br>row tia_pm, met on the schematic: 105.151 deg (at least 55) at ff_hot_low |
| peakdet_loop | ff_hot_low |  | peakdet_loop ff_hot_low: crossover_hz=1.5594e+06..2.1528e+07, phase_deg=-90.425..-70.743, pm_deg=89.575..109.26<br>row peakdet_pm, met on the schematic: 89.57527 deg (at least 45) at ff_hot_low; 2 values from 89.575 to 109.26 |
| peakdet_gain | ff_hot_low |  | peakdet_gain ff_hot_low: det_low_average=0.9756, supply=1.62, det_high_average=0.99749, gain=1.2162, offset_mv=-37.5, amplitude_low=0.167, amplitude_high=0.185 |
| comparator | ff_hot_low |  | comparator ff_hot_low: supply=1.62, rise_s=6.7346e-10, fall_s=7.4022e-10, idle_a=-2.8554e-06, delay_rise_ns=0.67346, delay_fall_ns=0.74022, delay_ns=0.67346..0.74022, icmp_ua=2.8554, filter_ns=2.058 |
| cal | ff_hot_low | c0=3.0e-12 | cal ff_hot_low c0=3e-12: clock_delay_ns=57.188, drive_lag_deg=2.1876, tia_lag_deg=97.046, filter_lag_deg=3.7044, readout_lag_deg=100.08, code=23, sat=0, clocks=23, tia_swing_v=1.0477, residual_signed_ff=1.9754, residual_ff=1.9754, conductance_us=0.14375, code_static=23, balance_code=23.632, search_error_steps=0, calibration_cpu_s=45.794<br>row cal_tt, met on the schematic: 1.97544 fF (at most 150) at ff_hot_low c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_hot_low c0=3e-12 |
| cal | ff_hot_low | c0=4.15e-12 | cal ff_hot_low c0=4.15e-12: clock_delay_ns=57.197, drive_lag_deg=2.2038, tia_lag_deg=97.046, filter_lag_deg=3.7044, readout_lag_deg=101.33, code=56, sat=0, clocks=23, tia_swing_v=1.1303, residual_signed_ff=5.1054, residual_ff=5.1054, conductance_us=-0.22769, code_static=56, balance_code=56.717, search_error_steps=0, calibration_cpu_s=48.682<br>row cal_tt, met on the schematic: 5.10537 fF (at most 150) at ff_hot_low c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_hot_low c0=4.15e-12 |
| cal | ff_hot_low | c0=6.0e-12 | cal ff_hot_low c0=6e-12: clock_delay_ns=57.211, drive_lag_deg=2.2294, tia_lag_deg=97.046, filter_lag_deg=3.7044, readout_lag_deg=103.31, code=110, sat=0, clocks=23, tia_swing_v=1.2728, residual_signed_ff=-23.396, residual_ff=23.396, conductance_us=-0.97072, code_static=109, balance_code=109.95, search_error_steps=0.048462, calibration_cpu_s=46.692<br>row cal_tt, met on the schematic: 23.3963 fF (at most 150) at ff_hot_low c0=6e-12<br>row search_balance, met on the schematic: 0.0484623 steps (at most 0.25) at ff_hot_low c0=6e-12 |
| startup | ss_passive_low |  | startup ss_passive_low: ibias_avg=2.6998e-05, ibias_ua=26.998, t_supply=8.9842e-06, t_bias=9.0399e-06, time_us=0.055673<br>row startup_current, met on the schematic: 26.99838 uA (at least 5) at ss_passive_low<br>row startup_time, met on the schematic: 0.055673 us (at most 10) at ss_passive_low |
| drive_loop | ss_passive_low |  | drive_loop ss_passive_low: fc_p=1.5112e+08, ph_p=-110.12, above_p_db=-6.7371, t10_p=22.442, pm_p_deg=69.885, fc_p_mhz=151.12, gbw_p_mhz=264.91, fc_n=1.3987e+08, ph_n=-108.35, above_n_db=-7.258, t10_n=22.508, pm_n_deg=71.648, fc_n_mhz=139.87, gbw_n_mhz=273.62<br>row drive_p_pm, met on the schematic: 69.8848 deg (at least 55) at ss_passive_low<br>row drive_n_pm, met on the schematic: 71.6478 deg (at least 55) at ss_passive_low |
| drive_match | ss_passive_low |  | drive_match ss_passive_low: code_3p0=23, lag_p_3p0_deg=4.3979, lag_n_3p0_deg=4.4067, lag_diff_3p0_deg=0.0087943, gain_ratio_change_3p0_pct=0.0071897, gain_ratio_5mhz_3p0=1.0805, lag_diff_deg=0.0087943..0.042903, gain_ratio_change_pct=0.0071897..0.027439, gain_compression_p_3p0_pct=-0.031143, gain_compression_n_3p0_pct=-0.03496, gain_compression_p_pct=0.031143..0.031167, gain_compression_n_pct=0.03496..0.035172, hd2_drv_3p0_mv=0.094318, hd2_drv_n_3p0_mv=0.093757, tia_hd2_3p0_mv=0.99827, tia_hd2_sample_3p0_mv=0.43907, tia_hd2_mv=0.99827..3.341, headroom_tail_p_3p0_mv=330.18, headroom_pair_p_3p0_mv=561.69, headroom_tail_n_3p0_mv=329.5, headroom_pair_n_3p0_mv=560.52, code_6p0=109, lag_p_6p0_deg=4.4615, lag_n_6p0_deg=4.5043, lag_diff_6p0_deg=0.042903, gain_ratio_change_6p0_pct=0.027439, gain_ratio_5mhz_6p0=1.0805, gain_compression_p_6p0_pct=-0.031167, gain_compression_n_6p0_pct=-0.035172, hd2_drv_6p0_mv=0.10297 and 7 more<br>drive_match ss_passive_low temp=85 vdd=1.62: code_3p0=23, lag_p_3p0_deg=4.031, lag_n_3p0_deg=4.0284, lag_diff_3p0_deg=0.0025638, gain_ratio_change_3p0_pct=0.0048595, gain_ratio_5mhz_3p0=1.0805, lag_diff_deg=0.0025638..0.045724, gain_ratio_change_pct=0.0048595..0.028269, gain_compression_p_3p0_pct=-0.036945, gain_compression_n_3p0_pct=-0.043646, gain_compression_p_pct=0.036945..0.036986, gain_compression_n_pct=0.043646..0.044498, hd2_drv_3p0_mv=0.048831, hd2_drv_n_3p0_mv=0.067544, tia_hd2_3p0_mv=0.68988, tia_hd2_sample_3p0_mv=-0.054288, tia_hd2_mv=0.68988..2.5208, headroom_tail_p_3p0_mv=442.19, headroom_pair_p_3p0_mv=423.95, headroom_tail_n_3p0_mv=441.32, headroom_pair_n_3p0_mv=423.01, code_6p0=109, lag_p_6p0_deg=4.0997, lag_n_6p0_deg=4.1455, lag_diff_6p0_deg=0.045724, gain_ratio_change_6p0_pct=0.028269, gain_ratio_5mhz_6p0=1.0805, gain_compression_p_6p0_pct=-0.036986, gain_compression_n_6p0_pct=-0.044498, hd2_drv_6p0_mv=0.058521 and 7 more<br>row drive_lag_match, met on the schematic: 0.042903 deg (at most 0.75) at ss_passive_low; 2 values from 0.0087943 to 0.042903<br>row drive_gain_match, met on the schematic: 0.027439 % (at most 0.2) at ss_passive_low; 2 values from 0.0071897 to 0.027439<br>row drive_p_compression, met on the schematic: 0.0311668 % (at most 0.2) at ss_passive_low; 2 values from 0.031143 to 0.031167<br>row drive_n_compression, met on the schematic: 0.035172 % (at most 0.2) at ss_passive_low; 2 values from 0.03496 to 0.035172<br>row harmonic_sample_3p0, met on the schematic: 0.439069 mV (at least -2, at most 2) at ss_passive_low<br>row harmonic_sample_6p0, met on the schematic: 0.990326 mV (at least -2, at most 2) at ss_passive_low<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.045724 deg (at most 0.75) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.0025638 to 0.045724<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.0282695 % (at most 0.2) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.0048595 to 0.028269<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.036986 % (at most 0.2) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.036945 to 0.036986<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0444978 % (at most 0.2) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.043646 to 0.044498<br>row harmonic_sample_3p0_fast_hot_low, met on the schematic: -0.0542884 mV (at least -2, at most 2) at ss_passive_low temp=85 vdd=1.62<br>row harmonic_sample_6p0_fast_hot_low, met on the schematic: 0.0330869 mV (at least -2, at most 2) at ss_passive_low temp=85 vdd=1.62 |
| array_steps | ss_passive_low |  | array_steps ss_passive_low: cmin_pf=2.032, cmax_pf=6.1112, lsb_ff=32.12, step_min_ff=31.288, step_max_ff=33.546, step_excess_ff=1.4261, step_error_ff=1.4261, centre_ff=8.5351, centre_ratio=0.26573, ronc_msb_ns=0.18826<br>row array_monotonic, met: 31.28759 fF (at least 1) at ss_passive_low<br>row array_step, met: 1.426075 fF (at most 10) at ss_passive_low |
| tia | ss_passive_low |  | tia ss_passive_low: itia_ma=3.4524, ibias_ua=27.072, out_offset_mv=0.023897, zt5_kohm=40.31, lag5_deg=87.862, zt_kohm=19.064<br>row tia_zt, met on the schematic: 19.0635 kOhm (at least 7.5) at ss_passive_low |
| tia_loop | ss_passive_low |  | tia_loop ss_passive_low: fc=4.0883e+07..5.6862e+07, pm=86.733..97.243, pm_deg=97.243, fc_mhz=40.883, pm_3p0_deg=86.733, fc_3p0_mhz=56.862<br>row tia_pm, met on the schematic: 97.2434 deg (at least 55) at ss_passive_low |
| peakdet_loop | ss_passive_low |  | peakdet_loop ss_passive_low: crossover_hz=5.3038e+06..2.1473e+07, phase_deg=-101.78..-95.571, pm_deg=78.22..84.429<br>row peakdet_pm, met on the schematic: 78.2202 deg (at least 45) at ss_passive_low; 2 values from 78.22 to 84.429 |
| peakdet_gain | ss_passive_low |  | peakdet_gain ss_passive_low: det_low_average=0.95313, supply=1.62, det_high_average=0.97471, gain=1.199, offset_mv=-57.105, amplitude_low=0.167, amplitude_high=0.185 |
| comparator | ss_passive_low |  | comparator ss_passive_low: supply=1.62, rise_s=9.8248e-10, fall_s=1.0186e-09, idle_a=-2.2274e-06, delay_rise_ns=0.98248, delay_fall_ns=1.0186, delay_ns=0.98248..1.0186, icmp_ua=2.2275, filter_ns=1.9183 |
| cal | ss_passive_low | c0=3.0e-12 | cal ss_passive_low c0=3e-12: clock_delay_ns=51.94, drive_lag_deg=2.1761, tia_lag_deg=87.862, filter_lag_deg=3.453, readout_lag_deg=91.948, code=23, sat=0, clocks=23, tia_swing_v=1.3178, residual_signed_ff=0.98074, residual_ff=0.98074, conductance_us=0.55555, code_static=23, balance_code=23.64, search_error_steps=0, calibration_cpu_s=46.06<br>row cal_tt, met on the schematic: 0.980741 fF (at most 150) at ss_passive_low c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_passive_low c0=3e-12 |
| cal | ss_passive_low | c0=4.15e-12 | cal ss_passive_low c0=4.15e-12: clock_delay_ns=51.947, drive_lag_deg=2.1883, tia_lag_deg=87.862, filter_lag_deg=3.453, readout_lag_deg=92.731, code=56, sat=0, clocks=23, tia_swing_v=1.4069, residual_signed_ff=4.2264, residual_ff=4.2264, conductance_us=-0.20555, code_static=56, balance_code=56.725, search_error_steps=0, calibration_cpu_s=48.805<br>row cal_tt, met on the schematic: 4.22642 fF (at most 150) at ss_passive_low c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_passive_low c0=4.15e-12 |
| cal | ss_passive_low | c0=6.0e-12 | cal ss_passive_low c0=6e-12: clock_delay_ns=51.957, drive_lag_deg=2.2079, tia_lag_deg=87.862, filter_lag_deg=3.453, readout_lag_deg=93.983, code=109, sat=0, clocks=23, tia_swing_v=1.4775, residual_signed_ff=11.633, residual_ff=11.633, conductance_us=-1.6671, code_static=109, balance_code=109.97, search_error_steps=0, calibration_cpu_s=51.483<br>row cal_tt, met on the schematic: 11.6332 fF (at most 150) at ss_passive_low c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_passive_low c0=6e-12 |
| startup | ff_passive_high |  | startup ff_passive_high: ibias_avg=2.2099e-05, ibias_ua=22.099, t_supply=9.0104e-06, t_bias=7.3695e-06, time_us=-1.641<br>row startup_current, met on the schematic: 22.09909 uA (at least 5) at ff_passive_high<br>row startup_time, met on the schematic: -1.640975 us (at most 10) at ff_passive_high |
| drive_loop | ff_passive_high |  | drive_loop ff_passive_high: fc_p=1.1211e+08, ph_p=-99.245, above_p_db=-5.3487, t10_p=18.488, pm_p_deg=80.755, fc_p_mhz=112.11, gbw_p_mhz=168.05, fc_n=9.4292e+07, ph_n=-96.986, above_n_db=-5.1263, t10_n=18.296, pm_n_deg=83.014, fc_n_mhz=94.292, gbw_n_mhz=168.47<br>row drive_p_pm, met on the schematic: 80.7554 deg (at least 55) at ff_passive_high<br>row drive_n_pm, met on the schematic: 83.0141 deg (at least 55) at ff_passive_high |
| drive_match | ff_passive_high |  | drive_match ff_passive_high: code_3p0=1, lag_p_3p0_deg=6.8367, lag_n_3p0_deg=6.8372, lag_diff_3p0_deg=0.000428, gain_ratio_change_3p0_pct=-0.0034482, gain_ratio_5mhz_3p0=1.0804, lag_diff_deg=0.000428..0.057547, gain_ratio_change_pct=0.0034482..0.040373, gain_compression_p_3p0_pct=-0.017252, gain_compression_n_3p0_pct=-0.020086, gain_compression_p_pct=0.017203..0.017252, gain_compression_n_pct=0.020086..0.020535, hd2_drv_3p0_mv=0.13513, hd2_drv_n_3p0_mv=0.13749, tia_hd2_3p0_mv=0.65895, tia_hd2_sample_3p0_mv=-0.12853, tia_hd2_mv=0.65895..1.887, headroom_tail_p_3p0_mv=815.51, headroom_pair_p_3p0_mv=496.07, headroom_tail_n_3p0_mv=814.08, headroom_pair_n_3p0_mv=493.84, code_6p0=65, lag_p_6p0_deg=6.9285, lag_n_6p0_deg=6.9861, lag_diff_6p0_deg=0.057547, gain_ratio_change_6p0_pct=0.040373, gain_ratio_5mhz_6p0=1.0805, gain_compression_p_6p0_pct=-0.017203, gain_compression_n_6p0_pct=-0.020535, hd2_drv_6p0_mv=0.14904 and 7 more<br>drive_match ff_passive_high temp=85 vdd=1.62: code_3p0=1, lag_p_3p0_deg=7.7812, lag_n_3p0_deg=7.8025, lag_diff_3p0_deg=0.021252, gain_ratio_change_3p0_pct=-0.0088508, gain_ratio_5mhz_3p0=1.0805, lag_diff_deg=0.021252..0.096845, gain_ratio_change_pct=0.0088508..0.039243, gain_compression_p_3p0_pct=-0.038654, gain_compression_n_3p0_pct=-0.046196, gain_compression_p_pct=0.038618..0.038654, gain_compression_n_pct=0.046196..0.047467, hd2_drv_3p0_mv=0.19968, hd2_drv_n_3p0_mv=0.21535, tia_hd2_3p0_mv=0.9584, tia_hd2_sample_3p0_mv=-0.43118, tia_hd2_mv=0.9584..2.7755, headroom_tail_p_3p0_mv=643.78, headroom_pair_p_3p0_mv=322.53, headroom_tail_n_3p0_mv=642.41, headroom_pair_n_3p0_mv=320.25, code_6p0=65, lag_p_6p0_deg=7.9043, lag_n_6p0_deg=8.0011, lag_diff_6p0_deg=0.096845, gain_ratio_change_6p0_pct=0.039243, gain_ratio_5mhz_6p0=1.0807, gain_compression_p_6p0_pct=-0.038618, gain_compression_n_6p0_pct=-0.047467, hd2_drv_6p0_mv=0.2219 and 7 more<br>row drive_lag_match, met on the schematic: 0.0575465 deg (at most 0.75) at ff_passive_high; 2 values from 0.000428 to 0.057547<br>row drive_gain_match, met on the schematic: 0.0403734 % (at most 0.2) at ff_passive_high; 2 values from 0.0034482 to 0.040373<br>row drive_p_compression, met on the schematic: 0.017252 % (at most 0.2) at ff_passive_high; 2 values from 0.017203 to 0.017252<br>row drive_n_compression, met on the schematic: 0.0205347 % (at most 0.2) at ff_passive_high; 2 values from 0.020086 to 0.020535<br>row harmonic_sample_3p0, met on the schematic: -0.12853 mV (at least -2, at most 2) at ff_passive_high<br>row harmonic_sample_6p0, met on the schematic: -0.497339 mV (at least -2, at most 2) at ff_passive_high<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.0968453 deg (at most 0.75) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.021252 to 0.096845<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.0392426 % (at most 0.2) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.0088508 to 0.039243<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.0386536 % (at most 0.2) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.038618 to 0.038654<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0474668 % (at most 0.2) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.046196 to 0.047467<br>row harmonic_sample_3p0_fast_hot_low, met on the schematic: -0.431183 mV (at least -2, at most 2) at ff_passive_high temp=85 vdd=1.62<br>row harmonic_sample_6p0_fast_hot_low, met on the schematic: -1.23801 mV (at least -2, at most 2) at ff_passive_high temp=85 vdd=1.62 |
| array_steps | ff_passive_high |  | array_steps ff_passive_high: cmin_pf=2.7293, cmax_pf=8.211, lsb_ff=43.163, step_min_ff=42.266, step_max_ff=44.693, step_excess_ff=1.5304, step_error_ff=1.5304, centre_ff=12.277, centre_ratio=0.28443, ronc_msb_ns=0.0817<br>row array_monotonic, met: 42.26579 fF (at least 1) at ff_passive_high<br>row array_step, met: 1.530352 fF (at most 10) at ff_passive_high |
| tia | ff_passive_high |  | tia ff_passive_high: itia_ma=3.4591, ibias_ua=22.127, out_offset_mv=-0.10962, zt5_kohm=30.399, lag5_deg=98.665, zt_kohm=13.408<br>row tia_zt, met on the schematic: 13.4075 kOhm (at least 7.5) at ff_passive_high |
| tia_loop | ff_passive_high |  | tia_loop ff_passive_high: fc=3.3957e+07..4.5645e+07, pm=90.334..100.65, pm_deg=100.65, fc_mhz=33.957, pm_3p0_deg=90.334, fc_3p0_mhz=45.645<br>row tia_pm, met on the schematic: 100.653 deg (at least 55) at ff_passive_high |
| peakdet_loop | ff_passive_high |  | peakdet_loop ff_passive_high: crossover_hz=9.6208e+05..2.359e+07, phase_deg=-91.562..-68.219, pm_deg=88.438..111.78<br>row peakdet_pm, met on the schematic: 88.43764 deg (at least 45) at ff_passive_high; 2 values from 88.438 to 111.78 |
| peakdet_gain | ff_passive_high |  | peakdet_gain ff_passive_high: det_low_average=1.13, supply=1.98, det_high_average=1.1439, gain=0.77456, offset_mv=10.599, amplitude_low=0.167, amplitude_high=0.185 |
| comparator | ff_passive_high |  | comparator ff_passive_high: supply=1.98, rise_s=4.6659e-10, fall_s=4.9202e-10, idle_a=-3.9543e-06, delay_rise_ns=0.46659, delay_fall_ns=0.49202, delay_ns=0.46659..0.49202, icmp_ua=3.9543, filter_ns=3.4233 |
| cal | ff_passive_high | c0=3.0e-12 | cal ff_passive_high c0=3e-12: clock_delay_ns=60.163, drive_lag_deg=3.4672, tia_lag_deg=98.665, filter_lag_deg=6.1619, readout_lag_deg=106.29, code=1, sat=0, clocks=23, tia_swing_v=1.6737, residual_signed_ff=-1.0079, residual_ff=1.0079, conductance_us=0.18627, code_static=1, balance_code=1.4918, search_error_steps=0, calibration_cpu_s=52.404<br>row cal_tt, met on the schematic: 1.00795 fF (at most 150) at ff_passive_high c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_passive_high c0=3e-12 |
| cal | ff_passive_high | c0=4.15e-12 | cal ff_passive_high c0=4.15e-12: clock_delay_ns=60.173, drive_lag_deg=3.4839, tia_lag_deg=98.665, filter_lag_deg=6.1619, readout_lag_deg=107.2, code=26, sat=0, clocks=23, tia_swing_v=1.3956, residual_signed_ff=-18.781, residual_ff=18.781, conductance_us=-0.039592, code_static=26, balance_code=26.13, search_error_steps=0, calibration_cpu_s=44.81<br>row cal_tt, met on the schematic: 18.7807 fF (at most 150) at ff_passive_high c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_passive_high c0=4.15e-12 |
| cal | ff_passive_high | c0=6.0e-12 | cal ff_passive_high c0=6e-12: clock_delay_ns=60.188, drive_lag_deg=3.5107, tia_lag_deg=98.665, filter_lag_deg=6.1619, readout_lag_deg=108.64, code=65, sat=0, clocks=23, tia_swing_v=1.6497, residual_signed_ff=8.8061, residual_ff=8.8061, conductance_us=-0.57763, code_static=65, balance_code=65.744, search_error_steps=0, calibration_cpu_s=53.295<br>row cal_tt, met on the schematic: 8.80608 fF (at most 150) at ff_passive_high c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_passive_high c0=6e-12 |
