Crossing corners
================

Made by ``make crossings`` (scripts/crossings.py, crossings/leaps.toml) on revision 6da7bbe. Each block's shortest bench, and convert and stress on the whole macro, run on the schematic with the drawn cells extracted, once at each corner, the offset rows on mismatch samples 1 and 2. Missed rows stand as they were printed.

cdac, ``cdac`` at ``ss_hot_low``

- cdac ss_hot_low: q_b8=-1.0175e-12, q_b7=-5.0798e-13, q_b6=-2.5423e-13, q_b5=-1.2708e-13, q_b4=-6.3654e-14, q_b3=-3.1765e-14, q_b2=-1.5846e-14, q_b1=-8.0481e-15, q_b0=-8.0345e-15, q_t4=-6.4084e-14, q_t3=-3.2122e-14, q_t2=-1.6059e-14, q_t1=-7.9779e-15, q_t0=-4.2958e-15, q_top=2.1885e-12, c_b8_ff=925.02, c_b7_ff=461.8, c_b6_ff=231.12, c_b5_ff=115.53, c_b4_ff=57.868, c_b3_ff=28.877, c_b2_ff=14.406, c_b1_ff=7.3165, c_b0_ff=7.3041, c_t4_ff=58.258, c_t3_ff=29.202, c_t2_ff=14.599, c_t1_ff=7.2527, c_t0_ff=3.9052, c_array_ff=1962.5 and 12 more
- row cdac_weight, met: 0.0700791 LSB (at most 0.25) at ss_hot_low

cdac, ``cdac`` at ``ff_cold_low``

- cdac ff_cold_low: q_b8=-8.4808e-13, q_b7=-4.2334e-13, q_b6=-2.1192e-13, q_b5=-1.0592e-13, q_b4=-5.3068e-14, q_b3=-2.6474e-14, q_b2=-1.3201e-14, q_b1=-6.7254e-15, q_b0=-6.7119e-15, q_t4=-5.3502e-14, q_t3=-2.6831e-14, q_t2=-1.3414e-14, q_t1=-6.6552e-15, q_t0=-3.6476e-15, q_top=1.8294e-12, c_b8_ff=770.98, c_b7_ff=384.85, c_b6_ff=192.65, c_b5_ff=96.289, c_b4_ff=48.243, c_b3_ff=24.067, c_b2_ff=12.001, c_b1_ff=6.114, c_b0_ff=6.1017, c_t4_ff=48.639, c_t3_ff=24.392, c_t2_ff=12.194, c_t1_ff=6.0502, c_t0_ff=3.316, c_array_ff=1635.9 and 12 more
- row cdac_weight, met: 0.0784359 LSB (at most 0.25) at ff_cold_low

cdac, ``cdac`` at ``ff_hot_low``

- cdac ff_hot_low: q_b8=-8.4839e-13, q_b7=-4.2349e-13, q_b6=-2.12e-13, q_b5=-1.0596e-13, q_b4=-5.3087e-14, q_b3=-2.6483e-14, q_b2=-1.3206e-14, q_b1=-6.7278e-15, q_b0=-6.7142e-15, q_t4=-5.3521e-14, q_t3=-2.6841e-14, q_t2=-1.3419e-14, q_t1=-6.6576e-15, q_t0=-3.6488e-15, q_top=1.83e-12, c_b8_ff=771.26, c_b7_ff=384.99, c_b6_ff=192.72, c_b5_ff=96.324, c_b4_ff=48.261, c_b3_ff=24.076, c_b2_ff=12.005, c_b1_ff=6.1162, c_b0_ff=6.1039, c_t4_ff=48.656, c_t3_ff=24.401, c_t2_ff=12.199, c_t1_ff=6.0524, c_t0_ff=3.3171, c_array_ff=1636.5 and 12 more
- row cdac_weight, met: 0.0784178 LSB (at most 0.25) at ff_hot_low

cdac, ``cdac`` at ``ff_wcs``

- cdac ff_wcs: q_b8=-1.2026e-12, q_b7=-6.0028e-13, q_b6=-3.005e-13, q_b5=-1.5016e-13, q_b4=-7.5159e-14, q_b3=-3.754e-14, q_b2=-1.8727e-14, q_b1=-9.5114e-15, q_b0=-9.4953e-15, q_t4=-7.5735e-14, q_t3=-3.7962e-14, q_t2=-1.8979e-14, q_t1=-9.4285e-15, q_t0=-5.0768e-15, q_top=2.5864e-12, c_b8_ff=925.04, c_b7_ff=461.76, c_b6_ff=231.15, c_b5_ff=115.51, c_b4_ff=57.815, c_b3_ff=28.877, c_b2_ff=14.406, c_b1_ff=7.3165, c_b0_ff=7.3041, c_t4_ff=58.258, c_t3_ff=29.202, c_t2_ff=14.599, c_t1_ff=7.2527, c_t0_ff=3.9052, c_array_ff=1962.4 and 12 more
- row cdac_weight, met: 0.0746157 LSB (at most 0.25) at ff_wcs

refsw, ``leak`` at ``ss_hot_low``

- leak ss_hot_low vdd=1.1: supply_v=1.1, c_b8_ff=924.3, c_array_ff=1961.9, c_parasitic_ff=27.647, c_refsw_ff=20.673, c_comparator_ff=11.206, c_total_ff=2021.4, injected_fc=13.303, boost_ns=55.21, top_release_v=1.1045, pedestal_mv=4.491, top_held_v=1.6038, top_end_v=1.604, gain_expected=0.91452, gain=0.91451, gain_error_pct=-0.0013, top_expected_v=1.6039, lift_error_mv=-0.0065, droop_mv=0.202, well_margin_v=0.5505, error_lsb=0.0498
- leak ss_hot_low vdd=1.3: supply_v=1.3, c_b8_ff=924.31, c_array_ff=1961.9, c_parasitic_ff=27.632, c_refsw_ff=20.446, c_comparator_ff=10.8, c_total_ff=2020.8, injected_fc=15.503, boost_ns=33.09, top_release_v=1.306, pedestal_mv=6.009, top_held_v=1.8961, top_end_v=1.8963, gain_expected=0.91482, gain=0.9148, gain_error_pct=-0.0025, top_expected_v=1.8961, lift_error_mv=-0.0148, droop_mv=0.192, well_margin_v=0.6479, error_lsb=0.0382
- row top_plate_leakage, met on the schematic: 0.0498 LSB (at most 0.25) at ss_hot_low vdd=1.1; 2 values from 0.0382 to 0.0498

refsw, ``leak`` at ``ff_cold_low``

- leak ff_cold_low vdd=1.1: the command of bench leak exited with 1: leak: /work/main/build/crossings/leak_ff_cold_low/spec/leak/ff_cold_low_vdd_1.1/loads/loads.sp: no operating point without ngspice's transient op; see build/crossings/leak_ff_cold_low/spec/leak/ff_cold_low_vdd_1.1/command.log
- leak ff_cold_low vdd=1.3: the command of bench leak exited with 1: leak: /work/main/build/crossings/leak_ff_cold_low/spec/leak/ff_cold_low_vdd_1.3/loads/loads.sp: no operating point without ngspice's transient op; see build/crossings/leak_ff_cold_low/spec/leak/ff_cold_low_vdd_1.3/command.log
- row top_plate_leakage, not measured: 2 of 2 runs gave no value: at ff_cold_low vdd=1.1, the command of bench leak exited with 1: leak: /work/main/build/crossings/leak_ff_cold_low/spec/leak/ff_cold_low_vdd_1.1/loads/loads.sp: no operating point without ngspice's transient op; see build/crossings/leak_ff_cold_low/spec/leak/ff_cold_low_vdd_1.1/command.log

refsw, ``leak`` at ``ff_hot_low``

- leak ff_hot_low vdd=1.1: supply_v=1.1, c_b8_ff=770.66, c_array_ff=1636, c_parasitic_ff=27.652, c_refsw_ff=19.792, c_comparator_ff=11.51, c_total_ff=1694.9, injected_fc=12.181, boost_ns=30.93, top_release_v=1.106, pedestal_mv=5.977, top_held_v=1.603, top_end_v=1.6031, gain_expected=0.90936, gain=0.90938, gain_error_pct=0.003, top_expected_v=1.603, lift_error_mv=0.0149, droop_mv=0.121, well_margin_v=0.5399, error_lsb=0.0348
- leak ff_hot_low vdd=1.3: supply_v=1.3, c_b8_ff=770.67, c_array_ff=1636, c_parasitic_ff=27.64, c_refsw_ff=19.598, c_comparator_ff=11.202, c_total_ff=1694.5, injected_fc=14.218, boost_ns=20.71, top_release_v=1.3076, pedestal_mv=7.625, top_held_v=1.8949, top_end_v=1.895, gain_expected=0.90964, gain=0.90968, gain_error_pct=0.0042, top_expected_v=1.8949, lift_error_mv=0.0246, droop_mv=0.138, well_margin_v=0.6355, error_lsb=0.0352
- row top_plate_leakage, met on the schematic: 0.0352 LSB (at most 0.25) at ff_hot_low vdd=1.3; 2 values from 0.0348 to 0.0352

refsw, ``leak`` at ``ff_wcs``

- leak ff_wcs vdd=1.1: supply_v=1.1, c_b8_ff=924.3, c_array_ff=1961.9, c_parasitic_ff=27.647, c_refsw_ff=19.784, c_comparator_ff=11.509, c_total_ff=2020.8, injected_fc=12.262, boost_ns=31.62, top_release_v=1.1054, pedestal_mv=5.381, top_held_v=1.6042, top_end_v=1.6044, gain_expected=0.91478, gain=0.9148, gain_error_pct=0.002, top_expected_v=1.6042, lift_error_mv=0.0101, droop_mv=0.145, well_margin_v=0.5479, error_lsb=0.0395
- leak ff_wcs vdd=1.3: supply_v=1.3, c_b8_ff=924.31, c_array_ff=1961.9, c_parasitic_ff=27.632, c_refsw_ff=19.593, c_comparator_ff=11.203, c_total_ff=2020.3, injected_fc=14.312, boost_ns=21.18, top_release_v=1.3069, pedestal_mv=6.906, top_held_v=1.8963, top_end_v=1.8965, gain_expected=0.91502, gain=0.91505, gain_error_pct=0.0028, top_expected_v=1.8963, lift_error_mv=0.0164, droop_mv=0.17, well_margin_v=0.6454, error_lsb=0.0401
- row top_plate_leakage, met on the schematic: 0.0401 LSB (at most 0.25) at ff_wcs vdd=1.3; 2 values from 0.0395 to 0.0401

bpswitch and trim groups, ``trim`` at ``ss_hot_low``

- trim ss_hot_low: top_code=1.0681..1.1298, top_unit=1.1338, unit_top_mv=3.983, step_min_mv=1.9386, range_lsb=15.481, step_max_mv=2.2957
- row trim_step, met on the schematic: 2.29569 mV (at most 3) at ss_hot_low

bpswitch and trim groups, ``trim`` at ``ff_cold_low``

- trim ff_cold_low: top_code=1.07..1.1315, top_unit=1.1355, unit_top_mv=3.971, step_min_mv=1.8882, range_lsb=15.479, step_max_mv=2.3319
- row trim_step, met on the schematic: 2.33185 mV (at most 3) at ff_cold_low

bpswitch and trim groups, ``trim`` at ``ff_hot_low``

- trim ff_hot_low: top_code=1.0706..1.1321, top_unit=1.136, unit_top_mv=3.971, step_min_mv=1.8882, range_lsb=15.479, step_max_mv=2.3319
- row trim_step, met on the schematic: 2.33185 mV (at most 3) at ff_hot_low

bpswitch and trim groups, ``trim`` at ``ff_wcs``

- trim ff_wcs: top_code=1.2635..1.3364, top_unit=1.3412, unit_top_mv=4.71, step_min_mv=2.2911, range_lsb=15.48, step_max_mv=2.7116
- row trim_step, met on the schematic: 2.71157 mV (at most 3) at ff_wcs

comparator in place, ``offset`` at ``ss_hot_low``

- offset ss_hot_low mismatch: 1 of 2 runs failed: the command of bench offset exited with 1: offset: /work/main/build/crossings/offset_ss_hot_low/spec/offset/ss_hot_low_sample_2/operating_point.sp: exit status 1; DC solution failed -; Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: OP:  Timestep too small; trouble ; see build/crossings/offset_ss_hot_low/spec/offset/ss_hot_low_sample_2/command.log
- row offset_trimmed, not measured: 1 of 2 runs gave no value: at ss_hot_low sample 2, the command of bench offset exited with 1: offset: /work/main/build/crossings/offset_ss_hot_low/spec/offset/ss_hot_low_sample_2/operating_point.sp: exit status 1; DC solution failed -; Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: OP:  Timestep too small; trouble ; see build/crossings/offset_ss_hot_low/spec/offset/ss_hot_low_sample_2/command.log
- row offset_untrimmed_spread, not measured: 1 of 2 runs gave no value: at ss_hot_low sample 2, the command of bench offset exited with 1: offset: /work/main/build/crossings/offset_ss_hot_low/spec/offset/ss_hot_low_sample_2/operating_point.sp: exit status 1; DC solution failed -; Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: OP:  Timestep too small; trouble ; see build/crossings/offset_ss_hot_low/spec/offset/ss_hot_low_sample_2/command.log
- row offset_trim_code, not measured: 1 of 2 runs gave no value: at ss_hot_low sample 2, the command of bench offset exited with 1: offset: /work/main/build/crossings/offset_ss_hot_low/spec/offset/ss_hot_low_sample_2/operating_point.sp: exit status 1; DC solution failed -; Error: Transient op failed, timestep too small; Error: The operating point could not be simulated successfully.; doAnalyses: OP:  Timestep too small; trouble ; see build/crossings/offset_ss_hot_low/spec/offset/ss_hot_low_sample_2/command.log

comparator in place, ``offset`` at ``ff_cold_low``

- offset ff_cold_low mismatch: untrimmed_mv=-3.6255..3.4684(sigma 5.02), trim_code=14..18(sigma 2.83), residual_lsb=0.1813..0.2178(sigma 0.0258), decisions=9..13(sigma 2.83)
- row offset_trimmed, met on the schematic: 0.2178 LSB (at most 0.5) at ff_cold_low sample 2; 2 values from 0.1813 to 0.2178
- row offset_untrimmed_spread, measured on the schematic: 5.016145 mV (no limit) at ff_cold_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 18 (no limit) at ff_cold_low sample 1; 2 values from 14 to 18

comparator in place, ``offset`` at ``ff_hot_low``

- offset ff_hot_low mismatch: untrimmed_mv=-1.571..4.6997(sigma 4.43), trim_code=14..17(sigma 2.12), residual_lsb=0.1094..0.1188(sigma 0.00665), decisions=10..11(sigma 0.707)
- row offset_trimmed, met on the schematic: 0.1188 LSB (at most 0.5) at ff_hot_low sample 2; 2 values from 0.1094 to 0.1188
- row offset_untrimmed_spread, measured on the schematic: 4.434054 mV (no limit) at ff_hot_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 17 (no limit) at ff_hot_low sample 1; 2 values from 14 to 17

comparator in place, ``offset`` at ``ff_wcs``

- offset ff_wcs mismatch: untrimmed_mv=-3.3325..3.1239(sigma 4.57), trim_code=15..17(sigma 1.41), residual_lsb=0.1063..0.1652(sigma 0.0416), decisions=8..13(sigma 3.54)
- row offset_trimmed, met on the schematic: 0.1652 LSB (at most 0.5) at ff_wcs sample 2; 2 values from 0.1063 to 0.1652
- row offset_untrimmed_spread, measured on the schematic: 4.565364 mV (no limit) at ff_wcs, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 17 (no limit) at ff_wcs sample 1; 2 values from 15 to 17

pwrsw, ``powerdown`` at ``ss_hot_low``

- powerdown ss_hot_low: trim_code=17, idd_na=1.942, idd_reference_na=-0.009, idd_switch_na=1.761, idd_comparator_na=0.105, idd_power_na=0.085, first_reset_release_ns=56.549, first_reset_peak_v=0.002, first_launch_delay_ns=0.507, first_code=128, second_reset_release_ns=57.196, second_reset_peak_v=0.0003, second_launch_delay_ns=0.496, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 1.942 nA (at most 300) at ss_hot_low
- row sleep_current_typical, measured on the schematic: 1.942 nA (no limit) at ss_hot_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ss_hot_low

pwrsw, ``powerdown`` at ``ff_cold_low``

- powerdown ff_cold_low: trim_code=16, idd_na=2.892, idd_reference_na=-0.046, idd_switch_na=2.754, idd_comparator_na=0.138, idd_power_na=0.045, first_reset_release_ns=38.012, first_reset_peak_v=0.0016, first_launch_delay_ns=0.412, first_code=128, second_reset_release_ns=38.36, second_reset_peak_v=0.0003, second_launch_delay_ns=0.406, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 2.892 nA (at most 300) at ff_cold_low
- row sleep_current_typical, measured on the schematic: 2.892 nA (no limit) at ff_cold_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_cold_low

pwrsw, ``powerdown`` at ``ff_hot_low``

- powerdown ff_hot_low: trim_code=16, idd_na=58.322, idd_reference_na=0.183, idd_switch_na=53.377, idd_comparator_na=3.321, idd_power_na=1.441, first_reset_release_ns=36.031, first_reset_peak_v=0.0021, first_launch_delay_ns=0.41, first_code=128, second_reset_release_ns=36.204, second_reset_peak_v=0.0004, second_launch_delay_ns=0.402, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 58.322 nA (at most 300) at ff_hot_low
- row sleep_current_typical, measured on the schematic: 58.322 nA (no limit) at ff_hot_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_hot_low

pwrsw, ``powerdown`` at ``ff_wcs``

- powerdown ff_wcs: trim_code=16, idd_na=67.755, idd_reference_na=0.226, idd_switch_na=62.122, idd_comparator_na=3.88, idd_power_na=1.527, first_reset_release_ns=62.083, first_reset_peak_v=0.0051, first_launch_delay_ns=0.389, first_code=128, second_reset_release_ns=62.169, second_reset_peak_v=0.0052, second_launch_delay_ns=0.383, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 67.755 nA (at most 300) at ff_wcs
- row sleep_current_typical, measured on the schematic: 67.755 nA (no limit) at ff_wcs
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_wcs

whole macro, ``convert`` at ``ss_hot_low``

- convert ss_hot_low: offset_trim16_mv=-1.8332, offset_trim17_mv=0.4227, trim_code=17, residual_lsb=0.0984, centred_offset_lsb=0.4266, decisions=9, model_msb_offset_mv=8.2415, model_offset_code32_mv=10.077, model_offset_code64_mv=9.8774, model_offset_code192_mv=8.8188, model_offset_code224_mv=9.2847, heldout_code96_level_mv=413.54, heldout_code96_error_mv=0.2907, heldout_code200_level_mv=860.83, heldout_code200_error_mv=-0.5371, heldout_error_mv=0.5371, fit_decisions=22, level0_code=7, level0_error_lsb=0, level1_code=41, level1_error_lsb=0.0571, level2_code=76, level2_error_lsb=0, level3_code=110, level3_error_lsb=0, level4_code=144, level4_error_lsb=0.1886, level5_code=179, level5_error_lsb=0, level6_code=213 and 13 more
- row conversion_typical, met on the schematic: 0.32 LSB (at most 1) at ss_hot_low
- row conversion, met on the schematic: 0.32 LSB (at most 1) at ss_hot_low
- row model_agreement, met on the schematic: 1 LSB (at most 1) at ss_hot_low
- row offset_centred, met on the schematic: 0.4266 LSB (at most 0.5) at ss_hot_low

whole macro, ``convert`` at ``ff_cold_low``

- convert ff_cold_low: offset_trim16_mv=-0.4028, trim_code=16, residual_lsb=0.0937, centred_offset_lsb=0.0937, decisions=6, model_msb_offset_mv=9.6683, model_offset_code32_mv=11.347, model_offset_code64_mv=11.148, model_offset_code192_mv=10.302, model_offset_code224_mv=10.412, heldout_code96_level_mv=412.41, heldout_code96_error_mv=0.4741, heldout_code200_level_mv=860.05, heldout_code200_error_mv=-0.6445, heldout_error_mv=0.6445, fit_decisions=21, level0_code=7, level0_error_lsb=0, level1_code=41, level1_error_lsb=0.0571, level2_code=76, level2_error_lsb=0, level3_code=110, level3_error_lsb=0, level4_code=145, level4_error_lsb=0, level5_code=179, level5_error_lsb=0, level6_code=213, level6_error_lsb=0 and 12 more
- row conversion_typical, met on the schematic: 0.0571 LSB (at most 1) at ff_cold_low
- row conversion, met on the schematic: 0.0571 LSB (at most 1) at ff_cold_low
- row model_agreement, met on the schematic: 0 LSB (at most 1) at ff_cold_low
- row offset_centred, met on the schematic: 0.0937 LSB (at most 0.5) at ff_cold_low

whole macro, ``convert`` at ``ff_hot_low``

- convert ff_hot_low: offset_trim16_mv=0.8386, trim_code=16, residual_lsb=0.1952, centred_offset_lsb=0.1952, decisions=6, model_msb_offset_mv=10.819, model_offset_code32_mv=11.927, model_offset_code64_mv=12.119, model_offset_code192_mv=10.497, model_offset_code224_mv=10.602, heldout_code96_level_mv=412.72, heldout_code96_error_mv=1.009, heldout_code200_level_mv=860.58, heldout_code200_error_mv=-0.9668, heldout_error_mv=1.009, fit_decisions=26, level0_code=7, level0_error_lsb=0, level1_code=41, level1_error_lsb=0.0571, level2_code=76, level2_error_lsb=0, level3_code=110, level3_error_lsb=0, level4_code=144, level4_error_lsb=0.1886, level5_code=179, level5_error_lsb=0, level6_code=213, level6_error_lsb=0 and 12 more
- row conversion_typical, met on the schematic: 0.1886 LSB (at most 1) at ff_hot_low
- row conversion, met on the schematic: 0.1886 LSB (at most 1) at ff_hot_low
- row model_agreement, met on the schematic: 0 LSB (at most 1) at ff_hot_low
- row offset_centred, met on the schematic: 0.1952 LSB (at most 0.5) at ff_hot_low

whole macro, ``convert`` at ``ff_wcs``

- convert ff_wcs: offset_trim16_mv=-1.3806, offset_trim17_mv=1.4124, trim_code=16, residual_lsb=0.2719, centred_offset_lsb=0.2719, decisions=9, model_msb_offset_mv=10.511, model_offset_code32_mv=12.627, model_offset_code64_mv=12.509, model_offset_code192_mv=10.825, model_offset_code224_mv=11.06, heldout_code96_level_mv=486.45, heldout_code96_error_mv=0.676, heldout_code200_level_mv=1015.6, heldout_code200_error_mv=-1.2695, heldout_error_mv=1.2695, fit_decisions=25, level0_code=7, level0_error_lsb=0, level1_code=41, level1_error_lsb=0.0571, level2_code=76, level2_error_lsb=0, level3_code=110, level3_error_lsb=0, level4_code=145, level4_error_lsb=0, level5_code=179, level5_error_lsb=0, level6_code=214 and 13 more
- row conversion_typical, met on the schematic: 0.0571 LSB (at most 1) at ff_wcs
- row conversion, met on the schematic: 0.0571 LSB (at most 1) at ff_wcs
- row model_agreement, met on the schematic: 0 LSB (at most 1) at ff_wcs
- row offset_centred, met on the schematic: 0.2719 LSB (at most 0.5) at ff_wcs

whole macro, ``stress`` at ``ss_hot_low``

- stress ss_hot_low vdd=1.3: devices=288, margin_lv_v=0.1143, margin_hv_gate_v=0.422, margin_hv_bulk_v=0.422, margin_forward_v=0.1144, code_low=0, code_high=255, margin_v=0.1143, well_over_top_v=0.5947
- row device_stress, met on the schematic: 0.1143 V (at least 0) at ss_hot_low vdd=1.3

whole macro, ``stress`` at ``ff_cold_low``

- stress ff_cold_low vdd=1.3: devices=288, margin_lv_v=0.1052, margin_hv_gate_v=0.425, margin_hv_bulk_v=0.425, margin_forward_v=0.1055, code_low=0, code_high=255, margin_v=0.1052, well_over_top_v=0.6169
- row device_stress, met on the schematic: 0.1052 V (at least 0) at ff_cold_low vdd=1.3

whole macro, ``stress`` at ``ff_hot_low``

- stress ff_hot_low vdd=1.3: devices=288, margin_lv_v=0.1219, margin_hv_gate_v=0.4238, margin_hv_bulk_v=0.4238, margin_forward_v=0.0966, code_low=0, code_high=255, margin_v=0.0966, well_over_top_v=0.6173
- row device_stress, met on the schematic: 0.0966 V (at least 0) at ff_hot_low vdd=1.3

whole macro, ``stress`` at ``ff_wcs``

- stress ff_wcs vdd=1.3: devices=288, margin_lv_v=0.1213, margin_hv_gate_v=0.42, margin_hv_bulk_v=0.42, margin_forward_v=0.1119, code_low=0, code_high=255, margin_v=0.1119, well_over_top_v=0.6272
- row device_stress, met on the schematic: 0.1119 V (at least 0) at ff_wcs vdd=1.3
