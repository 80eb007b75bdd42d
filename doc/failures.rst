Design failures
===============

Each note gives what went wrong on the way, why, and what was changed. Figures are from the
schematic at the typical corner unless a note says otherwise.

Output stage ran at 7.7 times the DAC current
---------------------------------------------

With M7 and its replica MB at L = 0.6 um, the output stage drew 95 uA at code 8 where N = 6 gives
64 uA. M7 sits at VDD/2 and MB at its own Vgs, about 0.75 V, and the HV NMOS has a strong
drain-induced barrier lowering at short L in weak to moderate inversion. Lengthening M7, MB and MBm
to 1 um cut the excess to 28 %. The rest is systematic and the trim removes it, so the DAC base was
lowered to keep 60 uA near mid-code.

Phase margin of 45 degrees at code 0
------------------------------------

The lowered base current left the output stage at 22 uA at code 0, and with Rz at 1.5 kohm the loop
bench gave 45 degrees there. Raising Rz to 3 kohm moved the left-half-plane zero down to about
27 MHz and gave 66 degrees. The code-0 current was then raised back to about 30 uA by making the DAC
unit 0.5 uA and the base eight units.

Operating point fell back to a transient one
--------------------------------------------

The first whole-circuit run had the output at 0 V. In power-down several nodes are set only by
leakage (the DAC's switched cascodes, the middle of the pseudo-resistor, vbp), and with
``reltol=1e-4`` every Newton homotopy failed. ngspice then used its transient operating point, which
left the VREF bypass capacitor at 0.55 V, and the loop railed. The same fallback gave 9 uA in three
of twenty mismatch samples of the trim. Raising ``itl1`` and adding ``noopiter`` still left 6 of 100
trim operating points (20 samples, 5 codes, typical corner) on the fallback. With
``rshunt=1e12`` none of those 100 and none of 80 corner runs (5 corners, all 16 codes) fell back.
The shunt adds 1 pA per volt on each node, which moves the QFG node by about 1.3 mV per millisecond,
or under 0.4 mV in the longest bench. The trim refuses any run whose log shows the fallback.

Loop bench found the wrong operating point
------------------------------------------

The loop deck first gave 65 degrees and then 92 degrees at code 15 for the same circuit. In the first
case the wake latch had settled reset, so the stage was in class A. In the second the latch was set
but the QFG node, which has no DC path but leakage, landed at 1.9 V with 0.83 mA through the output
pair. The deck now holds the latch and the QFG node at DC through 1e12 H inductors, which are open at
every analysed frequency.
