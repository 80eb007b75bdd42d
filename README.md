# ascwakedriver

ascwakedriver is a duty-cycled class-AB driver for the 3.3 V SAR ADC input of a sensor-hub chip in
IHP SG13G2. It is an inverting amplifier with a gain of -20/21 around a VDD/2 reference, and it drives
the ADC's 5 pF sampling capacitor from 0.2 V to VDD - 0.2 V. The output stage uses quasi-floating-gate
(QFG) biasing: a MIM capacitor couples the first-stage output onto the gate of the NMOS output device,
and a pair of cut-off PMOS devices ties that gate weakly to its bias, so a step can draw far more than
the 60 uA quiescent current. The QFG node would take seconds to recover after power-down, so a switch
network resets it to its bias during a 400 ns WAKE pulse. That reset is what lets the chip power the
driver down between conversions.

Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor from the kit, and every
block is a hand-written SPICE subcircuit in `ip/`. The supply range is 2.97 to 3.63 V and the
temperature range is -20 to 85 C.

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

| Cell | Contents |
|---|---|
| `ascwakedriver` | top level, wires the leaves and carries the estimated wire loads between blocks |
| `ascwd_fb` | Rin and Rf, 20 kohm rppd each |
| `ascwd_ota` | NMOS pair, PMOS mirror, 15 uA NMOS tail |
| `ascwd_out` | M6, M7, replicas MB, MBm and MPB, Cc, S1, S2, MSW, pseudo-resistor MPR, Cm with Rz, power-down clamps |
| `ascwd_dac` | cascoded PMOS units of 0.5 uA: a base of 8 units and bits of 1, 2, 4 and 8 units into vbq, with bit switches and the vbq pull-down |
| `ascwd_bias` | cascoded NMOS mirror on IBIAS, the PMOS reference for the DAC, power-down clamps |
| `ascwd_enable` | HV CMOS gates, the wake latch and an RC delay that orders rst ahead of the clamps |

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd` | supply | 2.97 to 3.63 V, amplifier, bias, DAC and logic |
| `vddo` | supply | output stage alone, equal to VDD, so that the trim can read its current |
| `vss` | supply | ground |
| `vin` | input | signal input, through Rin |
| `vref` | input | VDD/2 reference, drives one gate |
| `vout` | output | to the ADC, high impedance in power-down |
| `ibias` | input | 10 uA into the pin |
| `en` | input | 3.3 V CMOS, high to enable |
| `wake` | input | 3.3 V CMOS, a 400 ns pulse that rises with EN |
| `b0` to `b3` | input | 3.3 V CMOS, quiescent-current code, taken at the next wake |

## Operation

Raise EN and WAKE together. The bias and the DAC start first. While WAKE is high the
stage works in class A: MSW holds the QFG node at vbq, the gate voltage of the replica MB that carries
the DAC current, and S2 holds the other plate of Cc at vbp, the gate voltage of the PMOS replica MPB.
Cc thus stores the quiescent difference of the two replicas whatever the output is doing. When WAKE
falls, MSW and S2 open and S1 joins the plate to v1, so v1 and the QFG node move together and the
stage works in class AB. The output is within 0.1 % of its final value at most 0.55 us after EN rises
(run A).

Lower EN to power down. The enable network raises rst 6.7 to 11.1 ns (run A) before it sets the clamps,
so S1 opens and MSW closes before v1 is pulled to VDDO. Then the bias lines are clamped, vbq is pulled
to VSS, and the plate of Cc is pulled slowly to VSS, so both plates of Cc start the next wake at 0 V
and the two replica diodes, not the DAC current, charge it. VOUT is left at high impedance, so it
follows VIN through Rf and Rin and carries a kick of 0.22 to 0.30 V (run A) from v1 through Cm. Open
the ADC's sampling switch before EN falls.

EN without a WAKE pulse leaves rst high and the stage in class A at 48 to 49 uA (run A, code 8), still
settled. A WAKE pulse while EN is low does nothing, because the wake latch is held reset. A new code
takes effect at the next wake.

The production trim (`ascwd/trim.py`) wakes the macro with VIN at VREF, reads the VDDO current once
the output has settled at mid-rail, and searches the code from the MSB down for 60 uA, one wake per
trial. It ends by keeping whichever of the final code and the code above it lands closer.

## Results

Every figure below is from run A, the CI run of `make check` on this revision, in which
`signoff run signoff/ascwakedriver.toml` simulates the schematic netlists with estimated wire loads
(5 fF inside a block, 20 fF between blocks, 50 fF on VOUT) at the five corners of
`signoff/corners.limits.toml`, with 20 fixed-seed mismatch samples for the trim. Nothing is drawn yet,
so no figure comes from an extracted layout, and there is no model yet.

| Row | Limit | Worst (run A, schematic) | Where |
|---|---|---|---|
| Duty cycle error, typical corner | at most 0.1 % | 0.0002 % | tt |
| Duty cycle error, every corner | at most 0.1 % | 0.0002 % | ff_cold |
| Step settling to 0.1 %, 0.5 V into 5 pF, codes 0 and 15 | at most 1.0 us | 0.34 us | ss_hot |
| Wake, EN rising to 0.1 % of final | at most 3 us (stretch 1.5 us) | 0.55 us | ss_hot |
| Phase margin, codes 0 and 15 | at least 55 deg | 72.9 deg | ff_hot, code 0 |
| Output-stage current after trim | 54 to 66 uA | 58.1 to 61.7 uA | corners |
| Output-stage current after trim, 20 samples | 54 to 66 uA | 58.3 to 61.7 uA | tt |
| Output-stage current before trim (code 8) | printed | 61.3 to 65.9 uA (corners), 57.6 to 67.5 uA (samples) | |
| Active supply current, code 15 | at most 220 uA | 136.9 uA | tt |
| Power-down supply current | at most 1 uA | 0.003 uA | ff_hot |
| Gain error, 0.2 V to 2.77 V | at most 1 % | 0.21 % | ss_hot |
| THD, 10 kHz, 2 Vpp (stretch) | at most -60 dB | -89.4 dB | ff_cold |
| Model settling against the extracted core | within 15 % | not built | |

The project adds its own rows, from the same run:

| Row | Limit | Worst (run A, schematic) | Where |
|---|---|---|---|
| Quiescent-current shift after a wake at 0.2 V or VDD - 0.2 V | at most 10 % | 2.5 % | ss_cold |
| QFG node against settled vbq at WAKE fall | at most 2 mV | 0.43 mV | ss_hot, code 0 |
| Cc plate against settled vbp at WAKE fall | at most 2 mV | 1.03 mV | ss_hot, code 0 |
| Supply current with a WAKE pulse in power-down | at most 1 uA | 0.008 uA | ss_cold |
| Lowest QFG voltage at power-down entry | at least -0.1 V | -0.041 V | ff_cold |
| rst ahead of en as EN falls | at least 3 ns | 6.7 ns | ff_cold |
| Phase margin in class A (EN without WAKE), codes 0 and 15 | at least 55 deg | 57.6 deg | ff_hot, code 0 |

## Using the repository

You need the sign-off command `signoff`, which the project does not ship. It runs the benches at every
corner and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. You also
need ngspice 45 with the IHP SG13G2 OSDI models under `$PDK_ROOT`, and Python 3.11 with the packages
in `requirements.txt`.

| Command | What it does |
|---|---|
| `make sim` | the main job: one duty cycle of the whole macro at the typical corner |
| `make check` | the Python tests, then `signoff run` on every configuration in `signoff/`, then the open items |

`.ci/run` installs the Python packages and runs `make check`. The benches are plain ngspice decks in
`bench/`, and `signoff sim signoff/ascwakedriver.toml BENCH --corner tt` runs one of them while you
design.

## Status

The whole macro works at every corner on the schematic. The drawn core, the Verilog-A model with its
trim yield, the planted faults and the datasheet are not built yet, and each stands in
`signoff/pending` with its reason. `doc/design_review.rst` holds the design review and
`doc/failures.rst` the failures met on the way.
