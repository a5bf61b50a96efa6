# Range crossings

Written by `make crossings` (bench/sweeps.tcl) on 2026-12-20 at commit f78bd4c, from `signoff sim bench/crossings.toml` on the schematics of every block but the array, whose extracted layout is simulated where signoff/readout.toml names it. Each line is the bench's output as signoff printed it. The corners are ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot_low (ff, 1.62 V, 85 C, res and cap low), ss_passive_low (ss, 1.62 V, 0 C, res and cap low) and ff_passive_high (ff, 1.98 V, 85 C, res and cap high).

| Bench | Corner | Condition | Printed |
|---|---|---|---|
| startup | ss_cold |  | startup ss_cold: ibias_avg=1.7141e-05, t_supply=8.991e-06, t_bias=8.6275e-06, ibias_ua=17.141, time_us=-0.36355<br>row startup_current, met on the schematic: 17.14065 uA (at least 5) at ss_cold<br>row startup_time, met on the schematic: -0.363553 us (at most 10) at ss_cold |
| drive_loop | ss_cold |  | drive_loop ss_cold: fc_p=1.1407e+08, ph_p=-103.54, above_p_db=-5.3573, t10_p=21.102, pm_p_deg=76.461, fc_p_mhz=114.07, gbw_p_mhz=227.06, fc_n=1.0395e+08, ph_n=-110.01, above_n_db=-6.4429, t10_n=20.919, pm_n_deg=69.994, fc_n_mhz=103.95, gbw_n_mhz=227.88<br>row drive_p_pm, met on the schematic: 76.4614 deg (at least 55) at ss_cold<br>row drive_n_pm, met on the schematic: 69.9941 deg (at least 55) at ss_cold |
| drive_match | ss_cold |  | drive_match ss_cold: code_3p0=3, lag_p_3p0_deg=4.5286, lag_n_3p0_deg=4.3469, lag_diff_3p0_deg=0.18166, gain_ratio_change_3p0_pct=0.070883, gain_ratio_5mhz_3p0=1.0487, lag_diff_deg=0.13872..0.18166, gain_ratio_change_pct=0.070883..0.10699, gain_compression_p_3p0_pct=0.0055927, gain_compression_n_3p0_pct=-0.027654, gain_compression_p_pct=0.0055927..0.0068194, gain_compression_n_pct=0.027654..0.028268, hd2_drv_3p0_mv=1.0871, hd2_drv_n_3p0_mv=0.18586, tia_hd2_3p0_mv=2.2745, tia_hd2_sample_3p0_mv=-0.56447, tia_hd2_mv=2.2745..5.1136, headroom_tail_p_3p0_mv=121.11, headroom_pair_p_3p0_mv=496.5, headroom_tail_n_3p0_mv=298.42, headroom_pair_n_3p0_mv=677.35, code_6p0=69, lag_p_6p0_deg=4.6023, lag_n_6p0_deg=4.4635, lag_diff_6p0_deg=0.13872, gain_ratio_change_6p0_pct=0.10699, gain_ratio_5mhz_6p0=1.0488, gain_compression_p_6p0_pct=0.0068194, gain_compression_n_6p0_pct=-0.028268, hd2_drv_6p0_mv=1.1234 and 7 more<br>drive_match ss_cold temp=85 vdd=1.62: code_3p0=3, lag_p_3p0_deg=4.2423, lag_n_3p0_deg=3.9893, lag_diff_3p0_deg=0.25298, gain_ratio_change_3p0_pct=0.062125, gain_ratio_5mhz_3p0=1.0471, lag_diff_deg=0.19813..0.25298, gain_ratio_change_pct=0.062125..0.1026, gain_compression_p_3p0_pct=-0.097496, gain_compression_n_3p0_pct=-0.034887, gain_compression_p_pct=0.097241..0.097496, gain_compression_n_pct=0.034887..0.036449, hd2_drv_3p0_mv=0.96732, hd2_drv_n_3p0_mv=0.13229, tia_hd2_3p0_mv=2.1491, tia_hd2_sample_3p0_mv=-0.16972, tia_hd2_mv=2.1491..4.8592, headroom_tail_p_3p0_mv=224.7, headroom_pair_p_3p0_mv=384.69, headroom_tail_n_3p0_mv=406.26, headroom_pair_n_3p0_mv=564.74, code_6p0=69, lag_p_6p0_deg=4.3218, lag_n_6p0_deg=4.1237, lag_diff_6p0_deg=0.19813, gain_ratio_change_6p0_pct=0.1026, gain_ratio_5mhz_6p0=1.0472, gain_compression_p_6p0_pct=-0.097241, gain_compression_n_6p0_pct=-0.036449, hd2_drv_6p0_mv=0.98722 and 7 more<br>row drive_lag_match, met on the schematic: 0.181661 deg (at most 0.75) at ss_cold; 2 values from 0.13872 to 0.18166<br>row drive_gain_match, met on the schematic: 0.106991 % (at most 0.2) at ss_cold; 2 values from 0.070883 to 0.10699<br>row drive_p_compression, met on the schematic: 0.00681942 % (at most 0.2) at ss_cold; 2 values from 0.0055927 to 0.0068194<br>row drive_n_compression, met on the schematic: 0.0282679 % (at most 0.2) at ss_cold; 2 values from 0.027654 to 0.028268<br>row harmonic_sample_3p0, met on the schematic: -0.564467 mV (at least -2, at most 2) at ss_cold<br>row harmonic_sample_6p0, met on the schematic: -0.200114 mV (at least -2, at most 2) at ss_cold<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.252981 deg (at most 0.75) at ss_cold temp=85 vdd=1.62; 2 values from 0.19813 to 0.25298<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.102596 % (at most 0.2) at ss_cold temp=85 vdd=1.62; 2 values from 0.062125 to 0.1026<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.0974964 % (at most 0.2) at ss_cold temp=85 vdd=1.62; 2 values from 0.097241 to 0.097496<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0364493 % (at most 0.2) at ss_cold temp=85 vdd=1.62; 2 values from 0.034887 to 0.036449 |
| array_steps | ss_cold |  | array_steps ss_cold: cmin_pf=2.733, cmax_pf=8.2112, lsb_ff=43.136, step_min_ff=38.986, step_max_ff=47.118, step_excess_ff=3.9824, step_error_ff=4.1496, centre_ff=12.319, centre_ratio=0.2856, ronc_msb_ns=0.18262<br>row array_monotonic, met: 38.98594 fF (at least 1) at ss_cold<br>row array_step, met: 3.982422 fF (at most 10) at ss_cold |
| tia | ss_cold |  | tia ss_cold: itia_ma=1.9336, ibias_ua=17.157, zt5_kohm=16.741, lag5_deg=45.62, zt_kohm=11.435<br>row tia_zt, met on the schematic: 11.4349 kOhm (at least 7.5) at ss_cold |
| tia_loop | ss_cold |  | tia_loop ss_cold: fc=2.5905e+07..3.0912e+07, pm=87.798..90.544, pm_deg=87.798, fc_mhz=25.905, pm_3p0_deg=90.544, fc_3p0_mhz=30.912<br>row tia_pm, met on the schematic: 87.798 deg (at least 55) at ss_cold |
| peakdet_loop | ss_cold |  | peakdet_loop ss_cold: crossover_hz=4.1241e+06..2.4288e+07, phase_deg=-99.266..-94.647, pm_deg=80.734..85.353<br>row peakdet_pm, met on the schematic: 80.73442 deg (at least 45) at ss_cold; 2 values from 80.734 to 85.353 |
| peakdet_gain | ss_cold |  | peakdet_gain ss_cold: det_low_average=0.88479, supply=1.62, det_high_average=0.89434, gain=0.7346, offset_mv=-14.83 |
| comparator | ss_cold |  | comparator ss_cold: supply=1.62, rise_s=9.6921e-10, fall_s=1.0049e-09, idle_a=-2.2274e-06, delay_rise_ns=0.96921, delay_fall_ns=1.0049, delay_ns=0.96921..1.0049, icmp_ua=2.2274, filter_ns=3.1974 |
| cal | ss_cold | c0=3.0e-12 | cal ss_cold c0=3e-12: clock_delay_ns=29.785, drive_lag_deg=2.2381, tia_lag_deg=45.62, filter_lag_deg=5.7552, readout_lag_deg=52.733, code=3, sat=0, clocks=23, tia_swing_v=1.3198, residual_signed_ff=-7.8004, residual_ff=7.8004, conductance_us=1.0523, code_static=3, balance_code=3.2851, search_error_steps=0, calibration_cpu_s=50.766<br>row cal_tt, met on the schematic: 7.80041 fF (at most 150) at ss_cold c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_cold c0=3e-12 |
| cal | ss_cold | c0=4.15e-12 | cal ss_cold c0=4.15e-12: clock_delay_ns=29.793, drive_lag_deg=2.2527, tia_lag_deg=45.62, filter_lag_deg=5.7552, readout_lag_deg=53.201, code=28, sat=0, clocks=23, tia_swing_v=0.85981, residual_signed_ff=7.7492, residual_ff=7.7492, conductance_us=0.58456, code_static=28, balance_code=28.661, search_error_steps=0, calibration_cpu_s=44.46<br>row cal_tt, met on the schematic: 7.74923 fF (at most 150) at ss_cold c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_cold c0=4.15e-12 |
| cal | ss_cold | c0=6.0e-12 | cal ss_cold c0=6e-12: clock_delay_ns=29.807, drive_lag_deg=2.2766, tia_lag_deg=45.62, filter_lag_deg=5.7552, readout_lag_deg=53.96, code=69, sat=0, clocks=23, tia_swing_v=1.4328, residual_signed_ff=-6.2755, residual_ff=6.2755, conductance_us=-0.18292, code_static=69, balance_code=69.463, search_error_steps=0, calibration_cpu_s=47.46<br>row cal_tt, met on the schematic: 6.27554 fF (at most 150) at ss_cold c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_cold c0=6e-12 |
| startup | ff_hot_low |  | startup ff_hot_low: ibias_avg=3.3061e-05, t_supply=8.9967e-06, t_bias=8.7449e-06, ibias_ua=33.061, time_us=-0.25177<br>row startup_current, met on the schematic: 33.06105 uA (at least 5) at ff_hot_low<br>row startup_time, met on the schematic: -0.251766 us (at most 10) at ff_hot_low |
| drive_loop | ff_hot_low |  | drive_loop ff_hot_low: fc_p=1.6906e+08, ph_p=-110.96, above_p_db=-5.6189, t10_p=25.23, pm_p_deg=69.044, fc_p_mhz=169.06, gbw_p_mhz=365.22, fc_n=1.5972e+08, ph_n=-117.15, above_n_db=-7.8166, t10_n=25.118, pm_n_deg=62.849, fc_n_mhz=159.72, gbw_n_mhz=369.53<br>row drive_p_pm, met on the schematic: 69.0436 deg (at least 55) at ff_hot_low<br>row drive_n_pm, met on the schematic: 62.8485 deg (at least 55) at ff_hot_low |
| drive_match | ff_hot_low |  | drive_match ff_hot_low: code_3p0=26, lag_p_3p0_deg=2.6251, lag_n_3p0_deg=2.4618, lag_diff_3p0_deg=0.16337, gain_ratio_change_3p0_pct=0.033612, gain_ratio_5mhz_3p0=1.0382, lag_diff_deg=0.10894..0.16337, gain_ratio_change_pct=0.033612..0.055469, gain_compression_p_3p0_pct=-0.092566, gain_compression_n_3p0_pct=-0.060444, gain_compression_p_pct=0.092566..0.092911, gain_compression_n_pct=0.060444..0.061252, hd2_drv_3p0_mv=0.61206, hd2_drv_n_3p0_mv=0.20348, tia_hd2_3p0_mv=1.5038, tia_hd2_sample_3p0_mv=-0.32247, tia_hd2_mv=1.5038..2.9905, headroom_tail_p_3p0_mv=368.23, headroom_pair_p_3p0_mv=232.44, headroom_tail_n_3p0_mv=548.15, headroom_pair_n_3p0_mv=409.5, code_6p0=116, lag_p_6p0_deg=2.6952, lag_n_6p0_deg=2.5862, lag_diff_6p0_deg=0.10894, gain_ratio_change_6p0_pct=0.055469, gain_ratio_5mhz_6p0=1.0382, gain_compression_p_6p0_pct=-0.092911, gain_compression_n_6p0_pct=-0.061252, hd2_drv_6p0_mv=0.63633 and 7 more<br>drive_match ff_hot_low temp=85 vdd=1.62: code_3p0=26, lag_p_3p0_deg=2.6251, lag_n_3p0_deg=2.4618, lag_diff_3p0_deg=0.16337, gain_ratio_change_3p0_pct=0.033612, gain_ratio_5mhz_3p0=1.0382, lag_diff_deg=0.10894..0.16337, gain_ratio_change_pct=0.033612..0.055469, gain_compression_p_3p0_pct=-0.092566, gain_compression_n_3p0_pct=-0.060444, gain_compression_p_pct=0.092566..0.092911, gain_compression_n_pct=0.060444..0.061252, hd2_drv_3p0_mv=0.61206, hd2_drv_n_3p0_mv=0.20348, tia_hd2_3p0_mv=1.5038, tia_hd2_sample_3p0_mv=-0.32247, tia_hd2_mv=1.5038..2.9905, headroom_tail_p_3p0_mv=368.23, headroom_pair_p_3p0_mv=232.44, headroom_tail_n_3p0_mv=548.15, headroom_pair_n_3p0_mv=409.5, code_6p0=116, lag_p_6p0_deg=2.6952, lag_n_6p0_deg=2.5862, lag_diff_6p0_deg=0.10894, gain_ratio_change_6p0_pct=0.055469, gain_ratio_5mhz_6p0=1.0382, gain_compression_p_6p0_pct=-0.092911, gain_compression_n_6p0_pct=-0.061252, hd2_drv_6p0_mv=0.63633 and 7 more<br>row drive_lag_match, met on the schematic: 0.16337 deg (at most 0.75) at ff_hot_low; 2 values from 0.10894 to 0.16337<br>row drive_gain_match, met on the schematic: 0.055469 % (at most 0.2) at ff_hot_low; 2 values from 0.033612 to 0.055469<br>row drive_p_compression, met on the schematic: 0.0929107 % (at most 0.2) at ff_hot_low; 2 values from 0.092566 to 0.092911<br>row drive_n_compression, met on the schematic: 0.0612521 % (at most 0.2) at ff_hot_low; 2 values from 0.060444 to 0.061252<br>row harmonic_sample_3p0, met on the schematic: -0.322468 mV (at least -2, at most 2) at ff_hot_low<br>row harmonic_sample_6p0, met on the schematic: -0.530277 mV (at least -2, at most 2) at ff_hot_low<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.16337 deg (at most 0.75) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.10894 to 0.16337<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.055469 % (at most 0.2) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.033612 to 0.055469<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.0929107 % (at most 0.2) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.092566 to 0.092911<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0612521 % (at most 0.2) at ff_hot_low temp=85 vdd=1.62; 2 values from 0.060444 to 0.061252 |
| array_steps | ff_hot_low |  | array_steps ff_hot_low: cmin_pf=2.0337, cmax_pf=6.1115, lsb_ff=32.109, step_min_ff=29.656, step_max_ff=34.674, step_excess_ff=2.5649, step_error_ff=2.5649, centre_ff=8.5264, centre_ratio=0.26554, ronc_msb_ns=0.10558<br>row array_monotonic, met: 29.6557 fF (at least 1) at ff_hot_low<br>row array_step, met: 2.564904 fF (at most 10) at ff_hot_low |
| tia | ff_hot_low |  | tia ff_hot_low: itia_ma=4.2353, ibias_ua=33.153, zt5_kohm=13.418, lag5_deg=41.194, zt_kohm=9.7068<br>row tia_zt, met on the schematic: 9.70678 kOhm (at least 7.5) at ff_hot_low |
| tia_loop | ff_hot_low |  | tia_loop ff_hot_low: fc=1.8746e+07..2.3288e+07, pm=96.312..96.66, pm_deg=96.312, fc_mhz=18.746, pm_3p0_deg=96.66, fc_3p0_mhz=23.288<br>row tia_pm, met on the schematic: 96.3118 deg (at least 55) at ff_hot_low |
| peakdet_loop | ff_hot_low |  | peakdet_loop ff_hot_low: crossover_hz=1.4761e+06..2.143e+07, phase_deg=-90.396..-71.033, pm_deg=89.604..108.97<br>row peakdet_pm, met on the schematic: 89.60437 deg (at least 45) at ff_hot_low; 2 values from 89.604 to 108.97 |
| peakdet_gain | ff_hot_low |  | peakdet_gain ff_hot_low: det_low_average=0.93006, supply=1.62, det_high_average=0.9424, gain=0.94871, offset_mv=4.3217 |
| comparator | ff_hot_low |  | comparator ff_hot_low: supply=1.62, rise_s=6.7346e-10, fall_s=7.4022e-10, idle_a=-2.8554e-06, delay_rise_ns=0.67346, delay_fall_ns=0.74022, delay_ns=0.67346..0.74022, icmp_ua=2.8554, filter_ns=2.058 |
| cal | ff_hot_low | c0=3.0e-12 | cal ff_hot_low c0=3e-12: clock_delay_ns=25.659, drive_lag_deg=1.2869, tia_lag_deg=41.194, filter_lag_deg=3.7044, readout_lag_deg=43.474, code=27, sat=0, clocks=23, tia_swing_v=0.55274, residual_signed_ff=-13.344, residual_ff=13.344, conductance_us=-0.25702, code_static=27, balance_code=27.919, search_error_steps=0, calibration_cpu_s=46.892<br>row cal_tt, met on the schematic: 13.3437 fF (at most 150) at ff_hot_low c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_hot_low c0=3e-12 |
| cal | ff_hot_low | c0=4.15e-12 | cal ff_hot_low c0=4.15e-12: clock_delay_ns=25.666, drive_lag_deg=1.3005, tia_lag_deg=41.194, filter_lag_deg=3.7044, readout_lag_deg=44.526, code=62, sat=0, clocks=23, tia_swing_v=0.805, residual_signed_ff=-33.02, residual_ff=33.02, conductance_us=-0.76314, code_static=62, balance_code=62.361, search_error_steps=0, calibration_cpu_s=47.633<br>row cal_tt, met on the schematic: 33.0201 fF (at most 150) at ff_hot_low c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_hot_low c0=4.15e-12 |
| cal | ff_hot_low | c0=6.0e-12 | cal ff_hot_low c0=6e-12: clock_delay_ns=25.678, drive_lag_deg=1.3223, tia_lag_deg=41.194, filter_lag_deg=3.7044, readout_lag_deg=46.194, code=117, sat=0, clocks=23, tia_swing_v=1.2101, residual_signed_ff=-21.403, residual_ff=21.403, conductance_us=-1.4006, code_static=117, balance_code=117.77, search_error_steps=0, calibration_cpu_s=48.328<br>row cal_tt, met on the schematic: 21.403 fF (at most 150) at ff_hot_low c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_hot_low c0=6e-12 |
| startup | ss_passive_low |  | startup ss_passive_low: ibias_avg=2.7061e-05, t_supply=8.9825e-06, t_bias=9.0139e-06, ibias_ua=27.061, time_us=0.031341<br>row startup_current, met on the schematic: 27.06106 uA (at least 5) at ss_passive_low<br>row startup_time, met on the schematic: 0.031341 us (at most 10) at ss_passive_low |
| drive_loop | ss_passive_low |  | drive_loop ss_passive_low: fc_p=1.7302e+08, ph_p=-111.28, above_p_db=-5.85, t10_p=25.911, pm_p_deg=68.721, fc_p_mhz=173.01, gbw_p_mhz=394.96, fc_n=1.628e+08, ph_n=-115.67, above_n_db=-7.4022, t10_n=25.88, pm_n_deg=64.327, fc_n_mhz=162.8, gbw_n_mhz=403.43<br>row drive_p_pm, met on the schematic: 68.7208 deg (at least 55) at ss_passive_low<br>row drive_n_pm, met on the schematic: 64.3271 deg (at least 55) at ss_passive_low |
| drive_match | ss_passive_low |  | drive_match ss_passive_low: code_3p0=26, lag_p_3p0_deg=2.4148, lag_n_3p0_deg=2.3506, lag_diff_3p0_deg=0.064139, gain_ratio_change_3p0_pct=0.037839, gain_ratio_5mhz_3p0=1.0467, lag_diff_deg=0.040472..0.064139, gain_ratio_change_pct=0.037839..0.053403, gain_compression_p_3p0_pct=0.11745, gain_compression_n_3p0_pct=-0.032178, gain_compression_p_pct=0.11745..0.11861, gain_compression_n_pct=0.032178..0.032714, hd2_drv_3p0_mv=1.8773, hd2_drv_n_3p0_mv=0.10902, tia_hd2_3p0_mv=3.6863, tia_hd2_sample_3p0_mv=-2.422, tia_hd2_mv=3.6863..7.3836, headroom_tail_p_3p0_mv=105.09, headroom_pair_p_3p0_mv=480.61, headroom_tail_n_3p0_mv=273.01, headroom_pair_n_3p0_mv=664.01, code_6p0=115, lag_p_6p0_deg=2.4693, lag_n_6p0_deg=2.4288, lag_diff_6p0_deg=0.040472, gain_ratio_change_6p0_pct=0.053403, gain_ratio_5mhz_6p0=1.0467, gain_compression_p_6p0_pct=0.11861, gain_compression_n_6p0_pct=-0.032714, hd2_drv_6p0_mv=1.8982 and 7 more<br>drive_match ss_passive_low temp=85 vdd=1.62: code_3p0=26, lag_p_3p0_deg=2.3054, lag_n_3p0_deg=2.1904, lag_diff_3p0_deg=0.11499, gain_ratio_change_3p0_pct=0.035037, gain_ratio_5mhz_3p0=1.0444, lag_diff_deg=0.079406..0.11499, gain_ratio_change_pct=0.035037..0.053097, gain_compression_p_3p0_pct=-0.062052, gain_compression_n_3p0_pct=-0.044591, gain_compression_p_pct=0.061883..0.062052, gain_compression_n_pct=0.044591..0.045513, hd2_drv_3p0_mv=1.1321, hd2_drv_n_3p0_mv=0.083733, tia_hd2_3p0_mv=2.4103, tia_hd2_sample_3p0_mv=-0.69193, tia_hd2_mv=2.4103..4.9499, headroom_tail_p_3p0_mv=196.39, headroom_pair_p_3p0_mv=355.8, headroom_tail_n_3p0_mv=372.87, headroom_pair_n_3p0_mv=537.89, code_6p0=115, lag_p_6p0_deg=2.3645, lag_n_6p0_deg=2.2851, lag_diff_6p0_deg=0.079406, gain_ratio_change_6p0_pct=0.053097, gain_ratio_5mhz_6p0=1.0443, gain_compression_p_6p0_pct=-0.061883, gain_compression_n_6p0_pct=-0.045513, hd2_drv_6p0_mv=1.1491 and 7 more<br>row drive_lag_match, met on the schematic: 0.0641389 deg (at most 0.75) at ss_passive_low; 2 values from 0.040472 to 0.064139<br>row drive_gain_match, met on the schematic: 0.0534029 % (at most 0.2) at ss_passive_low; 2 values from 0.037839 to 0.053403<br>row drive_p_compression, met on the schematic: 0.118609 % (at most 0.2) at ss_passive_low; 2 values from 0.11745 to 0.11861<br>row drive_n_compression, met on the schematic: 0.0327141 % (at most 0.2) at ss_passive_low; 2 values from 0.032178 to 0.032714<br>row harmonic_sample_3p0, missed on the schematic: -2.42203 mV (at least -2, at most 2) at ss_passive_low<br>row harmonic_sample_6p0, missed on the schematic: -4.29159 mV (at least -2, at most 2) at ss_passive_low<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.114988 deg (at most 0.75) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.079406 to 0.11499<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.0530972 % (at most 0.2) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.035037 to 0.053097<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.0620519 % (at most 0.2) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.061883 to 0.062052<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.045513 % (at most 0.2) at ss_passive_low temp=85 vdd=1.62; 2 values from 0.044591 to 0.045513<br>signoff sim exited non-zero, for a missed row or a failed run |
| array_steps | ss_passive_low |  | array_steps ss_passive_low: cmin_pf=2.0342, cmax_pf=6.1115, lsb_ff=32.104, step_min_ff=29.065, step_max_ff=35.028, step_excess_ff=2.924, step_error_ff=3.0397, centre_ff=8.5521, centre_ratio=0.26638, ronc_msb_ns=0.15992<br>row array_monotonic, met: 29.06468 fF (at least 1) at ss_passive_low<br>row array_step, met: 2.924038 fF (at most 10) at ss_passive_low |
| tia | ss_passive_low |  | tia ss_passive_low: itia_ma=2.9623, ibias_ua=27.092, zt5_kohm=14.122, lag5_deg=28.791, zt_kohm=11.858<br>row tia_zt, met on the schematic: 11.858 kOhm (at least 7.5) at ss_passive_low |
| tia_loop | ss_passive_low |  | tia_loop ss_passive_low: fc=3.9224e+07..4.8141e+07, pm=85.02..87.69, pm_deg=85.02, fc_mhz=39.224, pm_3p0_deg=87.69, fc_3p0_mhz=48.141<br>row tia_pm, met on the schematic: 85.0204 deg (at least 55) at ss_passive_low |
| peakdet_loop | ss_passive_low |  | peakdet_loop ss_passive_low: crossover_hz=5.2034e+06..2.1388e+07, phase_deg=-101.86..-95.578, pm_deg=78.135..84.422<br>row peakdet_pm, met on the schematic: 78.1354 deg (at least 45) at ss_passive_low; 2 values from 78.135 to 84.422 |
| peakdet_gain | ss_passive_low |  | peakdet_gain ss_passive_low: det_low_average=0.90828, supply=1.62, det_high_average=0.92037, gain=0.92964, offset_mv=-15.135 |
| comparator | ss_passive_low |  | comparator ss_passive_low: supply=1.62, rise_s=9.8248e-10, fall_s=1.0186e-09, idle_a=-2.2274e-06, delay_rise_ns=0.98248, delay_fall_ns=1.0186, delay_ns=0.98248..1.0186, icmp_ua=2.2275, filter_ns=1.9183 |
| cal | ss_passive_low | c0=3.0e-12 | cal ss_passive_low c0=3e-12: clock_delay_ns=18.576, drive_lag_deg=1.1922, tia_lag_deg=28.791, filter_lag_deg=3.4529, readout_lag_deg=32.966, code=26, sat=0, clocks=23, tia_swing_v=0.61679, residual_signed_ff=-8.1022, residual_ff=8.1022, conductance_us=0.4229, code_static=26, balance_code=26.126, search_error_steps=0, calibration_cpu_s=81.824<br>row cal_tt, met on the schematic: 8.10223 fF (at most 150) at ss_passive_low c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_passive_low c0=3e-12 |
| cal | ss_passive_low | c0=4.15e-12 | cal ss_passive_low c0=4.15e-12: clock_delay_ns=18.582, drive_lag_deg=1.203, tia_lag_deg=28.791, filter_lag_deg=3.4529, readout_lag_deg=33.242, code=60, sat=0, clocks=23, tia_swing_v=0.8378, residual_signed_ff=-1.4203, residual_ff=1.4203, conductance_us=-0.92791, code_static=60, balance_code=60.292, search_error_steps=0, calibration_cpu_s=83.727<br>row cal_tt, met on the schematic: 1.42028 fF (at most 150) at ss_passive_low c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_passive_low c0=4.15e-12 |
| cal | ss_passive_low | c0=6.0e-12 | cal ss_passive_low c0=6e-12: clock_delay_ns=18.592, drive_lag_deg=1.2207, tia_lag_deg=28.791, filter_lag_deg=3.4529, readout_lag_deg=33.688, code=115, sat=0, clocks=23, tia_swing_v=1.4283, residual_signed_ff=-4.3415, residual_ff=4.3415, conductance_us=-2.4458, code_static=115, balance_code=115.24, search_error_steps=0, calibration_cpu_s=91.443<br>row cal_tt, met on the schematic: 4.34152 fF (at most 150) at ss_passive_low c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ss_passive_low c0=6e-12 |
| startup | ff_passive_high |  | startup ff_passive_high: ibias_avg=2.212e-05, t_supply=9.0091e-06, t_bias=7.3642e-06, ibias_ua=22.12, time_us=-1.6449<br>row startup_current, met on the schematic: 22.11953 uA (at least 5) at ff_passive_high<br>row startup_time, met on the schematic: -1.644897 us (at most 10) at ff_passive_high |
| drive_loop | ff_passive_high |  | drive_loop ff_passive_high: fc_p=1.4099e+08, ph_p=-107.82, above_p_db=-5.7267, t10_p=21.795, pm_p_deg=72.185, fc_p_mhz=140.99, gbw_p_mhz=245.91, fc_n=1.2383e+08, ph_n=-115.52, above_n_db=-8.108, t10_n=21.554, pm_n_deg=64.48, fc_n_mhz=123.83, gbw_n_mhz=245.16<br>row drive_p_pm, met on the schematic: 72.1846 deg (at least 55) at ff_passive_high<br>row drive_n_pm, met on the schematic: 64.4802 deg (at least 55) at ff_passive_high |
| drive_match | ff_passive_high |  | drive_match ff_passive_high: code_3p0=3, lag_p_3p0_deg=4.1973, lag_n_3p0_deg=3.8344, lag_diff_3p0_deg=0.36281, gain_ratio_change_3p0_pct=0.05, gain_ratio_5mhz_3p0=1.0435, lag_diff_deg=0.30831..0.36281, gain_ratio_change_pct=0.05..0.091969, gain_compression_p_3p0_pct=-0.037091, gain_compression_n_3p0_pct=-0.018104, gain_compression_p_pct=0.036942..0.037091, gain_compression_n_pct=0.018104..0.018636, hd2_drv_3p0_mv=0.55095, hd2_drv_n_3p0_mv=0.11275, tia_hd2_3p0_mv=1.3769, tia_hd2_sample_3p0_mv=0.0050241, tia_hd2_mv=1.3769..3.0347, headroom_tail_p_3p0_mv=565.79, headroom_pair_p_3p0_mv=429.4, headroom_tail_n_3p0_mv=752.72, headroom_pair_n_3p0_mv=613.03, code_6p0=69, lag_p_6p0_deg=4.271, lag_n_6p0_deg=3.9627, lag_diff_6p0_deg=0.30831, gain_ratio_change_6p0_pct=0.091969, gain_ratio_5mhz_6p0=1.0437, gain_compression_p_6p0_pct=-0.036942, gain_compression_n_6p0_pct=-0.018636, hd2_drv_6p0_mv=0.55915 and 7 more<br>drive_match ff_passive_high temp=85 vdd=1.62: code_3p0=3, lag_p_3p0_deg=4.6628, lag_n_3p0_deg=4.3591, lag_diff_3p0_deg=0.30367, gain_ratio_change_3p0_pct=0.05432, gain_ratio_5mhz_3p0=1.0425, lag_diff_deg=0.23228..0.30367, gain_ratio_change_pct=0.05432..0.10148, gain_compression_p_3p0_pct=-0.18934, gain_compression_n_3p0_pct=-0.0466, gain_compression_p_pct=0.18934..0.18938, gain_compression_n_pct=0.0466..0.047915, hd2_drv_3p0_mv=1.2372, hd2_drv_n_3p0_mv=0.20594, tia_hd2_3p0_mv=2.7218, tia_hd2_sample_3p0_mv=-0.70269, tia_hd2_mv=2.7218..5.6277, headroom_tail_p_3p0_mv=399.67, headroom_pair_p_3p0_mv=256.69, headroom_tail_n_3p0_mv=582.08, headroom_pair_n_3p0_mv=432.86, code_6p0=70, lag_p_6p0_deg=4.7571, lag_n_6p0_deg=4.5249, lag_diff_6p0_deg=0.23228, gain_ratio_change_6p0_pct=0.10148, gain_ratio_5mhz_6p0=1.0427, gain_compression_p_6p0_pct=-0.18938, gain_compression_n_6p0_pct=-0.047915, hd2_drv_6p0_mv=1.2599 and 7 more<br>row drive_lag_match, met on the schematic: 0.362809 deg (at most 0.75) at ff_passive_high; 2 values from 0.30831 to 0.36281<br>row drive_gain_match, met on the schematic: 0.0919694 % (at most 0.2) at ff_passive_high; 2 values from 0.05 to 0.091969<br>row drive_p_compression, met on the schematic: 0.0370909 % (at most 0.2) at ff_passive_high; 2 values from 0.036942 to 0.037091<br>row drive_n_compression, met on the schematic: 0.018636 % (at most 0.2) at ff_passive_high; 2 values from 0.018104 to 0.018636<br>row harmonic_sample_3p0, met on the schematic: 0.00502405 mV (at least -2, at most 2) at ff_passive_high<br>row harmonic_sample_6p0, met on the schematic: 0.232403 mV (at least -2, at most 2) at ff_passive_high<br>row drive_lag_match_fast_hot_low, met on the schematic: 0.303674 deg (at most 0.75) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.23228 to 0.30367<br>row drive_gain_match_fast_hot_low, met on the schematic: 0.101477 % (at most 0.2) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.05432 to 0.10148<br>row drive_p_compression_fast_hot_low, met on the schematic: 0.189385 % (at most 0.2) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.18934 to 0.18938<br>row drive_n_compression_fast_hot_low, met on the schematic: 0.0479155 % (at most 0.2) at ff_passive_high temp=85 vdd=1.62; 2 values from 0.0466 to 0.047915 |
| array_steps | ff_passive_high |  | array_steps ff_passive_high: cmin_pf=2.732, cmax_pf=8.2113, lsb_ff=43.144, step_min_ff=39.915, step_max_ff=46.391, step_excess_ff=3.2471, step_error_ff=3.2471, centre_ff=12.278, centre_ratio=0.28457, ronc_msb_ns=0.092272<br>row array_monotonic, met: 39.91469 fF (at least 1) at ff_passive_high<br>row array_step, met: 3.247065 fF (at most 10) at ff_passive_high |
| tia | ff_passive_high |  | tia ff_passive_high: itia_ma=3.1216, ibias_ua=22.147, zt5_kohm=16.88, lag5_deg=47.868, zt_kohm=11.117<br>row tia_zt, met on the schematic: 11.1165 kOhm (at least 7.5) at ff_passive_high |
| tia_loop | ff_passive_high |  | tia_loop ff_passive_high: fc=2.8615e+07..3.4368e+07, pm=93.328..95.757, pm_deg=93.328, fc_mhz=28.615, pm_3p0_deg=95.757, fc_3p0_mhz=34.368<br>row tia_pm, met on the schematic: 93.3281 deg (at least 55) at ff_passive_high |
| peakdet_loop | ff_passive_high |  | peakdet_loop ff_passive_high: crossover_hz=9.3148e+05..2.3549e+07, phase_deg=-91.555..-68.49, pm_deg=88.445..111.51<br>row peakdet_pm, met on the schematic: 88.44509 deg (at least 45) at ff_passive_high; 2 values from 88.445 to 111.51 |
| peakdet_gain | ff_passive_high |  | peakdet_gain ff_passive_high: det_low_average=1.0959, supply=1.98, det_high_average=1.1057, gain=0.75223, offset_mv=14.138 |
| comparator | ff_passive_high |  | comparator ff_passive_high: supply=1.98, rise_s=4.6659e-10, fall_s=4.9202e-10, idle_a=-3.9543e-06, delay_rise_ns=0.46659, delay_fall_ns=0.49202, delay_ns=0.46659..0.49202, icmp_ua=3.9543, filter_ns=3.4233 |
| cal | ff_passive_high | c0=3.0e-12 | cal ff_passive_high c0=3e-12: clock_delay_ns=31.172, drive_lag_deg=2.0784, tia_lag_deg=47.868, filter_lag_deg=6.1619, readout_lag_deg=54.796, code=3, sat=0, clocks=23, tia_swing_v=1.4012, residual_signed_ff=10.052, residual_ff=10.052, conductance_us=0.60728, code_static=3, balance_code=3.9303, search_error_steps=0, calibration_cpu_s=55.398<br>row cal_tt, met on the schematic: 10.0522 fF (at most 150) at ff_passive_high c0=3e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_passive_high c0=3e-12 |
| cal | ff_passive_high | c0=4.15e-12 | cal ff_passive_high c0=4.15e-12: clock_delay_ns=31.18, drive_lag_deg=2.0929, tia_lag_deg=47.868, filter_lag_deg=6.1619, readout_lag_deg=55.295, code=29, sat=0, clocks=23, tia_swing_v=0.89633, residual_signed_ff=-13.214, residual_ff=13.214, conductance_us=0.69757, code_static=29, balance_code=29.44, search_error_steps=0, calibration_cpu_s=63.884<br>row cal_tt, met on the schematic: 13.2137 fF (at most 150) at ff_passive_high c0=4.15e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_passive_high c0=4.15e-12 |
| cal | ff_passive_high | c0=6.0e-12 | cal ff_passive_high c0=6e-12: clock_delay_ns=31.193, drive_lag_deg=2.1165, tia_lag_deg=47.868, filter_lag_deg=6.1619, readout_lag_deg=56.1, code=70, sat=0, clocks=23, tia_swing_v=1.5296, residual_signed_ff=-15.206, residual_ff=15.206, conductance_us=0.64159, code_static=70, balance_code=70.444, search_error_steps=0, calibration_cpu_s=57.626<br>row cal_tt, met on the schematic: 15.2055 fF (at most 150) at ff_passive_high c0=6e-12<br>row search_balance, met on the schematic: 0 steps (at most 0.25) at ff_passive_high c0=6e-12 |
