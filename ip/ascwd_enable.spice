* ascwakedriver enable network
.subckt ascwd_enable vdd vss en_in wake b0 b1 b2 b3 en en_n rst rst_n bit_n0 bit_n1 bit_n2 bit_n3

* delay the falling edge of en_in
* Charge the MIM load through rppd so that the delay follows RC rather than the transistor corner.
xmp_delay delay_top en_in vdd vdd sg13_hv_pmos w=2u l=0.45u $ on resistance well below the 50 kohm
xr_delay delay_top delay_n vss rppd w=0.5u l=97u b=0 $ 50 kohm, with 200 fF keeps en 5 ns behind rst at ff and -20 C
xmn_delay delay_n en_in vss vss sg13_hv_nmos w=2u l=0.45u $ empties the 200 fF within 1 ns when en_in rises
xc_delay delay_n vss cap_cmim w=11.5u l=11.5u $ 200 fF
xmp_late en_late delay_n vdd vdd sg13_hv_pmos w=1u l=0.45u $ small input load on the slow node
xmn_late en_late delay_n vss vss sg13_hv_nmos w=0.5u l=0.45u $ small input load on the slow node

* drive en and en_n
xmp_en_n en_n en_late vdd vdd sg13_hv_pmos w=2u l=0.45u $ 120 fF load, edge under 1 ns at ss
xmn_en_n en_n en_late vss vss sg13_hv_nmos w=1u l=0.45u $ matches the pull-up
xmp_en en en_n vdd vdd sg13_hv_pmos w=2u l=0.45u $ 120 fF load, edge under 1 ns at ss
xmn_en en en_n vss vss sg13_hv_nmos w=1u l=0.45u $ matches the pull-up

* latch the wake pulse
xmp_set1 set_n wake vdd vdd sg13_hv_pmos w=0.5u l=0.45u $ small, drives latch gates only
xmp_set2 set_n en_in vdd vdd sg13_hv_pmos w=0.5u l=0.45u $ small, drives latch gates only
xmn_set1 set_n wake set_mid vss sg13_hv_nmos w=1u l=0.45u $ doubled for the series pair
xmn_set2 set_mid en_in vss vss sg13_hv_nmos w=1u l=0.45u $ doubled for the series pair
xmp_latch1 latch set_n vdd vdd sg13_hv_pmos w=0.5u l=0.45u $ small, drives latch gates only
xmp_latch2 latch latch_n vdd vdd sg13_hv_pmos w=0.5u l=0.45u $ small, drives latch gates only
xmn_latch1 latch set_n latch_mid vss sg13_hv_nmos w=1u l=0.45u $ doubled for the series pair
xmn_latch2 latch_mid latch_n vss vss sg13_hv_nmos w=1u l=0.45u $ doubled for the series pair
xmp_clear1 latch_n en_in vdd vdd sg13_hv_pmos w=1u l=0.45u $ wider, lifts latch_n quickly when en_in falls
xmp_clear2 latch_n latch vdd vdd sg13_hv_pmos w=0.5u l=0.45u $ small, drives latch gates only
xmn_clear1 latch_n en_in clear_mid vss sg13_hv_nmos w=1u l=0.45u $ doubled for the series pair
xmn_clear2 clear_mid latch vss vss sg13_hv_nmos w=1u l=0.45u $ doubled for the series pair

* drive rst_n and rst
xmp_rst_n1 nor_mid wake vdd vdd sg13_hv_pmos w=4u l=0.45u $ series pair into 80 fF
xmp_rst_n2 rst_n latch_n nor_mid vdd sg13_hv_pmos w=4u l=0.45u $ series pair into 80 fF
xmn_rst_n1 rst_n wake vss vss sg13_hv_nmos w=1u l=0.45u $ 80 fF load
xmn_rst_n2 rst_n latch_n vss vss sg13_hv_nmos w=1u l=0.45u $ 80 fF load
xmp_rst rst rst_n vdd vdd sg13_hv_pmos w=2u l=0.45u $ 80 fF load
xmn_rst rst rst_n vss vss sg13_hv_nmos w=1u l=0.45u $ matches the pull-up

* gate the bit enables
xmp_bit0a bit_n0 b0 vdd vdd sg13_hv_pmos w=1u l=0.45u $ 30 fF load
xmp_bit0b bit_n0 en_late vdd vdd sg13_hv_pmos w=1u l=0.45u $ 30 fF load
xmn_bit0a bit_n0 b0 bit0_mid vss sg13_hv_nmos w=1u l=0.45u $ series pair into 30 fF
xmn_bit0b bit0_mid en_late vss vss sg13_hv_nmos w=1u l=0.45u $ series pair into 30 fF
xmp_bit1a bit_n1 b1 vdd vdd sg13_hv_pmos w=1u l=0.45u $ 30 fF load
xmp_bit1b bit_n1 en_late vdd vdd sg13_hv_pmos w=1u l=0.45u $ 30 fF load
xmn_bit1a bit_n1 b1 bit1_mid vss sg13_hv_nmos w=1u l=0.45u $ series pair into 30 fF
xmn_bit1b bit1_mid en_late vss vss sg13_hv_nmos w=1u l=0.45u $ series pair into 30 fF
xmp_bit2a bit_n2 b2 vdd vdd sg13_hv_pmos w=1u l=0.45u $ 30 fF load
xmp_bit2b bit_n2 en_late vdd vdd sg13_hv_pmos w=1u l=0.45u $ 30 fF load
xmn_bit2a bit_n2 b2 bit2_mid vss sg13_hv_nmos w=1u l=0.45u $ series pair into 30 fF
xmn_bit2b bit2_mid en_late vss vss sg13_hv_nmos w=1u l=0.45u $ series pair into 30 fF
xmp_bit3a bit_n3 b3 vdd vdd sg13_hv_pmos w=1u l=0.45u $ 30 fF load
xmp_bit3b bit_n3 en_late vdd vdd sg13_hv_pmos w=1u l=0.45u $ 30 fF load
xmn_bit3a bit_n3 b3 bit3_mid vss sg13_hv_nmos w=1u l=0.45u $ series pair into 30 fF
xmn_bit3b bit3_mid en_late vss vss sg13_hv_nmos w=1u l=0.45u $ series pair into 30 fF

.ends ascwd_enable
