Crossings
=========

These figures come from `make crossings`, which runs the sp, noise, dc and startup benches once at each crossing of the specification's ranges, on the three drawn leaves as extracted, with the lines of routes/estimated.csv. The verdict column is the one that signoff sim printed for each row. Run: make crossings on e494ae5.

slow cold high
--------------

.. list-table::
   :header-rows: 1

   * - bench and conditions
     - figures
   * - sp slow_cold_high
     - sdd21_60g_db=18.638 peak_ghz=59.57 sdd11_worst_db=-9.4167 k_dd_min=147.16 delta_dd_max=0.95945 k_cc_min=15.922 delta_cc_max=0.96915 sdd22_worst_db=-11.447 sdd21_peak_db=18.66 sdd21_57g_db=17.901 sdd21_64g_db=16.754 sdd12_60g_db=-69.59 scc21_60g_db=-0.097801 scd21_60g_db=-44.001 sdc21_60g_db=-59.181
   * - noise slow_cold_high
     - nf_60g_db=4.2723
   * - dc slow_cold_high temp=-20 vdd=1.98
     - vce_max_v=1.2709 lv_stress_max_v=1.1877 supply_ma=20.387 stage1_ma=7.4201 stage2_ma=6.2408 vb1_v=0.90395 vb2_v=0.87901 vcas_v=1.7528
   * - dc slow_cold_high temp=85 vdd=1.98
     - vce_max_v=1.2031 lv_stress_max_v=1.2982 supply_ma=28.846 stage1_ma=10.495 stage2_ma=8.8589 vb1_v=0.86528 vb2_v=0.81159 vcas_v=1.7057
   * - startup slow_cold_high
     - supply_end_a=0.020387 supply_before_a=0.020387 vb1_before_v=0.90395 vb1_end_v=0.90395 vb1_peak_v=0.93206 vb2_end_v=0.87901 static_start_a=0.0003818 static_end_a=0.020387 core_current_ma=20.387 current_before_kick_ma=20.387 vb1_kick_mv=28.112 vb1_shift_mv=0

.. list-table::
   :header-rows: 1

   * - row
     - verdict
   * - sdd21
     - met: 18.63771 dB (at least 12) at slow_cold_high
   * - peak_frequency
     - met: 59.56977 GHz (at least 58, at most 64) at slow_cold_high
   * - sdd11
     - met: -9.416708 dB (at most -8) at slow_cold_high
   * - sdd11_stretch
     - missed: -9.416708 dB (at most -12) at slow_cold_high
   * - k_differential
     - met: 147.1621 (at least 1) at slow_cold_high
   * - delta_differential
     - met: 0.9594533 (at most 1) at slow_cold_high
   * - k_common
     - met: 15.92194 (at least 1) at slow_cold_high
   * - delta_common
     - met: 0.9691501 (at most 1) at slow_cold_high
   * - noise_figure
     - met: 4.27233 dB (at most 6) at slow_cold_high
   * - noise_figure_stretch
     - met: 4.27233 dB (at most 5) at slow_cold_high
   * - vce_max
     - met: 1.27086 V (at most 1.5) at slow_cold_high temp=-20 vdd=1.98; 2 values from 1.2031 to 1.2709
   * - startup
     - met: 20.3866 mA (at least 8) at slow_cold_high

fast hot low
------------

.. list-table::
   :header-rows: 1

   * - bench and conditions
     - figures
   * - sp fast_hot_low
     - sdd21_60g_db=22.746 peak_ghz=61.073 sdd11_worst_db=-9.9119 k_dd_min=147.01 delta_dd_max=0.95746 k_cc_min=10.716 delta_cc_max=0.96949 sdd22_worst_db=-11.867 sdd21_peak_db=22.915 sdd21_57g_db=20.835 sdd21_64g_db=21.826 sdd12_60g_db=-74.528 scc21_60g_db=3.4472 scd21_60g_db=-39.556 sdc21_60g_db=-55.675
   * - noise fast_hot_low
     - nf_60g_db=3.9636
   * - dc fast_hot_low temp=-20 vdd=1.98
     - vce_max_v=1.3414 lv_stress_max_v=1.1926 supply_ma=25.048 stage1_ma=9.1502 stage2_ma=7.6959 vb1_v=0.88247 vb2_v=0.86598 vcas_v=1.7636
   * - dc fast_hot_low temp=85 vdd=1.98
     - vce_max_v=1.2686 lv_stress_max_v=1.305 supply_ma=35.533 stage1_ma=13.033 stage2_ma=10.978 vb1_v=0.81975 vb2_v=0.79019 vcas_v=1.7439
   * - startup fast_hot_low
     - supply_end_a=0.034294 supply_before_a=0.034294 vb1_before_v=0.81975 vb1_end_v=0.81975 vb1_peak_v=0.83914 vb2_end_v=0.7904 static_start_a=0.0005078 static_end_a=0.034294 core_current_ma=34.294 current_before_kick_ma=34.294 vb1_kick_mv=19.396 vb1_shift_mv=0

.. list-table::
   :header-rows: 1

   * - row
     - verdict
   * - sdd21
     - met: 22.74642 dB (at least 12) at fast_hot_low
   * - peak_frequency
     - met: 61.0734 GHz (at least 58, at most 64) at fast_hot_low
   * - sdd11
     - met: -9.911892 dB (at most -8) at fast_hot_low
   * - sdd11_stretch
     - missed: -9.911892 dB (at most -12) at fast_hot_low
   * - k_differential
     - met: 147.0138 (at least 1) at fast_hot_low
   * - delta_differential
     - met: 0.9574614 (at most 1) at fast_hot_low
   * - k_common
     - met: 10.7165 (at least 1) at fast_hot_low
   * - delta_common
     - met: 0.9694901 (at most 1) at fast_hot_low
   * - noise_figure
     - met: 3.96355 dB (at most 6) at fast_hot_low
   * - noise_figure_stretch
     - met: 3.96355 dB (at most 5) at fast_hot_low
   * - vce_max
     - met: 1.34137 V (at most 1.5) at fast_hot_low temp=-20 vdd=1.98; 2 values from 1.2686 to 1.3414
   * - startup
     - met: 34.2944 mA (at least 8) at fast_hot_low

slow devices fast passives
--------------------------

.. list-table::
   :header-rows: 1

   * - bench and conditions
     - figures
   * - sp slow_devices_fast_passives
     - sdd21_60g_db=18.37 peak_ghz=59.485 sdd11_worst_db=-9.8732 k_dd_min=165.9 delta_dd_max=0.95227 k_cc_min=16.207 delta_cc_max=0.96403 sdd22_worst_db=-13.057 sdd21_peak_db=18.402 sdd21_57g_db=17.694 sdd21_64g_db=16.515 sdd12_60g_db=-70.041 scc21_60g_db=-0.24061 scd21_60g_db=-44.026 sdc21_60g_db=-59.292
   * - noise slow_devices_fast_passives
     - nf_60g_db=4.8519
   * - dc slow_devices_fast_passives temp=-20 vdd=1.98
     - vce_max_v=1.2454 lv_stress_max_v=1.1813 supply_ma=24.551 stage1_ma=8.9291 stage2_ma=7.5187 vb1_v=0.91221 vb2_v=0.88575 vcas_v=1.7504
   * - dc slow_devices_fast_passives temp=85 vdd=1.98
     - vce_max_v=1.1665 lv_stress_max_v=1.289 supply_ma=34.741 stage1_ma=12.625 stage2_ma=10.674 vb1_v=0.87796 vb2_v=0.82134 vcas_v=1.7008
   * - startup slow_devices_fast_passives
     - supply_end_a=0.028541 supply_before_a=0.028541 vb1_before_v=0.89443 vb1_end_v=0.89443 vb1_peak_v=0.90875 vb2_end_v=0.85702 static_start_a=0.00039049 static_end_a=0.028542 core_current_ma=28.541 current_before_kick_ma=28.541 vb1_kick_mv=14.321 vb1_shift_mv=0

.. list-table::
   :header-rows: 1

   * - row
     - verdict
   * - sdd21
     - met: 18.37047 dB (at least 12) at slow_devices_fast_passives
   * - peak_frequency
     - met: 59.48524 GHz (at least 58, at most 64) at slow_devices_fast_passives
   * - sdd11
     - met: -9.873233 dB (at most -8) at slow_devices_fast_passives
   * - sdd11_stretch
     - missed: -9.873233 dB (at most -12) at slow_devices_fast_passives
   * - k_differential
     - met: 165.8989 (at least 1) at slow_devices_fast_passives
   * - delta_differential
     - met: 0.9522654 (at most 1) at slow_devices_fast_passives
   * - k_common
     - met: 16.20721 (at least 1) at slow_devices_fast_passives
   * - delta_common
     - met: 0.9640304 (at most 1) at slow_devices_fast_passives
   * - noise_figure
     - met: 4.85191 dB (at most 6) at slow_devices_fast_passives
   * - noise_figure_stretch
     - met: 4.85191 dB (at most 5) at slow_devices_fast_passives
   * - vce_max
     - met: 1.24539 V (at most 1.5) at slow_devices_fast_passives temp=-20 vdd=1.98; 2 values from 1.1665 to 1.2454
   * - startup
     - met: 28.5415 mA (at least 8) at slow_devices_fast_passives

fast devices slow passives
--------------------------

.. list-table::
   :header-rows: 1

   * - bench and conditions
     - figures
   * - sp fast_devices_slow_passives
     - sdd21_60g_db=23.046 peak_ghz=61.336 sdd11_worst_db=-9.4771 k_dd_min=128.4 delta_dd_max=0.9625 k_cc_min=11.384 delta_cc_max=0.97179 sdd22_worst_db=-12.539 sdd21_peak_db=23.316 sdd21_57g_db=20.974 sdd21_64g_db=22.339 sdd12_60g_db=-74.392 scc21_60g_db=3.6624 scd21_60g_db=-39.502 sdc21_60g_db=-55.436
   * - noise fast_devices_slow_passives
     - nf_60g_db=3.3814
   * - dc fast_devices_slow_passives temp=-20 vdd=1.98
     - vce_max_v=1.3665 lv_stress_max_v=1.199 supply_ma=20.815 stage1_ma=7.6103 stage2_ma=6.3907 vb1_v=0.87607 vb2_v=0.8604 vcas_v=1.7658
   * - dc fast_devices_slow_passives temp=85 vdd=1.98
     - vce_max_v=1.3045 lv_stress_max_v=1.3143 supply_ma=29.506 stage1_ma=10.831 stage2_ma=9.1117 vb1_v=0.81024 vb2_v=0.78211 vcas_v=1.7465
   * - startup fast_devices_slow_passives
     - supply_end_a=0.02432 supply_before_a=0.02432 vb1_before_v=0.84688 vb1_end_v=0.84688 vb1_peak_v=0.90173 vb2_end_v=0.82616 static_start_a=0.00044589 static_end_a=0.02432 core_current_ma=24.32 current_before_kick_ma=24.32 vb1_kick_mv=54.849 vb1_shift_mv=0

.. list-table::
   :header-rows: 1

   * - row
     - verdict
   * - sdd21
     - met: 23.04559 dB (at least 12) at fast_devices_slow_passives
   * - peak_frequency
     - met: 61.33609 GHz (at least 58, at most 64) at fast_devices_slow_passives
   * - sdd11
     - met: -9.477141 dB (at most -8) at fast_devices_slow_passives
   * - sdd11_stretch
     - missed: -9.477141 dB (at most -12) at fast_devices_slow_passives
   * - k_differential
     - met: 128.396 (at least 1) at fast_devices_slow_passives
   * - delta_differential
     - met: 0.9625009 (at most 1) at fast_devices_slow_passives
   * - k_common
     - met: 11.38381 (at least 1) at fast_devices_slow_passives
   * - delta_common
     - met: 0.9717931 (at most 1) at fast_devices_slow_passives
   * - noise_figure
     - met: 3.38137 dB (at most 6) at fast_devices_slow_passives
   * - noise_figure_stretch
     - met: 3.38137 dB (at most 5) at fast_devices_slow_passives
   * - vce_max
     - met: 1.36654 V (at most 1.5) at fast_devices_slow_passives temp=-20 vdd=1.98; 2 values from 1.3045 to 1.3665
   * - startup
     - met: 24.3199 mA (at least 8) at fast_devices_slow_passives
