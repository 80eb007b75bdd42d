..
   Written by crossings/report.py from the runs of make crossings; do not edit.

Whole macro
-----------

Netlists, as the run put it: Schematic of ascwd_enable, ascwd_bias, ascwd_fb, ascwd_ota.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - ss_cold_high
     - ff_hot_low
     - sf_hot_low
     - sf_cold_high
     - fs_hot_low
     - fs_cold_high
     - ss_hot_bcs
     - ff_cold_wcs
   * - function
     - %
     - 0.000199533
     - 0.000201389
     - 0.000200302
     - 0.000200431
     - 0.000200306
     - 0.000200434
     - 0.000201398
     - 0.000199527
   * - function_tt
     - %
     - 0.000199533
     - 0.000201389
     - 0.000200302
     - 0.000200431
     - 0.000200306
     - 0.000200434
     - 0.000201398
     - 0.000199527
   * - phase_margin (code=0)
     - deg
     - 95.2465
     - 82.0169
     - 86.2226
     - 90.9237
     - 86.2079
     - 91.0039
     - 81.5879
     - 96.2858
   * - phase_margin (code=15)
     - deg
     - 105.269
     - 92.4443
     - 96.1167
     - 101.189
     - 96.2846
     - 101.467
     - 91.8419
     - 106.505
   * - phase_margin_class_a (code=0 woken=0)
     - deg
     - 78.4666
     - 66.3215
     - 70.5977
     - 74.6894
     - 69.9198
     - 74.0485
     - 65.9943
     - 79.4043
   * - phase_margin_class_a (code=15 woken=0)
     - deg
     - 92.9935
     - 80.6554
     - 84.8047
     - 89.1522
     - 84.3641
     - 88.7439
     - 80.1206
     - 94.1032
   * - powerdown_entry_qfg
     - V
     - -0.03540824
     - -0.04403391
     - -0.04136139
     - -0.04002339
     - -0.03908848
     - -0.03715971
     - -0.04351857
     - -0.03510615
   * - powerdown_order
     - ns
     - 9.85661
     - 7.45632
     - 9.47884
     - 8.48461
     - 8.80029
     - 7.79583
     - 8.04674
     - 9.34175
   * - supply_active
     - uA
     - 138.6435
     - 135.6506
     - 134.5279
     - 139.2741
     - 135.0709
     - 139.9832
     - 133.8364
     - 140.916
   * - supply_powerdown
     - uA
     - 0.004532148
     - 0.004711024
     - 0.004341029
     - 0.004536968
     - 0.004307922
     - 0.00454822
     - 0.004182161
     - 0.004587366
   * - trim
     - uA
     - 60.891
     - 58.6369
     - 61.7019
     - 61.2984
     - 58.2919
     - 61.724
     - 61.2268
     - 58.4501
   * - wake
     - us
     - 0.533751
     - 0.536824
     - 0.562189
     - 0.518159
     - 0.560265
     - 0.516856
     - 0.544862
     - 0.526396
   * - wake_entry
     - V
     - -0.0419494
     - -0.0382798
     - -0.0376535
     - -0.0425958
     - -0.0378161
     - -0.042748
     - -0.0378708
     - -0.0430189
   * - wake_fast
     - us
     - 0.533751
     - 0.536824
     - 0.562189
     - 0.518159
     - 0.560265
     - 0.516856
     - 0.544862
     - 0.526396
   * - wake_store_plate
     - mV
     - 0.153
     - 0.14
     - 0.372
     - 0.038
     - 0.49
     - 0.052
     - 0.291
     - 0.065
   * - wake_store_qfg
     - mV
     - 0.062
     - 0.0644
     - 0.1651
     - 0.0164
     - 0.1987
     - 0.0209
     - 0.1269
     - 0.0272

Verdicts as the run printed them:

- ``function``: met on the schematic: 0.000201398 % (at most 0.1) at ss_hot_bcs; 8 values from 0.00019953 to 0.0002014
- ``function_tt``: met on the schematic: 0.000201398 % (at most 0.1) at ss_hot_bcs; 8 values from 0.00019953 to 0.0002014
- ``phase_margin``: met on the schematic: 81.5879 deg (at least 55) at ss_hot_bcs code=0; 16 values from 81.588 to 106.5
- ``phase_margin_class_a``: met on the schematic: 65.9943 deg (at least 55) at ss_hot_bcs code=0 woken=0; 16 values from 65.994 to 94.103
- ``powerdown_entry_qfg``: met on the schematic: -0.04403391 V (at least -0.1) at ff_hot_low; 8 values from -0.044034 to -0.035106
- ``powerdown_order``: met on the schematic: 7.45632 ns (at least 3) at ff_hot_low; 8 values from 7.4563 to 9.8566
- ``supply_active``: met on the schematic: 140.916 uA (at most 220) at ff_cold_wcs; 8 values from 133.84 to 140.92
- ``supply_powerdown``: met on the schematic: 0.004711024 uA (at most 1) at ff_hot_low; 8 values from 0.0041822 to 0.004711
- ``trim``: met on the schematic: 61.724 uA (at least 54, at most 66) at fs_cold_high; 8 values from 58.292 to 61.724
- ``wake``: met on the schematic: 0.562189 us (at most 3) at sf_hot_low; 8 values from 0.51686 to 0.56219
- ``wake_entry``: met on the schematic: -0.0430189 V (at least -0.1) at ff_cold_wcs; 8 values from -0.043019 to -0.037653
- ``wake_fast``: met on the schematic: 0.562189 us (at most 1.5) at sf_hot_low; 8 values from 0.51686 to 0.56219
- ``wake_store_plate``: met on the schematic: 0.49 mV (at most 2) at fs_hot_low; 8 values from 0.038 to 0.49
- ``wake_store_qfg``: met on the schematic: 0.1987 mV (at most 2) at fs_hot_low; 8 values from 0.0164 to 0.1987

Every figure as the benches printed it::

   cycle ss_cold_high: sample_wake=2.0651, sample_step=1.5639, final_wake=2.0651, final_step=1.5639, step_v=0.50117, err_wake_pct=0, err_step_pct=0.00019953, err_pct=0.00019953
   cycle ff_hot_low: sample_wake=1.7327, sample_step=1.2362, final_wake=1.7327, final_step=1.2362, step_v=0.49655, err_wake_pct=0, err_step_pct=0.00020139, err_pct=0.00020139
   cycle sf_hot_low: sample_wake=1.7341, sample_step=1.2348, final_wake=1.7341, final_step=1.2348, step_v=0.49925, err_wake_pct=0.0002003, err_step_pct=0, err_pct=0.0002003
   cycle sf_cold_high: sample_wake=2.064, sample_step=1.5651, final_wake=2.064, final_step=1.5651, step_v=0.49893, err_wake_pct=0.00020043, err_step_pct=0.00020043, err_pct=0.00020043
   cycle fs_hot_low: sample_wake=1.734, sample_step=1.2348, final_wake=1.734, final_step=1.2348, step_v=0.49924, err_wake_pct=0, err_step_pct=0.00020031, err_pct=0.00020031
   cycle fs_cold_high: sample_wake=2.0639, sample_step=1.565, final_wake=2.0639, final_step=1.565, step_v=0.49892, err_wake_pct=0, err_step_pct=0.00020043, err_pct=0.00020043
   cycle ss_hot_bcs: sample_wake=1.7327, sample_step=1.2361, final_wake=1.7327, final_step=1.2361, step_v=0.49653, err_wake_pct=0.0002014, err_step_pct=0.0002014, err_pct=0.0002014
   cycle ff_cold_wcs: sample_wake=2.0651, sample_step=1.5639, final_wake=2.0651, final_step=1.5639, step_v=0.50119, err_wake_pct=0.00019953, err_step_pct=0, err_pct=0.00019953
   wake ss_cold_high: final=1.563..1.5652, exit=6.064e-07..6.3375e-07, vbq_fall=0.78649..0.87515, qfg_fall=0.7865..0.87515, vc_fall=2.6125..2.7303, vbq_final=0.78644..0.87515, vbp_final=2.6125..2.7304, qfg_low=-0.022778..-0.0101, vc_low=-0.02234..-0.01007, vbq_low=-0.041949..-0.018551, offset=-0.0013923..0.00065929, wake_us=0.53375, vbq_err_mv=0.0525, qfg_err_mv=0.062, vc_err_mv=0.153, entry_qfg_v=-0.022778, entry_vc_v=-0.02234, entry_vbq_v=-0.041949, entry_v=-0.041949, offset_mv=-0.58123
   wake ff_hot_low: final=1.2351..1.2377, exit=6.1723e-07..6.3682e-07, vbq_fall=0.62004..0.72421, qfg_fall=0.62005..0.72421, vc_fall=2.1404..2.2803, vbq_final=0.61998..0.72421, vbp_final=2.1405..2.2804, qfg_low=-0.013191..-0.0061236, vc_low=-0.01307..-0.0062356, vbq_low=-0.03828..-0.015795, offset=-0.0015491..0.00086677, wake_us=0.53682, vbq_err_mv=0.0527, qfg_err_mv=0.0644, vc_err_mv=0.14, entry_qfg_v=-0.013191, entry_vc_v=-0.013069, entry_vbq_v=-0.03828, entry_v=-0.03828, offset_mv=-0.60055
   wake sf_hot_low: final=1.2338..1.2364, exit=6.3519e-07..6.6219e-07, vbq_fall=0.69226..0.79956, qfg_fall=0.6923..0.79956, vc_fall=2.1138..2.2545, vbq_final=0.69213..0.79956, vbp_final=2.1138..2.2549, qfg_low=-0.012746..-0.0064834, vc_low=-0.012643..-0.0065614, vbq_low=-0.037654..-0.014835, offset=-0.0015559..0.00085561, wake_us=0.56219, vbq_err_mv=0.1315, qfg_err_mv=0.1651, vc_err_mv=0.372, entry_qfg_v=-0.012746, entry_vc_v=-0.012642, entry_vbq_v=-0.037653, entry_v=-0.037653, offset_mv=-0.60754
   wake sf_cold_high: final=1.5642..1.5663, exit=5.9422e-07..6.1816e-07, vbq_fall=0.76274..0.8505, qfg_fall=0.76275..0.8505, vc_fall=2.6993..2.8135, vbq_final=0.76273..0.8505, vbp_final=2.6993..2.8136, qfg_low=-0.020938..-0.0098591, vc_low=-0.020345..-0.0098671, vbq_low=-0.042596..-0.017542, offset=-0.0013036..0.00067945, wake_us=0.51816, vbq_err_mv=0.0139, qfg_err_mv=0.0164, vc_err_mv=0.038, entry_qfg_v=-0.020938, entry_vc_v=-0.020345, entry_vbq_v=-0.042596, entry_v=-0.042596, offset_mv=-0.5214
   wake fs_hot_low: final=1.2337..1.2364, exit=6.3398e-07..6.6026e-07, vbq_fall=0.64449..0.74961, qfg_fall=0.64452..0.74961, vc_fall=2.0551..2.199, vbq_final=0.64433..0.74961, vbp_final=2.0551..2.1995, qfg_low=-0.014584..-0.0073286, vc_low=-0.014189..-0.007414, vbq_low=-0.037816..-0.01614, offset=-0.0016449..0.0008499, wake_us=0.56027, vbq_err_mv=0.161, qfg_err_mv=0.1987, vc_err_mv=0.49, entry_qfg_v=-0.014584, entry_vc_v=-0.014189, entry_vbq_v=-0.037816, entry_v=-0.037816, offset_mv=-0.66175
   wake fs_cold_high: final=1.5641..1.5663, exit=5.9376e-07..6.1686e-07, vbq_fall=0.71438..0.80026, qfg_fall=0.71439..0.80026, vc_fall=2.6397..2.7567, vbq_final=0.71437..0.80026, vbp_final=2.6397..2.7567, qfg_low=-0.02354..-0.010413, vc_low=-0.023073..-0.010263, vbq_low=-0.042748..-0.019719, offset=-0.0013894..0.00066361, wake_us=0.51686, vbq_err_mv=0.018, qfg_err_mv=0.0209, vc_err_mv=0.052, entry_qfg_v=-0.02354, entry_vc_v=-0.023074, entry_vbq_v=-0.042748, entry_v=-0.042748, offset_mv=-0.57863
   wake ss_hot_bcs: final=1.235..1.2377, exit=6.2422e-07..6.4486e-07, vbq_fall=0.71563..0.82402, qfg_fall=0.71566..0.82402, vc_fall=2.0282..2.1734, vbq_final=0.71553..0.82402, vbp_final=2.0282..2.1737, qfg_low=-0.014518..-0.0071332, vc_low=-0.014352..-0.0071653, vbq_low=-0.037871..-0.015439, offset=-0.0016434..0.00084152, wake_us=0.54486, vbq_err_mv=0.1002, qfg_err_mv=0.1269, vc_err_mv=0.291, entry_qfg_v=-0.014518, entry_vc_v=-0.014352, entry_vbq_v=-0.037871, entry_v=-0.037871, offset_mv=-0.66432
   wake ff_cold_wcs: final=1.5631..1.5652, exit=6.0035e-07..6.264e-07, vbq_fall=0.68976..0.77469, qfg_fall=0.68976..0.77469, vc_fall=2.7263..2.8395, vbq_final=0.68974..0.77469, vbp_final=2.7263..2.8396, qfg_low=-0.020657..-0.0099374, vc_low=-0.020149..-0.0099597, vbq_low=-0.043019..-0.018399, offset=-0.0013086..0.00068376, wake_us=0.5264, vbq_err_mv=0.0235, qfg_err_mv=0.0272, vc_err_mv=0.065, entry_qfg_v=-0.020657, entry_vc_v=-0.020149, entry_vbq_v=-0.043019, entry_v=-0.043019, offset_mv=-0.52293
   loop ss_cold_high code=0: crossing=4.6523e+06, phase_at_crossing=-84.753, dc_gain_db=61.454, pm_deg=95.246, gbw_mhz=4.6523
   loop ss_cold_high code=15: crossing=5.0252e+06, phase_at_crossing=-74.731, dc_gain_db=64.929, pm_deg=105.27, gbw_mhz=5.0252
   loop ff_hot_low code=0: crossing=4.1992e+06, phase_at_crossing=-97.983, dc_gain_db=58.3, pm_deg=82.017, gbw_mhz=4.1992
   loop ff_hot_low code=15: crossing=4.522e+06, phase_at_crossing=-87.556, dc_gain_db=62.228, pm_deg=92.444, gbw_mhz=4.522
   loop sf_hot_low code=0: crossing=3.7358e+06, phase_at_crossing=-93.777, dc_gain_db=59.284, pm_deg=86.223, gbw_mhz=3.7358
   loop sf_hot_low code=15: crossing=4.0026e+06, phase_at_crossing=-83.883, dc_gain_db=63.155, pm_deg=96.117, gbw_mhz=4.0026
   loop sf_cold_high code=0: crossing=5.0091e+06, phase_at_crossing=-89.076, dc_gain_db=60.832, pm_deg=90.924, gbw_mhz=5.0091
   loop sf_cold_high code=15: crossing=5.4079e+06, phase_at_crossing=-78.811, dc_gain_db=64.375, pm_deg=101.19, gbw_mhz=5.4079
   loop fs_hot_low code=0: crossing=3.83e+06, phase_at_crossing=-93.792, dc_gain_db=59.208, pm_deg=86.208, gbw_mhz=3.83
   loop fs_hot_low code=15: crossing=4.1107e+06, phase_at_crossing=-83.715, dc_gain_db=62.978, pm_deg=96.285, gbw_mhz=4.1107
   loop fs_cold_high code=0: crossing=5.1539e+06, phase_at_crossing=-88.996, dc_gain_db=60.727, pm_deg=91.004, gbw_mhz=5.1539
   loop fs_cold_high code=15: crossing=5.5748e+06, phase_at_crossing=-78.533, dc_gain_db=64.199, pm_deg=101.47, gbw_mhz=5.5748
   loop ss_hot_bcs code=0: crossing=3.9775e+06, phase_at_crossing=-98.412, dc_gain_db=58.271, pm_deg=81.588, gbw_mhz=3.9775
   loop ss_hot_bcs code=15: crossing=4.2774e+06, phase_at_crossing=-88.158, dc_gain_db=62.16, pm_deg=91.842, gbw_mhz=4.2774
   loop ff_cold_wcs code=0: crossing=4.9826e+06, phase_at_crossing=-83.714, dc_gain_db=61.661, pm_deg=96.286, gbw_mhz=4.9826
   loop ff_cold_wcs code=15: crossing=5.4116e+06, phase_at_crossing=-73.495, dc_gain_db=65.073, pm_deg=106.5, gbw_mhz=5.4116
   trim ss_cold_high: iq_untrimmed_ua=64.722, iq_ua=60.891, code=7
   trim ff_hot_low: iq_untrimmed_ua=62.386, iq_ua=58.637, code=7
   trim sf_hot_low: iq_untrimmed_ua=61.702, iq_ua=61.702, code=8
   trim sf_cold_high: iq_untrimmed_ua=65.152, iq_ua=61.298, code=7
   trim fs_hot_low: iq_untrimmed_ua=62.02, iq_ua=58.292, code=7
   trim fs_cold_high: iq_untrimmed_ua=65.598, iq_ua=61.724, code=7
   trim ss_hot_bcs: iq_untrimmed_ua=61.227, iq_ua=61.227, code=8
   trim ff_cold_wcs: iq_untrimmed_ua=66.268, iq_ua=58.45, code=6
   supply ss_cold_high: active_ua=138.64, powerdown_ua=0.0045321, rst_lead=9.8566e-09, rst_lead_ns=9.8566, vout_held=1.8136, vout_kick_mv=281.96, qfg_min_v=-0.035408
   supply ff_hot_low: active_ua=135.65, powerdown_ua=0.004711, rst_lead=7.4563e-09, rst_lead_ns=7.4563, vout_held=1.4835, vout_kick_mv=203.13, qfg_min_v=-0.044034
   supply sf_hot_low: active_ua=134.53, powerdown_ua=0.004341, rst_lead=9.4788e-09, rst_lead_ns=9.4788, vout_held=1.4835, vout_kick_mv=224.22, qfg_min_v=-0.041361
   supply sf_cold_high: active_ua=139.27, powerdown_ua=0.004537, rst_lead=8.4846e-09, rst_lead_ns=8.4846, vout_held=1.8137, vout_kick_mv=244.22, qfg_min_v=-0.040023
   supply fs_hot_low: active_ua=135.07, powerdown_ua=0.0043079, rst_lead=8.8003e-09, rst_lead_ns=8.8003, vout_held=1.4834, vout_kick_mv=238.85, qfg_min_v=-0.039088
   supply fs_cold_high: active_ua=139.98, powerdown_ua=0.0045482, rst_lead=7.7958e-09, rst_lead_ns=7.7958, vout_held=1.8136, vout_kick_mv=259.05, qfg_min_v=-0.03716
   supply ss_hot_bcs: active_ua=133.84, powerdown_ua=0.0041822, rst_lead=8.0467e-09, rst_lead_ns=8.0467, vout_held=1.4834, vout_kick_mv=228.86, qfg_min_v=-0.043519
   supply ff_cold_wcs: active_ua=140.92, powerdown_ua=0.0045874, rst_lead=9.3418e-09, rst_lead_ns=9.3417, vout_held=1.8137, vout_kick_mv=252.17, qfg_min_v=-0.035106
   loop ss_cold_high code=0 woken=0: crossing=3.9389e+06, phase_at_crossing=-101.53, dc_gain_db=56.364, pm_deg=78.467, gbw_mhz=3.939
   loop ss_cold_high code=15 woken=0: crossing=4.5075e+06, phase_at_crossing=-87.007, dc_gain_db=60.381, pm_deg=92.993, gbw_mhz=4.5075
   loop ff_hot_low code=0 woken=0: crossing=3.6163e+06, phase_at_crossing=-113.68, dc_gain_db=53.42, pm_deg=66.322, gbw_mhz=3.6163
   loop ff_hot_low code=15 woken=0: crossing=4.1312e+06, phase_at_crossing=-99.345, dc_gain_db=57.859, pm_deg=80.655, gbw_mhz=4.1312
   loop sf_hot_low code=0 woken=0: crossing=3.2377e+06, phase_at_crossing=-109.4, dc_gain_db=54.169, pm_deg=70.598, gbw_mhz=3.2377
   loop sf_hot_low code=15 woken=0: crossing=3.6717e+06, phase_at_crossing=-95.195, dc_gain_db=58.564, pm_deg=84.805, gbw_mhz=3.6717
   loop sf_cold_high code=0 woken=0: crossing=4.2815e+06, phase_at_crossing=-105.31, dc_gain_db=55.957, pm_deg=74.689, gbw_mhz=4.2815
   loop sf_cold_high code=15 woken=0: crossing=4.8924e+06, phase_at_crossing=-90.848, dc_gain_db=60.074, pm_deg=89.152, gbw_mhz=4.8924
   loop fs_hot_low code=0 woken=0: crossing=3.2903e+06, phase_at_crossing=-110.08, dc_gain_db=53.936, pm_deg=69.92, gbw_mhz=3.2903
   loop fs_hot_low code=15 woken=0: crossing=3.7428e+06, phase_at_crossing=-95.636, dc_gain_db=58.249, pm_deg=84.364, gbw_mhz=3.7428
   loop fs_cold_high code=0 woken=0: crossing=4.356e+06, phase_at_crossing=-105.95, dc_gain_db=55.719, pm_deg=74.049, gbw_mhz=4.356
   loop fs_cold_high code=15 woken=0: crossing=4.9966e+06, phase_at_crossing=-91.256, dc_gain_db=59.765, pm_deg=88.744, gbw_mhz=4.9966
   loop ss_hot_bcs code=0 woken=0: crossing=3.425e+06, phase_at_crossing=-114.01, dc_gain_db=53.115, pm_deg=65.994, gbw_mhz=3.425
   loop ss_hot_bcs code=15 woken=0: crossing=3.9054e+06, phase_at_crossing=-99.879, dc_gain_db=57.533, pm_deg=80.121, gbw_mhz=3.9054
   loop ff_cold_wcs code=0 woken=0: crossing=4.1948e+06, phase_at_crossing=-100.6, dc_gain_db=56.689, pm_deg=79.404, gbw_mhz=4.1948
   loop ff_cold_wcs code=15 woken=0: crossing=4.8292e+06, phase_at_crossing=-85.897, dc_gain_db=60.682, pm_deg=94.103, gbw_mhz=4.8292

Drawn core alone
----------------

Netlists, as the run put it: Extracted netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - ss_cold_high
     - ff_hot_low
     - sf_hot_low
     - sf_cold_high
     - fs_hot_low
     - fs_cold_high
     - ss_hot_bcs
     - ff_cold_wcs
   * - dac_step
     - uA
     - 0.500004
     - 0.499992
     - 0.499998
     - 0.500006
     - 0.500002
     - 0.500005
     - 0.500002
     - 0.500006
   * - stage_ratio
     - 
     - 6.5915
     - 6.43517
     - 6.37688
     - 6.61548
     - 6.41491
     - 6.66654
     - 6.35905
     - 6.69371

Verdicts as the run printed them:

- ``dac_step``: met: 0.499992 uA (at least 0.25) at ff_hot_low; 8 values from 0.49999 to 0.50001
- ``stage_ratio``: met: 6.35905 (at least 5.5, at most 13) at ss_hot_bcs; 8 values from 6.359 to 6.6937

Every figure as the benches printed it::

   core_dac ss_cold_high: min_step_ua=0.5, zero_scale_ua=4, full_scale_ua=11.5
   core_dac ff_hot_low: min_step_ua=0.49999, zero_scale_ua=4.0002, full_scale_ua=11.5
   core_dac sf_hot_low: min_step_ua=0.5, zero_scale_ua=4.0001, full_scale_ua=11.5
   core_dac sf_cold_high: min_step_ua=0.50001, zero_scale_ua=4, full_scale_ua=11.5
   core_dac fs_hot_low: min_step_ua=0.5, zero_scale_ua=4, full_scale_ua=11.5
   core_dac fs_cold_high: min_step_ua=0.50001, zero_scale_ua=4, full_scale_ua=11.5
   core_dac ss_hot_bcs: min_step_ua=0.5, zero_scale_ua=4, full_scale_ua=11.5
   core_dac ff_cold_wcs: min_step_ua=0.50001, zero_scale_ua=4, full_scale_ua=11.5
   core_out ss_cold_high: iq_ratio=6.5915
   core_out ff_hot_low: iq_ratio=6.4352
   core_out sf_hot_low: iq_ratio=6.3769
   core_out sf_cold_high: iq_ratio=6.6155
   core_out fs_hot_low: iq_ratio=6.4149
   core_out fs_cold_high: iq_ratio=6.6665
   core_out ss_hot_bcs: iq_ratio=6.359
   core_out ff_cold_wcs: iq_ratio=6.6937
