* ascwakedriver VDDL detector
.subckt ascwd_lvdet vddl vdd vss vddl_ok

* pull absent up through one long diode and a switch on vddl
* The diode is drawn as six 20 um segments with one gate, so it acts as a single 0.3/120 device.
xmp_diode1 stack1 stack vdd vdd sg13_hv_pmos w=0.3u l=20u $ at most 20 nA, at ff_cold with 3.63 V and vddl at 1.08 V
xmp_diode2 stack2 stack stack1 vdd sg13_hv_pmos w=0.3u l=20u $ segment of the diode
xmp_diode3 stack3 stack stack2 vdd sg13_hv_pmos w=0.3u l=20u $ segment of the diode
xmp_diode4 stack4 stack stack3 vdd sg13_hv_pmos w=0.3u l=20u $ segment of the diode
xmp_diode5 stack5 stack stack4 vdd sg13_hv_pmos w=0.3u l=20u $ segment of the diode
xmp_diode6 stack stack stack5 vdd sg13_hv_pmos w=0.3u l=20u $ segment of the diode
xmp_sense absent vddl stack vdd sg13_hv_pmos w=0.3u l=10u $ short enough that vddl's slope couples little charge
xmn_sense absent vddl vss vss sg13_hv_nmos w=0.3u l=5u $ outweighs the diode above 0.50 to 0.71 V of vddl

* pull absent down while armed
xmn_set absent vddl set_mid vss sg13_hv_nmos w=1u l=0.45u $ beats xmp_hold at 0.70 to 0.93 V of vddl
xmn_arm set_mid present_n vss vss sg13_hv_nmos w=1u l=0.45u $ matches xmn_set
xmp_hold absent present vdd vdd sg13_hv_pmos w=0.3u l=4u $ weak, sets the rising threshold against xmn_set

* sense absent
xmp_detect present absent vdd vdd sg13_hv_pmos w=0.3u l=2u $ weak, trips at 0.75 to 0.84 V so the slow rise of absent is seen early
xmn_detect present absent vss vss sg13_hv_nmos w=1u l=0.45u $ strong against xmp_detect
xmn_skew vss present vss vss sg13_hv_nmos w=2u l=2u $ 20 fF, holds present low while vdd ramps

* drive vddl_ok
xmp_buffer present_n present vdd vdd sg13_hv_pmos w=0.6u l=0.45u $ two gates of load
xmn_buffer present_n present vss vss sg13_hv_nmos w=0.3u l=0.45u $ two gates of load
xmp_out vddl_ok present_n vdd vdd sg13_hv_pmos w=2u l=0.45u $ six shifter gates and routing, about 100 fF
xmn_out vddl_ok present_n vss vss sg13_hv_nmos w=1u l=0.45u $ six shifter gates and routing, about 100 fF

.ends ascwd_lvdet
