ascwakedriver VDDL detector alone
.options method=gear reltol=1e-5 abstol=1e-15

* vdd up with vddl at 0 V, then vddl up over 10 us and down over 10 us
Vvdd vdd 0 pwl(0 0 10u {vdd})
Vvddl vddl 0 pwl(0 0 30u 0 40u {vddl} 70u {vddl} 80u 0)

* cell with six shifter gates and their routing on vddl_ok
Xdut vddl vdd 0 vddl_ok ascwd_lvdet
Cok vddl_ok 0 100f

.control
set num_threads=1
tran 10n 100u

* find the vddl levels at which vddl_ok crosses VDD/2
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran on_time when v(vddl_ok)=half rise=1 td=30u
meas tran off_time when v(vddl_ok)=half fall=1 td=70u
meas tran on_level find v(vddl) at=on_time
meas tran off_level find v(vddl) at=off_time
echo "lvdet_on_v = $&on_level"
echo "lvdet_off_v = $&off_level"

* check vddl_ok while vddl is absent after the vdd ramp
meas tran absent_peak max v(vddl_ok) from=10u to=30u
echo "lvdet_absent_max_v = $&absent_peak"

* average the vdd current in each held state
let vdd_current = -i(Vvdd)
meas tran absent_current avg vdd_current from=20u to=30u
meas tran present_current avg vdd_current from=55u to=70u
meas tran again_current avg vdd_current from=90u to=100u
let absent_na = absent_current*1e9
let present_na = present_current*1e9
let again_na = again_current*1e9
echo "lvdet_absent_na = $&absent_na"
echo "lvdet_present_na = $&present_na"
echo "lvdet_absent_na = $&again_na"
.endc
.end
