* ascwakedriver quiescent-current DAC
.subckt ascwd_dac vdd vss vbq pbias pcas en_n bit_n0 bit_n1 bit_n2 bit_n3

* base current
* eight units of 0.5 uA; M7 runs near 7.7 x I_DAC at mid-rail, so code 0 idles near 31 uA for phase margin and 60 uA falls mid-range
XMUbase ubase pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=8
XMCbase cbase pcas ubase vdd sg13_hv_pmos w=8u l=1u ng=8
XMSbase vbq en_n cbase vdd sg13_hv_pmos w=8u l=0.45u ng=8

* binary units
* units of 1u/4u at 0.5 uA, each bit a whole number of the same finger, with a cascode and a switch of the same count
XMU0 u0 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMC0 c0 pcas u0 vdd sg13_hv_pmos w=1u l=1u ng=1
XMS0 vbq bit_n0 c0 vdd sg13_hv_pmos w=1u l=0.45u ng=1
XMU1 u1 pbias vdd vdd sg13_hv_pmos w=2u l=4u ng=2
XMC1 c1 pcas u1 vdd sg13_hv_pmos w=2u l=1u ng=2
XMS1 vbq bit_n1 c1 vdd sg13_hv_pmos w=2u l=0.45u ng=2
XMU2 u2 pbias vdd vdd sg13_hv_pmos w=4u l=4u ng=4
XMC2 c2 pcas u2 vdd sg13_hv_pmos w=4u l=1u ng=4
XMS2 vbq bit_n2 c2 vdd sg13_hv_pmos w=4u l=0.45u ng=4
XMU3 u3 pbias vdd vdd sg13_hv_pmos w=8u l=4u ng=8
XMC3 c3 pcas u3 vdd sg13_hv_pmos w=8u l=1u ng=8
XMS3 vbq bit_n3 c3 vdd sg13_hv_pmos w=8u l=0.45u ng=8

* power-down pull-down
* holds vbq, and through MSW the QFG node, at VSS while disabled
XMPD vbq en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* wire loads
Cwubase ubase vss 5f
Cwcbase cbase vss 5f
Cwu0 u0 vss 5f
Cwc0 c0 vss 5f
Cwu1 u1 vss 5f
Cwc1 c1 vss 5f
Cwu2 u2 vss 5f
Cwc2 c2 vss 5f
Cwu3 u3 vss 5f
Cwc3 c3 vss 5f
.ends ascwd_dac
