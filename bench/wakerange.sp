ascwakedriver wake across the output range
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* wake at mid-rail, at 0.2 V and at VDD - 0.2 V, then EN alone after a WAKE pulse in power-down
* The first three cycles return the input to VREF 1.5 us before EN falls.
.param low_in = {vdd/2 + (vdd/2 - 0.2)*1.05}
.param high_in = {vdd/2 - (vdd/2 - 0.2)*1.05}
Ven en_src 0 pwl(0 0 100n 0 101n {vdd} 5u {vdd} 5.001u 0
+ 6u 0 6.001u {vdd} 11u {vdd} 11.001u 0
+ 12u 0 12.001u {vdd} 17u {vdd} 17.001u 0
+ 19u 0 19.001u {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0
+ 6u 0 6.001u {vdd} 6.4u {vdd} 6.401u 0
+ 12u 0 12.001u {vdd} 12.4u {vdd} 12.401u 0
+ 18.3u 0 18.301u {vdd} 18.7u {vdd} 18.701u 0)
Vin vin_drive 0 pwl(0 {vdd/2} 5.5u {vdd/2} 5.501u {low_in}
+ 9u {low_in} 9.01u {vdd/2} 11.5u {vdd/2} 11.501u {high_in}
+ 15u {high_in} 15.01u {vdd/2} 17.01u {vdd/2} 17.011u {vdd/2+0.2625})

.control
tran 2n 24u

* quiescent current of the stage after each wake, input back at VREF
let iq = i(vsense_vddo)*1e6
meas tran iq_mid avg iq from=4u to=4.5u
meas tran iq_low avg iq from=10u to=10.5u
meas tran iq_high avg iq from=16u to=16.5u
let shift_low = abs(iq_low - iq_mid)/iq_mid*100
let shift_high = abs(iq_high - iq_mid)/iq_mid*100
let iq_shift_pct = shift_low*(shift_low ge shift_high) + shift_high*(shift_high gt shift_low)
echo "iq_shift_low_pct = $&shift_low"
echo "iq_shift_high_pct = $&shift_high"
echo "iq_shift_pct = $&iq_shift_pct"

* output error at the extremes, from the ideal unity ratio of Rf to Rin
let ideal = 2*v(vref) - v(vin)
let error = abs(v(vout) - ideal)*1e3
meas tran err_low avg error from=8.8u to=9u
meas tran err_high avg error from=14.8u to=15u
let vout_err_mv = err_low*(err_low ge err_high) + err_high*(err_high gt err_low)
echo "vout_err_low_mv = $&err_low"
echo "vout_err_high_mv = $&err_high"
echo "vout_err_mv = $&vout_err_mv"

* a WAKE pulse in power-down must leave the stage off
let supply = (i(vsense_vdd) + i(vsense_vddo))*1e6
meas tran pd_wake_ua avg supply from=18.45u to=18.65u

* EN without WAKE must still give a settled class-A output
meas tran nopulse_final avg v(vout) from=23.8u to=24u
meas tran nopulse_sample find v(vout) at=22u
let nopulse_err_mv = abs(nopulse_sample - nopulse_final)*1e3
meas tran nopulse_iq_ua avg iq from=23.5u to=24u
echo "nopulse_err_mv = $&nopulse_err_mv"
let nopulse_settled = nopulse_err_mv lt 0.5
echo "nopulse_settled = $&nopulse_settled"
.endc
.end
