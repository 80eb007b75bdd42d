Design review
=============

The plan of the macro was reviewed before any circuit was drawn, by reviewers who saw only the
requirements and the plan and worked failing cases through it by hand (findings R1 to R9). A second
reading of the plan added case S1. The first schematic changed the plan's wake scheme and DAC range,
and that change was reviewed by one reviewer who saw only the requirements, the plan and a note of the
change, with simulations of a test bench of the reviewer's own (findings C1 to C4). A reading of the
first landing, netlist by netlist with its benches rerun at every corner, added C5 and C6.

Every figure in the last column is from run D, the CI run of ``make check`` on this revision, in
which ``signoff run signoff/ascwakedriver.toml`` simulates the whole macro at the five corners with
the output stage and the DAC extracted from their layout and the other blocks as schematics with
estimated wire loads, and with 20 fixed-seed mismatch samples where a row asks for them.

The change to the plan
----------------------

In power-down the plate of Cc on the M6 side (vc) is pulled to VSS by a current-limited clamp, and S2 is
two PMOS in series, one gated by rst_n and one by en_n, so that S2 is open in power-down. Both plates
of Cc then start each wake at 0 V, and the MPB and MB diodes, not the DAC current through MBm, charge
it. The price is a kick of the QFG node early in the wake, while the stage is still in class A. The
DAC unit is 0.5 uA, with a base of 8 units, because M7 runs at about 7.7 times the DAC current at
mid-rail rather than 6 times (M7's drain sits at VDD/2 and MB's at its own Vgs).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by (run D, core extracted)
   * - R1
     - At ss_cold and code 0 the DAC could not move the 1.8 V x Cc of wake charge through MSW
       before WAKE fell, so the QFG node was stored low and the stage fell to class B.
     - breaks the design
     - Superseded by the change: the replica diodes charge Cc. The plan's budget (Cc at most 0.6 pF,
       I_DAC(0) at least 5 uA) no longer binds. Cc is 0.6 pF and I_DAC(0) is 4 uA.
     - wake bench, codes 0, 8 and 15: vbq_err_mv 0.37 mV at WAKE fall (ss_hot)
   * - R2
     - A pseudo-resistor with gate and well on vbq conducts as a forward device when the QFG node
       rises, rectifies the signal and shifts the quiescent current by 18 % at ff_hot.
     - degrades margin
     - MPR is two PMOS in anti-series, each with gate and well on its own source.
     - thd bench: -90.1 dB worst (ff_cold); wakerange bench: 2.6 % worst shift
   * - R3
     - With the plate on v1 during the wake, Cc stores the load current, and a wake below
       VREF - Iq x Rf leaves M7 unable to reach 0.2 V.
     - breaks the design
     - Replica-referenced reset: S2 holds the plate at vbp and MSW holds the QFG node at vbq.
     - wakerange bench: iq_shift_pct 2.6 % worst (ff_cold, own row, at most 10 %);
       vout_err_mv 3.2 mV worst at the extremes
   * - R4
     - On EN falling, the v1 clamp couples about +0.7 V onto the QFG node before vbq is pulled down,
       and M7 pulls VOUT toward VSS with about 1 mA.
     - degrades
     - rst rises before the clamps act, so the stage is in class A before it shuts down.
       Both output devices are off before VOUT moves. A capacitive kick of v1 through Cm remains,
       and VOUT is left at high impedance, so the ADC must stop sampling before EN falls. No fix:
       the kick is the v1 swing times Cm over Cm plus the load.
     - supply bench: rst 6.7 ns ahead of en worst (ff_cold, own row at least 3 ns); vout_kick_mv
       205 to 280 mV (printed, no row)
   * - R5
     - EN without WAKE released a QFG node at 0 V, and the fall of v1 left M7 off until the next
       power-down.
     - degrades
     - An SR latch, reset while EN is low, holds rst high until WAKE has been high, so EN alone gives
       a working class-A stage.
     - wakerange bench, EN without WAKE: nopulse_settled 1 at every corner, 48 to 49 uA;
       own row phase_margin_class_a: 66.6 deg worst (ff_hot, code 0). The planted logic fault is
       not written yet.
   * - R5a
     - EN alone: M7's fixed class-A sink cannot carry the feedback current near 0.2 V, so VOUT stays
       high.
     - degrades
     - Documents narrowed: use a WAKE pulse for the full range.
     - not run; wakerange runs EN alone 0.25 V below VREF only
   * - R6
     - A light VREF divider and an IBIAS source returned to VDD were counted as the macro's current.
     - breaks a row as measured
     - VDD and VDDO are read through 0 V sense sources; the divider and IBIAS hang from a separate
       bench supply.
     - supply bench: 137.0 uA active (tt), 0.006 uA power-down (ff_hot)
   * - R7
     - At 55 deg the loop settles in 0.84 us at ss_hot, and near 67 deg the second ringing extremum
       makes the settling time jump.
     - degrades margin
     - Cm 2.3 pF, with about 31 uA at code 0, and Rz 8 kohm since C5.
     - loop bench: 82.4 deg worst (ff_hot, code 0); step bench: 0.40 us worst (ss_hot)
   * - R8
     - With inn on the mirror's output side the loop is positive and the output latches.
     - breaks the design
     - inn is the gate of the pair device on the mirror's diode side.
     - cycle bench: 0.0002 % at tt
   * - R9
     - A v1 error at WAKE fall is stored in Cc (10 mV gives about 6 % of Iq).
     - degrades
     - Removed with R3, since Cc stores vbp - vbq.
     - trim rows: 58.2 to 61.8 uA over corners and 20 samples
   * - S1
     - Cc charges at only half of I_DAC, since MB takes an equal share, so at ss_cold and code 0 the
       QFG bias is not settled when WAKE falls.
     - breaks the design
     - Fixed by the change: the replica diodes charge Cc from a plate at VSS. Own rows on the errors
       of both plates at WAKE fall.
     - wake bench: QFG node 0.46 mV and plate 1.14 mV from their settled values (ss_hot, own rows
       at most 2 mV)
   * - C1
     - If rst were ever low with EN low, S1 would join v1 (at VDDO) to the plate (at VSS), drawing
       about 0.2 mA in power-down, and a later EN without WAKE would start with 0 V on Cc.
     - breaks two rows in that sequence
     - The wake latch is reset while EN is low, so WAKE cannot lower rst in power-down. S1 keeps a
       single switch, since a series en_n device would add resistance in the QFG path.
     - wakerange bench, WAKE pulse in power-down: 0.012 uA worst (ss_cold, own row at most 1 uA)
   * - C2
     - A 1u/2u plate clamp pulled vc down in 12 to 19 ns and drove the QFG node to -0.64 V at ff,
       forward-biasing MSW's drain and MPR's well.
     - degrades margin
     - The clamp was made 0.5u/20u, so the plate fell over about 200 ns. Since C6 it is a short
       NMOS behind a 150 kohm rppd, which limits the current in the same way.
     - supply bench: QFG minimum -0.059 V (ff_hot, own row at least -0.1 V)
   * - C3
     - With about 22 uA at code 0 and Rz 1.5 kohm the phase margin was 60 deg at ss_cold.
     - degrades margin
     - Rz 4 kohm, Cm 2.3 pF, and a DAC base of 4 uA, which gives about 31 uA at code 0.
     - loop bench: 82.4 deg worst (ff_hot, code 0)
   * - C4
     - EN without WAKE at code 0 left a class-A sink of about 18 uA with 46 deg of phase margin.
     - breaks the plan's promise for that mode
     - Fixed with C3: the class-A current at code 0 is about 31 uA.
     - own row phase_margin_class_a: 66.6 deg worst (ff_hot, code 0). No bench steps the output in
       class A, so its settling time there is not measured.
   * - C5
     - Class-A margin. With EN and no WAKE pulse, M6 alone drives the load, and the phase margin was
       57.6 deg at ff_hot and code 0 on the schematic, 2.6 deg above its floor before the layout
       added capacitance at v1, vz and vout.
     - degrades margin, may break the row once extracted
     - Rz from 4 to 8 kohm, which moves the Miller zero down to about 13 MHz and keeps the crossing
       near 4 MHz (failure note on the class-A margin).
     - loop bench with the core extracted: 66.6 deg worst (ff_hot, code 0, own row at least
       55 deg); 71.0 deg worst over 20 samples at tt; step bench 0.40 us worst (ss_hot)
   * - C6
     - Wake entry below VSS. The EN rise kicked qfg, the Cc plate and vbq to -0.35, -0.43 and
       -0.28 V at ff_cold before the DAC current took hold, forward-biasing the N+ junctions and
       MPR's n-wells.
     - degrades
     - The long plate clamp dumped its channel charge onto vc. It is now a 0.5/0.45 um NMOS behind a
       150 kohm rppd, and the DAC switches are 0.5 um wide to halve their gate kick onto vbq
       (failure notes on the plate clamp and the DAC switches).
     - wake bench, lowest of qfg, vc and vbq over the EN rise at codes 0, 8 and 15: -0.043 V worst
       (ff_cold, own row wake_entry at least -0.1 V)

The reviewer of the change also worked these cases and found them to hold: the wake kick and the
wake time at every corner and code, a wake with the output far from mid-rail, the race between S1
closing and MSW opening at WAKE fall, the order at EN fall, headroom and gain at 2.97 V, leakage into
the QFG node over 100 us at ff_hot, the current budget and the trim range.

Review of the stages beyond the specification
---------------------------------------------

One reviewer read the specification, the built design and the three stages that the plan adds beyond
it (the whole macro drawn, control from the 1.2 V core domain, offset trim and supply rejection), by
hand, and found five faults (N1 to N5). The plan was changed as each row says. N3 and N4 belong to
stage 1 and are covered by run F, the CI run of ``make check`` on the revision that drew the macro. N1
and N2 belong to the 1.2 V interface and are covered by run H, the CI run of the revision that added
it. The second part of N4, the delay of READY, is covered by run I, the CI run of the revision that
added the wake sequencer. N5 is covered by run K, the CI run of the revision that cascoded the first
stage and added the offset trim. In these runs every leaf is simulated from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by (every leaf extracted)
   * - N1
     - With VDDL at 0 V and VDD up, both pull-downs of a cross-coupled level shifter are off, and the
       latch keeps whatever state the ramp left. An EN shifter left high wakes the macro, and a runt on
       WAKE during a VDDL ramp stores an unsettled Cc.
     - breaks a row
     - A VDD-domain detector of VDDL (ascwd_lvdet) drives vddl_ok, which cuts each shifter's
       pull-downs off and holds its latch and output in the low state, judged by transients with VDD
       up and VDDL at 0 V and with a VDDL ramp. The detector's reset path draws up to 20.5 nA with
       VDDL present, where the plan asked for none: a path that passed only a subthreshold current
       could not reset it at the slow corners.
     - run H, lv_absent bench: 0.0071 uA from VDD and VDDO with VDDL at 0 V (ff_hot) against 1 uA;
       internal en and rst_n at most 0.05 and 0.21 mV over a 10 us VDDL ramp up and down, against
       0.1 V; lvdet bench: vddl_ok at most 2.6 uV with VDDL at 0 V
   * - N2
     - The corners pair vddl with vdd, so no corner drives a shifter's HV pull-down from 1.08 V
       against a PMOS at 3.63 V, where the two currents are near equal at the flip.
     - degrades margin, may break the delay
     - Shifter delay, skew and pulse width are judged with vddl at 1.08 V at every corner, and the
       pull-downs are sized for that case (4 um against 0.3 um PMOS).
     - run H, lv_shift bench with VDDL at the corner's value and at 1.08 V: slowest shifter 1.51 ns
       (ss_hot) against 5 ns, EN against WAKE 0.11 ns against 2 ns, wake width within 0.24 ns against
       10 ns; ls bench: 1.51 ns into 50 fF
   * - N3
     - Drawing ascwd_enable disarms short_enable_delay and rst_from_set. A patch of the schematic alone
       no longer matches the drawn cell, so the extraction's match stops the run instead of a row
       catching the slip.
     - breaks sign-off
     - Both patches change ``layout/ascwd_enable.py`` too and are built with ``make layout``, so both
       views carry the slip. shared_mpr_well and dac_bit1_units patch the new cell scripts.
     - faults check, 3 of 3 caught: short_enable_delay by powerdown_order and rst_from_set by
       wake_store_qfg, on the extracted enable network
   * - N4
     - In power-down VOUT follows VIN, so a wake for an output at 0.2 V starts near 2.8 V and stalls in
       class A until WAKE falls. The wake bench's own level (0.25 V below VREF) missed this worst case.
     - breaks a planned row
     - The wake bench adds wakes with VOUT at 0.2 V and at VDD - 0.2 V at codes 0 and 15, and the
       locked wake row judges the worst of all seven. The stored-error and offset figures move to a
       short deck (``bench/wakestore.sp``) so that the full-scale wakes run at the five corners only. READY_CYCLES is set from the worst full-scale wake with margin, not from the
       wake bench's own level.
     - wake bench: 0.94 us worst (ss_hot, code 15 with VOUT at 0.2 V) against the locked 3 us; 0.58 us
       worst for the wakes to 0.25 V below VREF (run F). READY: the sequencer raises ready 75 cycles
       (1.5 us) after EN, held exactly by the protocol bench (run I); the seq_cycle bench wakes to
       0.2 V at code 0 from the power-down level and samples as ready rises, 0.00022 % worst against
       0.1 % (run I, ff_cold); with ready at 0.9 us the error at ss_hot is 0.042 % and at 0.6 us 7 %
       (development runs)
   * - N5
     - A fixed offset trim current corrects I/gm1, and gm1 of the input pair scales with absolute
       temperature, so a part trimmed at 27 C keeps 2.6 to 3.1 mV at VOUT at the ends of the range.
     - degrades margin, by 2 to 3x
     - The offset code is found at tt and 27 C and held at the other corners, and the trim step tracks
       gm1: it is a copy of the current of a replica of the input pair at a third of its current, with
       a fixed 24.5 mV between its gates.
     - run K, offset bench: each of 20 samples searched at 27 C and 3.3 V and held at -20 C and 85 C,
       worst |VOUT - VREF| 0.83 mV over the three temperatures against 1 mV, from an untrimmed spread
       of 3.76 mV sigma; trim leaf alone: the mean step moves by at most 2.3 % between 27 C and either
       end (ss_cold, where the row of 2 % is missed and pending)

The review's lesser notes on the sequencer are kept in its RTL and benches. Every rise of EN comes with
a full WAKE_CYCLES pulse, and a request during a wake or inside the EN-low gap neither shortens a wake
nor starts one early (protocol bench, run I). WAKE clears at or before the fall of EN, and ready is a
register in the sequencer's clock domain. The pulse width is judged at the macro's pin, after the
shifters, by the lv_shift and seq_cycle benches.

Review of the drawn macro, and a pre-read of the offset stage
-------------------------------------------------------------

The drawn macro was read file by file with its CI run, and one reviewer then read the offset stage of
the plan as its worker would. Their findings (O1 to O5) changed that stage as each row says. O1 to O4
are covered by run K, the CI run of the revision that cascoded the first stage and added the offset
trim, with every leaf simulated from its extracted layout. O5 stays open for a later speed stage.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - O1
     - The macro's LEF gave no pin a direction or use, so OpenROAD read every pin as a signal input, and
       its supplies lay under an obstruction of Metal1 to TopMetal1 where no stripe of a chip's grid
       could reach them.
     - breaks integration
     - ``ascwd.lefpins`` writes each pin's direction and use from one table into the abstract that Magic
       writes, and every supply of both tops rises to a 3.0 um TopMetal2 strap across the top with
       nothing else on TopMetal2.
     - run K, ``tests/test_lef.py`` on the built abstracts of both tops; macro and lvtop
       configurations: DRC and LVS clean with the straps
   * - O2
     - No row would show N5, because the corners carry no mismatch, and holding the code between 2.97
       and 3.63 V adds the DC supply rejection to the offset.
     - breaks the stage's purpose
     - The drift row runs on 20 samples at tt, each searched at 27 C and 3.3 V and held at -20 C and
       85 C. The shift between the supply ends with the code held is printed.
     - run K, offset bench: drift 0.83 mV worst against 1 mV; supply shift -0.52 to +0.17 mV over the
       20 samples (printed)
   * - O3
     - Four magnitude bits cannot give both the range and steps of at most 1 mV.
     - breaks a row
     - A sign and five magnitude bits. The trim leaf's range and step miss their rows at the process
       corners, because the step is a 5 uA unit current times an rppd resistance while the benches'
       IBIAS is ideal, and the sheet resistance moves by 10 % (pending rows trim_step, trim_range).
     - run K: trim leaf 0.63 to 0.77 mV largest step and 18.8 to 22.6 mV range over the corners;
       offset rows after a search within 0.044 mV at every corner; model offset yield 99.8 % worst
       over both trims (500 samples)
   * - O4
     - The macro's area row left about 300 um2 for the cascodes, the replica and the trim.
     - breaks a row
     - The cascoded first stage keeps the macro within its row (14,078 um2). The trim as drawn
       (1,646 um2) fits no placement found within 15,000 um2, and twelve shifters do not fit
       ``ascwd_lv`` within 21,000 um2, so both tops are not yet redrawn with the os pins (pending).
     - run K, macro_area and lv_area met without the trim; trim_area and the two tops' os pins
       pending
   * - O5
     - The full-scale wake comes from the class-A slew during WAKE, not from the stored bias.
     - limits a goal
     - None in this stage. A later speed stage takes it.
     - open; the wake row is 0.99 us worst in run K (ss_hot) against 0.94 us in run F, because the
       cascoded first stage adds a pole
