# ascwakedriver

ascwakedriver is a duty-cycled class-AB driver for the 3.3 V SAR ADC input of a sensor-hub chip in
IHP SG13G2. It is an inverting amplifier with a gain of -20/21 around a VDD/2 reference, and it drives
the ADC's 5 pF sampling capacitor from 0.2 V to VDD - 0.2 V. The output stage uses quasi-floating-gate
(QFG) biasing: a MIM capacitor couples the first-stage output onto the gate of the NMOS output device,
and a pair of cut-off PMOS devices ties that gate weakly to its bias, so a step can draw far more than
the 60 uA quiescent current. The QFG node would take seconds to recover after power-down, so a switch
network resets it to its bias during a 400 ns WAKE pulse. That reset is what lets the chip power the
driver down between conversions.

Every device of the macro is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor from the kit,
and every block is a hand-written SPICE subcircuit in `ip/`. The supply range is 2.97 to 3.63 V and the
temperature range is -20 to 85 C.

A second top, `ascwd_lv`, adds the 1.2 V interface: a detector of the core supply VDDL and six level
shifters, so that a controller on the kit's 1.2 V standard cells drives EN, WAKE and B[3:0] directly.
Only the shifters' input inverters use sg13_lv devices. The wake sequencer `ascwd_seq`, in SystemVerilog for the chip's
own digital flow, makes the 400 ns wake from a 50 MHz clock and one request pin and tells the ADC when
the output has settled.

## Block diagram

```
                          VDD                                  VDDO
                           |                                     |
 IBIAS ----> ascwd_bias --nbias--> ascwd_ota --v1---+---------- M6 gate
                |     \--pbias,pcas--+              |             |
 EN, WAKE -> ascwd_enable            v              S1 (rst low)  +-----+--> VOUT
 B[3:0] ---> (rst, en, bit_n) --> ascwd_dac         |                   |
                                     | I_DAC        vc ---Cc--- qfg -- M7 gate
                                     v              |            |
                          vbq (diode MB) --MSW, MPR--------------+
                          vbp (diode MPB, fed by MBm) --S2 (rst high and en)-- vc

 VIN --Rin-- vn --Rf-- VOUT (ascwd_fb)    vn -> ota inn    VREF -> ota inp    VOUT --Cm, Rz-- v1
```

| Cell | Contents | Drawn |
|---|---|---|
| `ascwakedriver` | top level, wires the leaves; purely structural, with its route capacitance taken from the drawn top | yes, `layout/macro.py` |
| `ascwd_fb` | Rin and Rf, 20 kohm rppd each | yes |
| `ascwd_ota` | telescopic stage: NMOS pair and PMOS mirror, each cascoded, with the mirror cascodes self-biased through an always-on PMOS, 15 uA NMOS tail; the pair's drains are brought out as trim nodes | yes |
| `ascwd_out` | M6, M7, replicas MB, MBm and MPB, Cc, S1, S2, MSW, pseudo-resistor MPR, Cm with Rz, power-down clamps | yes |
| `ascwd_trim` | offset trim current: a replica of the input pair at a third of its current with a fixed 24.5 mV between its gates, mirrored into binary NMOS sinks that os0 to os4 switch and os5 steers to one of the first stage's trim nodes | yes, as a leaf of its own; not yet inside the drawn macro |
| `ascwd_dac` | 23 cascoded PMOS units of 0.5 uA, each with its own switch: a base of 8 units and bits of 1, 2, 4 and 8 units into vbq, and the vbq pull-down | yes |
| `ascwd_bias` | cascoded NMOS mirror on IBIAS, the PMOS reference for the DAC, power-down clamps | yes |
| `ascwd_enable` | HV CMOS gates, the wake latch and an RC delay that orders rst ahead of the clamps | yes |
| `ascwd_lv` | top with 1.2 V control pins: the detector, six shifters and `ascwakedriver`; structural, with its route capacitance taken from its drawing | yes, `layout/lv.py` |
| `ascwd_ls` | level shifter from VDDL to VDD: sg13_lv input inverter, HV cross-coupled latch with 4 um pull-downs, output inverter, hold devices for vddl_ok low | yes |
| `ascwd_lvdet` | VDD-domain detector of VDDL, a latch with hysteresis that drives vddl_ok | yes |

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd` | supply | 2.97 to 3.63 V, amplifier, bias, DAC and logic |
| `vddo` | supply | output stage alone, equal to VDD, so that the trim can read its current |
| `vss` | supply | ground |
| `vin` | input | signal input, through Rin |
| `vref` | input | VDD/2 reference, drives one gate |
| `vout` | output | to the ADC, high impedance in power-down |
| `ibias` | input | 10 uA into the pin. In power-down the pin is clamped to VSS and sinks the reference current, so switch the reference off while EN is low |
| `en` | input | 3.3 V CMOS, high to enable |
| `wake` | input | 3.3 V CMOS, a 400 ns pulse that rises with EN |
| `b0` to `b3` | input | 3.3 V CMOS, quiescent-current code, taken at the next wake |

The offset trim leaf `ascwd_trim` has the pins os0 to os4 (magnitude, 3.3 V CMOS) and os5 (sign: low sinks
from the inverting side and lowers VOUT, high raises it). They are not yet pins of the drawn macro or of
`ascwd_lv`: the trim as drawn fits neither top within its area row, so the offset testbench places the
leaf on the macro's own nets (see Status).

`ascwd_lv` has the same analog pins and supplies, and adds VDDL. Its control pins are 1.2 V CMOS.

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vddo`, `vss` | supply | as on `ascwakedriver` |
| `vddl` | supply | 1.08 to 1.32 V core supply, may be absent (0 V) while VDD is up |
| `vin`, `vref`, `vout`, `ibias` | analog | as on `ascwakedriver` |
| `en_l` | input | 1.2 V CMOS, high to enable |
| `wake_l` | input | 1.2 V CMOS, a 400 ns pulse that rises with `en_l` |
| `b_l0` to `b_l3` | input | 1.2 V CMOS, quiescent-current code |

## Operation

Raise EN and WAKE together. The bias and the DAC start first. While WAKE is high the
stage works in class A: MSW holds the QFG node at vbq, the gate voltage of the replica MB that carries
the DAC current, and S2 holds the other plate of Cc at vbp, the gate voltage of the PMOS replica MPB.
Cc thus stores the quiescent difference of the two replicas whatever the output is doing. When WAKE
falls, MSW and S2 open and S1 joins the plate to v1, so v1 and the QFG node move together and the
stage works in class AB. The output is within 0.1 % of its final value at most 0.99 us after EN rises
(run K, ss_hot; 0.94 us in run F, before the first stage was cascoded, with code 15 and the output at
0.2 V). A wake to 0.25 V below VREF took at most 0.58 us (run F), because in power-down VOUT follows VIN and a wake to either end of the range starts about
1.4 V away from its final value.

Lower EN to power down. The enable network raises rst 6.9 to 11.4 ns (run F) before it sets the clamps,
so S1 opens and MSW closes before v1 is pulled to VDDO. Then the bias lines are clamped, vbq is pulled
to VSS, and the plate of Cc is pulled to VSS through a 150 kohm rppd, so both plates of Cc start the
next wake at 0 V and the two replica diodes, not the DAC current, charge it. VOUT is left at high
impedance, so it follows VIN through Rf and Rin and carries a kick of 0.21 to 0.28 V (run F) from v1
through Cm. Open the ADC's sampling switch before EN falls.

EN without a WAKE pulse leaves rst high and the stage in class A at 48 to 49 uA (run D, code 8). M7
is then a fixed sink set by the code, and it cannot carry the feedback current that holds VOUT near
the bottom of the output range, so there the output fails to reach its value. Use a WAKE pulse for the
full range. A WAKE pulse while EN is low does nothing, because the wake latch is held reset. A new code
takes effect at the next wake.

The production trim (`ascwd/trim.py`) wakes the macro with VIN at VREF, reads the VDDO current once
the output has settled at mid-rail, and searches the code from the MSB down for 60 uA, one wake per
trial. It ends by keeping whichever of the final code and the code above it lands closer.

With `--offset`, the same command then searches the offset code at that current code, in one ngspice
session driven through a pipe. It wakes the macro once with VIN at VREF, reads VOUT - VREF 3.1 us after
EN rises with the trim at zero, picks the side that pulls the offset towards zero, and decides os4 down
to os0, stepping to a new code every microsecond within the same active period and keeping a bit while
the offset stays on its untrimmed side. It keeps the closer of the result and the code above it. It then
holds the found code for four fresh wakes, at 2.97 and 3.63 V and at -20 and 85 C, and prints the shift
between the supply ends and the worst offset over the three temperatures.

## 1.2 V interface

`ascwd_lv` lets a controller in the 1.2 V core domain drive the macro. Each control pin passes through
its own level shifter, `ascwd_ls`, and a detector of the core supply, `ascwd_lvdet`, holds every
shifter's output low while VDDL is missing. The macro itself is unchanged, so everything above holds
for `ascwd_lv` with `en_l`, `wake_l` and `b_l0` to `b_l3` in place of the 3.3 V pins.

In the shifter, an sg13_lv inverter on VDDL drives two 4 um HV NMOS pull-downs of a cross-coupled latch
whose PMOS are 0.3 um wide, so that 1.08 V on a pull-down's gate flips the latch against a PMOS at
3.63 V. Both pull-downs share a foot NMOS gated by vddl_ok. An output inverter drives the macro's pin,
and the shifter does not invert. The slowest shifter is the EN shifter, whose load is the enable
network's input, at 1.51 ns (run H, ss_hot, VDDL at 1.08 V). Its rise and fall delays are close, so
the 400 ns wake pulse reaches the macro at most 0.25 ns away from its length at `wake_l`.

The detector keeps a node, absent, high through a keeper while VDDL is low. As VDDL rises past 0.76
to 0.88 V (run H), an NMOS gated by VDDL, armed only while vddl_ok is low, pulls absent down and
vddl_ok rises to VDD. A weak NMOS gated by VDDL then holds absent low. When VDDL falls below 0.46 to
0.60 V (run H), a long diode-connected PMOS in series with a PMOS gated by VDDL lifts absent and the
detector snaps back. The hysteresis keeps a slow ramp to one edge each way. A 2/2 um NMOS gate
capacitor holds vddl_ok low while VDD itself ramps up.

### Supply sequencing

| VDD | VDDL | vddl_ok | Shifters | Macro |
|---|---|---|---|---|
| ramping up | 0 V | low | latch held in the output-low state, output clamped low | powered down |
| up | 0 V | low | held low | powered down, 0.0071 uA from VDD and VDDO (run H, ff_hot) |
| up | rising, below the upper threshold | low | held low | powered down |
| up | 1.08 to 1.32 V | high | follow their inputs | as its pins say |
| up | falling, above the lower threshold | high | keep their last state below about 0.9 V | as before |
| ramping up | already up | high once VDD is up | follow their inputs | as its pins say |

While vddl_ok is low the foot disconnects both pull-downs, a PMOS holds the latch's output side high
and two NMOS hold the other side and the output low. The latch itself, not only the output, is thus
in the output-low state when vddl_ok rises, so a shifter whose input is low gives no runt. Keep the
1.2 V inputs low until VDDL is up, as a core domain held in reset does. If VDDL collapses with `en_l`
high, EN stays high until vddl_ok falls and the macro then powers down. Below about 0.9 V of VDDL a
shifter can no longer flip at the ss corners (at 0.8 V it does not flip within 40 ns at ss_cold or
ss_hot, and at 0.9 V it takes 7.6 ns at ss_cold, in a development run of the extracted shifter alone
with `--at vddl=0.8,0.9,1.0`), so between that level and the lower threshold each shifter keeps its
last state.

With VDDL absent every node of the interface rests at a rail and only leakage flows. With VDDL
present, the detector's diode path passes up to 20.5 nA (run H, ff_cold, VDD at 3.63 V and VDDL at
1.08 V), the interface's only static current. A reset path that passed only a subthreshold current
was tried first, but at the slow corners it was too weak to reset the detector (see
`doc/failures.rst`).

## Wake sequencer

`ascwd_seq` (`rtl/ascwd_seq.sv`) is the controller that a chip places beside `ascwd_lv` in its 1.2 V
domain. It turns one request pin into the macro's EN, WAKE and B[3:0], times the wake from a 50 MHz
clock, and tells the ADC when the output has settled. It is synthesisable SystemVerilog for the chip's
own digital flow, and `flow/run.sh` takes it through the kit's stock OpenROAD flow to show that it
closes timing on the kit's standard cells.

| Port | Direction | Description |
|---|---|---|
| `clk` | input | 50 MHz design clock |
| `rst_n` | input | asynchronous reset, low active, released synchronously to `clk` by the chip's reset synchroniser |
| `req` | input | asynchronous request from the ADC controller, high to sample, held for at least two clock cycles |
| `code[3:0]` | input | quiescent-current code from the trim register |
| `ready` | output | the output has settled and the ADC may sample |
| `en`, `wake`, `b[3:0]` | output | to `en_l`, `wake_l` and `b_l0` to `b_l3` of `ascwd_lv` |

| Parameter | Value | Time at 50 MHz | Set by |
|---|---|---|---|
| `WAKE_CYCLES` | 20 | 400 ns | the wake pulse that the macro's stored-error rows assume |
| `READY_CYCLES` | 75 | 1.5 us | the slowest full-scale wake, 0.94 us at ss_hot (run F, wake bench), with 0.56 us of margin; 0.99 us in run K with the cascoded first stage, which leaves 0.51 us |
| `EN_LOW_CYCLES` | 50 | 1 us | the shortest power-down that has been run before a second wake, about eleven times the 90 ns with which the Cc plate discharges through 150 kohm |

`req` passes a two-flop synchroniser. At the first clock edge at which the synchronised request is
high and EN has been low for at least `EN_LOW_CYCLES` edges, `en` and `wake` rise together and `b`
loads `code`. `wake` falls `WAKE_CYCLES` edges later and `ready` rises `READY_CYCLES` edges after
`en`. When the request falls, `ready` drops at the next edge and `en` one edge later, so the ADC stops
sampling before the macro powers down and its output kicks. A request that falls during the wake does
not cut it short, and `en` then falls as soon as the wake is over. A request that rises again within
`EN_LOW_CYCLES` of the fall of `en` waits, so every rise of `en` comes with a full wake from a
discharged Cc plate. A reset counts as the start of a power-down, so the first wake comes 51 edges
after `rst_n` is released. An asynchronous reset drops every output at once. The diagram counts clock
edges and is not drawn to scale.

```
clk    _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\
req    __/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
en     ______/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______________________/~~~~~~~~~~~
wake   ______/~~~~~~~~~\___________________________________________________________/~~~~~~~~~~~
ready  ____________________________________/~~~~~~~~~~~~~\_____________________________________
             |<- 20 -->|                                 |1|<-------- 50 --------->|
             |<----------- 75 ------------>|                     req waits
```

In run I the duty cycle of `ascwd_lv` driven by the sequencer (the seq_cycle bench below) measured
these edges at the macro's pins, after the shifters: the wake pulse 400.2 to 400.4 ns wide, `ready`
1499.0 to 1499.7 ns after EN, EN low for 999.7 to 999.8 ns between two wakes, and `ready` falling 20.6
to 21.4 ns before EN, over the five corners with every leaf extracted.

The sequencer needs about a hundred standard cells. `flow/run.sh` runs the kit's stock OpenROAD flow
(ORFS, platform ihp-sg13g2) on it with `flow/config.mk` and `flow/ascwd_seq.sdc`, writes everything
under `build/flow`, and then times the routed database at the slow (1.08 V, 125 C) and the fast
(1.32 V, -40 C) Liberty corners, one corner at a time, with a 5 % derate on cells and nets. `req` only
has its route to the synchroniser bounded (2 ns) and no hold check. The other inputs and the outputs
are given 6 ns of a controller's clock-to-output, logic and route in the same domain, and a hold of
0.1 ns. The routed GDS and LEF land in `build/flow/results/ihp-sg13g2/ascwd_seq/base`. Neither is
judged by signoff's DRC or LVS, because the sequencer has no configuration of kind block and the
flow's own `make lvs` fails as installed. They are the proof that the RTL closes, and the chip's
digital flow places the RTL itself.

## Model

`model/ascwakedriver.va` is a behavioural model of the whole macro with the same pins, written in
continuous time and compiled by OpenVAF into build/model (`make model`). Its parts are these:

| Part | Equations |
|---|---|
| Feedback | Rin and Rf as resistors |
| First stage | a transconductance gm1 from VREF - vn + vos + the trim's shift into v1, limited to the tail current by a tanh, with go1 and c1 at v1 |
| Offset trim | a shift at the first stage's input of vtrim0 to vtrim4 for the set bits of os0 to os4, scaled by vside when os5 is high |
| Compensation | Cm in series with Rz from v1 to VOUT |
| Output pair | a drive of Gm2 times the fall of v1 below its quiescent level, limited to imax by a tanh and shared between M6 and M7 so that the product of their currents stays Iq squared. Gm2 and the output conductance are power laws of Iq, and each device loses its drive within vsat of its rail. |
| Quiescent current | Iq = ratio x (Ibase + Ibit0 b0 + Ibit1 b1 + Ibit2 b2 + Ibit3 b3) |
| Wake | a bias state that follows EN with the time constant tbias, and a stored state that follows the biased Iq with tstore while WAKE is high, holds it once WAKE falls and returns to zero in power-down |

The model bench (`python3 -m ascwd.model`, bench `model` of `signoff/ascwakedriver.toml`) fits every
parameter at the corner that it runs at, from block simulations of that corner's netlist with the core
extracted:

| Block run | Parameters |
|---|---|
| ascwd_fb alone, DC | Rin, Rf |
| ascwd_bias and ascwd_ota, DC and AC with v1 held | gm1, go1, the tail current, the OTA's share of c1, the VDD current |
| ascwd_bias, ascwd_dac and ascwd_out at each of the 16 codes, v1 swept to the balance of M6 and M7 with VOUT held at mid-rail, then two-port AC at 100 kHz in class AB | Ibase and the bit currents, ratio, the M6 gate drive, Gm2 and go2 against Iq, c1, c2, imax, vsat |
| Cm and Rz alone, as drawn | Cm, Rz |
| bias, DAC and output stage as EN rises | tbias (mean delay of the DAC current), tstore (mean delay of the QFG node towards vbq) |
| ascwd_bias, ascwd_ota and ascwd_trim with the inputs together and v1 held, at no trim, each magnitude bit alone and full scale of either sign; diodes of the mirror's and of a sink unit's geometry | vos, vtrim0 to vtrim4 and vside (the current drawn from v1 over gm1), and gm/Id of the mirror and of a sink unit for the mismatch |

It then runs the step bench's stimulus on the model and on the transistors, each in its own deck, and
prints the model's worst settling time against the transistors' (row model_settle). Last, it draws 500
fixed-seed samples of the DAC units' and the replica's mismatch, evaluates the model's VDDO current at
all 16 codes for every sample in one ngspice run, trims each sample with the production search of
`ascwd/trim.py`, and prints the spread before and after trim and the share of samples within 10 % of
60 uA (row trim_yield). Each DAC unit draws its own error, so a bit's current is the sum of its own
units. The relative sigma of a device's current at a fixed gate voltage is taken from the kit's
coefficients for sg13_hv devices (sg13g2_hv_pmos_delvto_mm, _factuo_mm, _dw_mm and _dl_mm, and their
nmos counterparts) as

    sigma^2 = (gm/Id x delvto / sqrt(W L))^2 + (factuo / sqrt(W L))^2 + (dw / W)^2 + (dl / L)^2

with W and L in um for the square roots and gm/Id from the block runs (the DAC's current against a
1 mV step of its gate line, and Iq and the DAC current against vbq). The replica ratio draws the root
sum of squares of M7's and MB's sigmas.

The bound of the trim yield row follows from the DAC's step. One code moves Iq by about 3.8 uA (the
fitted ratio of run F times 0.5 uA), so the nearest code lies within about 1.9 uA (3.2 %) of 60 uA. The
trim removes the ratio's error, and a unit's sigma of 1.1 to 1.4 % (run F) moves the current at code 8
by about 0.2 uA, far less than a step. The row therefore asks for at least 99 %, which leaves room for
five samples in 500. In run F the model's current at code 8 spreads over 54.2 to 70.2 uA before trim,
and the trimmed samples lie within 57.9 to 62.1 uA at every corner.

The bench then draws a second set of 500 fixed-seed samples for the offset: the first stage's input
offset from the kit's coefficients for the pair (XM1) and the mirror (XM3), each bit's shift from the
sink units that it averages (bits 0 and 1 are stacks of four and two units, bits 3 and 4 two and four
units side by side), and a common error of the step from the replica pair and its mirror against the
24.5 mV drop and from the six-unit sink diode. One ngspice run sweeps the signed trim value over -31 to
31 for all samples in closed loop with VIN at VREF, each sample at its own trimmed current code, and
`ascwd.offsetyield` searches each sample with the production search. Row offset_yield takes the share
of samples within 10 % of 60 uA after the current trim and within 1 mV of VREF after the offset trim.
The current yield's deck holds the output, so there the first stage runs open loop and its offset is
left out.

`signoff sim signoff/ascwakedriver.toml model --corner tt` runs the bench at one corner. Its run folder
keeps the fitted parameters (parameters.csv), the four step raw files and every sample's currents and
trimmed code (trim_samples.csv).

## Results

The macro's figures below are from run K, the CI run of `make check` on a clean clone of the revision
that cascoded the first stage and added the offset trim. In run K `signoff run signoff/ascwakedriver.toml` simulates the whole macro at the five corners of
`signoff/corners.limits.toml`, with every leaf extracted from its layout (capacitance only) and the
top's route capacitance from its drawn routes (`build/layout/routes.cir`). Rows with samples use 20
fixed-seed mismatch samples at the typical corner. `signoff/core.toml`, `signoff/amplifier.toml`,
`signoff/bias.toml` and `signoff/enable.toml` judge the drawn leaves alone, and `signoff/macro.toml`
judges the drawn top, extracted whole. The two model rows come from the model bench, which fits the
Verilog-A model at each corner and compares it with the same netlist. The datasheet,
`doc/datasheet.rst`, gives every row of `signoff/ascwakedriver.toml` and `signoff/core.toml` with its
minimum, typical and maximum values from run K, and its typical curves from run L, the `make datasheet`
run of this revision. Runs D and F, which some figures above still name, were the CI runs of earlier
revisions, run D with the output stage and the DAC extracted and the other leaves as schematics, and
run F with the first stage before its cascodes.

| Row | Limit | Worst (run K) | Where | Netlist |
|---|---|---|---|---|
| Duty cycle error, typical corner | at most 0.1 % | 0.0002 % | tt | every leaf extracted |
| Duty cycle error, every corner | at most 0.1 % | 0.0002 % | tt | every leaf extracted |
| Step settling to 0.1 %, 0.5 V into 5 pF, codes 0 and 15 | at most 1.0 us | 0.42 us | ss_hot | every leaf extracted |
| Wake, EN rising to 0.1 % of final, VOUT at 0.2 V, VDD - 0.2 V and 0.25 V below VREF | at most 3 us (stretch 1.5 us) | 0.99 us | ss_hot | every leaf extracted |
| Phase margin, codes 0 and 15 | at least 55 deg | 81.7 deg | ff_hot, code 0 | every leaf extracted |
| Output-stage current after trim | 54 to 66 uA | 58.3 to 61.7 uA | corners | every leaf extracted |
| Output-stage current after trim, 20 samples | 54 to 66 uA | 58.4 to 61.6 uA | tt | every leaf extracted |
| Active supply current, code 15 | at most 220 uA | 137.1 uA | tt | every leaf extracted |
| Power-down supply current | at most 1 uA | 0.007 uA | ff_hot | every leaf extracted |
| Gain error, 0.2 V to 2.77 V | at most 1 % | 0.0038 % | ss_hot | every leaf extracted |
| THD, 10 kHz, 2 Vpp (stretch) | at most -60 dB | -100.8 dB | ss_hot | every leaf extracted |
| Model settling time against the extracted netlist | within 15 % | 8.7 % | ff_hot | model against every leaf extracted |

The project adds its own rows, from the same run:

| Row | Limit | Worst (run K) | Where | Netlist |
|---|---|---|---|---|
| Quiescent-current shift after a wake at 0.2 V or VDD - 0.2 V | at most 10 % | 2.7 % | ff_cold | every leaf extracted |
| QFG node against settled vbq at WAKE fall (wakestore bench) | at most 2 mV | 0.48 mV | ss_hot | every leaf extracted |
| Cc plate against settled vbp at WAKE fall (wakestore bench) | at most 2 mV | 1.16 mV | ss_hot | every leaf extracted |
| Lowest of qfg, vc and vbq as EN rises, seven wakes | at least -0.1 V | -0.043 V | ff_cold | every leaf extracted |
| Supply current with a WAKE pulse in power-down | at most 1 uA | 0.013 uA | ss_cold | every leaf extracted |
| Lowest QFG voltage at power-down entry | at least -0.1 V | -0.059 V | ff_hot | every leaf extracted |
| rst ahead of en as EN falls | at least 3 ns | 6.9 ns | ff_cold | every leaf extracted |
| Phase margin in class A (EN without WAKE), codes 0 and 15 | at least 55 deg | 65.9 deg | ff_hot, code 0 | every leaf extracted |
| Class-A phase margin at code 0, 20 samples | at least 55 deg | 70.0 deg | tt | every leaf extracted |
| Trim yield, 500 samples of DAC unit and replica mismatch, within 10 % of 60 uA after trim | at least 99 % | 100 % | every corner | model |
| Supply rejection at VOUT, VDD and VDDO driven together, 10 kHz, class AB, code 8 | at least 50 dB | 57.7 dB | ss_hot | every leaf extracted |
| VOUT - VREF after the offset search at the corner's own supply and temperature | within 1 mV | 0.044 mV | ss_cold | every leaf extracted, trim leaf in the bench |
| Worst VOUT - VREF of each sample, code found at 27 C and 3.3 V, held at -20 and 85 C, 20 samples | at most 1 mV | 0.83 mV | tt | every leaf extracted, trim leaf in the bench |
| Yield of both trims, 500 samples: within 10 % of 60 uA and within 1 mV of VREF | at least 99 % | 99.8 % | ss_cold | model |
| VOUT - VREF before the offset search, sigma of 20 samples (stretch) | at most 5 mV | 3.76 mV | tt | every leaf extracted |
| Shift of VOUT - VREF from 2.97 to 3.63 V with the found code held, 20 samples (stretch) | within 1 mV | -0.52 mV | tt | every leaf extracted, trim leaf in the bench |
| Step settling, 20 samples | at most 1.0 us | 0.33 us | tt | every leaf extracted |
| QFG node and Cc plate at WAKE fall, 20 samples (wakestore bench) | at most 2 mV | 0.07 and 0.17 mV | tt | every leaf extracted |
| Output offset sigma, VOUT - VREF with VIN at VREF, code 8, 20 samples, wakestore bench (stretch) | at most 5 mV | 3.76 mV | tt | every leaf extracted |

The drawn cells are judged alone in their own configurations, from the same run:

| Row | Configuration | Limit | Worst (run K) | Where | Netlist |
|---|---|---|---|---|---|
| DAC step between adjacent codes, DAC alone | core | at least 0.25 uA | 0.4999 uA | ff_hot | ascwd_dac extracted |
| M7 current over DAC current in class A, stage alone | core | 5.5 to 13 | 6.36 to 6.69 | ss_hot, ff_cold | ascwd_out extracted |
| OTA systematic input offset, v1 held at M6's gate voltage for 60 uA | amplifier | within 1 mV | -0.019 mV | ss_cold | ascwd_ota extracted |
| Rf over Rin against 1, links included, VOUT at VREF and 0.2 V from either rail | amplifier | within 0.05 % | -0.0008 % | ff_cold | ascwd_fb extracted with wire resistance |
| One DAC unit's current from the bias block, 10 uA at ibias | bias | 0.45 to 0.55 uA | 0.511 uA | ff_hot | ascwd_bias extracted |
| rst ahead of en as en_in falls, 50 fF loads | enable | 3 to 16 ns | 6.6 ns | ff_cold | ascwd_enable extracted |
| Gain after a wake, VOUT step over a 105 mV VIN step | macro | -0.97 to -0.93 | -0.957 | ss_hot | top extracted whole |
| Area of ascwd_out, ascwd_dac, ascwd_ota, ascwd_fb, ascwd_bias and ascwd_enable | core, amplifier, bias, enable | 3600, 1400, 1200, 800, 2000 and 2000 um2 | 3403, 1289, 703, 555, 1750 and 1117 um2 | | layout |
| Largest VOUT step between neighbouring trim values, trim leaf on ascwd_ota | trim | at most 0.7 mV | 0.767 mV, missed (pending) | ss_cold | ascwd_trim and ascwd_ota extracted |
| Smaller of the two VOUT shifts from zero to full trim | trim | at least 20 mV | 18.77 mV, missed (pending) | ff_cold | ascwd_trim and ascwd_ota extracted |
| Mean trim step at -20 C and 85 C against 27 C | trim | within 2 % | 2.30 %, missed (pending) | ss_cold | ascwd_trim and ascwd_ota extracted |
| Trim leaf's supply current with nbias at 0 | trim | at most 10 nA | 0.23 nA | ff_hot | ascwd_trim and ascwd_ota extracted |
| Area of ascwd_trim | trim | at most 600 um2 | 1,646 um2, missed (pending) | | layout |
| Area of the macro | macro | at most 15,000 um2 | 14,078 um2 | | layout |
| Gain after a wake, VOUT step over a 105 mV VIN step, 1.2 V top | lvtop | -0.97 to -0.93 | -0.957 | ss_hot | top extracted whole |
| Area of ascwd_lv | lvtop | at most 21,000 um2 | 20,729 um2 | | layout |

The 1.2 V interface is judged in three configurations of its own, from run H, the CI run of
`make check` on a clean clone of the revision that added it. Run I gave the same figures. In run K,
with the cascoded first stage, the duty cycle from the 1.2 V pins is 0.0002 % worst (tt), the current
with VDDL at 0 V 0.0074 uA and with the 1.2 V inputs low 0.021 uA (ff_hot), and the ramp rows 0.05 and
0.20 mV; the shifter rows are unchanged, and the two tops' rows are in the table of drawn cells above. `signoff/lv.toml` simulates `ascwd_lv` at the five
corners with every leaf extracted (the shifters and the detector included) and the route capacitance
of both drawn tops. `signoff/ls.toml` and `signoff/lvdet.toml` judge the two new leaves alone, and
`signoff/lvtop.toml` judges the drawn `ascwd_lv`, extracted whole. Shifter timing is taken with VDDL at
the corner's own value and again at 1.08 V, so the slow pull-down also meets a PMOS at 3.63 V
(review N2).

| Row | Configuration | Limit | Worst (run H) | Where | Netlist |
|---|---|---|---|---|---|
| Slowest shifter, both edges, input at VDDL/2 to the macro's pin at VDD/2 | lv | at most 5 ns | 1.51 ns | ss_hot, VDDL at 1.08 V | every leaf extracted |
| EN against WAKE at the macro's pins, common rise | lv | at most 2 ns | 0.11 ns | ss_hot | every leaf extracted |
| Wake pulse width at the macro's pins against `wake_l` | lv | within 10 ns | 0.24 ns | ss_hot | every leaf extracted |
| VDD and VDDO current, VDDL at 0 V after the VDD ramp | lv | at most 1 uA | 0.0071 uA | ff_hot | every leaf extracted |
| VDD and VDDO current, VDDL present, 1.2 V inputs low | lv | at most 1 uA | 0.021 uA | ff_hot | every leaf extracted |
| VDDL current, VDDL present, 1.2 V inputs low | lv | at most 1 uA | 0.012 uA | ff_hot | every leaf extracted |
| Highest internal en over a 10 us VDDL ramp up and down | lv | at most 0.1 V | 0.05 mV | ff_hot | every leaf extracted |
| Highest internal rst_n over the same ramp | lv | at most 0.1 V | 0.21 mV | ff_hot | every leaf extracted |
| Duty cycle error from the 1.2 V pins, 1 ns edges | lv | at most 0.1 % | 0.0002 % | ff_cold | every leaf extracted |
| Shifter delay into 50 fF, both edges, both VDDL values | ls | at most 5 ns | 1.51 ns | ss_hot | ascwd_ls extracted |
| VDDL at which vddl_ok rises, 10 us ramp | lvdet | 0.6 to 1.0 V | 0.758 to 0.876 V | ff_hot, ss_cold | ascwd_lvdet extracted |
| Highest vddl_ok with VDDL at 0 V after the VDD ramp | lvdet | at most 0.3 V | 2.6 uV | ss_hot | ascwd_lvdet extracted |
| Detector's VDD current, VDDL at 1.08 V | lvdet | at most 50 nA | 20.5 nA | ff_cold | ascwd_lvdet extracted |
| Detector's VDD current, VDDL at 0 V | lvdet | -0.01 to 5 nA | -0.0006 to 0.10 nA | ss_cold, ff_hot | ascwd_lvdet extracted |
| Gain after a wake from the 1.2 V pins | lvtop | -0.97 to -0.93 | -0.956 | ss_hot | top extracted whole |
| Area of ascwd_ls, ascwd_lvdet and ascwd_lv | ls, lvdet, lvtop | 300, 800 and 21,000 um2 | 225, 556 and 20,532 um2 | | layout |

The sequencer is judged in `signoff/seq.toml` and in `signoff/lv.toml`, from run I. Its Icarus
benches and the flow are command benches that no corner bears on, so their rows sit at tt. The
protocol bench (`bench/seq_tb.sv`) drives the RTL through a fixed request sequence around a model of
the macro's pins (`bench/ascwd_lv_pins.sv`): plain bursts, a request that falls or toggles during a
wake, one that rises inside the EN-low gap, one that drops and returns while `ready` is high, and code
changes while EN is high. The reset test (`bench/seq_reset_tb.sv`) holds `rst_n` low with unknown,
floating and random inputs, releases it into random inputs and resets again in the middle of a wake.
`ascwd/seqbench.py` runs both and reads their figures. The duty-cycle bench (`bench/seq_cycle.sp`)
runs the RTL through d_cosim, because the synthesised netlist on the kit's transistors ran at about
45 minutes a corner (a development run at tt that stopped with a time-step error at 2.4 us of the
13 us bench, against 1 min 41 s for the d_cosim bench).

| Row | Configuration | Limit | Result (run I) | Where | Netlist |
|---|---|---|---|---|---|
| WAKE pulse, shortest and longest, in clock cycles | seq | exactly 20 | 20 and 20 | RTL, 10 wakes | RTL |
| EN rise to `ready` rise, fewest and most cycles | seq | exactly 75 | 75 and 75 | | RTL |
| Shortest EN-low gap, request inside the gap | seq | exactly 50 | 50 | | RTL |
| `ready` fall to EN fall | seq | exactly 1 | 1 | | RTL |
| Short wakes, B[3:0] load errors, flags of the pin model | seq | 0 | 0, 0 and 0 | | RTL |
| Outputs at x or z in and after reset, high outputs under reset | seq | 0 | 0 and 0 of 10,888 checks | | RTL |
| Detailed-route violations and antenna violations | seq | 0 | 0 and 0 | | routed cells |
| Worst setup and hold slack, slow Liberty corner, 5 % derate | seq | at least 0 | 1.37 and 0.30 ns | 1.08 V, 125 C | routed cells, OpenRCX |
| Worst setup and hold slack, fast Liberty corner, 5 % derate | seq | at least 0 | 1.74 and 0.14 ns | 1.32 V, -40 C | routed cells, OpenRCX |
| Duty-cycle error from the sequencer, sampled as `ready` rises and 1 us after a 0.5 V step | lv | at most 0.1 % | 0.00022 % | ff_cold | every leaf extracted, RTL through d_cosim |

The setup slack at the slow corner is that of `req`'s 2 ns route bound. Register paths have about
12.6 ns. With `ready` moved to 0.9 us after EN (`READY_CYCLES` of 45), the duty cycle at ss_hot still
meets its row (0.042 %), and at 0.6 us (30 cycles) it misses by far (7.0 %), in development runs with
every leaf extracted. The row therefore catches a `ready` that comes well before the wake is over, and
the 1.5 us leave about 0.6 us of margin.

The ramp rows' bound of 0.1 V lies about 0.3 V below the lowest threshold of the HV NMOS that en and
rst_n drive, 0.39 V at ff_hot with 3.63 V on its drain (gate voltage for 100 nA x W/L, in a development
run of the kit's model alone). The detector's VDD current with VDDL at 0 V can
read a few fA below zero while the nodes that moved hand back their charge, hence the row's lower bound.

The specification sets no limit on the output offset, so its row is a stretch row that is printed and
gates nothing. The offset is that of the first stage, about 1.9 mV sigma at its input in run K, doubled
by the noise gain of the feedback network. The model's estimate from the kit's coefficients is 2.3 mV
at the input (4.4 mV at VOUT), a little above the 20 transistor samples. The offset rows after the
trim are the project's own. The offset bench (`python3 -m ascwd.trim --offset bench/offset_cycle.cir`)
runs the current search and then the offset search at each corner and each sample, with the trim leaf
extracted and placed in the bench on the macro's nets nbias, ota_trim_a and ota_trim_b. The supply
rejection bench (`bench/psrr.sp`) holds the macro enabled and woken at code 8, with the wake latch and
the QFG node held at their DC levels, and drives VDD and VDDO together and each alone in an AC analysis,
while VREF, VIN and IBIAS stay on the bench's clean supply. In run K the rejection with both pins driven
is 57.7 to 61.4 dB at 10 kHz and 18 to 22 dB at 1 MHz over the corners (about 41 dB at 10 kHz in run F,
before the cascodes), and VDD alone gives 61.0 to 68.1 dB and VDDO alone 57.5 to 61.2 dB at 10 kHz. `doc/crossings.rst` holds the figures of the crossings that the
five corners leave out.

## Using the repository

You need the sign-off command `signoff`, which the project does not ship. It runs the benches at every
corner and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. You also
need ngspice 45 with the IHP SG13G2 OSDI models and KLayout's PCell library under `$PDK_ROOT`, and
Python 3.11 with the packages in `requirements.txt` (the `klayout` package draws and measures the
layout).

| Command | What it does |
|---|---|
| `make sim` | the main job: one duty cycle of the whole macro at the typical corner |
| `make layout` | draws the eight leaves and both tops into build/layout, prints the two kit rules that each is drawn to, extracts each top's routes with Magic into `build/layout/routes.cir` and `build/layout/lv_routes.cir`, and writes both tops' LEF abstracts |
| `make model` | compiles the Verilog-A model into build/model with OpenVAF |
| `make logic` | synthesises the sequencer onto the kit's standard cells with Yosys (`rtl/synth.tcl`, gate netlist and SPICE in build/seq) and compiles its RTL with Icarus for the duty-cycle bench's d_cosim |
| `make check` | the Python tests, then the layout and `signoff run` on every configuration in `signoff/`, then the open items |
| `make datasheet` | runs the wake, loop and noise benches at tt and the model bench at ss_hot and ff_cold, then writes the datasheet's table from the values that `make check` left, and its curves |
| `make seq-cells` | the duty-cycle bench at tt with the sequencer's synthesised netlist on the kit's standard-cell transistors instead of d_cosim, with tighter tolerances, outside CI; started once during this work and cut off by a machine restart before it ended, so it has no figure yet |
| `make crossings` | the shortest benches at the eight crossings outside the locked corners, outside CI, written to `doc/crossings_figures.rst` |

`.ci/run` installs the Python packages, builds the layout, the model and the sequencer, and runs
`make check`. Magic must be on the path as well, because `make layout` extracts the top's routes and
writes its LEF with it, and so must Icarus Verilog 13 with ngspice's d_cosim library (`ivlng.so`),
Yosys, and OpenROAD with the stock flow under `$FLOW_HOME`, which `signoff/seq.toml` runs through
`flow/run.sh`. The
benches are plain ngspice decks in `bench/`, and `signoff sim signoff/ascwakedriver.toml BENCH --corner tt`
runs one of them while you design (`signoff/lv.toml` holds the benches of `ascwd_lv`). `layout/picture.py`
redraws `doc/layout.png` from the built GDS files, and `layout/picture.py ascwd_lv` redraws
`doc/layout_lv.png`, and `layout/picture.py ascwd_trim` redraws `doc/layout_trim.png`.

The Python benches read ngspice raw files with the project's own reader, `ascwd/rawfile.py`.
spicelib's `RawRead` (version 1.6.4 from PyPI) was run on the raw files of the reader's tests. It reads
the binary and ASCII files and fails on the truncated ones, but it reads a binary file with 24 bytes of
garbage after its data without an error, and it needs scipy and psutil as well. The project keeps its
own reader, which fails on every one of those cases.

## Layout

Every cell is drawn by its own short script in `layout/`, which places the kit's PCells with the
primitives of `layout/primitives.py` (PCell placement, gate head, via stack, wire, label and ties) and
measures the two kit rules that it is drawn to with `ascwd.layoutrules`. `make layout` writes the GDS
files to build/layout. The leaves keep their wiring on Metal1 to Metal3 except where a MIM capacitor
brings its plates up to Metal5 and TopMetal1, and each leaf brings its ports to Metal3 pads on its bottom
edge, except the output stage, whose ports the top reaches through via stacks.

| Cell | Matching |
|---|---|
| ascwd_ota | M1 and M2 as eight 5 um fingers in one row, ABBA ABBA, with a dummy at each end; M3 and M4 as eight 6.25 um fingers ABBA ABBA with a dummy at each end; the cascodes and M3r on their own actives beyond the dummies; the three tail units in a row with dummies |
| ascwd_trim | the replica pair xmr_a and xmr_b as eight 3.3 um fingers, ABBA ABBA, with a dummy at each end; the sink units and the six-unit diode as one row of 1 um fingers with a dummy at each end, bit 4 placed symmetrically about the middle of the row |
| ascwd_fb | Rin and Rf each cut into four rppd segments of 19.125 um, interleaved ABBAABBA between two dummy segments, joined on Metal1 with no vias in the chain |
| ascwd_bias | xmpm and xmpc as 20 columns of a DAC unit's mirror (1 x 4 um) under its cascode (1 x 1 um), with a dummy column at each end; the ten NMOS unit fingers in one row, B I R C B B C R I B, with a dummy at each end |
| ascwd_enable | none; the 200 fF delay capacitor beside its 97 um rppd in five segments, and the gates in one PMOS row over one NMOS row |
| ascwd_out | M7 in one row of 6 um fingers with MB and MBm in the centre, M6 in one row of 10 um fingers with MPB in the centre, each with a dummy at both ends; MPRa and MPRb in n-wells of their own |
| ascwd_dac | the 23 units in a 3 by 9 common-centroid array inside a ring of dummy units, point-symmetric about the bit-0 unit |
| ascwd_ls | none; the VDDL well of the input inverter lies 1.8 um from the VDD well and outside the thick oxide, and the vddl_ok track runs between lat and lat_n to cut their coupling |
| ascwd_lvdet | none; the 0.3/120 um diode is drawn as six 20 um segments with one gate |

The scripts print the centroid offsets of their matched groups. Every offset is 0 um except in the trim
leaf, where bit 4 and bit 3 lie 0.79 and 3.17 um from the diode's centroid (`make layout`, run K).

The top, `layout/macro.py`, places the six leaf GDS files as instances. The output stage stands at the
right, with a routing channel to its left at the height of its ports. The enable network and the OTA
lie below the channel, turned over so that their pins face up, and the feedback network and the bias
block above it. The DAC lies on its side above the output stage and brings its pins down a gap beside
it. Every route drops on Metal3 from a pin to a Metal4 track of its own. Each row of leaves has its own
2 um vdd and vss trunks on its side of the channel, so that no supply crosses the channel. The output
stage's VDDO and VSS run on 2 um Metal5 straps of their own to the left edge, and its VSS joins the
other leaves' VSS at one point near the left edge. The ten signal ports are labelled Metal4 pins on the
left edge. Each supply rises near the left edge through its own via stack (Metal5, TopMetal1) to a 3.0 um
TopMetal2 strap across the whole macro (vddo at y 49.3 to 52.3 um, vdd at 55.3 to 58.3 um, vss at 61.3
to 64.3 um), in the band between the output stage's capacitors and the bias block, so that no strap lies
over the plate of Cc. Nothing else is drawn on TopMetal2, so a chip's power stripes on TopMetal1 or
TopMetal2 can connect to the straps from above. Magic writes the abstract from the GDS, and
`ascwd.lefpins` writes `build/layout/ascwakedriver.lef` from it with each pin's direction and use from
one table: INOUT POWER for vdd and vddo, INOUT GROUND for vss, ANALOG for vin, vref and ibias (inputs) and
vout (output), and INPUT SIGNAL for the logic pins. `tests/test_lef.py` reads the built abstracts of both
tops and checks each pin's direction and use and each supply's TopMetal2 strap.

![The drawn macro, drawn by layout/picture.py from the built GDS files](doc/layout.png)

The 1.2 V top, `layout/lv.py`, places the macro's GDS at the right and the detector and the six
shifters in two rows to its left, the lower row of four shifters turned over so that both rows' pins
face a channel at the height of the macro's pins. Each route drops on Metal3 from a leaf's pin to a
Metal4 track of its own, and the tracks of the shifted pins run straight into the macro's pin wires.
Each row's vdd and vss trunks lie at the heights of the macro's own and join them at its edge, and the
two VDDL trunks join on Metal3 inside the left edge. The signal ports are Metal4 pins on the left edge.
The macro's three straps are carried across the whole top, and VDDL gets a fourth at y 67.3 to 70.3 um,
and `build/layout/ascwd_lv.lef` is written as for the macro. The
channel's routes are extracted alone into `build/layout/lv_routes.cir` (parameters `c_lv_NET`), which
`bench/lv.cir` adds to the macro's own route capacitance.

![The drawn 1.2 V top, drawn by layout/picture.py from the built GDS files](doc/layout_lv.png)

| Cell | Size | Largest N+ to substrate tie (LU.b) | Smallest space beside a wide line |
|---|---|---|---|
| ascwakedriver | 160.1 x 87.9 um (14,078 um2) | 9.2 um | 0.245 um on Metal1, 0.80 um on Metal3, 0.35 um on Metal4, 1.2 um on Metal5 |
| ascwd_out | 65.2 x 52.2 um | 9.2 um | 0.60 um on Metal1, 3.8 um on Metal5 |
| ascwd_dac | 29.1 x 44.2 um | 1.9 um | 1.01 um on Metal1 |
| ascwd_bias | 49.7 x 35.2 um | 2.9 um | 1.01 um on Metal1 |
| ascwd_enable | 50.8 x 22.0 um | 2.9 um | 0.47 um on Metal1 |
| ascwd_ota | 33.7 x 20.9 um | 5.9 um | 0.245 um on Metal1 |
| ascwd_trim | 79.7 x 20.6 um | 17.4 um | no line beside a wide one |
| ascwd_fb | 21.5 x 25.8 um | no N+ Activ, so LU.b does not apply | 0.25 um on Metal1 |
| ascwd_lv | 235.7 x 87.9 um (20,729 um2) | 9.2 um | 0.245 um on Metal1, 0.80 um on Metal3, 0.35 um on Metal4, 1.2 um on Metal5 |
| ascwd_lvdet | 26.6 x 20.9 um | 2.9 um | no line beside a wide one |
| ascwd_ls | 17.2 x 13.1 um | 2.9 um | 1.78 um on Metal3 |

The rule figures are from `make layout` in run F, in run H for the three cells of the 1.2 V interface,
and in run K for the first stage, the trim leaf and both tops, measured on the drawn GDS by
`ascwd.layoutrules`.

The offset trim leaf, `layout/ascwd_trim.py`, draws its PMOS mirrors, the replica pair with its
cascodes, the level diodes and the 4.9 kohm rppd in an upper row, and the sink array, the tail units
and the switches in a lower row, with a 17-track Metal2 channel between them and every port on its
bottom edge. It is judged alone in `signoff/trim.toml`, on the drawn first stage, and is not yet placed
in either top.

![The drawn offset trim leaf, drawn by layout/picture.py from the built GDS file](doc/layout_trim.png)

The benches simulate each leaf from its own extraction (capacitance only) and the top from its
structural schematic, because a flat extraction of the top renames the inner nets that the benches
probe. The routes of the top are carried by their capacitance instead. `make layout` writes the routes
alone to `build/layout/ascwakedriver_routes.gds`, Magic extracts them, and `ascwd.routecap` writes one
`.param c_NET` a net to `build/layout/routes.cir`. Each capacitance is the route's capacitance to
everything else, with a coupling capacitor counted in full on both of its nets, and without the leaves
below, whose own extractions hold their wiring. The bench fixture `bench/macro.cir`, the loop bench and
the model bench read that file, so a moved block cannot leave a stale value in use. In run F the
routes carry 2.0 fF (vin) to 25.0 fF (bit_n1), 5.1 fF on v1 and 15.9 fF on vout.
Magic gives each rppd body a net of its own, so the body capacitance of the rppd resistors is not in
the extracted netlists.

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and each
is caught in run I. A patch of a drawn cell changes its drawing script as well as its schematic and is
built with `make layout`, so that the extracted cell carries the slip and the extraction's match still
passes. The logic fault patches the sequencer's RTL, which its benches compile themselves, so it needs
no build.

| Patch | Slip | Caught by |
|---|---|---|
| `short_enable_delay.patch` | the enable delay resistor written and drawn ten times too short | powerdown_order (supply bench) |
| `dac_bit1_units.patch` | bit 1 of the DAC written and drawn with six units instead of two | trim_yield (model bench) |
| `rst_from_set.patch` | the rst gate written and drawn on the wake latch's set input instead of WAKE | wake_store_qfg (wakestore bench) |
| `shared_mpr_well.patch` | MPRa and MPRb drawn in one n-well | LVS of ascwd_out (`signoff/core.toml`) |
| `ready_from_wake.patch` | the sequencer's `ready` compared with `WAKE_CYCLES` instead of `READY_CYCLES` | seq_ready_min (protocol bench, `signoff/seq.toml`) |

## Status

The whole macro and its 1.2 V interface are drawn, and the wake sequencer is written, tested in Icarus
and taken through the kit's stock flow. The first stage is cascoded, and its supply rejection meets the
project's 50 dB row at every corner. Both tops' LEF abstracts give every pin its direction and use and
bring every supply to a TopMetal2 strap. The offset trim is designed, drawn as a leaf of its own and
judged alone, the offset search is in `ascwd/trim.py`, and the offset rows after the search are met with
the leaf placed in the testbench on the macro's own nets, where the drift row holds each sample's code
from 27 C to -20 and 85 C within 1 mV. The model carries the offset and its trim, and its 500 samples
meet both trims' yield.

What is not built or not met is listed in `signoff/pending`, and CI prints it:

- The trim leaf inside the drawn macro, with pins os0 to os5. As drawn it is 79.7 by 20.6 um
  (1,646 um2), and no placement that was tried keeps the macro within its 15,000 um2 row; one of up to
  about 36 um long would fit beside the DAC.
- The pins os_l0 to os_l5 of `ascwd_lv` through six more shifters. Twelve shifters and the detector
  beside the macro need about 25,900 um2 against the 21,000 um2 row, so a smaller static shifter for
  the trim pins is needed first.
- A planted fault on the trim, which comes with its place in the macro.
- The trim's supply current in the macro's rows. The leaf draws 16.3 uA from VDD at tt (trim leaf
  bench, run K), which the active-current row (137.1 uA against 220 uA) does not include yet.
- Four rows of the trim leaf: the largest step and the range, which follow the rppd sheet resistance
  while the benches' IBIAS is ideal; the step's drift with temperature at the slow corner (2.3 % against
  2 %); and its area (1,646 against 600 um2).

Every other configuration in `signoff/` ends in `SIGNOFF PASS` in run K, and `signoff/trim.toml` ends in
`SIGNOFF OPEN` with the four rows above. The one stretch row of the specification's offset, the output
offset sigma, is met (3.76 mV against 5 mV). No planted fault targets the level shifters or the
detector yet. The sequencer runs as RTL in the whole-circuit bench, not as transistors, and its routed
layout is not judged by DRC or LVS. `doc/design_review.rst` holds the design review, in which N1 to N5
and O1 to O4 are covered by runs and O5 stays open for a later speed stage, `doc/failures.rst` the
failures met on the way and `doc/crossings.rst` the crossings, which do not yet include the interface's
benches or the cascoded first stage.
