.. Written by doc/datasheet.py from run F; do not edit.

.. |run| replace:: F

.. list-table:: signoff/ascwakedriver.toml: ascwd_bias, ascwd_dac, ascwd_enable, ascwd_fb, ascwd_ota and ascwd_out extracted from the layout (capacitance)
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
     - 0.0002003
     - 0.0002003
     - 0.0002003
     - %
     - at most 0.1
     - specification
     - extracted
     - F
   * - Worst sampled error of a duty cycle, 3 us after EN and 1 us after a 0.5 V step, as a share of the step (``function``)
     - 5 corners
     - 0.0001993
     - 0.0002003
     - 0.0002014
     - %
     - at most 0.1
     - specification
     - extracted
     - F
   * - 0.5 V output step into 5 pF to within 0.1% of the step, worst of rising and falling (``settle``)
     - 5 corners
     - 0.2513
     - 0.3181
     - 0.4041
     - us
     - at most 1
     - specification
     - extracted
     - F
   * - EN rising to the output within 0.1% of its final value (``wake``)
     - 5 corners
     - 0.8120
     - 0.8483
     - 0.9376
     - us
     - at most 3
     - specification
     - extracted
     - F
   * - EN rising to the output within 0.1% of its final value (``wake_fast``)
     - 5 corners
     - 0.8120
     - 0.8483
     - 0.9376
     - us
     - at most 1.5
     - specification, stretch
     - extracted
     - F
   * - Phase margin of the gain of -1 loop with 5 pF load, DAC codes 0 and 15 (``phase_margin``)
     - code 0, 5 corners
     - 82.71
     - 88.94
     - 94.80
     - deg
     - at least 55
     - specification
     - extracted
     - F
   * -
     - code 15, 5 corners
     - 93.06
     - 99.07
     - 104.8
     - deg
     - at least 55
     - specification
     - extracted
     - F
   * - Output-stage supply current after trim, output at mid-rail (``trim``)
     - 5 corners
     - 58.30
     - 59.73
     - 61.74
     - uA
     - 54 to 66
     - specification
     - extracted
     - F
   * - Output-stage supply current after trim, 20 mismatch samples at the typical corner (``trim_mismatch``)
     - 20 mismatch samples at tt, mean as typical
     - 58.40
     - 59.79
     - 61.77
     - uA
     - 54 to 66
     - specification
     - extracted
     - F
   * - Current from VDD and VDDO, enabled, output at mid-rail, no load, DAC code 15 (``supply_active``)
     - tt
     - 137.1
     - 137.1
     - 137.1
     - uA
     - at most 220
     - specification
     - extracted
     - F
   * - Current from VDD and VDDO with EN low (``supply_powerdown``)
     - ff_hot
     - 0.006302
     -
     - 0.006302
     - uA
     - at most 1
     - specification
     - extracted
     - F
   * - Worst deviation of the gain for outputs from 0.2 V to 2.77 V from -Rf/(Rin+1 kohm), with this corner's resistor values, offset excluded (``gain``)
     - ss_cold and ss_hot
     - 0.1600
     -
     - 0.2099
     - %
     - at most 1
     - specification
     - extracted
     - F
   * - Total harmonic distortion at 10 kHz and 2 Vpp output (``thd``)
     - 5 corners
     - -92.49
     - -91.81
     - -90.13
     - dB
     - at most -60
     - specification, stretch
     - extracted
     - F
   * - Model step-settling time against the extracted-core transistor result at the same corner (``model_settle``)
     - 5 corners
     - 4.752
     - 5.796
     - 7.351
     - %
     - at most 15
     - specification
     - model
     - F
   * - Quiescent current after a wake with the output at 0.2 V or VDD - 0.2 V, against a mid-rail wake (``wake_range``)
     - 5 corners
     - 1.546
     - 1.546
     - 2.729
     - %
     - at most 10
     - project
     - extracted
     - F
   * - QFG node against the settled vbq as WAKE falls, worst of codes 0, 8 and 15 (``wake_store_qfg``)
     - 5 corners
     - 0.004400
     - 0.05660
     - 0.4790
     - mV
     - at most 2
     - project
     - extracted
     - F
   * - Cc plate against the settled vbp as WAKE falls, worst of codes 0, 8 and 15 (``wake_store_plate``)
     - 5 corners
     - 0.01000
     - 0.1380
     - 1.167
     - mV
     - at most 2
     - project
     - extracted
     - F
   * - Lowest of the QFG node, the Cc plate and vbq while EN rises and the bias starts, worst of the seven wakes of the wake bench (``wake_entry``)
     - 5 corners
     - -0.04278
     - -0.04131
     - -0.03655
     - V
     - at least -0.1
     - project
     - extracted
     - F
   * - Average supply current while a WAKE pulse arrives in power-down (``powerdown_wake``)
     - 5 corners
     - 0.006158
     - 0.007398
     - 0.01218
     - uA
     - at most 1
     - project
     - extracted
     - F
   * - Lowest QFG node voltage as the stage powers down (``powerdown_entry_qfg``)
     - 5 corners
     - -0.05877
     - -0.03922
     - -0.02398
     - V
     - at least -0.1
     - project
     - extracted
     - F
   * - Phase margin with EN and no WAKE pulse, the class-A state that also holds during every wake (``phase_margin_class_a``)
     - code 0, woken 0, 5 corners
     - 66.88
     - 72.56
     - 78.25
     - deg
     - at least 55
     - project
     - extracted
     - F
   * -
     - code 15, woken 0, 5 corners
     - 81.18
     - 87.06
     - 92.78
     - deg
     - at least 55
     - project
     - extracted
     - F
   * - Rst crossing VDD/2 ahead of en as EN falls, so the stage is in class A before the clamps act (``powerdown_order``)
     - 5 corners
     - 6.861
     - 8.754
     - 11.38
     - ns
     - at least 3
     - project
     - extracted
     - F
   * - Share of 500 model samples of DAC unit and replica mismatch within 10% of 60 uA after the production trim (``trim_yield``)
     - 5 corners
     - 100.0
     - 100.0
     - 100.0
     - %
     - at least 99
     - project
     - model
     - F
   * - Class-A phase margin at code 0, the state with the least margin, over mismatch (``phase_margin_class_a_mismatch``)
     - code 0, woken 0, 20 mismatch samples at tt, mean as typical
     - 70.54
     - 72.50
     - 74.06
     - deg
     - at least 55
     - project
     - extracted
     - F
   * - 0.5 V output step into 5 pF to within 0.1%, worst edge, over mismatch (``settle_mismatch``)
     - 20 mismatch samples at tt, mean as typical
     - 0.3124
     - 0.3202
     - 0.3298
     - us
     - at most 1
     - project
     - extracted
     - F
   * - QFG node against the settled vbq as WAKE falls, with the switches' own mismatch (``wake_store_qfg_mismatch``)
     - 20 mismatch samples at tt, mean as typical
     - 0.04950
     - 0.05887
     - 0.06900
     - mV
     - at most 2
     - project
     - extracted
     - F
   * - Cc plate against the settled vbp as WAKE falls, with the switches' own mismatch (``wake_store_plate_mismatch``)
     - 20 mismatch samples at tt, mean as typical
     - 0.1200
     - 0.1434
     - 0.1700
     - mV
     - at most 2
     - project
     - extracted
     - F
   * - Standard deviation of VOUT - VREF with VIN at VREF after a wake, code 8 (``offset_sigma``)
     - sigma of 20 mismatch samples at tt
     -
     - 5.357
     -
     - mV
     - at most 5
     - project, stretch
     - extracted
     - F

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
     - F
   * - Output device current over the DAC current in class A with M6 off and the output at mid-rail, about 6.5 for six M7 fingers against one of MB (``stage_ratio``)
     - 5 corners
     - 6.359
     - 6.510
     - 6.694
     -
     - 5.5 to 13
     - project
     - extracted
     - F
   * - Area of the drawn output stage, Cc and Cm included (``out_area``)
     - drawn layout
     -
     - 3403
     -
     - um2
     - at most 3600
     - project
     - layout
     - F
   * - Area of the drawn DAC with its ring of dummy units (``dac_area``)
     - drawn layout
     -
     - 1289
     -
     - um2
     - at most 1400
     - project
     - layout
     - F

.. |noise_uv| replace:: 106.1
.. |noise_density_nv| replace:: 58.12
.. |noise_rppd_pct| replace:: 28.60
.. |slow_corner| replace:: ss_hot
.. |fast_corner| replace:: ff_cold
.. |curve_corner| replace:: tt
.. |curves_run| replace:: G
