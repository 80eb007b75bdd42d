ascwd_lv level shifter delay, skew and wake width
.include ip/ascwakedriver.spice
.include ip/ascwd_lv.spice
.include bench/lv.cir
.param code = 0
.param new_code = 15 code_on = 0.7u code_off = 1u
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* wake at 0.1 us, code 15 from 0.7 us to 1 us, power down at 1.3 us
Ven en_l_src 0 pwl(0 0 100n 0 101n {vddl} 1.3u {vddl} 1.301u 0)
Vwake wake_l_src 0 pwl(0 0 100n 0 101n {vddl} 500n {vddl} 501n 0)
Vin vin_drive 0 {vdd/2}

.control
set num_threads=1
let ls_delay_max_ns = 0
let en_wake_skew_ns = 0
let wake_width_err_ns = 0

* run at the corner's VDDL, then at 1.08 V
foreach pass 1 2
  set level = corner
  if $pass = 2
    set level = low
    alterparam vddl = 1.08
    reset
  end
  tran 0.2n 1.4u

  let half = v(vdd)[0]/2
  let vddl_now = v(vddl)[0]
  let half_l = vddl_now/2
  echo "vddl_$level = $&vddl_now"

  * time every shifter from its input to the macro's pin
  meas tran en_rise trig v(en_l) val=$&half_l rise=1 targ v(xdut.en) val=$&half rise=1
  meas tran en_fall trig v(en_l) val=$&half_l fall=1 targ v(xdut.en) val=$&half fall=1
  meas tran wake_rise trig v(wake_l) val=$&half_l rise=1 targ v(xdut.wake) val=$&half rise=1
  meas tran wake_fall trig v(wake_l) val=$&half_l fall=1 targ v(xdut.wake) val=$&half fall=1
  meas tran b0_rise trig v(b_l0) val=$&half_l rise=1 targ v(xdut.b0) val=$&half rise=1
  meas tran b0_fall trig v(b_l0) val=$&half_l fall=1 targ v(xdut.b0) val=$&half fall=1
  meas tran b1_rise trig v(b_l1) val=$&half_l rise=1 targ v(xdut.b1) val=$&half rise=1
  meas tran b1_fall trig v(b_l1) val=$&half_l fall=1 targ v(xdut.b1) val=$&half fall=1
  meas tran b2_rise trig v(b_l2) val=$&half_l rise=1 targ v(xdut.b2) val=$&half rise=1
  meas tran b2_fall trig v(b_l2) val=$&half_l fall=1 targ v(xdut.b2) val=$&half fall=1
  meas tran b3_rise trig v(b_l3) val=$&half_l rise=1 targ v(xdut.b3) val=$&half rise=1
  meas tran b3_fall trig v(b_l3) val=$&half_l fall=1 targ v(xdut.b3) val=$&half fall=1
  let delays = vector(12)
  let delays[0] = en_rise
  let delays[1] = en_fall
  let delays[2] = wake_rise
  let delays[3] = wake_fall
  let delays[4] = b0_rise
  let delays[5] = b0_fall
  let delays[6] = b1_rise
  let delays[7] = b1_fall
  let delays[8] = b2_rise
  let delays[9] = b2_fall
  let delays[10] = b3_rise
  let delays[11] = b3_fall
  let delay_ns = vecmax(delays)*1e9
  echo "ls_delay_ns_$level = $&delay_ns"

  * compare EN and WAKE at the macro's pins
  meas tran en_at_pin when v(xdut.en)=$&half rise=1
  meas tran wake_at_pin when v(xdut.wake)=$&half rise=1
  let skew_ns = abs(wake_at_pin - en_at_pin)*1e9
  echo "en_wake_skew_ns_$level = $&skew_ns"

  * compare the wake pulse at the macro's pin with the one at the shifter's input
  meas tran width_in trig v(wake_l) val=$&half_l rise=1 targ v(wake_l) val=$&half_l fall=1
  meas tran width_pin trig v(xdut.wake) val=$&half rise=1 targ v(xdut.wake) val=$&half fall=1
  let width_err_ns = abs(width_pin - width_in)*1e9
  echo "wake_width_err_ns_$level = $&width_err_ns"

  * keep the worst of both VDDL levels
  let ls_delay_max_ns = ls_delay_max_ns*(ls_delay_max_ns ge delay_ns) + delay_ns*(delay_ns gt ls_delay_max_ns)
  let en_wake_skew_ns = en_wake_skew_ns*(en_wake_skew_ns ge skew_ns) + skew_ns*(skew_ns gt en_wake_skew_ns)
  let wake_width_err_ns = wake_width_err_ns*(wake_width_err_ns ge width_err_ns) + width_err_ns*(width_err_ns gt wake_width_err_ns)
end

echo "ls_delay_max_ns = $&ls_delay_max_ns"
echo "en_wake_skew_ns = $&en_wake_skew_ns"
echo "wake_width_err_ns = $&wake_width_err_ns"
.endc
.end
