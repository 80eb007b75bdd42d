* ascwakedriver bench fixture
.include bench/supplies.cir

* input through its source resistance
Rvin vin_drive vin 1k

* macro and ADC sampling capacitor
Xdut vdd vddo 0 vin vref vout ibias en wake b0 b1 b2 b3 ascwakedriver
Cload vout 0 5p

* route capacitance of the drawn top, from its extraction at build time
.include build/layout/routes.cir
Croute_en_i xdut.en_i 0 {c_en_i}
Croute_en_n xdut.en_n 0 {c_en_n}
Croute_rst xdut.rst 0 {c_rst}
Croute_rst_n xdut.rst_n 0 {c_rst_n}
Croute_bit_n0 xdut.bit_n0 0 {c_bit_n0}
Croute_bit_n1 xdut.bit_n1 0 {c_bit_n1}
Croute_bit_n2 xdut.bit_n2 0 {c_bit_n2}
Croute_bit_n3 xdut.bit_n3 0 {c_bit_n3}
Croute_nbias xdut.nbias 0 {c_nbias}
Croute_pbias xdut.pbias 0 {c_pbias}
Croute_pcas xdut.pcas 0 {c_pcas}
Croute_vn xdut.vn 0 {c_vn}
Croute_v1 xdut.v1 0 {c_v1}
Croute_vbq xdut.vbq 0 {c_vbq}
Croute_vout vout 0 {c_vout}
Croute_vin vin 0 {c_vin}
Croute_vref vref 0 {c_vref}
Croute_ibias ibias 0 {c_ibias}
Croute_en en 0 {c_en}
Croute_wake wake 0 {c_wake}
Croute_b0 b0 0 {c_b0}
Croute_b1 b1 0 {c_b1}
Croute_b2 b2 0 {c_b2}
Croute_b3 b3 0 {c_b3}
