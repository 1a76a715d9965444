Crossing corners
================

Made by ``make crossings`` (scripts/crossings.py, crossings/leaps.toml) on revision 4ce27d7-dirty. Each block's shortest bench, and convert and stress on the whole macro, run on the schematic with the drawn cells extracted, once at each corner, the offset rows on mismatch samples 1 and 2. Missed rows stand as they were printed.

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

- leak ss_hot_low vdd=1.1: supply_v=1.1, c_b8_ff=924.3, c_array_ff=1961.9, c_parasitic_ff=27.647, c_refsw_ff=20.673, c_comparator_ff=11.202, c_total_ff=2021.4, injected_fc=13.303, boost_ns=57.75, top_release_v=1.1045, pedestal_mv=4.471, top_held_v=1.6038, top_end_v=1.6041, gain_expected=0.91452, gain=0.91451, gain_error_pct=-0.0011, top_expected_v=1.6039, lift_error_mv=-0.0056, droop_mv=0.202, well_margin_v=0.5507, error_lsb=0.05
- leak ss_hot_low vdd=1.3: supply_v=1.3, c_b8_ff=924.31, c_array_ff=1961.9, c_parasitic_ff=27.632, c_refsw_ff=20.444, c_comparator_ff=10.79, c_total_ff=2020.7, injected_fc=15.5, boost_ns=34.52, top_release_v=1.306, pedestal_mv=5.979, top_held_v=1.8961, top_end_v=1.8963, gain_expected=0.91482, gain=0.9148, gain_error_pct=-0.0026, top_expected_v=1.8961, lift_error_mv=-0.0154, droop_mv=0.189, well_margin_v=0.6482, error_lsb=0.0374
- row top_plate_leakage, met on the schematic: 0.05 LSB (at most 0.25) at ss_hot_low vdd=1.1; 2 values from 0.0374 to 0.05

refsw, ``leak`` at ``ff_cold_low``

- leak ff_cold_low vdd=1.1: supply_v=1.1, c_b8_ff=770.38, c_array_ff=1635.4, c_parasitic_ff=27.652, c_refsw_ff=19.558, c_comparator_ff=11.237, c_total_ff=1693.9, injected_fc=11.847, boost_ns=30.04, top_release_v=1.1058, pedestal_mv=5.792, top_held_v=1.6027, top_end_v=1.6029, gain_expected=0.90962, gain=0.90959, gain_error_pct=-0.0033, top_expected_v=1.6028, lift_error_mv=-0.0164, droop_mv=0.196, well_margin_v=0.5415, error_lsb=0.0459
- leak ff_cold_low vdd=1.3: supply_v=1.3, c_b8_ff=770.39, c_array_ff=1635.4, c_parasitic_ff=27.64, c_refsw_ff=19.391, c_comparator_ff=10.764, c_total_ff=1693.2, injected_fc=13.843, boost_ns=18.29, top_release_v=1.3076, pedestal_mv=7.631, top_held_v=1.8949, top_end_v=1.8951, gain_expected=0.90997, gain=0.90994, gain_error_pct=-0.0043, top_expected_v=1.8949, lift_error_mv=-0.0253, droop_mv=0.227, well_margin_v=0.6366, error_lsb=0.0437
- row top_plate_leakage, met on the schematic: 0.0459 LSB (at most 0.25) at ff_cold_low vdd=1.1; 2 values from 0.0437 to 0.0459

refsw, ``leak`` at ``ff_hot_low``

- leak ff_hot_low vdd=1.1: supply_v=1.1, c_b8_ff=770.66, c_array_ff=1636, c_parasitic_ff=27.652, c_refsw_ff=19.791, c_comparator_ff=11.507, c_total_ff=1694.9, injected_fc=12.178, boost_ns=32.04, top_release_v=1.106, pedestal_mv=5.951, top_held_v=1.603, top_end_v=1.6031, gain_expected=0.90936, gain=0.90939, gain_error_pct=0.0032, top_expected_v=1.603, lift_error_mv=0.0159, droop_mv=0.114, well_margin_v=0.5402, error_lsb=0.0332
- leak ff_hot_low vdd=1.3: supply_v=1.3, c_b8_ff=770.67, c_array_ff=1636, c_parasitic_ff=27.64, c_refsw_ff=19.6, c_comparator_ff=11.2, c_total_ff=1694.5, injected_fc=14.212, boost_ns=21.44, top_release_v=1.3076, pedestal_mv=7.596, top_held_v=1.8949, top_end_v=1.895, gain_expected=0.90964, gain=0.90968, gain_error_pct=0.0043, top_expected_v=1.8949, lift_error_mv=0.0254, droop_mv=0.13, well_margin_v=0.6359, error_lsb=0.0336
- row top_plate_leakage, met on the schematic: 0.0336 LSB (at most 0.25) at ff_hot_low vdd=1.3; 2 values from 0.0332 to 0.0336

refsw, ``leak`` at ``ff_wcs``

- leak ff_wcs vdd=1.1: supply_v=1.1, c_b8_ff=924.3, c_array_ff=1961.9, c_parasitic_ff=27.647, c_refsw_ff=19.786, c_comparator_ff=11.508, c_total_ff=2020.8, injected_fc=12.26, boost_ns=32.74, top_release_v=1.1054, pedestal_mv=5.354, top_held_v=1.6042, top_end_v=1.6044, gain_expected=0.91478, gain=0.9148, gain_error_pct=0.0021, top_expected_v=1.6042, lift_error_mv=0.0106, droop_mv=0.144, well_margin_v=0.5481, error_lsb=0.0393
- leak ff_wcs vdd=1.3: supply_v=1.3, c_b8_ff=924.31, c_array_ff=1961.9, c_parasitic_ff=27.632, c_refsw_ff=19.592, c_comparator_ff=11.2, c_total_ff=2020.3, injected_fc=14.306, boost_ns=21.92, top_release_v=1.3069, pedestal_mv=6.874, top_held_v=1.8963, top_end_v=1.8965, gain_expected=0.91502, gain=0.91505, gain_error_pct=0.0025, top_expected_v=1.8963, lift_error_mv=0.0151, droop_mv=0.168, well_margin_v=0.6456, error_lsb=0.0394
- row top_plate_leakage, met on the schematic: 0.0394 LSB (at most 0.25) at ff_wcs vdd=1.3; 2 values from 0.0393 to 0.0394

bpswitch and trim groups, ``trim`` at ``ss_hot_low``

- trim ss_hot_low: top_code=1.0681..1.1298, top_unit=1.1338, unit_top_mv=3.983, step_min_mv=1.9386, range_lsb=15.48, step_max_mv=2.2946
- row trim_step, met on the schematic: 2.29462 mV (at most 3) at ss_hot_low

bpswitch and trim groups, ``trim`` at ``ff_cold_low``

- trim ff_cold_low: top_code=1.07..1.1315, top_unit=1.1354, unit_top_mv=3.971, step_min_mv=1.8893, range_lsb=15.478, step_max_mv=2.3319
- row trim_step, met on the schematic: 2.33185 mV (at most 3) at ff_cold_low

bpswitch and trim groups, ``trim`` at ``ff_hot_low``

- trim ff_hot_low: top_code=1.0706..1.1321, top_unit=1.136, unit_top_mv=3.971, step_min_mv=1.8882, range_lsb=15.479, step_max_mv=2.3319
- row trim_step, met on the schematic: 2.33185 mV (at most 3) at ff_hot_low

bpswitch and trim groups, ``trim`` at ``ff_wcs``

- trim ff_wcs: top_code=1.2635..1.3364, top_unit=1.3412, unit_top_mv=4.71, step_min_mv=2.2911, range_lsb=15.48, step_max_mv=2.7127
- row trim_step, met on the schematic: 2.71265 mV (at most 3) at ff_wcs

comparator in place, ``offset`` at ``ss_hot_low``

- offset ss_hot_low mismatch: untrimmed_mv=-4.8404..3.1753(sigma 5.67), trim_code=14..18(sigma 2.83), residual_lsb=0.1515..0.2527(sigma 0.0716), decisions=8..13(sigma 3.54)
- row offset_trimmed, met on the schematic: 0.2527 LSB (at most 0.5) at ss_hot_low sample 1; 2 values from 0.1515 to 0.2527
- row offset_untrimmed_spread, measured on the schematic: 5.667956 mV (no limit) at ss_hot_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 14 (no limit) at ss_hot_low sample 1; 2 values from 14 to 18

comparator in place, ``offset`` at ``ff_cold_low``

- offset ff_cold_low mismatch: untrimmed_mv=-3.309..4.6793(sigma 5.65), trim_code=14..18(sigma 2.83), residual_lsb=0.064..0.2049(sigma 0.0996), decisions=8..11(sigma 2.12)
- row offset_trimmed, met on the schematic: 0.2049 LSB (at most 0.5) at ff_cold_low sample 2; 2 values from 0.064 to 0.2049
- row offset_untrimmed_spread, measured on the schematic: 5.648581 mV (no limit) at ff_cold_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 14 (no limit) at ff_cold_low sample 1; 2 values from 14 to 18

comparator in place, ``offset`` at ``ff_hot_low``

- offset ff_hot_low mismatch: untrimmed_mv=-2.2117..5.3819(sigma 5.37), trim_code=13..17(sigma 2.83), residual_lsb=0.0103..0.1718(sigma 0.114), decisions=10..11(sigma 0.707)
- row offset_trimmed, met on the schematic: 0.1718 LSB (at most 0.5) at ff_hot_low sample 1; 2 values from 0.0103 to 0.1718
- row offset_untrimmed_spread, measured on the schematic: 5.369486 mV (no limit) at ff_hot_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 13 (no limit) at ff_hot_low sample 1; 2 values from 13 to 17

comparator in place, ``offset`` at ``ff_wcs``

- offset ff_wcs mismatch: untrimmed_mv=-4.8568..3.5461(sigma 5.94), trim_code=15..18(sigma 2.12), residual_lsb=0.0936..0.2483(sigma 0.109), decisions=6..11(sigma 3.54)
- row offset_trimmed, met on the schematic: 0.2483 LSB (at most 0.5) at ff_wcs sample 1; 2 values from 0.0936 to 0.2483
- row offset_untrimmed_spread, measured on the schematic: 5.941748 mV (no limit) at ff_wcs, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 15 (no limit) at ff_wcs sample 1; 2 values from 15 to 18

pwrsw, ``powerdown`` at ``ss_hot_low``

- powerdown ss_hot_low: trim_code=17, idd_na=1.948, idd_reference_na=-0.005, idd_switch_na=1.762, idd_comparator_na=0.105, idd_power_na=0.085, first_reset_release_ns=56.549, first_reset_peak_v=0.002, first_launch_delay_ns=0.507, first_code=128, second_reset_release_ns=57.019, second_reset_peak_v=0.0003, second_launch_delay_ns=0.496, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 1.948 nA (at most 300) at ss_hot_low
- row sleep_current_typical, measured on the schematic: 1.948 nA (no limit) at ss_hot_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ss_hot_low

pwrsw, ``powerdown`` at ``ff_cold_low``

- powerdown ff_cold_low: trim_code=16, idd_na=2.895, idd_reference_na=-0.044, idd_switch_na=2.756, idd_comparator_na=0.138, idd_power_na=0.045, first_reset_release_ns=38.094, first_reset_peak_v=0.0016, first_launch_delay_ns=0.412, first_code=128, second_reset_release_ns=38.351, second_reset_peak_v=0.0003, second_launch_delay_ns=0.406, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 2.895 nA (at most 300) at ff_cold_low
- row sleep_current_typical, measured on the schematic: 2.895 nA (no limit) at ff_cold_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_cold_low

pwrsw, ``powerdown`` at ``ff_hot_low``

- powerdown ff_hot_low: trim_code=16, idd_na=58.335, idd_reference_na=0.194, idd_switch_na=53.378, idd_comparator_na=3.321, idd_power_na=1.441, first_reset_release_ns=35.929, first_reset_peak_v=0.0021, first_launch_delay_ns=0.41, first_code=128, second_reset_release_ns=36.267, second_reset_peak_v=0.0004, second_launch_delay_ns=0.402, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 58.335 nA (at most 300) at ff_hot_low
- row sleep_current_typical, measured on the schematic: 58.335 nA (no limit) at ff_hot_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_hot_low

pwrsw, ``powerdown`` at ``ff_wcs``

- powerdown ff_wcs: trim_code=16, idd_na=67.775, idd_reference_na=0.244, idd_switch_na=62.124, idd_comparator_na=3.88, idd_power_na=1.527, first_reset_release_ns=61.994, first_reset_peak_v=0.0054, first_launch_delay_ns=0.389, first_code=128, second_reset_release_ns=62.235, second_reset_peak_v=0.0033, second_launch_delay_ns=0.383, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 67.775 nA (at most 300) at ff_wcs
- row sleep_current_typical, measured on the schematic: 67.775 nA (no limit) at ff_wcs
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_wcs

whole macro, ``convert`` at ``ss_hot_low``

- convert ss_hot_low: offset_trim16_mv=-1.8332, offset_trim17_mv=0.4227, trim_code=17, residual_lsb=0.0984, centred_offset_lsb=0.4266, decisions=9, model_msb_offset_mv=8.2415, model_offset_code32_mv=10.077, model_offset_code64_mv=9.8774, model_offset_code192_mv=9.0049, model_offset_code224_mv=9.1124, heldout_code96_level_mv=413.38, heldout_code96_error_mv=0.501, heldout_code200_level_mv=860.93, heldout_code200_error_mv=-0.5371, heldout_error_mv=0.5371, fit_decisions=22, level0_code=7, level0_error_lsb=0, level1_code=41, level1_error_lsb=0.0571, level2_code=76, level2_error_lsb=0, level3_code=110, level3_error_lsb=0, level4_code=144, level4_error_lsb=0.1886, level5_code=179, level5_error_lsb=0, level6_code=213 and 13 more
- row conversion_typical, met on the schematic: 0.32 LSB (at most 1) at ss_hot_low
- row conversion, met on the schematic: 0.32 LSB (at most 1) at ss_hot_low
- row model_agreement, met on the schematic: 1 LSB (at most 1) at ss_hot_low
- row offset_centred, met on the schematic: 0.4266 LSB (at most 0.5) at ss_hot_low

whole macro, ``convert`` at ``ff_cold_low``

- convert ff_cold_low: offset_trim16_mv=-0.4028, trim_code=16, residual_lsb=0.0937, centred_offset_lsb=0.0937, decisions=6, model_msb_offset_mv=9.6683, model_offset_code32_mv=11.359, model_offset_code64_mv=11.16, model_offset_code192_mv=10.33, model_offset_code224_mv=10.436, heldout_code96_level_mv=412.46, heldout_code96_error_mv=0.4474, heldout_code200_level_mv=859.97, heldout_code200_error_mv=-0.5371, heldout_error_mv=0.5371, fit_decisions=22, level0_code=7, level0_error_lsb=0, level1_code=41, level1_error_lsb=0.0571, level2_code=76, level2_error_lsb=0, level3_code=110, level3_error_lsb=0, level4_code=145, level4_error_lsb=0, level5_code=179, level5_error_lsb=0, level6_code=213, level6_error_lsb=0 and 12 more
- row conversion_typical, met on the schematic: 0.0571 LSB (at most 1) at ff_cold_low
- row conversion, met on the schematic: 0.0571 LSB (at most 1) at ff_cold_low
- row model_agreement, met on the schematic: 0 LSB (at most 1) at ff_cold_low
- row offset_centred, met on the schematic: 0.0937 LSB (at most 0.5) at ff_cold_low

whole macro, ``convert`` at ``ff_hot_low``

- convert ff_hot_low: offset_trim16_mv=0.8386, trim_code=16, residual_lsb=0.1952, centred_offset_lsb=0.1952, decisions=6, model_msb_offset_mv=10.819, model_offset_code32_mv=11.93, model_offset_code64_mv=11.731, model_offset_code192_mv=10.316, model_offset_code224_mv=11.026, heldout_code96_level_mv=412.72, heldout_code96_error_mv=0.6445, heldout_code200_level_mv=860.65, heldout_code200_error_mv=-1.0742, heldout_error_mv=1.0742, fit_decisions=25, level0_code=7, level0_error_lsb=0, level1_code=41, level1_error_lsb=0.0571, level2_code=76, level2_error_lsb=0, level3_code=110, level3_error_lsb=0, level4_code=144, level4_error_lsb=0.1886, level5_code=179, level5_error_lsb=0, level6_code=213, level6_error_lsb=0 and 12 more
- row conversion_typical, met on the schematic: 0.1886 LSB (at most 1) at ff_hot_low
- row conversion, met on the schematic: 0.1886 LSB (at most 1) at ff_hot_low
- row model_agreement, met on the schematic: 0 LSB (at most 1) at ff_hot_low
- row offset_centred, met on the schematic: 0.1952 LSB (at most 0.5) at ff_hot_low

whole macro, ``convert`` at ``ff_wcs``

- convert ff_wcs: offset_trim16_mv=-1.3465, offset_trim17_mv=1.4465, trim_code=16, residual_lsb=0.2651, centred_offset_lsb=0.2651, decisions=9, model_msb_offset_mv=10.543, model_offset_code32_mv=12.47, model_offset_code64_mv=12.352, model_offset_code192_mv=11.169, model_offset_code224_mv=10.933, heldout_code96_level_mv=486.28, heldout_code96_error_mv=0.804, heldout_code200_level_mv=1015.3, heldout_code200_error_mv=-0.7617, heldout_error_mv=0.804, fit_decisions=21, level0_code=7, level0_error_lsb=0, level1_code=41, level1_error_lsb=0.0571, level2_code=76, level2_error_lsb=0, level3_code=110, level3_error_lsb=0, level4_code=145, level4_error_lsb=0, level5_code=179, level5_error_lsb=0, level6_code=214 and 13 more
- row conversion_typical, met on the schematic: 0.0571 LSB (at most 1) at ff_wcs
- row conversion, met on the schematic: 0.0571 LSB (at most 1) at ff_wcs
- row model_agreement, met on the schematic: 0 LSB (at most 1) at ff_wcs
- row offset_centred, met on the schematic: 0.2651 LSB (at most 0.5) at ff_wcs

whole macro, ``stress`` at ``ss_hot_low``

- stress ss_hot_low vdd=1.3: devices=289, margin_lv_v=0.1143, margin_hv_gate_v=0.4216, margin_hv_bulk_v=0.4216, margin_forward_v=0.0548, code_low=0, code_high=255, margin_v=0.0548, well_over_top_v=0.5952
- row device_stress, met on the schematic: 0.0548 V (at least 0) at ss_hot_low vdd=1.3

whole macro, ``stress`` at ``ff_cold_low``

- stress ff_cold_low vdd=1.3: devices=289, margin_lv_v=0.1056, margin_hv_gate_v=0.4245, margin_hv_bulk_v=0.4245, margin_forward_v=0.1058, code_low=0, code_high=255, margin_v=0.1056, well_over_top_v=0.6173
- row device_stress, met on the schematic: 0.1056 V (at least 0) at ff_cold_low vdd=1.3

whole macro, ``stress`` at ``ff_hot_low``

- stress ff_hot_low vdd=1.3: devices=289, margin_lv_v=0.1219, margin_hv_gate_v=0.4234, margin_hv_bulk_v=0.4234, margin_forward_v=0.0959, code_low=0, code_high=255, margin_v=0.0959, well_over_top_v=0.6177
- row device_stress, met on the schematic: 0.0959 V (at least 0) at ff_hot_low vdd=1.3

whole macro, ``stress`` at ``ff_wcs``

- stress ff_wcs vdd=1.3: devices=289, margin_lv_v=0.1213, margin_hv_gate_v=0.4197, margin_hv_bulk_v=0.4197, margin_forward_v=0.1111, code_low=0, code_high=255, margin_v=0.1111, well_over_top_v=0.6275
- row device_stress, met on the schematic: 0.1111 V (at least 0) at ff_wcs vdd=1.3
