* ascwakedriver level shifter, VDDL to VDD
.subckt ascwd_ls vddl vdd vss in out vddl_ok

* invert the input on vddl
xmp_in in_n in vddl vddl sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for similar edges on the pull-down gate
xmn_in in_n in vss vss sg13_lv_nmos w=1u l=0.13u $ about 15 fF of HV gate and wiring

* latch, its pull-downs footed by vddl_ok
xmn_set lat_n in foot vss sg13_hv_nmos w=4u l=0.45u $ 1.2 um takes 8 ns at ss_cold and 1.08 V; 4 um flips in about 1 ns
xmn_reset lat in_n foot vss sg13_hv_nmos w=4u l=0.45u $ same as xmn_set, so both edges see the same fight
xmn_foot foot vddl_ok vss vss sg13_hv_nmos w=4u l=0.45u $ gate at VDD; half this width costs only 0.06 ns at ss_cold
xmp_set lat lat_n vdd vdd sg13_hv_pmos w=0.3u l=0.45u $ minimum, so 1.08 V wins against 3.63 V at ff
xmp_reset lat_n lat vdd vdd sg13_hv_pmos w=0.3u l=0.45u $ minimum, so 1.08 V wins against 3.63 V at ff

* hold the latch and the output low while vddl_ok is low
* The foot is off in that state, so the hold devices fight nothing and draw no static current.
xmp_ok ok_n vddl_ok vdd vdd sg13_hv_pmos w=0.5u l=0.45u $ drives two small gates, speed not needed
xmn_ok ok_n vddl_ok vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum
xmp_hold lat_n vddl_ok vdd vdd sg13_hv_pmos w=0.3u l=0.45u $ minimum, little load on lat_n
xmn_hold lat ok_n vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum, little load on lat
xmn_clamp out ok_n vss vss sg13_hv_nmos w=2u l=0.45u $ shares the diffusion of xmn_out

* drive the output
xmp_out out lat_n vdd vdd sg13_hv_pmos w=2u l=0.45u $ 50 fF rises in 0.5 ns (20 to 80 %) at ss_hot
xmn_out out lat_n vss vss sg13_hv_nmos w=2u l=0.45u $ as wide as the PMOS, so its low threshold catches the slow rise of lat_n

.ends ascwd_ls
