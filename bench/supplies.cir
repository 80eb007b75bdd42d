* ascwakedriver bench supplies and pins

* macro supplies, read through sense sources
Vvdd vdd_src 0 {vdd}
Vsense_vdd vdd_src vdd 0
Vvddo vddo_src 0 {vddo}
Vsense_vddo vddo_src vddo 0

* bench supply for the reference and the bias current
Vbench bench 0 {vdd}
Rref_top bench vref 5k
Rref_bottom vref 0 5k
Cref vref 0 10n
Iibias bench ibias 10u
Ribias bench ibias 10meg

* code pins
Vb0 b0_src 0 {vdd*(code-2*floor(code/2))}
Vb1 b1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 b2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 b3_src 0 {vdd*floor(code/8)}
Rb0 b0_src b0 100
Rb1 b1_src b1 100
Rb2 b2_src b2 100
Rb3 b3_src b3 100

* control through its source resistance
Ren en_src en 100
Rwake wake_src wake 100
