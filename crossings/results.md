Crossing corners
================

Made by ``make crossings`` (scripts/crossings.py, crossings/leaps.toml) on revision 3665326. Each block's shortest bench runs on the schematic with the drawn cells extracted, once at each corner, the offset rows on mismatch samples 1 and 2. Missed rows stand as they were printed.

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

- leak ss_hot_low vdd=1.1: top_held_v=1.6141, droop_mv=0.2, gain=0.9347, error_lsb=0.0498
- leak ss_hot_low vdd=1.3: top_held_v=1.9082, droop_mv=0.2, gain=0.9356, error_lsb=0.0421
- row top_plate_leakage, met on the schematic: 0.0498 LSB (at most 0.25) at ss_hot_low vdd=1.1; 2 values from 0.0421 to 0.0498

refsw, ``leak`` at ``ff_cold_low``

- leak ff_cold_low vdd=1.1: top_held_v=1.613, droop_mv=0.18, gain=0.9326, error_lsb=0.0449
- leak ff_cold_low vdd=1.3: top_held_v=1.9069, droop_mv=0.24, gain=0.9337, error_lsb=0.0506
- row top_plate_leakage, met on the schematic: 0.0506 LSB (at most 0.25) at ff_cold_low vdd=1.3; 2 values from 0.0449 to 0.0506

refsw, ``leak`` at ``ff_hot_low``

- leak ff_hot_low vdd=1.1: top_held_v=1.6133, droop_mv=0.11, gain=0.9332, error_lsb=0.0274
- leak ff_hot_low vdd=1.3: top_held_v=1.9071, droop_mv=0.14, gain=0.934, error_lsb=0.0295
- row top_plate_leakage, met on the schematic: 0.0295 LSB (at most 0.25) at ff_hot_low vdd=1.3; 2 values from 0.0274 to 0.0295

refsw, ``leak`` at ``ss_bcs``

- leak ss_bcs vdd=1.1: top_held_v=1.5128, droop_mv=0.1, gain=0.7505, error_lsb=0.031
- leak ss_bcs vdd=1.3: top_held_v=1.9064, droop_mv=0.21, gain=0.933, error_lsb=0.0443
- row top_plate_leakage, met on the schematic: 0.0443 LSB (at most 0.25) at ss_bcs vdd=1.3; 2 values from 0.031 to 0.0443

refsw, ``leak`` at ``ff_wcs``

- leak ff_wcs vdd=1.1: top_held_v=1.6145, droop_mv=0.15, gain=0.9354, error_lsb=0.0373
- leak ff_wcs vdd=1.3: top_held_v=1.9085, droop_mv=0.17, gain=0.9361, error_lsb=0.0358
- row top_plate_leakage, met on the schematic: 0.0373 LSB (at most 0.25) at ff_wcs vdd=1.1; 2 values from 0.0358 to 0.0373

bpswitch and trim groups, ``trim`` at ``ss_hot_low``

- trim ss_hot_low: unit_top_mv=3.99, step_min_mv=1.9384, range_lsb=15.454, step_max_mv=2.2938
- row trim_step, met on the schematic: 2.2938 mV (at most 3) at ss_hot_low

bpswitch and trim groups, ``trim`` at ``ff_cold_low``

- trim ff_cold_low: unit_top_mv=3.97, step_min_mv=1.8941, range_lsb=15.484, step_max_mv=2.3378
- row trim_step, met on the schematic: 2.3378 mV (at most 3) at ff_cold_low

bpswitch and trim groups, ``trim`` at ``ff_hot_low``

- trim ff_hot_low: unit_top_mv=3.97, step_min_mv=1.8941, range_lsb=15.484, step_max_mv=2.3378
- row trim_step, met on the schematic: 2.3378 mV (at most 3) at ff_hot_low

bpswitch and trim groups, ``trim`` at ``ss_bcs``

- trim ss_bcs: unit_top_mv=3.97, step_min_mv=1.8833, range_lsb=15.479, step_max_mv=2.3378
- row trim_step, met on the schematic: 2.3378 mV (at most 3) at ss_bcs

bpswitch and trim groups, ``trim`` at ``ff_wcs``

- trim ff_wcs: unit_top_mv=4.71, step_min_mv=2.2857, range_lsb=15.48, step_max_mv=2.717
- row trim_step, met on the schematic: 2.717 mV (at most 3) at ff_wcs

comparator in place, ``offset`` at ``ss_hot_low``

- offset ss_hot_low mismatch: untrimmed_mv=8.3696..8.5685(sigma 0.141), trim_code=12, residual_lsb=0.0272..0.0309(sigma 0.00262), decisions=8..9(sigma 0.707)
- row offset_trimmed, met on the schematic: 0.0309 LSB (at most 0.5) at ss_hot_low sample 2; 2 values from 0.0272 to 0.0309
- row offset_untrimmed_spread, measured on the schematic: 0.1406435 mV (no limit) at ss_hot_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 12 (no limit) at ss_hot_low sample 1; 2 values from 12 to 12

comparator in place, ``offset`` at ``ff_cold_low``

- offset ff_cold_low mismatch: untrimmed_mv=9.7559..9.82(sigma 0.0453), trim_code=11, residual_lsb=0.1532..0.1896(sigma 0.0257), decisions=9..10(sigma 0.707)
- row offset_trimmed, met on the schematic: 0.1896 LSB (at most 0.5) at ff_cold_low sample 2; 2 values from 0.1532 to 0.1896
- row offset_untrimmed_spread, measured on the schematic: 0.04532554 mV (no limit) at ff_cold_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 11 (no limit) at ff_cold_low sample 1; 2 values from 11 to 11

comparator in place, ``offset`` at ``ff_hot_low``

- offset ff_hot_low mismatch: untrimmed_mv=9.8435..11.011(sigma 0.826), trim_code=11, residual_lsb=0.0841..0.1376(sigma 0.0378), decisions=10..11(sigma 0.707)
- row offset_trimmed, met on the schematic: 0.1376 LSB (at most 0.5) at ff_hot_low sample 2; 2 values from 0.0841 to 0.1376
- row offset_untrimmed_spread, measured on the schematic: 0.8256179 mV (no limit) at ff_hot_low, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 11 (no limit) at ff_hot_low sample 1; 2 values from 11 to 11

comparator in place, ``offset`` at ``ss_bcs``

- offset ss_bcs mismatch: untrimmed_mv=8.9248..9.1012(sigma 0.125), trim_code=12, residual_lsb=0.102..0.1431(sigma 0.0291), decisions=8
- row offset_trimmed, met on the schematic: 0.1431 LSB (at most 0.5) at ss_bcs sample 1; 2 values from 0.102 to 0.1431
- row offset_untrimmed_spread, measured on the schematic: 0.1247336 mV (no limit) at ss_bcs, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 12 (no limit) at ss_bcs sample 1; 2 values from 12 to 12

comparator in place, ``offset`` at ``ff_wcs``

- offset ff_wcs mismatch: untrimmed_mv=11.528..11.962(sigma 0.307), trim_code=11, residual_lsb=0.1193..0.1798(sigma 0.0428), decisions=9..10(sigma 0.707)
- row offset_trimmed, met on the schematic: 0.1798 LSB (at most 0.5) at ff_wcs sample 1; 2 values from 0.1193 to 0.1798
- row offset_untrimmed_spread, measured on the schematic: 0.3066015 mV (no limit) at ff_wcs, sigma of 2 samples
- row offset_trim_code, measured on the schematic: 11 (no limit) at ff_wcs sample 1; 2 values from 11 to 11

pwrsw, ``powerdown`` at ``ss_hot_low``

- powerdown ss_hot_low: trim_code=11, idd_na=2.252, first_launch_delay_ns=1.198, first_code=128, second_launch_delay_ns=1.193, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 2.252 nA (at most 300) at ss_hot_low
- row sleep_current_typical, measured on the schematic: 2.252 nA (no limit) at ss_hot_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ss_hot_low

pwrsw, ``powerdown`` at ``ff_cold_low``

- powerdown ff_cold_low: trim_code=11, idd_na=2.986, first_launch_delay_ns=0.769, first_code=128, second_launch_delay_ns=0.765, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 2.986 nA (at most 300) at ff_cold_low
- row sleep_current_typical, measured on the schematic: 2.986 nA (no limit) at ff_cold_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_cold_low

pwrsw, ``powerdown`` at ``ff_hot_low``

- powerdown ff_hot_low: trim_code=10, idd_na=59.961, first_launch_delay_ns=0.757, first_code=128, second_launch_delay_ns=0.752, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 59.961 nA (at most 300) at ff_hot_low
- row sleep_current_typical, measured on the schematic: 59.961 nA (no limit) at ff_hot_low
- row wake_up, met on the schematic: 0 LSB (at most 1) at ff_hot_low

pwrsw, ``powerdown`` at ``ss_bcs``

- powerdown ss_bcs: trim_code=11, idd_na=0.407, first_launch_delay_ns=1.214, first_code=128, second_launch_delay_ns=1.2, second_code=128, wake_error_lsb=0
- row sleep_current, met on the schematic: 0.407 nA (at most 300) at ss_bcs
- row sleep_current_typical, measured on the schematic: 0.407 nA (no limit) at ss_bcs
- row wake_up, met on the schematic: 0 LSB (at most 1) at ss_bcs

pwrsw, ``powerdown`` at ``ff_wcs``

- powerdown ff_wcs: the command of bench powerdown exited with 1: powerdown: /work/main/build/crossings/powerdown_ff_wcs/spec/powerdown/ff_wcs/powerdown_uic.sp: exit status 1; doAnalyses: TRAN:  Timestep too small; time = 6.94925e-06, timestep = 1.25e-21: trouble with node "vin"; tran simulation(s) aborted; Error: incomplete or empty netlist; see build/crossings/powerdown_ff_wcs/spec/powerdown/ff_wcs/command.log
- row sleep_current, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench powerdown exited with 1: powerdown: /work/main/build/crossings/powerdown_ff_wcs/spec/powerdown/ff_wcs/powerdown_uic.sp: exit status 1; doAnalyses: TRAN:  Timestep too small; time = 6.94925e-06, timestep = 1.25e-21: trouble with node "vin"; tran simulation(s) aborted; Error: incomplete or empty netlist; see build/crossings/powerdown_ff_wcs/spec/powerdown/ff_wcs/command.log
- row sleep_current_typical, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench powerdown exited with 1: powerdown: /work/main/build/crossings/powerdown_ff_wcs/spec/powerdown/ff_wcs/powerdown_uic.sp: exit status 1; doAnalyses: TRAN:  Timestep too small; time = 6.94925e-06, timestep = 1.25e-21: trouble with node "vin"; tran simulation(s) aborted; Error: incomplete or empty netlist; see build/crossings/powerdown_ff_wcs/spec/powerdown/ff_wcs/command.log
- row wake_up, not measured: 1 of 1 runs gave no value: at ff_wcs, the command of bench powerdown exited with 1: powerdown: /work/main/build/crossings/powerdown_ff_wcs/spec/powerdown/ff_wcs/powerdown_uic.sp: exit status 1; doAnalyses: TRAN:  Timestep too small; time = 6.94925e-06, timestep = 1.25e-21: trouble with node "vin"; tran simulation(s) aborted; Error: incomplete or empty netlist; see build/crossings/powerdown_ff_wcs/spec/powerdown/ff_wcs/command.log
