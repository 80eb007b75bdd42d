* ascwakedriver first stage
.subckt ascwd_ota vdd vss inp inn v1 nbias

* input pair
* 7.5 uA each at 0.4 uA per square keeps the pair near weak inversion for gm/Id of about 20
XM1 mir inn tail vss sg13_hv_nmos w=20u l=1u ng=4
XM2 v1 inp tail vss sg13_hv_nmos w=20u l=1u ng=4

* mirror load
* L = 2 um for output resistance, W/L = 12.5 to run at the current density of M6 so v1 sits at M6's quiescent gate voltage
XM3 mir mir vdd vdd sg13_hv_pmos w=25u l=2u ng=5
XM4 v1 mir vdd vdd sg13_hv_pmos w=25u l=2u ng=5

* tail
* three bias units of 5 uA, the same geometry as the reference diode
XM5a tail nbias vss vss sg13_hv_nmos w=2u l=2u ng=1
XM5b tail nbias vss vss sg13_hv_nmos w=2u l=2u ng=1
XM5c tail nbias vss vss sg13_hv_nmos w=2u l=2u ng=1
.ends ascwd_ota
