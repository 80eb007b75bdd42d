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
* 0.6 pF against about 115 fF of M7 gate and switch junctions gives a coupling near 0.84; more slows the wake at code 0.
* qfg takes the top plate, so that the bottom plate's substrate capacitance loads the driven vc instead.
XCc qfg vc cap_cmim w=20u l=20u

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
* 2.3 pF sets a loop crossing near 4 MHz. Rz of 8 kohm puts the zero near 13 MHz, where the class-A stage
* (M6 alone driving the load) still needs it, for 66 degrees there and over 80 in class AB at code 0.
XRz v1 vz vss rppd w=1u l=30u b=0
XCm vz vout cap_cmim w=39u l=39u

* power-down clamps
* v1 to VDDO turns M6 off within a few ns; the plate goes to VSS so that the wake charges Cc from two diodes instead of from I_DAC
XMCv1 v1 en vddo vddo sg13_hv_pmos w=4u l=0.45u ng=1
* A short switch and a 150 kohm rppd fold limit the plate current to about 20 uA, so MSW holds qfg above
* -0.1 V as the plate falls. A long-channel clamp dumped its channel charge onto the plate at wake.
XMCvc vc_clamp en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XRcvc vc vc_clamp vss rppd w=0.5u l=50u b=5
.ends ascwd_out
