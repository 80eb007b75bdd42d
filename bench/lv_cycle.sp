ascwd_lv duty cycle from the 1.2 V pins
.include ip/ascwakedriver.spice
.include ip/ascwd_lv.spice
.include bench/lv.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* wake at 0.1 us with the output 0.25 V above VREF, 0.5 V output step at 6.1 us
Ven en_l_src 0 pwl(0 0 100n 0 101n {vddl})
Vwake wake_l_src 0 pwl(0 0 100n 0 101n {vddl} 500n {vddl} 501n 0)
Vin vin_drive 0 pwl(0 {vdd/2-0.2625} 6.1u {vdd/2-0.2625} 6.101u {vdd/2+0.2625})

.control
set num_threads=1
tran 2n 10.1u

* sample 3 us after EN and 1 us after the step
meas tran sample_wake find v(vout) at=3.1u
meas tran sample_step find v(vout) at=7.1u

* take the final values at the end of each hold
meas tran final_wake avg v(vout) from=5.9u to=6.1u
meas tran final_step avg v(vout) from=9.9u to=10.1u

* judge both samples against the step actually taken
let step_v = abs(final_step - final_wake)
let err_wake = abs(sample_wake - final_wake)/step_v*100
let err_step = abs(sample_step - final_step)/step_v*100
let err_pct = err_wake*(err_wake ge err_step) + err_step*(err_step gt err_wake)

* fail a stage that never woke
* In power-down VOUT follows VIN through Rf and would pass the samples, so the step must be inverted.
let step_gain = (final_step - final_wake)/0.525
let err_pct = err_pct + 100*(step_gain gt -0.9)
echo "step_gain = $&step_gain"
echo "step_v = $&step_v"
echo "err_wake_pct = $&err_wake"
echo "err_step_pct = $&err_step"
echo "err_pct = $&err_pct"
.endc
.end
