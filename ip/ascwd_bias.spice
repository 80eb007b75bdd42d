* ascwakedriver bias block
.subckt ascwd_bias vdd vss ibias en en_n nbias pbias pcas

* mirror the input current
xmna ibias ibias nbias vss sg13_hv_nmos w=8u l=1u ng=4 $ wide, lifts the cascode gates about one threshold above nbias
xmnc_in nbias ibias src_in vss sg13_hv_nmos w=2u l=1u $ denser than xmna, holds src_in at 0.66 to 0.82 V like the tail drain
xmnb_in src_in nbias vss vss sg13_hv_nmos w=4u l=2u ng=2 $ two tail units at 5 uA each

* sink the reference current
xmnb_ref src_ref nbias vss vss sg13_hv_nmos w=4u l=2u ng=2 $ copy of xmnb_in for 10 uA
xmnc_ref pbias ibias src_ref vss sg13_hv_nmos w=2u l=1u $ copy of xmnc_in

* sink the cascode bias current
xmnb_cas src_cas nbias vss vss sg13_hv_nmos w=4u l=2u ng=2 $ copy of xmnb_in, 10 uA slews the DAC cascode gates
xmnc_cas pcas ibias src_cas vss sg13_hv_nmos w=2u l=1u $ copy of xmnc_in

* set the DAC reference
xmpm mirror pbias vdd vdd sg13_hv_pmos w=20u l=4u ng=20 $ 20 DAC unit mirrors at 0.5 uA each
xmpc pbias pcas mirror vdd sg13_hv_pmos w=20u l=1u ng=20 $ 20 DAC unit cascodes

* set the cascode bias
xrp vdd pcas_top vss rppd w=0.5u l=24u b=0 $ 12.5 kohm, its 0.125 V adds to the mirror margin
xmpx pcas pcas pcas_top vdd sg13_hv_pmos w=1u l=1u $ 20 times the unit cascode density, about 0.25 V over Vdsat

* speed up pbias at start-up
* Pull pbias down with 20 uA more until its reference starts to conduct.
* The body effect of xmpb turns it off well before pbias reaches its final value.
xmpb boost pcas pbias vdd sg13_hv_pmos w=2u l=0.5u $ 0.3 V or more below threshold at the final pbias
xmnb_boost boost nbias vss vss sg13_hv_nmos w=8u l=2u ng=4 $ four tail units for 20 uA

* precharge nbias and pcas
* Share charge onto nbias and pcas as en rises so that the mirrors start at once.
xmps_pre pre_nbias en vdd vdd sg13_hv_pmos w=0.5u l=0.45u $ small, fills the nbias precharge in power-down
xmnt_pre nbias en pre_nbias vss sg13_hv_nmos w=1u l=0.45u $ small, passes levels below 1 V
xcpre_n pre_nbias vss cap_cmim w=7u l=7u $ 74 fF, about a third of the nbias load
xmns_pre pre_pcas enb vss vss sg13_hv_nmos w=0.5u l=0.45u $ small, empties the pcas precharge in power-down
xmnt_pcas pcas en pre_pcas vss sg13_hv_nmos w=1u l=0.45u $ small, turns on as the pcas clamp lets go
xcpre_c pre_pcas vss cap_cmim w=10u l=10u $ 150 fF, close to the pcas load

* invert en locally
* Release the nbias clamp on en itself so that a late en_n cannot short the precharge.
xmp_enb enb en vdd vdd sg13_hv_pmos w=1u l=0.45u $ small, drives two small gates
xmn_enb enb en vss vss sg13_hv_nmos w=0.5u l=0.45u $ small, drives two small gates

* clamp for power-down
xmnsw_pin ibias en_n vss vss sg13_hv_nmos w=2u l=0.45u $ sinks the 10.4 uA reference below 15 mV
xmnsw_n nbias enb vss vss sg13_hv_nmos w=1u l=0.45u $ small, empties nbias in about 1 ns
xmpsw_p pbias en vdd vdd sg13_hv_pmos w=1u l=0.45u $ small, pbias back at vdd within 12 ns
xmpsw_c pcas en vdd vdd sg13_hv_pmos w=1u l=0.45u $ small, pcas back at vdd within 4 ns
.ends ascwd_bias
