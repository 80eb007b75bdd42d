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
| `ascwd_out` | M6, M7, replicas MB, MBm and MPB, Cc, S1, S2, MSW, pseudo-resistor MPR, Cm with Rz, power-down clamps (drawn) |
| `ascwd_dac` | 23 cascoded PMOS units of 0.5 uA, each with its own switch: a base of 8 units and bits of 1, 2, 4 and 8 units into vbq, and the vbq pull-down (drawn) |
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
stage works in class AB. The output is within 0.1 % of its final value at most 0.59 us after EN rises
(run D).

Lower EN to power down. The enable network raises rst 6.7 to 11.1 ns (run D) before it sets the clamps,
so S1 opens and MSW closes before v1 is pulled to VDDO. Then the bias lines are clamped, vbq is pulled
to VSS, and the plate of Cc is pulled to VSS through a 150 kohm rppd, so both plates of Cc start the
next wake at 0 V and the two replica diodes, not the DAC current, charge it. VOUT is left at high
impedance, so it follows VIN through Rf and Rin and carries a kick of 0.21 to 0.28 V (run D) from v1
through Cm. Open the ADC's sampling switch before EN falls.

EN without a WAKE pulse leaves rst high and the stage in class A at 48 to 49 uA (run D, code 8), still
settled. A WAKE pulse while EN is low does nothing, because the wake latch is held reset. A new code
takes effect at the next wake.

The production trim (`ascwd/trim.py`) wakes the macro with VIN at VREF, reads the VDDO current once
the output has settled at mid-rail, and searches the code from the MSB down for 60 uA, one wake per
trial. It ends by keeping whichever of the final code and the code above it lands closer.

## Model

`model/ascwakedriver.va` is a behavioural model of the whole macro with the same pins, written in
continuous time and compiled by OpenVAF into build/model (`make model`). Its parts are these:

| Part | Equations |
|---|---|
| Feedback | Rin and Rf as resistors |
| First stage | a transconductance gm1 from VREF - vn into v1, limited to the tail current by a tanh, with go1 and c1 at v1 |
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
fitted ratio of run D times 0.5 uA), so the nearest code lies within about 1.9 uA (3.2 %) of 60 uA. The
trim removes the ratio's error, and a unit's sigma of 1.1 to 1.4 % (run D) moves the current at code 8
by about 0.2 uA, far less than a step. The row therefore asks for at least 99 %, which leaves room for
five samples in 500. In run D the model's current at code 8 spreads over 54.2 to 70.2 uA before trim,
and the trimmed samples lie within 57.9 to 62.1 uA at every corner.

`signoff sim signoff/ascwakedriver.toml model --corner tt` runs the bench at one corner. Its run folder
keeps the fitted parameters (parameters.csv), the four step raw files and every sample's currents and
trimmed code (trim_samples.csv).

## Results

Every figure below is from run D, the CI run of `make check` on this revision. In it
`signoff run signoff/ascwakedriver.toml` simulates the whole macro at the five corners of
`signoff/corners.limits.toml`, with the output stage and the DAC extracted from their layout
(capacitance only) and the other blocks as schematics with estimated wire loads (5 fF inside a block,
20 fF between blocks, 50 fF on VOUT). Rows with samples use 20 fixed-seed mismatch samples at the
typical corner. `signoff run signoff/core.toml` judges the drawn cells alone. The two model rows come
from the model bench, which fits the Verilog-A model at each corner and compares it with the same
netlist. The datasheet, `doc/datasheet.rst`, gives every row with its minimum, typical and maximum
values from the same run, and its typical curves.

| Row | Limit | Worst (run D) | Where | Netlist |
|---|---|---|---|---|
| Duty cycle error, typical corner | at most 0.1 % | 0.0002 % | tt | core extracted |
| Duty cycle error, every corner | at most 0.1 % | 0.0002 % | ff_cold | core extracted |
| Step settling to 0.1 %, 0.5 V into 5 pF, codes 0 and 15 | at most 1.0 us | 0.40 us | ss_hot | core extracted |
| Wake, EN rising to 0.1 % of final | at most 3 us (stretch 1.5 us) | 0.59 us | ss_hot | core extracted |
| Phase margin, codes 0 and 15 | at least 55 deg | 82.4 deg | ff_hot, code 0 | core extracted |
| Output-stage current after trim | 54 to 66 uA | 58.2 to 61.7 uA | corners | core extracted |
| Output-stage current after trim, 20 samples | 54 to 66 uA | 58.4 to 61.8 uA | tt | core extracted |
| Output-stage current before trim (code 8) | printed | 61.4 to 66.0 uA (corners), 60.2 to 66.3 uA (samples) | | core extracted |
| Active supply current, code 15 | at most 220 uA | 137.0 uA | tt | core extracted |
| Power-down supply current | at most 1 uA | 0.006 uA | ff_hot | core extracted |
| Gain error, 0.2 V to 2.77 V | at most 1 % | 0.21 % | ss_hot | core extracted |
| THD, 10 kHz, 2 Vpp (stretch) | at most -60 dB | -90.1 dB | ff_cold | core extracted |
| Model settling time against the extracted core | within 15 % | 7.5 % | ff_hot | model against core extracted |

The project adds its own rows, from the same run:

| Row | Limit | Worst (run D) | Where | Netlist |
|---|---|---|---|---|
| Quiescent-current shift after a wake at 0.2 V or VDD - 0.2 V | at most 10 % | 2.6 % | ff_cold | core extracted |
| QFG node against settled vbq at WAKE fall | at most 2 mV | 0.46 mV | ss_hot | core extracted |
| Cc plate against settled vbp at WAKE fall | at most 2 mV | 1.14 mV | ss_hot | core extracted |
| Lowest of qfg, vc and vbq as EN rises | at least -0.1 V | -0.043 V | ff_cold | core extracted |
| Supply current with a WAKE pulse in power-down | at most 1 uA | 0.012 uA | ss_cold | core extracted |
| Lowest QFG voltage at power-down entry | at least -0.1 V | -0.059 V | ff_hot | core extracted |
| rst ahead of en as EN falls | at least 3 ns | 6.7 ns | ff_cold | core extracted |
| Phase margin in class A (EN without WAKE), codes 0 and 15 | at least 55 deg | 66.6 deg | ff_hot, code 0 | core extracted |
| Class-A phase margin at code 0, 20 samples | at least 55 deg | 71.0 deg | tt | core extracted |
| Trim yield, 500 samples of DAC unit and replica mismatch, within 10 % of 60 uA after trim | at least 99 % | 100 % | every corner | model |
| Step settling, 20 samples | at most 1.0 us | 0.33 us | tt | core extracted |
| QFG node and Cc plate at WAKE fall, 20 samples | at most 2 mV | 0.07 and 0.16 mV | tt | core extracted |
| Output offset sigma, VOUT - VREF with VIN at VREF, code 8, 20 samples (stretch) | at most 5 mV | 5.49 mV, missed | tt | core extracted |
| DAC step between adjacent codes, DAC alone (`signoff/core.toml`) | at least 0.25 uA | 0.4999 uA | ff_hot | extracted |
| M7 current over DAC current in class A, stage alone (`signoff/core.toml`) | 5.5 to 13 | 6.36 to 6.69 | ss_hot, ff_cold | extracted |
| Area of ascwd_out and ascwd_dac | at most 3600 and 1400 um2 | 3403 and 1289 um2 | | layout |

The specification sets no limit on the output offset, so its row is a stretch row that is printed and
gates nothing. The offset is that of the first stage, about 2.8 mV sigma at its input, doubled by the
noise gain of the feedback network. `doc/crossings.rst` holds the figures of the crossings that the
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
| `make layout` | draws ascwd_out and ascwd_dac into build/layout and prints the two kit rules that they are drawn to |
| `make model` | compiles the Verilog-A model into build/model with OpenVAF |
| `make check` | the Python tests, then the layout and `signoff run` on every configuration in `signoff/`, then the open items |
| `make datasheet` | runs the wake, loop and noise benches at tt and the model bench at ss_hot and ff_cold, then writes the datasheet's table from the values that `make check` left, and its curves |
| `make crossings` | the shortest benches at the eight crossings outside the locked corners, outside CI, written to `doc/crossings_figures.rst` |

`.ci/run` installs the Python packages, builds the layout and the model, and runs `make check`. The
benches are plain ngspice decks in `bench/`, and `signoff sim signoff/ascwakedriver.toml BENCH --corner tt`
runs one of them while you design. `layout/picture.py` redraws `doc/layout.png` from the built GDS files.

The Python benches read ngspice raw files with the project's own reader, `ascwd/rawfile.py`.
spicelib's `RawRead` (version 1.6.4 from PyPI) was run on the raw files of the reader's tests. It reads
the binary and ASCII files and fails on the truncated ones, but it reads a binary file with 24 bytes of
garbage after its data without an error, and it needs scipy and psutil as well. The project keeps its
own reader, which fails on every one of those cases.

## Layout

`layout/core.py` places the kit's PCells and draws straight Metal1 to Metal3 straps, and
`signoff run signoff/core.toml` passes DRC and LVS on both cells and extracts them. In ascwd_out, M7
shares one row of 6 um fingers with its replicas MB and MBm in the centre, and M6 one row of 10 um
fingers with MPB in the centre, each row with a dummy finger at both ends. MPRa and MPRb sit in n-wells
of their own, tied to their own sources. Cc (0.6 pF) has qfg on its top plate, so that the bottom
plate's substrate capacitance loads the driven plate. The DAC's 23 units form a 3 by 9 common-centroid
array inside a ring of dummy units, point-symmetric about the bit-0 unit, so every group's centroid lies
on the array centre.

![Layout of ascwd_out and ascwd_dac, drawn by layout/picture.py from the built GDS files](doc/layout.png)

| Cell | Size | Largest N+ to substrate tie (LU.b) | Smallest space beside a wide line |
|---|---|---|---|
| ascwd_out | 65.2 x 52.2 um | 9.2 um | 0.60 um on Metal1, 3.8 um on Metal5 |
| ascwd_dac | 29.1 x 44.2 um | 1.9 um | 1.01 um on Metal1 |

The rule figures are from run D, measured on the drawn GDS by `ascwd.layoutrules`, which
`layout/core.py` runs.
Magic gives each rppd body a net of its own, so the body capacitance of Rz and of the plate clamp
resistor (about 5 and 22 fF) is not in the extracted netlist.

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and each
is caught in run D.

| Patch | Slip | Caught by |
|---|---|---|
| `short_enable_delay.patch` | the enable delay resistor drawn ten times too short | powerdown_order (supply bench) |
| `dac_bit1_units.patch` | bit 1 of the DAC written and drawn with six units instead of two | trim_yield (model bench) |
| `rst_from_set.patch` | the rst gate driven from the wake latch's set input instead of WAKE | wake_store_qfg (wake bench) |
| `shared_mpr_well.patch` | MPRa and MPRb drawn in one n-well | LVS of ascwd_out (`signoff/core.toml`) |

## Status

The whole macro meets every locked row at the five corners with its core drawn and extracted, the
model agrees with the extracted core on settling at every corner, and the drawn core signs off alone.
Both configurations end in `SIGNOFF PASS` in run D, and `signoff/pending` is empty. The one stretch row
that is missed, the output offset sigma, gates nothing. `doc/design_review.rst` holds the design
review, `doc/failures.rst` the failures met on the way and `doc/crossings.rst` the crossings.
