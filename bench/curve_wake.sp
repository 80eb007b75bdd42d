ascwakedriver wake curve
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* EN and WAKE rise at 0.1 us with the output 0.25 V below VREF, input back to VREF at 5.1 us
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 pwl(0 {vdd/2+0.2625} 5.1u {vdd/2+0.2625} 5.11u {vdd/2})

.control
set num_threads=1

tran 1n 5.1u

* find the last exit from 0.1% of the final value
meas tran final avg v(vout) from=4.9u to=5.1u
let error = abs(v(vout) - final)
let band = 0.001*abs(final)
meas tran exit when error=band cross=last from=100n to=5.1u
let wake_us = (exit - 100n)*1e6
echo "wake_us = $&wake_us"

* keep the pins for the datasheet
write curve_wake.raw v(en) v(wake) v(vout)
.endc
.end
