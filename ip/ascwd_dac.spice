* ascwakedriver quiescent-current DAC, written by ip/ascwd_dac.py
.subckt ascwd_dac vdd vss vbq pbias pcas en_n bit_n0 bit_n1 bit_n2 bit_n3

* base current
* Eight units of 0.5 uA. M7 runs near 7.7 x I_DAC at mid-rail, so code 0 idles near 31 uA for phase
* margin and 60 uA falls mid-range. Every unit is its own mirror, cascode and switch, so that each
* draws its own mismatch and the common-centroid array shares no inner net.
XMUbase1 ubase1 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1 $ long for matching at 0.5 uA
XMCbase1 cbase1 pcas ubase1 vdd sg13_hv_pmos w=1u l=1u ng=1 $ holds the mirror drain as vbq moves with code and corner
XMSbase1 vbq en_n cbase1 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1 $ minimum size, to halve the gate kick onto vbq at wake
XMUbase2 ubase2 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCbase2 cbase2 pcas ubase2 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSbase2 vbq en_n cbase2 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUbase3 ubase3 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCbase3 cbase3 pcas ubase3 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSbase3 vbq en_n cbase3 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUbase4 ubase4 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCbase4 cbase4 pcas ubase4 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSbase4 vbq en_n cbase4 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUbase5 ubase5 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCbase5 cbase5 pcas ubase5 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSbase5 vbq en_n cbase5 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUbase6 ubase6 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCbase6 cbase6 pcas ubase6 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSbase6 vbq en_n cbase6 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUbase7 ubase7 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCbase7 cbase7 pcas ubase7 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSbase7 vbq en_n cbase7 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUbase8 ubase8 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCbase8 cbase8 pcas ubase8 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSbase8 vbq en_n cbase8 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* bit 0, 1 unit
XMUb0_1 ub0_1 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb0_1 cb0_1 pcas ub0_1 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb0_1 vbq bit_n0 cb0_1 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* bit 1, 2 units
XMUb1_1 ub1_1 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb1_1 cb1_1 pcas ub1_1 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb1_1 vbq bit_n1 cb1_1 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb1_2 ub1_2 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb1_2 cb1_2 pcas ub1_2 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb1_2 vbq bit_n1 cb1_2 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* bit 2, 4 units
XMUb2_1 ub2_1 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb2_1 cb2_1 pcas ub2_1 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb2_1 vbq bit_n2 cb2_1 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb2_2 ub2_2 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb2_2 cb2_2 pcas ub2_2 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb2_2 vbq bit_n2 cb2_2 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb2_3 ub2_3 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb2_3 cb2_3 pcas ub2_3 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb2_3 vbq bit_n2 cb2_3 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb2_4 ub2_4 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb2_4 cb2_4 pcas ub2_4 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb2_4 vbq bit_n2 cb2_4 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* bit 3, 8 units
XMUb3_1 ub3_1 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb3_1 cb3_1 pcas ub3_1 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb3_1 vbq bit_n3 cb3_1 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb3_2 ub3_2 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb3_2 cb3_2 pcas ub3_2 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb3_2 vbq bit_n3 cb3_2 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb3_3 ub3_3 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb3_3 cb3_3 pcas ub3_3 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb3_3 vbq bit_n3 cb3_3 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb3_4 ub3_4 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb3_4 cb3_4 pcas ub3_4 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb3_4 vbq bit_n3 cb3_4 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb3_5 ub3_5 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb3_5 cb3_5 pcas ub3_5 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb3_5 vbq bit_n3 cb3_5 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb3_6 ub3_6 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb3_6 cb3_6 pcas ub3_6 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb3_6 vbq bit_n3 cb3_6 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb3_7 ub3_7 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb3_7 cb3_7 pcas ub3_7 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb3_7 vbq bit_n3 cb3_7 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XMUb3_8 ub3_8 pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
XMCb3_8 cb3_8 pcas ub3_8 vdd sg13_hv_pmos w=1u l=1u ng=1
XMSb3_8 vbq bit_n3 cb3_8 vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* power-down pull-down
* holds vbq, and through MSW the QFG node, at VSS while disabled
XMPD vbq en_n vss vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends ascwd_dac
