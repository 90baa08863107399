Crossings
=========

These figures come from `make crossings`, which runs the sp, noise, dc and startup benches once at each crossing of the specification's ranges, on the three drawn leaves as extracted, with the lines read back from the drawn lna_core. The verdict column is the one that signoff sim printed for each row. Run: make crossings on c710835.

slow cold high
--------------

.. list-table::
   :header-rows: 1

   * - bench and conditions
     - figures
   * - sp slow_cold_high
     - sdd21_60g_db=16.62 peak_ghz=60.687 sdd11_worst_db=-9.7106 k_dd_min=396.14 delta_dd_max=0.95974 k_cc_min=36.212 delta_cc_max=0.96869 sdd22_worst_db=-12.346 sdd21_peak_db=16.694 sdd21_57g_db=14.907 sdd21_64g_db=15.19 sdd12_60g_db=-76.644 scc21_60g_db=-2.8849 scd21_60g_db=-48.467 sdc21_60g_db=-58.012
   * - noise slow_cold_high
     - nf_60g_db=4.8814
   * - dc slow_cold_high temp=-20 vdd=1.98
     - vce_max_v=1.2709 lv_stress_max_v=1.1878 supply_ma=20.971 stage1_ma=4.6198 stage2_ma=6.2519 vb1_v=0.90962 vb2_v=0.90759 vcas_v=1.7521 stage1_side_ma=2.3099 density_ratio=1.0651
   * - dc slow_cold_high temp=85 vdd=1.98
     - vce_max_v=1.2031 lv_stress_max_v=1.2982 supply_ma=29.813 stage1_ma=6.596 stage2_ma=8.9429 vb1_v=0.86624 vb2_v=0.85359 vcas_v=1.7023 stage1_side_ma=3.298 density_ratio=1.0668
   * - startup slow_cold_high
     - supply_end_a=0.020971 supply_before_a=0.020971 vb1_before_v=0.90962 vb1_end_v=0.90962 vb1_peak_v=0.94652 vb2_end_v=0.90759 static_start_a=0.00037695 static_end_a=0.020971 core_current_ma=20.971 current_before_kick_ma=20.971 vb1_kick_mv=36.899 vb1_shift_mv=0

.. list-table::
   :header-rows: 1

   * - row
     - verdict
   * - sdd21
     - met: 16.62043 dB (at least 12) at slow_cold_high
   * - peak_frequency
     - met: 60.6866 GHz (at least 58, at most 64) at slow_cold_high
   * - sdd11
     - met: -9.710592 dB (at most -8) at slow_cold_high
   * - sdd11_stretch
     - missed: -9.710592 dB (at most -12) at slow_cold_high
   * - k_differential
     - met: 396.1359 (at least 1) at slow_cold_high
   * - delta_differential
     - met: 0.959737 (at most 1) at slow_cold_high
   * - k_common
     - met: 36.21193 (at least 1) at slow_cold_high
   * - delta_common
     - met: 0.9686896 (at most 1) at slow_cold_high
   * - noise_figure
     - met: 4.88143 dB (at most 6) at slow_cold_high
   * - noise_figure_stretch
     - met: 4.88143 dB (at most 5) at slow_cold_high
   * - vce_max
     - met: 1.27093 V (at most 1.5) at slow_cold_high temp=-20 vdd=1.98; 2 values from 1.2031 to 1.2709
   * - startup
     - met: 20.971 mA (at least 8) at slow_cold_high

fast hot low
------------

.. list-table::
   :header-rows: 1

   * - bench and conditions
     - figures
   * - sp fast_hot_low
     - sdd21_60g_db=20.729 peak_ghz=61.136 sdd11_worst_db=-10.676 k_dd_min=495.23 delta_dd_max=0.95641 k_cc_min=22.671 delta_cc_max=0.96759 sdd22_worst_db=-12.654 sdd21_peak_db=20.937 sdd21_57g_db=18.636 sdd21_64g_db=19.766 sdd12_60g_db=-82.907 scc21_60g_db=1.2095 scd21_60g_db=-44.202 sdc21_60g_db=-54.1
   * - noise fast_hot_low
     - nf_60g_db=4.5019
   * - dc fast_hot_low temp=-20 vdd=1.98
     - vce_max_v=1.3415 lv_stress_max_v=1.1927 supply_ma=25.674 stage1_ma=5.6394 stage2_ma=7.6896 vb1_v=0.88949 vb2_v=0.89041 vcas_v=1.7635 stage1_side_ma=2.8197 density_ratio=1.0707
   * - dc fast_hot_low temp=85 vdd=1.98
     - vce_max_v=1.2688 lv_stress_max_v=1.3051 supply_ma=36.541 stage1_ma=8.0959 stage2_ma=11.044 vb1_v=0.82765 vb2_v=0.82581 vcas_v=1.743 stage1_side_ma=4.0479 density_ratio=1.0707
   * - startup fast_hot_low
     - supply_end_a=0.035249 supply_before_a=0.035249 vb1_before_v=0.82813 vb1_end_v=0.82813 vb1_peak_v=0.84073 vb2_end_v=0.82669 static_start_a=0.00046554 static_end_a=0.035249 core_current_ma=35.249 current_before_kick_ma=35.249 vb1_kick_mv=12.605 vb1_shift_mv=0

.. list-table::
   :header-rows: 1

   * - row
     - verdict
   * - sdd21
     - met: 20.72899 dB (at least 12) at fast_hot_low
   * - peak_frequency
     - met: 61.13646 GHz (at least 58, at most 64) at fast_hot_low
   * - sdd11
     - met: -10.6761 dB (at most -8) at fast_hot_low
   * - sdd11_stretch
     - missed: -10.6761 dB (at most -12) at fast_hot_low
   * - k_differential
     - met: 495.2345 (at least 1) at fast_hot_low
   * - delta_differential
     - met: 0.9564126 (at most 1) at fast_hot_low
   * - k_common
     - met: 22.67093 (at least 1) at fast_hot_low
   * - delta_common
     - met: 0.9675858 (at most 1) at fast_hot_low
   * - noise_figure
     - met: 4.50189 dB (at most 6) at fast_hot_low
   * - noise_figure_stretch
     - met: 4.50189 dB (at most 5) at fast_hot_low
   * - vce_max
     - met: 1.34149 V (at most 1.5) at fast_hot_low temp=-20 vdd=1.98; 2 values from 1.2688 to 1.3415
   * - startup
     - met: 35.2492 mA (at least 8) at fast_hot_low

slow devices fast passives
--------------------------

.. list-table::
   :header-rows: 1

   * - bench and conditions
     - figures
   * - sp slow_devices_fast_passives
     - sdd21_60g_db=16.179 peak_ghz=60.404 sdd11_worst_db=-10.663 k_dd_min=479.83 delta_dd_max=0.95261 k_cc_min=34.822 delta_cc_max=0.96368 sdd22_worst_db=-13.165 sdd21_peak_db=16.201 sdd21_57g_db=14.737 sdd21_64g_db=14.64 sdd12_60g_db=-77.432 scc21_60g_db=-2.9797 scd21_60g_db=-48.636 sdc21_60g_db=-57.686
   * - noise slow_devices_fast_passives
     - nf_60g_db=5.4609
   * - dc slow_devices_fast_passives temp=-20 vdd=1.98
     - vce_max_v=1.2455 lv_stress_max_v=1.1813 supply_ma=25.251 stage1_ma=5.5572 stage2_ma=7.5284 vb1_v=0.91887 vb2_v=0.91702 vcas_v=1.7496 stage1_side_ma=2.7786 density_ratio=1.0637
   * - dc slow_devices_fast_passives temp=85 vdd=1.98
     - vce_max_v=1.1665 lv_stress_max_v=1.289 supply_ma=35.91 stage1_ma=7.9399 stage2_ma=10.775 vb1_v=0.88029 vb2_v=0.86739 vcas_v=1.697 stage1_side_ma=3.9699 density_ratio=1.0651
   * - startup slow_devices_fast_passives
     - supply_end_a=0.029398 supply_before_a=0.029398 vb1_before_v=0.89998 vb1_end_v=0.89998 vb1_peak_v=0.90938 vb2_end_v=0.89451 static_start_a=0.00038361 static_end_a=0.029398 core_current_ma=29.398 current_before_kick_ma=29.398 vb1_kick_mv=9.3968 vb1_shift_mv=0

.. list-table::
   :header-rows: 1

   * - row
     - verdict
   * - sdd21
     - met: 16.17927 dB (at least 12) at slow_devices_fast_passives
   * - peak_frequency
     - met: 60.4041 GHz (at least 58, at most 64) at slow_devices_fast_passives
   * - sdd11
     - met: -10.66279 dB (at most -8) at slow_devices_fast_passives
   * - sdd11_stretch
     - missed: -10.66279 dB (at most -12) at slow_devices_fast_passives
   * - k_differential
     - met: 479.8302 (at least 1) at slow_devices_fast_passives
   * - delta_differential
     - met: 0.9526097 (at most 1) at slow_devices_fast_passives
   * - k_common
     - met: 34.8218 (at least 1) at slow_devices_fast_passives
   * - delta_common
     - met: 0.9636784 (at most 1) at slow_devices_fast_passives
   * - noise_figure
     - met: 5.46087 dB (at most 6) at slow_devices_fast_passives
   * - noise_figure_stretch
     - missed: 5.46087 dB (at most 5) at slow_devices_fast_passives
   * - vce_max
     - met: 1.24547 V (at most 1.5) at slow_devices_fast_passives temp=-20 vdd=1.98; 2 values from 1.1665 to 1.2455
   * - startup
     - met: 29.398 mA (at least 8) at slow_devices_fast_passives

fast devices slow passives
--------------------------

.. list-table::
   :header-rows: 1

   * - bench and conditions
     - figures
   * - sp fast_devices_slow_passives
     - sdd21_60g_db=21.143 peak_ghz=61.599 sdd11_worst_db=-9.6647 k_dd_min=404.7 delta_dd_max=0.96189 k_cc_min=25.053 delta_cc_max=0.97061 sdd22_worst_db=-14.573 sdd21_peak_db=21.595 sdd21_57g_db=18.693 sdd21_64g_db=20.631 sdd12_60g_db=-82.52 scc21_60g_db=1.3897 scd21_60g_db=-44.066 sdc21_60g_db=-54.499
   * - noise fast_devices_slow_passives
     - nf_60g_db=3.9139
   * - dc fast_devices_slow_passives temp=-20 vdd=1.98
     - vce_max_v=1.3666 lv_stress_max_v=1.1991 supply_ma=21.347 stage1_ma=4.6977 stage2_ma=6.3922 vb1_v=0.88254 vb2_v=0.88332 vcas_v=1.7657 stage1_side_ma=2.3489 density_ratio=1.0709
   * - dc fast_devices_slow_passives temp=85 vdd=1.98
     - vce_max_v=1.3046 lv_stress_max_v=1.3144 supply_ma=30.347 stage1_ma=6.7341 stage2_ma=9.1692 vb1_v=0.81737 vb2_v=0.81551 vcas_v=1.7459 stage1_side_ma=3.3671 density_ratio=1.0713
   * - startup fast_devices_slow_passives
     - supply_end_a=0.024985 supply_before_a=0.024985 vb1_before_v=0.85397 vb1_end_v=0.85397 vb1_peak_v=0.91053 vb2_end_v=0.85396 static_start_a=0.00042267 static_end_a=0.024985 core_current_ma=24.985..24.985 current_before_kick_ma=24.985 vb1_kick_mv=56.564 vb1_shift_mv=0

.. list-table::
   :header-rows: 1

   * - row
     - verdict
   * - sdd21
     - met: 21.14345 dB (at least 12) at fast_devices_slow_passives
   * - peak_frequency
     - met: 61.59915 GHz (at least 58, at most 64) at fast_devices_slow_passives
   * - sdd11
     - met: -9.664703 dB (at most -8) at fast_devices_slow_passives
   * - sdd11_stretch
     - missed: -9.664703 dB (at most -12) at fast_devices_slow_passives
   * - k_differential
     - met: 404.7005 (at least 1) at fast_devices_slow_passives
   * - delta_differential
     - met: 0.9618872 (at most 1) at fast_devices_slow_passives
   * - k_common
     - met: 25.05252 (at least 1) at fast_devices_slow_passives
   * - delta_common
     - met: 0.9706074 (at most 1) at fast_devices_slow_passives
   * - noise_figure
     - met: 3.91393 dB (at most 6) at fast_devices_slow_passives
   * - noise_figure_stretch
     - met: 3.91393 dB (at most 5) at fast_devices_slow_passives
   * - vce_max
     - met: 1.36664 V (at most 1.5) at fast_devices_slow_passives temp=-20 vdd=1.98; 2 values from 1.3046 to 1.3666
   * - startup
     - met: 24.9849 mA (at least 8) at fast_devices_slow_passives; 2 values from 24.985 to 24.985
