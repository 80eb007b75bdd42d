* ascwakedriver quasi-floating-gate output stage
.subckt ascwd_out vddo vss v1 vout vbq rst rst_n en en_n

* output pair
* six replica fingers each; M7's higher drain voltage lifts the ratio to about 7.7 x I_DAC at mid-rail
XM6 vout v1 vddo vddo sg13_hv_pmos w=60u l=1u ng=6
XM7 vout qfg vss vss sg13_hv_nmos w=36u l=1u ng=6

* replicas
* one finger of M7 or M6 each, so the ratio holds by construction and tracks over corners
XMB vbq vbq vss vss sg13_hv_nmos w=6u l=1u ng=1
XMBm vbp vbq vss vss sg13_hv_nmos w=6u l=1u ng=1
XMPB vbp vbp vddo vddo sg13_hv_pmos w=10u l=1u ng=1

* coupling capacitor
* 0.6 pF against about 115 fF of M7 gate and switch junctions gives a coupling near 0.84; more slows the wake at code 0
XCc vc qfg cap_cmim w=20u l=20u

* pseudo-resistor
* two cut-off PMOS in anti-series, each with gate and well on its own source, so either sign of qfg - vbq sees one off device
XMPRa prmid qfg qfg qfg sg13_hv_pmos w=0.3u l=2u ng=1
XMPRb prmid vbq vbq vbq sg13_hv_pmos w=0.3u l=2u ng=1

* wake switches
* MSW at minimum size to keep its charge injection onto qfg near 1 fC
XMSW qfg rst vbq vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* S1 joins the plate to v1 once rst is low; PMOS because v1 sits about 1 V below VDDO
XS1 vc rst v1 vddo sg13_hv_pmos w=2u l=0.45u ng=1
* S2 holds the plate at vbp during the wake; the en_n device opens it in power-down
XS2a vc rst_n s2mid vddo sg13_hv_pmos w=2u l=0.45u ng=1
XS2b s2mid en_n vbp vddo sg13_hv_pmos w=2u l=0.45u ng=1

* Miller compensation
* 2.3 pF sets a loop crossing near 4 MHz; Rz of 4 kohm puts the zero in the left half-plane near 17 MHz, for 70 degrees at code 0
XRz v1 vz vss rppd w=1u l=15u b=0
XCm vz vout cap_cmim w=39u l=39u

* power-down clamps
* v1 to VDDO turns M6 off within a few ns; the plate goes to VSS so that the wake charges Cc from two diodes instead of from I_DAC
XMCv1 v1 en vddo vddo sg13_hv_pmos w=4u l=0.45u ng=1
* about 30 uA at most, so the plate falls over some 200 ns and MSW holds qfg above -0.1 V meanwhile
XMCvc vc en_n vss vss sg13_hv_nmos w=0.5u l=20u ng=1

* wire loads
Cwqfg qfg vss 5f
Cwvc vc vss 5f
Cwvbp vbp vss 5f
Cwvz vz vss 5f
Cws2 s2mid vss 5f
Cwpr prmid vss 5f
.ends ascwd_out
