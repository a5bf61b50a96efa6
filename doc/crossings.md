# Range crossings

Written by `make crossings` (bench/sweeps.tcl) on 2026-12-21 at commit 5cb3346, from `signoff sim bench/crossings.toml` on the schematics of every block but the array, whose extracted layout is simulated where signoff/readout.toml names it. Each line is the bench's output as signoff printed it. The corners are ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot_low (ff, 1.62 V, 85 C, res and cap low), ss_passive_low (ss, 1.62 V, 0 C, res and cap low) and ff_passive_high (ff, 1.98 V, 85 C, res and cap high).

| Bench | Corner | Condition | Printed |
|---|---|---|---|
| startup | ss_cold |  | startup ss_cold: ibias_avg=1.7141e-05, ibias_ua=17.141, t_supply=8.9915e-06, t_bias=8.6276e-06, time_us=-0.36399<br>row startup_current, met on the schematic: 17.14113 uA (at least 5) at ss_cold<br>row startup_time, met on the schematic: -0.363986 us (at most 10) at ss_cold |
| drive_loop | ss_cold |  | drive_loop ss_cold: fc_p=1.14e+08, ph_p=-103.46, above_p_db=-5.3193, t10_p=21.102, pm_p_deg=76.537, fc_p_mhz=114, gbw_p_mhz=227.06, fc_n=1.0224e+08, ph_n=-107.7, above_n_db=-6.4109, t10_n=20.782, pm_n_deg=72.302, fc_n_mhz=102.25, gbw_n_mhz=224.31<br>row drive_p_pm, met on the schematic: 76.5367 deg (at least 55) at ss_cold<br>row drive_n_pm, met on the schematic: 72.3018 deg (at least 55) at ss_cold |
| drive_match | ss_cold |  | drive_match ss_cold: code_3p0=1, lag_p_3p0_deg=4.5286, lag_n_3p0_deg=4.4853, lag_diff_3p0_deg=0.04328, gain_ratio_change_3p0_pct=0.044941, gain_ratio_5mhz_3p0=1.0766, lag_diff_deg=0.0097936..0.04328, gain_ratio_change_pct=0.044941..0.074543, gain_compression_p_3p0_pct=0.0045359, gain_compression_n_3p0_pct=-0.039363, gain_compression_p_pct=0.0045359..0.0057211, gain_compression_n_pct=0.039363..0.039843, hd2_drv_3p0_mv=1.0448, hd2_drv_n_3p0_mv=0.28273, tia_hd2_3p0_mv=2.111, tia_hd2_sample_3p0_mv=-0.37286, tia_hd2_mv=2.111..4.9244, headroom_tail_p_3p0_mv=123.07, headroom_pair_p_3p0_mv=498.8, headroom_tail_n_3p0_mv=298.06, headroom_pair_n_3p0_mv=676.87, code_6p0=65, lag_p_6p0_deg=4.6024, lag_n_6p0_deg=4.5926, lag_diff_6p0_deg=0.0097936, gain_ratio_change_6p0_pct=0.074543, gain_ratio_5mhz_6p0=1.0767, gain_compression_p_6p0_pct=0.0057211, gain_compression_n_6p0_pct=-0.039843, hd2_drv_6p0_mv=1.0803 and 7 more<br>drive_match ss_cold temp=85 vdd=1.62: code_3p0=1, lag_p_3p0_deg=4.2423, lag_n_3p0_deg=4.1121, lag_diff_3p0_deg=0.13022, gain_ratio_change_3p0_pct=0.035924, gain_ratio_5mhz_3p0=1.0749, lag_diff_deg=0.082537..0.13022, gain_ratio_change_pct=0.035924..0.07162, gain_compression_p_3p0_pct=-0.094538, gain_compression_n_3p0_pct=-0.044325, gain_compression_p_pct=0.094285..0.094538, gain_compression_n_pct=0.044325..0.04584, hd2_drv_3p0_mv=0.93789, hd2_drv_n_3p0_mv=0.18549, tia_hd2_3p0_mv=2.0353, tia_hd2_sample_3p0_mv=-0.086138, tia_hd2_mv=2.0353..4.7188, headroom_tail_p_3p0_mv=226.79, headroom_pair_p_3p0_mv=386.86, headroom_tail_n_3p0_mv=405.89, headroom_pair_n_3p0_mv=564.27, code_6p0=66, lag_p_6p0_deg=4.3219, lag_n_6p0_deg=4.2393, lag_diff_6p0_deg=0.082537, gain_ratio_change_6p0_pct=0.07162, gain_ratio_5mhz_6p0=1.075, gain_compression_p_6p0_pct=-0.094285, gain_compression_n_6p0_pct=-0.04584, hd2_drv_6p0_mv=0.95761 and 7 more<br>row drive_lag_match, met on the schematic: 0.04328 deg (at most 0.75) at ss_cold; 2 values from 0.0097936 to 0.04328<br>row drive_gain_match, met on the schematic: 0.0745434 % (at most 0.2) at ss_cold; 2 values from 0.044941 to 0.074543<br>row drive_p_compression, met on the schematic: 0.00572108 % (at most 0.2) at ss_cold; 2 values from 0.0045359 to 0.0057211<br>row drive_n_compression, met on the schematic: 0.0398429 % (at most 0.2) at ss_cold; 2 values from 0.039363 to 0.039843<br>row harmonic_sample_3p0, met on the schematic: -0.372864 mV (at least -2, at most 2) at ss_cold<br>row harmonic_sample_6p0, met on the schematic: 0.222922 mV (at least -2, at most 2) at ss_cold<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.130222 deg (at most 0.75) at ss_cold temp=85 vdd=1.62; 2 values from 0.082537 to 0.13022<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.0716195 % (at most 0.2) at ss_cold temp=85 vdd=1.62; 2 values from 0.035924 to 0.07162<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.0945382 % (at most 0.2) at ss_cold temp=85 vdd=1.62; 2 values from 0.094285 to 0.094538<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0458404 % (at most 0.2) at ss_cold temp=85 vdd=1.62; 2 values from 0.044325 to 0.04584 |
| array_steps | ss_cold |  | array_steps ss_cold: cmin_pf=2.7301, cmax_pf=8.2109, lsb_ff=43.156, step_min_ff=42.228, step_max_ff=44.937, step_excess_ff=1.7815, step_error_ff=1.7815, centre_ff=12.298, centre_ratio=0.28496, ronc_msb_ns=0.21772<br>row array_monotonic, met: 42.22841 fF (at least 1) at ss_cold<br>row array_step, met: 1.7815 fF (at most 10) at ss_cold |
| tia | ss_cold |  | tia ss_cold: itia_ma=1.9336, ibias_ua=17.157, zt5_kohm=16.741, lag5_deg=45.621, zt_kohm=11.433<br>row tia_zt, met on the schematic: 11.4329 kOhm (at least 7.5) at ss_cold |
| tia_loop | ss_cold |  | tia_loop ss_cold: fc=2.5907e+07..3.0916e+07, pm=87.881..90.668, pm_deg=87.881, fc_mhz=25.907, pm_3p0_deg=90.668, fc_3p0_mhz=30.916<br>row tia_pm, met on the schematic: 87.8814 deg (at least 55) at ss_cold |
| peakdet_loop | ss_cold |  | peakdet_loop ss_cold: crossover_hz=4.1161e+06..2.4281e+07, phase_deg=-99.275..-94.647, pm_deg=80.725..85.353<br>row peakdet_pm, met on the schematic: 80.7248 deg (at least 45) at ss_cold; 2 values from 80.725 to 85.353 |
| peakdet_gain | ss_cold |  | peakdet_gain ss_cold: det_low_average=0.88481, supply=1.62, det_high_average=0.89436, gain=0.73458, offset_mv=-14.804 |
| comparator | ss_cold |  | comparator ss_cold: supply=1.62, rise_s=9.6921e-10, fall_s=1.0049e-09, idle_a=-2.2274e-06, delay_rise_ns=0.96921, delay_fall_ns=1.0049, delay_ns=0.96921..1.0049, icmp_ua=2.2274, filter_ns=3.1974 |
| cal | ss_cold | c0=3.0e-12 | cal ss_cold c0=3e-12: clock_delay_ns=29.779, drive_lag_deg=2.2257, tia_lag_deg=45.621, filter_lag_deg=5.7552, readout_lag_deg=52.84, code=1, sat=0, clocks=23, tia_swing_v=1.3578, residual_signed_ff=7.0978, residual_ff=7.0978, conductance_us=0.40996, code_static=1, balance_code=1.5752, search_error_steps=0, calibration_cpu_s=45.744<br>row cal_tt, met on the schematic: 7.09784 fF (at most 150) at ss_cold c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_cold c0=3e-12 |
| cal | ss_cold | c0=4.15e-12 | cal ss_cold c0=4.15e-12: clock_delay_ns=29.787, drive_lag_deg=2.2403, tia_lag_deg=45.621, filter_lag_deg=5.7552, readout_lag_deg=53.309, code=26, sat=0, clocks=23, tia_swing_v=0.92001, residual_signed_ff=-7.0891, residual_ff=7.0891, conductance_us=-0.45529, code_static=26, balance_code=26.298, search_error_steps=0, calibration_cpu_s=51.895<br>row cal_tt, met on the schematic: 7.08906 fF (at most 150) at ss_cold c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_cold c0=4.15e-12 |
| cal | ss_cold | c0=6.0e-12 | cal ss_cold c0=6e-12: clock_delay_ns=29.8, drive_lag_deg=2.2642, tia_lag_deg=45.621, filter_lag_deg=5.7552, readout_lag_deg=54.069, code=65, sat=0, clocks=23, tia_swing_v=1.4032, residual_signed_ff=26.349, residual_ff=26.349, conductance_us=-2.3152, code_static=66, balance_code=66.056, search_error_steps=0.055708, calibration_cpu_s=47.271<br>row cal_tt, met on the schematic: 26.3489 fF (at most 150) at ss_cold c0=6e-12<br>row search_balance, met on the schematic: 0.055708 steps (at most 0.25) at ss_cold c0=6e-12 |
| startup | ff_hot_low |  | startup ff_hot_low: ibias_avg=3.3061e-05, ibias_ua=33.061, t_supply=8.9967e-06, t_bias=8.7451e-06, time_us=-0.25167<br>row startup_current, met on the schematic: 33.06096 uA (at least 5) at ff_hot_low<br>row startup_time, met on the schematic: -0.251675 us (at most 10) at ff_hot_low |
| drive_loop | ff_hot_low |  | drive_loop ff_hot_low: fc_p=1.6929e+08, ph_p=-110.92, above_p_db=-5.7016, t10_p=25.23, pm_p_deg=69.075, fc_p_mhz=169.29, gbw_p_mhz=365.22, fc_n=1.5931e+08, ph_n=-114.4, above_n_db=-7.5556, t10_n=24.973, pm_n_deg=65.601, fc_n_mhz=159.31, gbw_n_mhz=363.4<br>row drive_p_pm, met on the schematic: 69.0754 deg (at least 55) at ff_hot_low<br>row drive_n_pm, met on the schematic: 65.6013 deg (at least 55) at ff_hot_low |
| drive_match | ff_hot_low |  | drive_match ff_hot_low: code_3p0=24, lag_p_3p0_deg=2.6251, lag_n_3p0_deg=2.5249, lag_diff_3p0_deg=0.10027, gain_ratio_change_3p0_pct=0.020305, gain_ratio_5mhz_3p0=1.0654, lag_diff_deg=0.044686..0.10027, gain_ratio_change_pct=0.020305..0.041888, gain_compression_p_3p0_pct=-0.087208, gain_compression_n_3p0_pct=-0.071718, gain_compression_p_pct=0.087208..0.087533, gain_compression_n_pct=0.071718..0.07254, hd2_drv_3p0_mv=0.58173, hd2_drv_n_3p0_mv=0.19315, tia_hd2_3p0_mv=1.4109, tia_hd2_sample_3p0_mv=-0.29843, tia_hd2_mv=1.4109..2.8124, headroom_tail_p_3p0_mv=370.84, headroom_pair_p_3p0_mv=234.84, headroom_tail_n_3p0_mv=547.73, headroom_pair_n_3p0_mv=409.04, code_6p0=112, lag_p_6p0_deg=2.6952, lag_n_6p0_deg=2.6505, lag_diff_6p0_deg=0.044686, gain_ratio_change_6p0_pct=0.041888, gain_ratio_5mhz_6p0=1.0654, gain_compression_p_6p0_pct=-0.087533, gain_compression_n_6p0_pct=-0.07254, hd2_drv_6p0_mv=0.60514 and 7 more<br>drive_match ff_hot_low temp=85 vdd=1.62: code_3p0=24, lag_p_3p0_deg=2.6251, lag_n_3p0_deg=2.5249, lag_diff_3p0_deg=0.10027, gain_ratio_change_3p0_pct=0.020305, gain_ratio_5mhz_3p0=1.0654, lag_diff_deg=0.044686..0.10027, gain_ratio_change_pct=0.020305..0.041888, gain_compression_p_3p0_pct=-0.087208, gain_compression_n_3p0_pct=-0.071718, gain_compression_p_pct=0.087208..0.087533, gain_compression_n_pct=0.071718..0.07254, hd2_drv_3p0_mv=0.58173, hd2_drv_n_3p0_mv=0.19315, tia_hd2_3p0_mv=1.4109, tia_hd2_sample_3p0_mv=-0.29843, tia_hd2_mv=1.4109..2.8124, headroom_tail_p_3p0_mv=370.84, headroom_pair_p_3p0_mv=234.84, headroom_tail_n_3p0_mv=547.73, headroom_pair_n_3p0_mv=409.04, code_6p0=112, lag_p_6p0_deg=2.6952, lag_n_6p0_deg=2.6505, lag_diff_6p0_deg=0.044686, gain_ratio_change_6p0_pct=0.041888, gain_ratio_5mhz_6p0=1.0654, gain_compression_p_6p0_pct=-0.087533, gain_compression_n_6p0_pct=-0.07254, hd2_drv_6p0_mv=0.60514 and 7 more<br>row drive_lag_match, met on the schematic: 0.100266 deg (at most 0.75) at ff_hot_low; 2 values from 0.044686 to 0.10027<br>row drive_gain_match, met on the schematic: 0.0418881 % (at most 0.2) at ff_hot_low; 2 values from 0.020305 to 0.041888<br>row drive_p_compression, met on the schematic: 0.0875326 % (at most 0.2) at ff_hot_low; 2 values from 0.087208 to 0.087533<br>row drive_n_compression, met on the schematic: 0.0725398 % (at most 0.2) at ff_hot_low; 2 values from 0.071718 to 0.07254<br>row harmonic_sample_3p0, met on the schematic: -0.298433 mV (at least -2, at most 2) at ff_hot_low<br>row harmonic_sample_6p0, met on the schematic: -0.397257 mV (at least -2, at most 2) at ff_hot_low<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.100266 deg (at most 0.75) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.044686 to 0.10027<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.0418881 % (at most 0.2) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.020305 to 0.041888<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.0875326 % (at most 0.2) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.087208 to 0.087533<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0725398 % (at most 0.2) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.071718 to 0.07254 |
| array_steps | ff_hot_low |  | array_steps ff_hot_low: cmin_pf=2.0316, cmax_pf=6.1113, lsb_ff=32.124, step_min_ff=31.305, step_max_ff=33.41, step_excess_ff=1.2866, step_error_ff=1.2866, centre_ff=8.5234, centre_ratio=0.26533, ronc_msb_ns=0.097119<br>row array_monotonic, met: 31.30454 fF (at least 1) at ff_hot_low<br>row array_step, met: 1.286584 fF (at most 10) at ff_hot_low |
| tia | ff_hot_low |  | tia ff_hot_low: itia_ma=4.2354, ibias_ua=33.153, zt5_kohm=13.418, lag5_deg=41.196, zt_kohm=9.7063<br>row tia_zt, met on the schematic: 9.70631 kOhm (at least 7.5) at ff_hot_low |
| tia_loop | ff_hot_low |  | tia_loop ff_hot_low: fc=1.8744e+07..2.3286e+07, pm=96.315..96.664, pm_deg=96.315, fc_mhz=18.744, pm_3p0_deg=96.663, fc_3p0_mhz=23.286<br>row tia_pm, met on the schematic: 96.3153 deg (at least 55) at ff_hot_low |
| peakdet_loop | ff_hot_low |  | peakdet_loop ff_hot_low: crossover_hz=1.483e+06..2.1439e+07, phase_deg=-90.398..-71.009, pm_deg=89.602..108.99<br>row peakdet_pm, met on the schematic: 89.60191 deg (at least 45) at ff_hot_low; 2 values from 89.602 to 108.99 |
| peakdet_gain | ff_hot_low |  | peakdet_gain ff_hot_low: det_low_average=0.93003, supply=1.62, det_high_average=0.94236, gain=0.94875, offset_mv=4.282 |
| comparator | ff_hot_low |  | comparator ff_hot_low: supply=1.62, rise_s=6.7346e-10, fall_s=7.4022e-10, idle_a=-2.8554e-06, delay_rise_ns=0.67346, delay_fall_ns=0.74022, delay_ns=0.67346..0.74022, icmp_ua=2.8554, filter_ns=2.058 |
| cal | ff_hot_low | c0=3.0e-12 | cal ff_hot_low c0=3e-12: clock_delay_ns=25.656, drive_lag_deg=1.2803, tia_lag_deg=41.196, filter_lag_deg=3.7044, readout_lag_deg=43.497, code=25, sat=0, clocks=23, tia_swing_v=0.58856, residual_signed_ff=-23.721, residual_ff=23.721, conductance_us=-0.64499, code_static=25, balance_code=25.601, search_error_steps=0, calibration_cpu_s=39.991<br>row cal_tt, met on the schematic: 23.7206 fF (at most 150) at ff_hot_low c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_hot_low c0=3e-12 |
| cal | ff_hot_low | c0=4.15e-12 | cal ff_hot_low c0=4.15e-12: clock_delay_ns=25.663, drive_lag_deg=1.2939, tia_lag_deg=41.196, filter_lag_deg=3.7044, readout_lag_deg=44.549, code=59, sat=0, clocks=23, tia_swing_v=0.77704, residual_signed_ff=-40.031, residual_ff=40.031, conductance_us=-1.1052, code_static=59, balance_code=59.155, search_error_steps=0, calibration_cpu_s=43.539<br>row cal_tt, met on the schematic: 40.0307 fF (at most 150) at ff_hot_low c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_hot_low c0=4.15e-12 |
| cal | ff_hot_low | c0=6.0e-12 | cal ff_hot_low c0=6e-12: clock_delay_ns=25.675, drive_lag_deg=1.3157, tia_lag_deg=41.196, filter_lag_deg=3.7044, readout_lag_deg=46.217, code=113, sat=0, clocks=23, tia_swing_v=1.1946, residual_signed_ff=-41.956, residual_ff=41.956, conductance_us=-2.0353, code_static=113, balance_code=113.16, search_error_steps=0, calibration_cpu_s=45.814<br>row cal_tt, met on the schematic: 41.9557 fF (at most 150) at ff_hot_low c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_hot_low c0=6e-12 |
| startup | ss_passive_low |  | startup ss_passive_low: ibias_avg=2.7089e-05, ibias_ua=27.089, t_supply=9.0005e-06, t_bias=9.0178e-06, time_us=0.017283<br>row startup_current, met on the schematic: 27.08868 uA (at least 5) at ss_passive_low<br>row startup_time, met on the schematic: 0.017283 us (at most 10) at ss_passive_low |
| drive_loop | ss_passive_low |  | drive_loop ss_passive_low: fc_p=1.7294e+08, ph_p=-111.18, above_p_db=-5.8332, t10_p=25.91, pm_p_deg=68.822, fc_p_mhz=172.94, gbw_p_mhz=394.95, fc_n=1.6084e+08, ph_n=-112.97, above_n_db=-7.2661, t10_n=25.744, pm_n_deg=67.029, fc_n_mhz=160.84, gbw_n_mhz=397.15<br>row drive_p_pm, met on the schematic: 68.8219 deg (at least 55) at ss_passive_low<br>row drive_n_pm, met on the schematic: 67.0295 deg (at least 55) at ss_passive_low |
| drive_match | ss_passive_low |  | drive_match ss_passive_low: code_3p0=23, lag_p_3p0_deg=2.4147, lag_n_3p0_deg=2.422, lag_diff_3p0_deg=0.0072787, gain_ratio_change_3p0_pct=0.028517, gain_ratio_5mhz_3p0=1.0745, lag_diff_deg=0.0072787..0.037981, gain_ratio_change_pct=0.028517..0.0453, gain_compression_p_3p0_pct=0.11226, gain_compression_n_3p0_pct=-0.043598, gain_compression_p_pct=0.11226..0.11334, gain_compression_n_pct=0.043598..0.044066, hd2_drv_3p0_mv=1.7802, hd2_drv_n_3p0_mv=0.16625, tia_hd2_3p0_mv=3.4395, tia_hd2_sample_3p0_mv=-2.2387, tia_hd2_mv=3.4395..6.7291, headroom_tail_p_3p0_mv=107.3, headroom_pair_p_3p0_mv=483.56, headroom_tail_n_3p0_mv=272.66, headroom_pair_n_3p0_mv=663.59, code_6p0=110, lag_p_6p0_deg=2.4693, lag_n_6p0_deg=2.5073, lag_diff_6p0_deg=0.037981, gain_ratio_change_6p0_pct=0.0453, gain_ratio_5mhz_6p0=1.0746, gain_compression_p_6p0_pct=0.11334, gain_compression_n_6p0_pct=-0.044066, hd2_drv_6p0_mv=1.7997 and 7 more<br>drive_match ss_passive_low temp=85 vdd=1.62: code_3p0=24, lag_p_3p0_deg=2.3054, lag_n_3p0_deg=2.2534, lag_diff_3p0_deg=0.052056, gain_ratio_change_3p0_pct=0.025111, gain_ratio_5mhz_3p0=1.0721, lag_diff_deg=0.0094166..0.052056, gain_ratio_change_pct=0.025111..0.044697, gain_compression_p_3p0_pct=-0.059776, gain_compression_n_3p0_pct=-0.054181, gain_compression_p_pct=0.059617..0.059776, gain_compression_n_pct=0.054181..0.055103, hd2_drv_3p0_mv=1.0788, hd2_drv_n_3p0_mv=0.096265, tia_hd2_3p0_mv=2.2639, tia_hd2_sample_3p0_mv=-0.64518, tia_hd2_mv=2.2639..4.6069, headroom_tail_p_3p0_mv=198.93, headroom_pair_p_3p0_mv=358.56, headroom_tail_n_3p0_mv=372.49, headroom_pair_n_3p0_mv=537.47, code_6p0=111, lag_p_6p0_deg=2.3646, lag_n_6p0_deg=2.3551, lag_diff_6p0_deg=0.0094166, gain_ratio_change_6p0_pct=0.044697, gain_ratio_5mhz_6p0=1.0721, gain_compression_p_6p0_pct=-0.059617, gain_compression_n_6p0_pct=-0.055103, hd2_drv_6p0_mv=1.0951 and 7 more<br>row drive_lag_match, met on the schematic: 0.0379809 deg (at most 0.75) at ss_passive_low; 2 values from 0.0072787 to 0.037981<br>row drive_gain_match, met on the schematic: 0.0452999 % (at most 0.2) at ss_passive_low; 2 values from 0.028517 to 0.0453<br>row drive_p_compression, met on the schematic: 0.113337 % (at most 0.2) at ss_passive_low; 2 values from 0.11226 to 0.11334<br>row drive_n_compression, met on the schematic: 0.0440655 % (at most 0.2) at ss_passive_low; 2 values from 0.043598 to 0.044066<br>row harmonic_sample_3p0, missed on the schematic: -2.23873 mV (at least -2, at most 2) at ss_passive_low<br>row harmonic_sample_6p0, missed on the schematic: -3.81356 mV (at least -2, at most 2) at ss_passive_low<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.052056 deg (at most 0.75) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.0094166 to 0.052056<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.044697 % (at most 0.2) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.025111 to 0.044697<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.0597758 % (at most 0.2) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.059617 to 0.059776<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0551032 % (at most 0.2) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.054181 to 0.055103<br>signoff sim exited non-zero, for a missed row or a failed run |
| array_steps | ss_passive_low |  | array_steps ss_passive_low: cmin_pf=2.032, cmax_pf=6.1112, lsb_ff=32.12, step_min_ff=31.288, step_max_ff=33.546, step_excess_ff=1.4261, step_error_ff=1.4261, centre_ff=8.5351, centre_ratio=0.26573, ronc_msb_ns=0.18826<br>row array_monotonic, met: 31.28759 fF (at least 1) at ss_passive_low<br>row array_step, met: 1.426075 fF (at most 10) at ss_passive_low |
| tia | ss_passive_low |  | tia ss_passive_low: itia_ma=2.9622, ibias_ua=27.092, zt5_kohm=14.122, lag5_deg=28.791, zt_kohm=11.857<br>row tia_zt, met on the schematic: 11.8573 kOhm (at least 7.5) at ss_passive_low |
| tia_loop | ss_passive_low |  | tia_loop ss_passive_low: fc=3.9225e+07..4.8148e+07, pm=85.098..87.814, pm_deg=85.098, fc_mhz=39.225, pm_3p0_deg=87.814, fc_3p0_mhz=48.148<br>row tia_pm, met on the schematic: 85.0982 deg (at least 55) at ss_passive_low |
| peakdet_loop | ss_passive_low |  | peakdet_loop ss_passive_low: crossover_hz=5.195e+06..2.1381e+07, phase_deg=-101.87..-95.579, pm_deg=78.128..84.421<br>row peakdet_pm, met on the schematic: 78.1283 deg (at least 45) at ss_passive_low; 2 values from 78.128 to 84.421 |
| peakdet_gain | ss_passive_low |  | peakdet_gain ss_passive_low: det_low_average=0.9083, supply=1.62, det_high_average=0.92039, gain=0.92954, offset_mv=-15.103 |
| comparator | ss_passive_low |  | comparator ss_passive_low: supply=1.62, rise_s=9.8248e-10, fall_s=1.0186e-09, idle_a=-2.2274e-06, delay_rise_ns=0.98248, delay_fall_ns=1.0186, delay_ns=0.98248..1.0186, icmp_ua=2.2275, filter_ns=1.9183 |
| cal | ss_passive_low | c0=3.0e-12 | cal ss_passive_low c0=3e-12: clock_delay_ns=18.572, drive_lag_deg=1.185, tia_lag_deg=28.791, filter_lag_deg=3.4529, readout_lag_deg=33.034, code=23, sat=0, clocks=23, tia_swing_v=0.65412, residual_signed_ff=18.031, residual_ff=18.031, conductance_us=-0.63238, code_static=23, balance_code=23.826, search_error_steps=0, calibration_cpu_s=44.856<br>row cal_tt, met on the schematic: 18.0311 fF (at most 150) at ss_passive_low c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_passive_low c0=3e-12 |
| cal | ss_passive_low | c0=4.15e-12 | cal ss_passive_low c0=4.15e-12: clock_delay_ns=18.578, drive_lag_deg=1.1959, tia_lag_deg=28.791, filter_lag_deg=3.4529, readout_lag_deg=33.31, code=57, sat=0, clocks=23, tia_swing_v=0.80289, residual_signed_ff=-7.1915, residual_ff=7.1915, conductance_us=-1.6825, code_static=57, balance_code=57.092, search_error_steps=0, calibration_cpu_s=46.544<br>row cal_tt, met on the schematic: 7.19146 fF (at most 150) at ss_passive_low c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_passive_low c0=4.15e-12 |
| cal | ss_passive_low | c0=6.0e-12 | cal ss_passive_low c0=6e-12: clock_delay_ns=18.588, drive_lag_deg=1.2135, tia_lag_deg=28.791, filter_lag_deg=3.4529, readout_lag_deg=33.757, code=110, sat=0, clocks=23, tia_swing_v=1.4055, residual_signed_ff=10.244, residual_ff=10.244, conductance_us=-3.6772, code_static=110, balance_code=110.62, search_error_steps=0, calibration_cpu_s=45.124<br>row cal_tt, met on the schematic: 10.2442 fF (at most 150) at ss_passive_low c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_passive_low c0=6e-12 |
| startup | ff_passive_high |  | startup ff_passive_high: ibias_avg=2.212e-05, ibias_ua=22.12, t_supply=9.0091e-06, t_bias=7.3639e-06, time_us=-1.6452<br>row startup_current, met on the schematic: 22.11952 uA (at least 5) at ff_passive_high<br>row startup_time, met on the schematic: -1.645226 us (at most 10) at ff_passive_high |
| drive_loop | ff_passive_high |  | drive_loop ff_passive_high: fc_p=1.4118e+08, ph_p=-107.77, above_p_db=-5.8087, t10_p=21.795, pm_p_deg=72.232, fc_p_mhz=141.18, gbw_p_mhz=245.91, fc_n=1.2307e+08, ph_n=-112.81, above_n_db=-7.884, t10_n=21.423, pm_n_deg=67.189, fc_n_mhz=123.07, gbw_n_mhz=241.48<br>row drive_p_pm, met on the schematic: 72.232 deg (at least 55) at ff_passive_high<br>row drive_n_pm, met on the schematic: 67.1885 deg (at least 55) at ff_passive_high |
| drive_match | ff_passive_high |  | drive_match ff_passive_high: code_3p0=1, lag_p_3p0_deg=4.1973, lag_n_3p0_deg=3.9455, lag_diff_3p0_deg=0.25176, gain_ratio_change_3p0_pct=0.022544, gain_ratio_5mhz_3p0=1.0714, lag_diff_deg=0.20338..0.25176, gain_ratio_change_pct=0.022544..0.059236, gain_compression_p_3p0_pct=-0.036138, gain_compression_n_3p0_pct=-0.022973, gain_compression_p_pct=0.035992..0.036138, gain_compression_n_pct=0.022973..0.023504, hd2_drv_3p0_mv=0.53846, hd2_drv_n_3p0_mv=0.12749, tia_hd2_3p0_mv=1.3316, tia_hd2_sample_3p0_mv=0.066652, tia_hd2_mv=1.3316..2.9895, headroom_tail_p_3p0_mv=567.87, headroom_pair_p_3p0_mv=431.46, headroom_tail_n_3p0_mv=752.38, headroom_pair_n_3p0_mv=612.6, code_6p0=66, lag_p_6p0_deg=4.271, lag_n_6p0_deg=4.0677, lag_diff_6p0_deg=0.20338, gain_ratio_change_6p0_pct=0.059236, gain_ratio_5mhz_6p0=1.0715, gain_compression_p_6p0_pct=-0.035992, gain_compression_n_6p0_pct=-0.023504, hd2_drv_6p0_mv=0.54671 and 7 more<br>drive_match ff_passive_high temp=85 vdd=1.62: code_3p0=1, lag_p_3p0_deg=4.6628, lag_n_3p0_deg=4.4832, lag_diff_3p0_deg=0.17956, gain_ratio_change_3p0_pct=0.022757, gain_ratio_5mhz_3p0=1.0698, lag_diff_deg=0.11781..0.17956, gain_ratio_change_pct=0.022757..0.063175, gain_compression_p_3p0_pct=-0.18306, gain_compression_n_3p0_pct=-0.056866, gain_compression_p_pct=0.18306..0.18311, gain_compression_n_pct=0.056866..0.058152, hd2_drv_3p0_mv=1.1983, hd2_drv_n_3p0_mv=0.21767, tia_hd2_3p0_mv=2.6177, tia_hd2_sample_3p0_mv=-0.61502, tia_hd2_mv=2.6177..5.4539, headroom_tail_p_3p0_mv=401.7, headroom_pair_p_3p0_mv=258.61, headroom_tail_n_3p0_mv=581.66, headroom_pair_n_3p0_mv=432.36, code_6p0=66, lag_p_6p0_deg=4.7572, lag_n_6p0_deg=4.6394, lag_diff_6p0_deg=0.11781, gain_ratio_change_6p0_pct=0.063175, gain_ratio_5mhz_6p0=1.07, gain_compression_p_6p0_pct=-0.18311, gain_compression_n_6p0_pct=-0.058152, hd2_drv_6p0_mv=1.2207 and 7 more<br>row drive_lag_match, met on the schematic: 0.251762 deg (at most 0.75) at ff_passive_high; 2 values from 0.20338 to 0.25176<br>row drive_gain_match, met on the schematic: 0.0592364 % (at most 0.2) at ff_passive_high; 2 values from 0.022544 to 0.059236<br>row drive_p_compression, met on the schematic: 0.0361384 % (at most 0.2) at ff_passive_high; 2 values from 0.035992 to 0.036138<br>row drive_n_compression, met on the schematic: 0.023504 % (at most 0.2) at ff_passive_high; 2 values from 0.022973 to 0.023504<br>row harmonic_sample_3p0, met on the schematic: 0.0666515 mV (at least -2, at most 2) at ff_passive_high<br>row harmonic_sample_6p0, met on the schematic: 0.404164 mV (at least -2, at most 2) at ff_passive_high<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.179561 deg (at most 0.75) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.11781 to 0.17956<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.0631752 % (at most 0.2) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.022757 to 0.063175<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.183109 % (at most 0.2) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.18306 to 0.18311<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0581521 % (at most 0.2) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.056866 to 0.058152 |
| array_steps | ff_passive_high |  | array_steps ff_passive_high: cmin_pf=2.7293, cmax_pf=8.211, lsb_ff=43.163, step_min_ff=42.266, step_max_ff=44.693, step_excess_ff=1.5304, step_error_ff=1.5304, centre_ff=12.277, centre_ratio=0.28443, ronc_msb_ns=0.0817<br>row array_monotonic, met: 42.26579 fF (at least 1) at ff_passive_high<br>row array_step, met: 1.530352 fF (at most 10) at ff_passive_high |
| tia | ff_passive_high |  | tia ff_passive_high: itia_ma=3.1216, ibias_ua=22.147, zt5_kohm=16.88, lag5_deg=47.868, zt_kohm=11.117<br>row tia_zt, met on the schematic: 11.1165 kOhm (at least 7.5) at ff_passive_high |
| tia_loop | ff_passive_high |  | tia_loop ff_passive_high: fc=2.8615e+07..3.437e+07, pm=93.336..95.772, pm_deg=93.336, fc_mhz=28.615, pm_3p0_deg=95.772, fc_3p0_mhz=34.37<br>row tia_pm, met on the schematic: 93.3358 deg (at least 55) at ff_passive_high |
| peakdet_loop | ff_passive_high |  | peakdet_loop ff_passive_high: crossover_hz=9.3378e+05..2.3552e+07, phase_deg=-91.555..-68.47, pm_deg=88.445..111.53<br>row peakdet_pm, met on the schematic: 88.44452 deg (at least 45) at ff_passive_high; 2 values from 88.445 to 111.53 |
| peakdet_gain | ff_passive_high |  | peakdet_gain ff_passive_high: det_low_average=1.0959, supply=1.98, det_high_average=1.1057, gain=0.75262, offset_mv=14.071 |
| comparator | ff_passive_high |  | comparator ff_passive_high: supply=1.98, rise_s=4.6659e-10, fall_s=4.9202e-10, idle_a=-3.9543e-06, delay_rise_ns=0.46659, delay_fall_ns=0.49202, delay_ns=0.46659..0.49202, icmp_ua=3.9543, filter_ns=3.4233 |
| cal | ff_passive_high | c0=3.0e-12 | cal ff_passive_high c0=3e-12: clock_delay_ns=31.166, drive_lag_deg=2.069, tia_lag_deg=47.868, filter_lag_deg=6.1619, readout_lag_deg=54.84, code=2, sat=0, clocks=23, tia_swing_v=1.4466, residual_signed_ff=-22.746, residual_ff=22.746, conductance_us=0.22374, code_static=2, balance_code=2.1918, search_error_steps=0, calibration_cpu_s=53.181<br>row cal_tt, met on the schematic: 22.7464 fF (at most 150) at ff_passive_high c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_passive_high c0=3e-12 |
| cal | ff_passive_high | c0=4.15e-12 | cal ff_passive_high c0=4.15e-12: clock_delay_ns=31.174, drive_lag_deg=2.0836, tia_lag_deg=47.868, filter_lag_deg=6.1619, readout_lag_deg=55.339, code=27, sat=0, clocks=23, tia_swing_v=0.96202, residual_signed_ff=-30.746, residual_ff=30.746, conductance_us=0.13272, code_static=27, balance_code=27.035, search_error_steps=0, calibration_cpu_s=48.452<br>row cal_tt, met on the schematic: 30.7462 fF (at most 150) at ff_passive_high c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_passive_high c0=4.15e-12 |
| cal | ff_passive_high | c0=6.0e-12 | cal ff_passive_high c0=6e-12: clock_delay_ns=31.187, drive_lag_deg=2.1072, tia_lag_deg=47.868, filter_lag_deg=6.1619, readout_lag_deg=56.144, code=66, sat=0, clocks=23, tia_swing_v=1.4934, residual_signed_ff=11.531, residual_ff=11.531, conductance_us=-0.15995, code_static=66, balance_code=66.979, search_error_steps=0, calibration_cpu_s=52.883<br>row cal_tt, met on the schematic: 11.5314 fF (at most 150) at ff_passive_high c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_passive_high c0=6e-12 |
