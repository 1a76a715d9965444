Crossing corners
================

Made by ``make crossings`` (scripts/crossings.py, crossings/leaps.toml) on revision 334e901. Each block's shortest bench runs on the schematic with the drawn cells extracted, once at each corner, the offset rows on mismatch samples 1 and 2. Missed rows stand as they were printed.

cdac, ``cdac`` at ``ss_hot_low``

- cdac ss_hot_low: c_b8_ff=925, c_b7_ff=461.79, c_b6_ff=231.09, c_b5_ff=115.46, c_b4_ff=57.825, c_b3_ff=28.877, c_b2_ff=14.406, c_b1_ff=7.3165, c_b0_ff=7.3041, c_t4_ff=58.258, c_t3_ff=29.202, c_t2_ff=14.599, c_t1_ff=7.2527, c_t0_ff=3.9052, c_array_ff=1962.3, c_top_parasitic_ff=27.217, weight_error_lsb=0.0664
- row cdac_weight, met: 0.0664 LSB (at most 0.25) at ss_hot_low

cdac, ``cdac`` at ``ff_cold_low``

- cdac ff_cold_low: c_b8_ff=770.97, c_b7_ff=384.84, c_b6_ff=192.63, c_b5_ff=96.232, c_b4_ff=48.208, c_b3_ff=24.067, c_b2_ff=12.001, c_b1_ff=6.114, c_b0_ff=6.1017, c_t4_ff=48.639, c_t3_ff=24.392, c_t2_ff=12.194, c_t1_ff=6.0502, c_t0_ff=3.316, c_array_ff=1635.8, c_top_parasitic_ff=27.292, weight_error_lsb=0.0747
- row cdac_weight, met: 0.0747 LSB (at most 0.25) at ff_cold_low

cdac, ``cdac`` at ``ff_hot_low``

- cdac ff_hot_low: c_b8_ff=771.25, c_b7_ff=384.98, c_b6_ff=192.7, c_b5_ff=96.267, c_b4_ff=48.225, c_b3_ff=24.076, c_b2_ff=12.005, c_b1_ff=6.1162, c_b0_ff=6.1038, c_t4_ff=48.656, c_t3_ff=24.401, c_t2_ff=12.199, c_t1_ff=6.0524, c_t0_ff=3.3171, c_array_ff=1636.3, c_top_parasitic_ff=27.292, weight_error_lsb=0.0747
- row cdac_weight, met: 0.0747 LSB (at most 0.25) at ff_hot_low

cdac, ``cdac`` at ``ss_bcs``

- cdac ss_bcs: c_b8_ff=770.97, c_b7_ff=384.84, c_b6_ff=192.63, c_b5_ff=96.232, c_b4_ff=48.208, c_b3_ff=24.067, c_b2_ff=12.001, c_b1_ff=6.114, c_b0_ff=6.1017, c_t4_ff=48.639, c_t3_ff=24.392, c_t2_ff=12.194, c_t1_ff=6.0502, c_t0_ff=3.316, c_array_ff=1635.8, c_top_parasitic_ff=27.292, weight_error_lsb=0.0747
- row cdac_weight, met: 0.0747 LSB (at most 0.25) at ss_bcs

cdac, ``cdac`` at ``ff_wcs``

- cdac ff_wcs: c_b8_ff=925, c_b7_ff=461.79, c_b6_ff=231.09, c_b5_ff=115.46, c_b4_ff=57.825, c_b3_ff=28.877, c_b2_ff=14.406, c_b1_ff=7.3165, c_b0_ff=7.3041, c_t4_ff=58.258, c_t3_ff=29.202, c_t2_ff=14.599, c_t1_ff=7.2527, c_t0_ff=3.9052, c_array_ff=1962.3, c_top_parasitic_ff=27.217, weight_error_lsb=0.0664
- row cdac_weight, met: 0.0664 LSB (at most 0.25) at ff_wcs

refsw, ``leak`` at ``ss_hot_low``

- leak ss_hot_low vdd=1.1: top_held_v=1.6142, droop_mv=0.2, gain=0.9349, error_lsb=0.0498
- leak ss_hot_low vdd=1.3: top_held_v=1.9083, droop_mv=0.21, gain=0.9358, error_lsb=0.0442
- row top_plate_leakage, met on the schematic: 0.0498 LSB (at most 0.25) at ss_hot_low vdd=1.1; 2 values from 0.0442 to 0.0498

refsw, ``leak`` at ``ff_cold_low``

- leak ff_cold_low vdd=1.1: top_held_v=1.6131, droop_mv=0.18, gain=0.933, error_lsb=0.0449
- leak ff_cold_low vdd=1.3: top_held_v=1.9071, droop_mv=0.24, gain=0.9341, error_lsb=0.0506
- row top_plate_leakage, met on the schematic: 0.0506 LSB (at most 0.25) at ff_cold_low vdd=1.3; 2 values from 0.0449 to 0.0506

refsw, ``leak`` at ``ff_hot_low``

- leak ff_hot_low vdd=1.1: top_held_v=1.6134, droop_mv=0.12, gain=0.9335, error_lsb=0.0299
- leak ff_hot_low vdd=1.3: top_held_v=1.9073, droop_mv=0.14, gain=0.9343, error_lsb=0.0295
- row top_plate_leakage, met on the schematic: 0.0299 LSB (at most 0.25) at ff_hot_low vdd=1.1; 2 values from 0.0295 to 0.0299

refsw, ``leak`` at ``ss_bcs``

- leak ss_bcs vdd=1.1: top_held_v=1.5158, droop_mv=0.1, gain=0.756, error_lsb=0.0308
- leak ss_bcs vdd=1.3: top_held_v=1.9066, droop_mv=0.22, gain=0.9333, error_lsb=0.0464
- row top_plate_leakage, met on the schematic: 0.0464 LSB (at most 0.25) at ss_bcs vdd=1.3; 2 values from 0.0308 to 0.0464

refsw, ``leak`` at ``ff_wcs``

- leak ff_wcs vdd=1.1: top_held_v=1.6146, droop_mv=0.15, gain=0.9356, error_lsb=0.0373
- leak ff_wcs vdd=1.3: top_held_v=1.9086, droop_mv=0.18, gain=0.9364, error_lsb=0.0379
- row top_plate_leakage, met on the schematic: 0.0379 LSB (at most 0.25) at ff_wcs vdd=1.3; 2 values from 0.0373 to 0.0379

bpswitch and trim groups, ``trim`` at ``ss_hot_low``

- trim ss_hot_low: unit_top_mv=3.98, step_min_mv=1.9433, range_lsb=15.492, step_max_mv=2.2996
- row trim_step, met on the schematic: 2.2996 mV (at most 3) at ss_hot_low

bpswitch and trim groups, ``trim`` at ``ff_cold_low``

- trim ff_cold_low: unit_top_mv=3.97, step_min_mv=1.8833, range_lsb=15.484, step_max_mv=2.3378
- row trim_step, met on the schematic: 2.3378 mV (at most 3) at ff_cold_low

bpswitch and trim groups, ``trim`` at ``ff_hot_low``

- trim ff_hot_low: unit_top_mv=3.97, step_min_mv=1.8941, range_lsb=15.484, step_max_mv=2.3378
- row trim_step, met on the schematic: 2.3378 mV (at most 3) at ff_hot_low

bpswitch and trim groups, ``trim`` at ``ss_bcs``

- trim ss_bcs: unit_top_mv=3.97, step_min_mv=1.8941, range_lsb=15.481, step_max_mv=2.3378
- row trim_step, met on the schematic: 2.3378 mV (at most 3) at ss_bcs

bpswitch and trim groups, ``trim`` at ``ff_wcs``

- trim ff_wcs: unit_top_mv=4.71, step_min_mv=2.2857, range_lsb=15.482, step_max_mv=2.717
- row trim_step, met on the schematic: 2.717 mV (at most 3) at ff_wcs

comparator in place, ``offset`` at ``ss_hot_low``

- offset ss_hot_low mismatch: untrimmed_mv=-1.5966..12.675(sigma 10.1), trim_code=10..17(sigma 4.95), residual_lsb=0.0752..0.1534(sigma 0.0553), decisions=9..11(sigma 1.41)
- row offset_trimmed, met on the schematic: 0.1534 LSB (at most 0.5) at ss_hot_low sample 1; 2 values from 0.0752 to 0.1534
- row offset_untrimmed_spread, measured on the schematic: 10.09147 mV (no limit) at ss_hot_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 17 (no limit) at ss_hot_low sample 1; 2 values from 10 to 17

comparator in place, ``offset`` at ``ff_cold_low``

- offset ff_cold_low mismatch: untrimmed_mv=0.1343..13.846(sigma 9.7), trim_code=9..16(sigma 4.95), residual_lsb=0.0313..0.2235(sigma 0.136), decisions=6..13(sigma 4.95)
- row offset_trimmed, met on the schematic: 0.2235 LSB (at most 0.5) at ff_cold_low sample 2; 2 values from 0.0313 to 0.2235
- row offset_untrimmed_spread, measured on the schematic: 9.695495 mV (no limit) at ff_cold_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 16 (no limit) at ff_cold_low sample 1; 2 values from 9 to 16

comparator in place, ``offset`` at ``ff_hot_low``

- offset ff_hot_low mismatch: untrimmed_mv=0.6714..14.816(sigma 10), trim_code=9..16(sigma 4.95), residual_lsb=0.0232..0.1562(sigma 0.094), decisions=6..9(sigma 2.12)
- row offset_trimmed, met on the schematic: 0.1562 LSB (at most 0.5) at ff_hot_low sample 1; 2 values from 0.0232 to 0.1562
- row offset_untrimmed_spread, measured on the schematic: 10.00203 mV (no limit) at ff_hot_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 16 (no limit) at ff_hot_low sample 1; 2 values from 9 to 16

comparator in place, ``offset`` at ``ss_bcs``

- offset ss_bcs mismatch: untrimmed_mv=-1.1105..13.532(sigma 10.4), trim_code=10..16(sigma 4.24), residual_lsb=0.1743..0.2584(sigma 0.0595), decisions=9
- row offset_trimmed, met on the schematic: 0.2584 LSB (at most 0.5) at ss_bcs sample 1; 2 values from 0.1743 to 0.2584
- row offset_untrimmed_spread, measured on the schematic: 10.35395 mV (no limit) at ss_bcs, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 16 (no limit) at ss_bcs sample 1; 2 values from 10 to 16

comparator in place, ``offset`` at ``ff_wcs``

- offset ff_wcs mismatch: untrimmed_mv=1.447..15.176(sigma 9.71), trim_code=10..15(sigma 3.54), residual_lsb=0.0615..0.1642(sigma 0.0726), decisions=7..13(sigma 4.24)
- row offset_trimmed, met on the schematic: 0.1642 LSB (at most 0.5) at ff_wcs sample 1; 2 values from 0.0615 to 0.1642
- row offset_untrimmed_spread, measured on the schematic: 9.707869 mV (no limit) at ff_wcs, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 15 (no limit) at ff_wcs sample 1; 2 values from 10 to 15

pwrsw, ``powerdown`` at ``ss_hot_low``

- powerdown ss_hot_low: trim_code=12, idd_na=1.915, first_reset_release_ns=56.519, first_reset_peak_v=0.002, first_launch_delay_ns=0.492, first_code=128, second_reset_release_ns=57.029, second_reset_peak_v=0.0003, second_launch_delay_ns=0.499, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 1.915 nA (at most 300) at ss_hot_low
- row sleep_current_typical, measured on the schematic: 1.915 nA (no limit) at ss_hot_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ss_hot_low

pwrsw, ``powerdown`` at ``ff_cold_low``

- powerdown ff_cold_low: trim_code=11, idd_na=2.79, first_reset_release_ns=38.018, first_reset_peak_v=0.0016, first_launch_delay_ns=0.406, first_code=128, second_reset_release_ns=38.492, second_reset_peak_v=0.0003, second_launch_delay_ns=0.399, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 2.79 nA (at most 300) at ff_cold_low
- row sleep_current_typical, measured on the schematic: 2.79 nA (no limit) at ff_cold_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_cold_low

pwrsw, ``powerdown`` at ``ff_hot_low``

- powerdown ff_hot_low: trim_code=10, idd_na=58.412, first_reset_release_ns=35.999, first_reset_peak_v=0.0021, first_launch_delay_ns=0.406, first_code=128, second_reset_release_ns=36.3, second_reset_peak_v=0.0004, second_launch_delay_ns=0.399, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 58.412 nA (at most 300) at ff_hot_low
- row sleep_current_typical, measured on the schematic: 58.412 nA (no limit) at ff_hot_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_hot_low

pwrsw, ``powerdown`` at ``ss_bcs``

- powerdown ss_bcs: trim_code=11, idd_na=0.216, first_reset_release_ns=37.062, first_reset_peak_v=0.0015, first_launch_delay_ns=0.484, first_code=128, second_reset_release_ns=38.593, second_reset_peak_v=0.0002, second_launch_delay_ns=0.467, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 0.216 nA (at most 300) at ss_bcs
- row sleep_current_typical, measured on the schematic: 0.216 nA (no limit) at ss_bcs
- row wake_up, met on the schematic: 0 LSB (at most 1) at ss_bcs

pwrsw, ``powerdown`` at ``ff_wcs``

- powerdown ff_wcs: trim_code=11, idd_na=68.377, first_reset_release_ns=61.971, first_reset_peak_v=0.0047, first_launch_delay_ns=0.387, first_code=128, second_reset_release_ns=62.19, second_reset_peak_v=0.0047, second_launch_delay_ns=0.372, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 68.377 nA (at most 300) at ff_wcs
- row sleep_current_typical, measured on the schematic: 68.377 nA (no limit) at ff_wcs
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_wcs
