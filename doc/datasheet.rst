ascwakedriver datasheet
=======================

ascwakedriver drives the input of a 3.3 V SAR ADC in IHP SG13G2 and can be powered down between
conversions. It is a two-stage inverting amplifier with 20 kohm rppd resistors for Rin and Rf, working
around a VDD/2 reference. The second stage is a class-AB output stage with a quasi-floating gate (QFG)
on its NMOS device. A MIM capacitor Cc couples the first-stage output onto that gate, and a cut-off
PMOS pseudo-resistor holds its DC level, so a step can draw far more current than the quiescent bias.
The pseudo-resistor alone would need seconds to restore the bias after power-down. A switch network
therefore resets the QFG node during a WAKE pulse at each power-up, and Cc stores the bias for the rest
of the active period. A 4-bit current DAC sets the quiescent current of the output stage, and a
production trim chooses its code.

Block diagram
-------------

::

                  VDD                                                 VDDO
                   |                                                    |
  IBIAS ---> ascwd_bias --nbias--> ascwd_ota --v1--+---------------> M6 gate
                   | pbias, pcas    inp   inn      |                    |
                   v                 |     |       S1     Cm, Rz        +---> VOUT
  B3..B0 --> ascwd_dac             VREF    vn      |    (v1 to VOUT)    |
                   | DAC current                   vc ---Cc--- qfg ---> M7 gate
                   v                               |            |
                  vbq, diode MB ------- MSW, MPR ---------------+
                  vbp, diode MPB fed by MBm --S2---+
  EN, WAKE --> ascwd_enable --> en, rst and bit enables to ascwd_out and ascwd_dac

  VIN ---Rin--- vn ---Rf--- VOUT   (ascwd_fb)

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Function
   * - ``ascwd_fb``
     - Rin and Rf, the feedback network that sets the gain
   * - ``ascwd_ota``
     - First stage, an NMOS pair and a PMOS mirror, each cascoded, with a 15 uA tail; the pair's drains
       are its trim nodes
   * - ``ascwd_trim``
     - Offset trim current, a sign and five magnitude bits on os0 to os5, drawn as a leaf of its own but
       not yet inside the drawn macro
   * - ``ascwd_out``
     - Output devices M6 and M7, Miller compensation Cm with Rz, Cc, the replicas MB, MBm and MPB, the
       wake switches S1, S2 and MSW, the pseudo-resistor MPR and the power-down clamps
   * - ``ascwd_dac``
     - 23 cascoded PMOS units of 0.5 uA into vbq, eight of them always on and 1, 2, 4 and 8 switched by
       B0 to B3
   * - ``ascwd_bias``
     - Cascoded mirror of IBIAS and the PMOS reference of the DAC
   * - ``ascwd_enable``
     - Enable drivers, the wake latch that drives rst, and the delay that raises rst before the
       power-down clamps act

Pins
----

The subcircuit is ``ascwakedriver vdd vddo vss vin vref vout ibias en wake b0 b1 b2 b3``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Description
   * - ``vdd``
     - supply
     - Amplifier, bias, DAC and control logic
   * - ``vddo``
     - supply
     - Output stage alone, at the same voltage as VDD. It is a separate pin so that the trim can measure
       the output-stage current.
   * - ``vss``
     - supply
     - Ground
   * - ``vin``
     - input
     - Signal input, into Rin
   * - ``vref``
     - input
     - VDD/2 reference, loaded by one MOS gate only
   * - ``vout``
     - output
     - To the ADC's sampling capacitor. High impedance in power-down.
   * - ``ibias``
     - input
     - Bias current, 10 uA into the pin. In power-down the pin is clamped to VSS and sinks the
       reference current, so switch the reference off while EN is low.
   * - ``en``
     - input
     - Enable, active high, CMOS levels of VDD
   * - ``wake``
     - input
     - Wake pulse, active high, CMOS levels of VDD
   * - ``b0`` to ``b3``
     - input
     - Quiescent-current code, ``b3`` the MSB, CMOS levels of VDD

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - VDD and VDDO
     - 2.97 to 3.63 V
     - VDDO equal to VDD
   * - Temperature
     - -20 to 85 C
     -
   * - IBIAS
     - 10 uA
     -
   * - VREF
     - VDD/2
     - 5 kohm divider with 10 nF in the testbenches
   * - Source resistance at VIN
     - 1 kohm
     - The gain is -Rf/(Rin + source resistance), so -20/21 here.
   * - Load on VOUT
     - 5 pF
     - The ADC's sampling capacitor
   * - Output range
     - 0.2 V to VDD - 0.2 V
     -
   * - WAKE pulse
     - 400 ns
     - Rising with EN
   * - Edges of EN, WAKE and B3..B0
     - 1 ns, through 100 ohm
     - As in the testbenches

Duty cycle
----------

The macro is meant to be enabled for each burst of conversions and powered down in between. A cycle
runs as follows:

1. Set the code on B3..B0 while EN is low.
2. Raise EN and WAKE together, and lower WAKE at the end of the pulse. The bias and the DAC start at once. While
   WAKE is high the output stage works in class A, with MSW holding the QFG node at vbq (the gate
   voltage of the replica MB) and S2 holding the other plate of Cc at vbp (that of the replica MPB).
   Cc then holds the difference of the two replica voltages, whatever the output is doing.
3. When WAKE falls, MSW and S2 open and S1 joins the plate to v1, so the stage works in class AB. Wait
   for the wake time in the table below, counted from the rise of EN, before you take the first sample.
4. Take samples. After an output step, wait for the settling time in the table before you sample.
5. Open the ADC's sampling switch, then lower EN. The enable network raises rst before it sets the
   clamps, so the stage returns to class A before the bias is removed. VOUT then goes to high
   impedance and follows VIN through Rf and Rin, and it takes a kick from v1 through Cm as EN falls.
   In power-down the ``ibias`` pin is clamped to VSS and sinks the reference current, so switch the
   reference off while EN is low.

Note that the QFG node stores the bias at the wake. A new code moves the DAC current at once, but the
stored bias follows it only through the pseudo-resistor, over seconds, so a code change while EN is
high takes effect at the next wake. Change the code in power-down.

If you raise EN without a WAKE pulse, the wake latch keeps rst high and the output stage stays in
class A, with M7 a fixed current sink set by the code and M6 alone driving the load. M7's fixed
current cannot carry the feedback current that holds the output near the bottom of the output range,
so there the output fails to reach its value. Use a WAKE pulse for the full output range. The phase
margin in that state has its own row in the table. A WAKE pulse while EN is low is ignored,
because the wake latch is held reset.

Trim
----

The trim looks for the code that brings the output-stage current closest to a target of 60 uA, at the
supply and temperature of the test. It is a successive approximation with one wake per trial:

1. Hold VIN at VREF so that the output settles at mid-rail.
2. For each trial code, set the code with EN low, wake the macro as in the duty cycle, and average the
   VDDO current from 2.5 to 3.0 us after EN rises. Then lower EN.
3. Decide the bits from B3 down to B0. Keep a bit set if the current with it set does not exceed the
   target.
4. Measure the code above the result as well, and keep whichever of the two lands closer to the target.

The search takes at most five wakes. The current rises with the code in steps of one DAC unit times the
ratio of M7 to MB. The trim rows of the table give the result at each corner and over mismatch, and
the trim yield row gives the share of the model's mismatch samples that the procedure brings within
limits.

Offset trim
~~~~~~~~~~~

The output offset of an untrimmed part is 3.76 mV sigma (20 samples, run |run|), the first stage's own
offset doubled by the noise gain. The offset trim, ``ascwd_trim``, sinks a current from one of the two
trim nodes of the first stage, the drains of its input pair under their cascodes. os5 selects the side
and os0 to os4 the magnitude. The step is a copy of the current of a replica of the input pair, at a
third of its current and with a fixed 24.5 mV between its gates, so it tracks the pair's gm over
temperature.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Pin
     - Function
   * - ``os0`` to ``os4``
     - Magnitude of the trim, 3.3 V CMOS, one step of 0.667 mV at VOUT on average for os0 (trim leaf
       bench, run |run|, tt)
   * - ``os5``
     - Sign of the trim, 3.3 V CMOS. With os5 low the current is sunk from the inverting side and VOUT
       falls; with os5 high it is sunk from the other side and VOUT rises.

Note that in this revision the trim leaf is drawn and judged alone, but the drawn macro does not yet
carry it or the os pins. The offset rows run it in the testbench, wired to the macro's own first stage.
The leaf draws 16.3 uA from VDD at tt (trim leaf bench, run |run|), which the active supply current row,
run without it, does not include.

The offset code is searched after the current code, with VIN at VREF, in one active period: read
VOUT - VREF 3.1 us after EN rises with the trim at zero, choose the side that pulls it towards zero, and
decide the magnitude bits from os4 down, one new code each microsecond, keeping a bit while the offset
stays on its untrimmed side. The code above the result is measured as well, and the closer of the two
kept. The search takes at most seven readings. A code found at 27 C and 3.3 V is meant to be held, as a
production trim is, and the drift row holds it at -20 C and 85 C.

Electrical characteristics
--------------------------

Every figure in the tables is from run |run|, the CI run of the revision that cascoded the first stage
and added the offset trim. ``signoff run`` simulates
the whole macro at the five corners of the specification with every leaf cell extracted from its
layout and the route capacitance of the drawn top on every net between cells. Rows with mismatch use
fixed-seed samples at the typical corner. A second configuration judges the output stage and the DAC
alone.

In each table, Typ is the value at the typical corner (tt), and Min and Max span the corners that the
row is judged at. For mismatch lines Typ is the mean of the samples. A limit is set either by the
specification or by the project, and a stretch row is printed but gates nothing. The source of each
figure is one of these:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Netlist
   * - model
     - The Verilog-A model, compared with the extracted transistors where the row says so
   * - extracted
     - Transistors, with the cells that the table's title names extracted from their layout
   * - schematic
     - Transistors, every cell from its schematic
   * - layout
     - Measured on the drawn GDS

The specification sets no limit on the output offset. Its row is a stretch row of the project, which
reports the standard deviation of VOUT - VREF over mismatch before the offset trim. That offset is set
by the first stage and doubled by the noise gain of the feedback network. The offset rows after the
trim and the supply rejection row are the project's own.

.. include:: datasheet_table.rst

Typical curves
--------------

The curves are from run |curves_run|, the ``make datasheet`` run of this revision, and
``doc/datasheet.py`` draws them and writes the tables above. The wake, loop, rejection and noise curves come from
``signoff sim doc/curves.toml`` at the typical corner, with the same netlist as the first table. The
step and trim curves come from the model bench at a slow and a fast corner.

.. figure:: datasheet_wake.png
   :alt: EN, WAKE and VOUT against time from the rise of EN

   Wake from power-down at code 8 and |curve_corner|, with the output 0.25 V below VREF. Whole macro,
   every leaf from its extracted layout, run |curves_run|.

.. figure:: datasheet_step.png
   :alt: VOUT after a 0.5 V step, model and extracted layout, codes 0 and 15

   The 0.5 V step of the step testbench at |slow_corner| and |fast_corner|, codes 0 and 15.
   Verilog-A model (dashed) against the whole macro with every leaf from its extracted layout (solid),
   run |curves_run|.

.. figure:: datasheet_loop.png
   :alt: Loop gain and phase against frequency at codes 0 and 15

   Loop gain and phase in class AB at codes 0 and 15 and |curve_corner|, from a Tian probe at the
   inverting input of the first stage. Whole macro, every leaf from its extracted layout, run
   |curves_run|.

.. figure:: datasheet_psrr.png
   :alt: Supply rejection at VOUT against frequency, VDD and VDDO together and each alone

   Supply rejection referred to VOUT at code 8 and |curve_corner|, enabled and woken, with VDD and VDDO
   driven together and each alone while VREF, VIN and IBIAS stay on a clean supply. Whole macro, every
   leaf from its extracted layout, run |curves_run|.

.. figure:: datasheet_trim.png
   :alt: Output-stage current against code before and after trim

   Output-stage current against code over 500 model samples at |slow_corner| and |fast_corner|. The
   band is the range before trim and the line its median. The dots are the trimmed samples, one for
   each, and the dashed lines are the limits of the trim row. Model, run |curves_run|.

.. figure:: datasheet_noise.png
   :alt: Output noise density against frequency, total and the part of Rin and Rf

   Output noise density at code 8 and |curve_corner|, enabled and woken, with the wake latch and the QFG
   node held at their DC levels. Whole macro, every leaf from its extracted layout, run |curves_run|. This is an estimate from .noise, because ngspice has no periodic noise analysis and
   the wake switches are clocked.

The noise figures below are from the same estimate. Rin and Rf are the kit's rppd resistors, and their
share shows that the resistor model contributes its thermal noise.

.. list-table::
   :header-rows: 1
   :widths: 50 14 12 14 10

   * - Figure
     - Value
     - Unit
     - Source
     - Run
   * - Output noise from 1 kHz to 10 MHz
     - |noise_uv|
     - uV rms
     - extracted
     - |curves_run|
   * - Output noise density at 100 kHz
     - |noise_density_nv|
     - nV/rtHz
     - extracted
     - |curves_run|
   * - Share of Rin and Rf in the output noise power from 1 kHz to 10 MHz
     - |noise_rppd_pct|
     - %
     - extracted
     - |curves_run|

Layout
------

The whole macro is drawn, 160.1 by 87.9 um (14,078 um2, run K), with its six leaf cells placed as
instances and its ten signal pins on the left edge. Each supply is a 3.0 um TopMetal2 strap across the
macro, where a chip's power grid connects from above, and the LEF abstract gives every pin its
direction and use. The offset trim leaf is drawn on its own, 79.7 by 20.6 um (1,646 um2), and is not
yet placed in the macro. ``signoff run`` checks
every leaf and the top for DRC and LVS in the kit's decks. The areas of the output stage and the DAC are
rows of the second table, and those of the other leaves and of the top are rows of their own
configurations, which the README lists.

.. figure:: layout.png
   :alt: Layout of the whole macro with its six leaf cells named

   The macro as drawn by layout/macro.py and the leaf scripts, pictured by layout/picture.py from the
   GDS that ``make layout`` writes.

In ascwd_out, M7 and its replicas MB and MBm share one row of fingers with the replicas in the centre,
and M6 and MPB share another in the same way, each row with a dummy finger at both ends. The two halves
of the pseudo-resistor sit in n-wells of their own. Cc has the QFG node on its top plate, so that the
substrate capacitance of the bottom plate loads the driven plate rather than the QFG node. The DAC's 23
units form a common-centroid array of 3 by 9 inside a ring of dummy units, so the centroid of every bit
lies on the centre of the array.

1.2 V interface
---------------

A second top, ``ascwd_lv vdd vddo vddl vss vin vref vout ibias en_l wake_l b_l0 b_l1 b_l2 b_l3``,
takes the control pins at the levels of the 1.2 V core domain. Each passes through its own level
shifter (ascwd_ls) to the macro's pin, and a detector of the core supply (ascwd_lvdet) holds every
shifter's latch and output low while VDDL is missing. The analog pins and supplies are those of the
macro.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Description
   * - ``vddl``
     - supply
     - Core supply, 1.08 to 1.32 V. It may be absent (0 V) while VDD is up.
   * - ``en_l``
     - input
     - Enable, active high, CMOS levels of VDDL
   * - ``wake_l``
     - input
     - Wake pulse, active high, CMOS levels of VDDL
   * - ``b_l0`` to ``b_l3``
     - input
     - Quiescent-current code, ``b_l3`` the MSB, CMOS levels of VDDL

You can bring the supplies up in either order. With VDD up and VDDL at 0 V the macro stays powered
down and draws a few nA. The detector raises vddl_ok once VDDL passes 0.76 to 0.88 V and lowers it
when VDDL falls below 0.46 to 0.60 V, and the shifters follow their inputs only while vddl_ok is high.
Hold the 1.2 V inputs low until VDDL is up. If VDDL collapses while ``en_l`` is high, EN stays high
until vddl_ok falls, and the macro then powers down. Between about 0.9 V, below which a shifter can no
longer flip at the slow corners (a development run of the extracted shifter alone at 0.8, 0.9 and
1.0 V), and the lower threshold, each shifter keeps its last state.

Every figure below is from run H, the CI run of this revision, at the five corners with every leaf
cell extracted from its layout and the route capacitance of both drawn tops. Shifter timing is taken
with VDDL at the corner's own value and at 1.08 V, and the worst of both is given.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 10 20

   * - Figure
     - Typ (tt)
     - Worst
     - Limit
     - Where worst
   * - Slowest shifter delay, either edge, ``*_l`` at VDDL/2 to the macro's pin at VDD/2 (ns)
     - 1.07
     - 1.51
     - 5
     - ss_hot, VDDL 1.08 V
   * - EN against WAKE at the macro's pins as both rise (ns)
     - 0.07
     - 0.11
     - 2
     - ss_hot
   * - Wake pulse width at the macro's pin against ``wake_l`` (ns)
     - 0.10
     - 0.24
     - 10
     - ss_hot
   * - VDD and VDDO current, VDDL at 0 V, inputs low (uA)
     - 0.0052
     - 0.0071
     - 1
     - ff_hot
   * - VDD and VDDO current, VDDL present, inputs low (uA)
     - 0.010
     - 0.021
     - 1
     - ff_hot
   * - VDDL current, inputs low (uA)
     - 0.0004
     - 0.012
     - 1
     - ff_hot
   * - Highest internal en and rst_n over a 10 us VDDL ramp up and down, inputs low (mV)
     - 0.04 and 0.16
     - 0.05 and 0.21
     - 100
     - ff_hot
   * - VDDL at which vddl_ok rises and falls on a 10 us ramp (V)
     - 0.82 and 0.55
     - 0.76 to 0.88 and 0.46 to 0.60
     - 0.6 to 1.0 (rise)
     - corners
   * - Duty-cycle error from the 1.2 V pins, 3 us after EN and 1 us after a 0.5 V step (%)
     - 0.0002
     - 0.0002
     - 0.1
     - ff_cold

The 1.2 V top is drawn, 235.7 by 87.9 um (20,729 um2, run K), with the macro at its right, the
detector and the six shifters in two rows to its left, its signal pins on the left edge and its four
supplies on TopMetal2 straps across the top. Its drawing passes DRC and
LVS, and Magic writes its LEF abstract. Extracted whole, it gives a gain of -0.946 to -0.956 after a
wake from the 1.2 V pins (run H).

.. figure:: layout_lv.png
   :alt: Layout of the 1.2 V top with the macro, the detector and the six shifters named

   The 1.2 V top as drawn by layout/lv.py, pictured by layout/picture.py from the GDS that
   ``make layout`` writes.

Wake sequencer
--------------

``ascwd_seq clk rst_n req code[3:0] ready en wake b[3:0]`` is a synthesisable SystemVerilog
sequencer for the 1.2 V domain, to be placed by your digital flow beside ``ascwd_lv``. It makes the
400 ns wake from a 50 MHz clock, so a single request pin powers the driver up and down, and its
``ready`` output tells the ADC when the output has settled. Connect ``en``, ``wake`` and ``b[3:0]`` to
``en_l``, ``wake_l`` and ``b_l0`` to ``b_l3``.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - ``clk``
     - input
     - 50 MHz design clock
   * - ``rst_n``
     - input
     - Asynchronous reset, active low. Release it synchronously to ``clk``.
   * - ``req``
     - input
     - Request, asynchronous, active high. Hold each level for at least two clock cycles.
   * - ``code[3:0]``
     - input
     - Quiescent-current code, taken at each rise of ``en``
   * - ``ready``
     - output
     - High while the output may be sampled
   * - ``en``, ``wake``, ``b[3:0]``
     - output
     - To the 1.2 V control pins of ``ascwd_lv``

Raise ``req`` to start a conversion burst. After a two-flop synchroniser, ``en`` and ``wake`` rise
together, ``wake`` falls 20 cycles (400 ns) later and ``ready`` rises 75 cycles (1.5 us) after ``en``.
Lower ``req`` to end the burst. ``ready`` falls at the next clock edge and ``en`` one edge later, so
your ADC stops sampling before the output kicks at power-down. ``en`` stays low for at least 50 cycles
(1 us) before the next wake, and a request that comes sooner waits. A request that falls during the
wake does not shorten it. The diagram counts clock edges and is not to scale.

::

   clk    _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\
   req    __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   en     ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______________________/~~~~~~~~~~~
   wake   ______/~~~~~~~~~\___________________________________________________________/~~~~~~~~~~~
   ready  ____________________________________/~~~~~~~~~~~~~\_____________________________________
                |<- 20 -->|                                 |1|<-------- 50 --------->|
                |<----------- 75 ------------>|                     req waits

The delay of ``ready`` is set by the slowest wake, which is a wake to full scale at the slow corner
(0.94 us at ss_hot in run F, and 0.99 us in run K with the cascoded first stage). With ``ready`` moved to 0.9 us the sample at ss_hot already lies within
0.042 % of the step, and at 0.6 us it is 7 % off (development runs with every leaf extracted), so
1.5 us leaves about 0.5 us of margin.

The figures below are from run I, at the five corners with every leaf cell of ``ascwd_lv`` extracted.
The sequencer runs as its RTL in Icarus through ngspice's d_cosim, and drives the 1.2 V pins through
1 kohm. The duty cycle wakes to 0.2 V at code 0 from the power-down level, samples the output as
``ready`` rises, takes a 0.5 V step and samples it 1 us later, then drops ``req`` and raises it again
inside the gap, and wakes at code 8 to mid-rail.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 10 16

   * - Figure
     - Typ (tt)
     - Range
     - Limit
     - Where worst
   * - Duty-cycle error at each rise of ``ready`` and 1 us after a 0.5 V step (%)
     - 0.0002
     - 0.00016 to 0.00022
     - 0.1
     - ff_cold
   * - Wake pulse at the macro's pin (ns)
     - 400.28
     - 400.21 to 400.37
     -
     -
   * - EN to ``ready`` (ns)
     - 1499.45
     - 1498.98 to 1499.64
     -
     -
   * - EN low between two wakes (ns)
     - 999.73
     - 999.65 to 999.80
     -
     -
   * - ``ready`` falling ahead of EN (ns)
     - 20.82
     - 20.56 to 21.36
     -
     -

The sequencer closes timing at 50 MHz on the kit's standard cells with a 5 % derate. In run I the
kit's stock OpenROAD flow routed it with no violation, and the worst setup and hold slacks of the routed
design were 1.37 and 0.30 ns at the slow Liberty corner (1.08 V, 125 C) and 1.74 and 0.14 ns at the fast
one (1.32 V, -40 C). It takes 102 standard cells.

What was not simulated
----------------------

The figures above hold only for what the testbenches cover. These cases were not run:

- Mismatch at the crossings of process, supply and temperature outside the five corners. The crossings
  were run without mismatch, and mismatch was run at the typical corner alone.
- Settling in class A (EN without WAKE) other than with the output 0.25 V below VREF, the one case
  that the wake-range testbench runs. The phase margin in that state has its own row.
- Wire resistance in the drawn cells, since they are extracted with capacitance only. The extraction
  also gives each rppd body a net of its own, so the body capacitance of Rz and of the plate clamp
  resistor (about 5 and 22 fF) is missing.
- Noise in the time domain. The noise figures are an estimate from .noise with the switches held, and
  the noise of the ADC's own sampling switch is not included.
- Mismatch outside the DAC and the replicas in the trim yield. The model's samples vary the DAC units
  and the replicas only, and the transistor samples of the trim rows cover the rest.
- WAKE pulses, source resistances and loads other than those of the operating conditions.
- Supply rejection in the time domain, or with VREF and IBIAS moving with the supply. The rejection
  bench holds them on a clean supply, so the rejection of the chip's own reference adds to it.
- Supply ramps with EN high, and distortion at frequencies other than 10 kHz.
- The offset trim inside the drawn macro. The trim leaf is extracted alone and wired to the macro's own
  first stage in the offset testbench, so the routes to it are not included, and IBIAS is ideal, so the
  step follows the rppd sheet resistance over the corners.
- The offset trim in the model's yield with mismatch of the whole replica. The model draws the first
  stage's offset from the kit's coefficients for the pair and the mirror, and the step's from the sink
  units, the sink diode and the replica pair and mirror.
- The 1.2 V interface at the crossings outside the five corners, over mismatch, or with VDDL ramps
  other than 10 us in the whole circuit. The detector alone was run with 1 ms ramps during its design.
- The sequencer as transistors. The duty cycle runs its RTL through d_cosim, because the synthesised
  netlist on the kit's standard-cell transistors ran at about 45 minutes a corner (a development run
  at tt that stopped at 2.4 us of the 13 us bench), and its outputs change about 0.2 ns after the
  clock edge. The flow's timing covers the cells' own delays.
- The sequencer's routed layout in DRC and LVS. Only the router's own checks were run on it.
- An active period longer than the distortion testbench's 300 us, during which the stored bias must
  hold.
