.. Written by doc/datasheet.py from run D; do not edit.

.. |run| replace:: D

.. list-table:: signoff/ascwakedriver.toml: ascwd_dac and ascwd_out extracted from the layout (capacitance), ascwd_enable, ascwd_bias, ascwd_fb and ascwd_ota as schematics
   :header-rows: 1
   :widths: 30 18 8 8 8 5 9 9 8 4

   * - Figure (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Set by
     - Source
     - Run
   * - Worst sampled error of a duty cycle, 3 us after EN and 1 us after a 0.5 V step, as a share of the step (``function_tt``)
     - tt
     - 0.0002004
     - 0.0002004
     - 0.0002004
     - %
     - at most 0.1
     - specification
     - extracted
     - D
   * - Worst sampled error of a duty cycle, 3 us after EN and 1 us after a 0.5 V step, as a share of the step (``function``)
     - 5 corners
     - 0.0001994
     - 0.0002004
     - 0.0002015
     - %
     - at most 0.1
     - specification
     - extracted
     - D
   * - 0.5 V output step into 5 pF to within 0.1% of the step, worst of rising and falling (``settle``)
     - 5 corners
     - 0.2508
     - 0.3177
     - 0.4037
     - us
     - at most 1
     - specification
     - extracted
     - D
   * - EN rising to the output within 0.1% of its final value (``wake``)
     - 5 corners
     - 0.5015
     - 0.5361
     - 0.5850
     - us
     - at most 3
     - specification
     - extracted
     - D
   * - EN rising to the output within 0.1% of its final value (``wake_fast``)
     - 5 corners
     - 0.5015
     - 0.5361
     - 0.5850
     - us
     - at most 1.5
     - specification, stretch
     - extracted
     - D
   * - Phase margin of the gain of -1 loop with 5 pF load, DAC codes 0 and 15 (``phase_margin``)
     - code 0, 5 corners
     - 82.40
     - 88.66
     - 94.54
     - deg
     - at least 55
     - specification
     - extracted
     - D
   * -
     - code 15, 5 corners
     - 92.82
     - 98.86
     - 104.6
     - deg
     - at least 55
     - specification
     - extracted
     - D
   * - Output-stage supply current after trim, output at mid-rail (``trim``)
     - 5 corners
     - 58.23
     - 59.69
     - 61.72
     - uA
     - 54 to 66
     - specification
     - extracted
     - D
   * - Output-stage supply current after trim, 20 mismatch samples at the typical corner (``trim_mismatch``)
     - 20 mismatch samples at tt, mean as typical
     - 58.44
     - 60.22
     - 61.79
     - uA
     - 54 to 66
     - specification
     - extracted
     - D
   * - Current from VDD and VDDO, enabled, output at mid-rail, no load, DAC code 15 (``supply_active``)
     - tt
     - 137.0
     - 137.0
     - 137.0
     - uA
     - at most 220
     - specification
     - extracted
     - D
   * - Current from VDD and VDDO with EN low (``supply_powerdown``)
     - ff_hot
     - 0.005636
     -
     - 0.005636
     - uA
     - at most 1
     - specification
     - extracted
     - D
   * - Worst deviation of the gain for outputs from 0.2 V to 2.77 V from -Rf/(Rin+1 kohm), with this corner's resistor values, offset excluded (``gain``)
     - ss_cold and ss_hot
     - 0.1608
     -
     - 0.2115
     - %
     - at most 1
     - specification
     - extracted
     - D
   * - Total harmonic distortion at 10 kHz and 2 Vpp output (``thd``)
     - 5 corners
     - -92.48
     - -91.79
     - -90.08
     - dB
     - at most -60
     - specification, stretch
     - extracted
     - D
   * - Model step-settling time against the extracted-core transistor result at the same corner (``model_settle``)
     - 5 corners
     - 4.817
     - 5.882
     - 7.485
     - %
     - at most 15
     - specification
     - model
     - D
   * - Quiescent current after a wake with the output at 0.2 V or VDD - 0.2 V, against a mid-rail wake (``wake_range``)
     - 5 corners
     - 1.462
     - 1.462
     - 2.573
     - %
     - at most 10
     - project
     - extracted
     - D
   * - QFG node against the settled vbq as WAKE falls, worst of codes 0, 8 and 15 (``wake_store_qfg``)
     - 5 corners
     - 0.004000
     - 0.05610
     - 0.4645
     - mV
     - at most 2
     - project
     - extracted
     - D
   * - Cc plate against the settled vbp as WAKE falls, worst of codes 0, 8 and 15 (``wake_store_plate``)
     - 5 corners
     - 0.01100
     - 0.1330
     - 1.136
     - mV
     - at most 2
     - project
     - extracted
     - D
   * - Lowest of the QFG node, the Cc plate and vbq while EN rises and the bias starts, worst of codes 0, 8 and 15 (``wake_entry``)
     - 5 corners
     - -0.04334
     - -0.04194
     - -0.03762
     - V
     - at least -0.1
     - project
     - extracted
     - D
   * - Average supply current while a WAKE pulse arrives in power-down (``powerdown_wake``)
     - 5 corners
     - 0.005830
     - 0.007169
     - 0.01184
     - uA
     - at most 1
     - project
     - extracted
     - D
   * - Lowest QFG node voltage as the stage powers down (``powerdown_entry_qfg``)
     - 5 corners
     - -0.05865
     - -0.03919
     - -0.02398
     - V
     - at least -0.1
     - project
     - extracted
     - D
   * - Phase margin with EN and no WAKE pulse, the class-A state that also holds during every wake (``phase_margin_class_a``)
     - code 0, woken 0, 5 corners
     - 66.55
     - 72.23
     - 77.93
     - deg
     - at least 55
     - project
     - extracted
     - D
   * -
     - code 15, woken 0, 5 corners
     - 80.86
     - 86.77
     - 92.50
     - deg
     - at least 55
     - project
     - extracted
     - D
   * - Rst crossing VDD/2 ahead of en as EN falls, so the stage is in class A before the clamps act (``powerdown_order``)
     - 5 corners
     - 6.657
     - 8.504
     - 11.07
     - ns
     - at least 3
     - project
     - extracted
     - D
   * - Share of 500 model samples of DAC unit and replica mismatch within 10% of 60 uA after the production trim (``trim_yield``)
     - 5 corners
     - 100.0
     - 100.0
     - 100.0
     - %
     - at least 99
     - project
     - model
     - D
   * - Class-A phase margin at code 0, the state with the least margin, over mismatch (``phase_margin_class_a_mismatch``)
     - code 0, woken 0, 20 mismatch samples at tt, mean as typical
     - 70.99
     - 71.96
     - 72.87
     - deg
     - at least 55
     - project
     - extracted
     - D
   * - 0.5 V output step into 5 pF to within 0.1%, worst edge, over mismatch (``settle_mismatch``)
     - 20 mismatch samples at tt, mean as typical
     - 0.3120
     - 0.3194
     - 0.3266
     - us
     - at most 1
     - project
     - extracted
     - D
   * - QFG node against the settled vbq as WAKE falls, with the switches' own mismatch (``wake_store_qfg_mismatch``)
     - 20 mismatch samples at tt, mean as typical
     - 0.04780
     - 0.05782
     - 0.06620
     - mV
     - at most 2
     - project
     - extracted
     - D
   * - Cc plate against the settled vbp as WAKE falls, with the switches' own mismatch (``wake_store_plate_mismatch``)
     - 20 mismatch samples at tt, mean as typical
     - 0.1110
     - 0.1370
     - 0.1560
     - mV
     - at most 2
     - project
     - extracted
     - D
   * - Standard deviation of VOUT - VREF with VIN at VREF after a wake, code 8 (``offset_sigma``)
     - sigma of 20 mismatch samples at tt
     -
     - 5.487
     -
     - mV
     - at most 5
     - project, stretch
     - extracted
     - D

.. list-table:: signoff/core.toml: ascwd_dac and ascwd_out extracted from the layout (capacitance)
   :header-rows: 1
   :widths: 30 18 8 8 8 5 9 9 8 4

   * - Figure (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Set by
     - Source
     - Run
   * - Smallest current step between adjacent codes into a copy of the replica diode, half of one 0.5 uA unit (``dac_step``)
     - 5 corners
     - 0.5000
     - 0.5000
     - 0.5000
     - uA
     - at least 0.25
     - project
     - extracted
     - D
   * - Output device current over the DAC current in class A with M6 off and the output at mid-rail, about 6.5 for six M7 fingers against one of MB (``stage_ratio``)
     - 5 corners
     - 6.359
     - 6.510
     - 6.694
     -
     - 5.5 to 13
     - project
     - extracted
     - D
   * - Area of the drawn output stage, Cc and Cm included (``out_area``)
     - drawn layout
     -
     - 3403
     -
     - um2
     - at most 3600
     - project
     - layout
     - D
   * - Area of the drawn DAC with its ring of dummy units (``dac_area``)
     - drawn layout
     -
     - 1289
     -
     - um2
     - at most 1400
     - project
     - layout
     - D

.. |noise_uv| replace:: 106.3
.. |noise_density_nv| replace:: 58.14
.. |noise_rppd_pct| replace:: 28.24
.. |slow_corner| replace:: ss_hot
.. |fast_corner| replace:: ff_cold
.. |curve_corner| replace:: tt
.. |curves_run| replace:: E
