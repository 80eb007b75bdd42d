ascwd_lv drawn top, gain after a wake from the 1.2 V pins
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* supplies, reference and bias current
Vvdd vdd 0 {vdd}
Vvddo vddo 0 {vddo}
Vvddl vddl 0 {vddl}
Vbench bench 0 {vdd}
Rref_top bench vref 5k
Rref_bottom vref 0 5k
Cref vref 0 10n
Iibias bench ibias 10u
Ribias bench ibias 10meg

* 1.2 V controls: EN and a 400 ns wake at 0.1 us, code 8
Ven en_l 0 pwl(0 0 100n 0 101n {vddl})
Vwake wake_l 0 pwl(0 0 100n 0 101n {vddl} 500n {vddl} 501n 0)
Vb0 b_l0 0 0
Vb1 b_l1 0 0
Vb2 b_l2 0 0
Vb3 b_l3 0 {vddl}

* whole top from its own extraction, with the ADC load
Rvin vin_drive vin 1k
Xdut vdd vddo vddl 0 vin vref vout ibias en_l wake_l b_l0 b_l1 b_l2 b_l3 ascwd_lv
Cload vout 0 5p

* input at VREF, then a 105 mV step at 2 us
Vin vin_drive 0 pwl(0 {vdd/2} 2u {vdd/2} 2.01u {vdd/2+0.105})

.control
set num_threads=1
tran 2n 4u

* compare the settled output before and after the step
meas tran before avg v(vout) from=1.8u to=2u
meas tran after avg v(vout) from=3.8u to=4u
let lv_top_gain = (after - before)/0.105
echo "lv_top_gain = $&lv_top_gain"
.endc
.end
