* ascwakedriver bench fixture
.include bench/supplies.cir

* input through its source resistance
Rvin vin_drive vin 1k

* macro and ADC sampling capacitor
Xdut vdd vddo 0 vin vref vout ibias en wake b0 b1 b2 b3 ascwakedriver
Cload vout 0 5p
