ascwakedriver drawn top, gain after a wake
.include bench/supplies.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* whole macro from its own extraction, with the ADC load
Rvin vin_drive vin 1k
Xdut vdd vddo 0 vin vref vout ibias en wake b0 b1 b2 b3 ascwakedriver
Cload vout 0 5p

* wake at 0.1 us with the input at VREF, then a 105 mV input step at 2 us
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 pwl(0 {vdd/2} 2u {vdd/2} 2.01u {vdd/2+0.105})

.control
set num_threads=1
tran 2n 4u

* compare the settled output before and after the step
meas tran before avg v(vout) from=1.8u to=2u
meas tran after avg v(vout) from=3.8u to=4u
let top_gain = (after - before)/0.105
echo "top_gain = $&top_gain"
.endc
.end
