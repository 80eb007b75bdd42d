* ascwakedriver with 1.2 V control pins
.subckt ascwd_lv vdd vddo vddl vss vin vref vout ibias en_l wake_l b_l0 b_l1 b_l2 b_l3

* detect VDDL
Xdet vddl vdd vss vddl_ok ascwd_lvdet

* shift the control pins to VDD
Xls_en vddl vdd vss en_l en vddl_ok ascwd_ls
Xls_wake vddl vdd vss wake_l wake vddl_ok ascwd_ls
Xls_b0 vddl vdd vss b_l0 b0 vddl_ok ascwd_ls
Xls_b1 vddl vdd vss b_l1 b1 vddl_ok ascwd_ls
Xls_b2 vddl vdd vss b_l2 b2 vddl_ok ascwd_ls
Xls_b3 vddl vdd vss b_l3 b3 vddl_ok ascwd_ls

* driver
Xmacro vdd vddo vss vin vref vout ibias en wake b0 b1 b2 b3 ascwakedriver

.ends ascwd_lv
