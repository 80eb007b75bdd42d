ascwakedriver level shifter alone
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* supplies, with vddl at the corner's value on one cell and at 1.08 V on the other
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vvddl_low vddl_low 0 1.08
Vok ok 0 {vdd}

* a 40 ns input pulse on both cells
Vin in 0 pwl(0 0 20n 0 21n {vddl} 60n {vddl} 61n 0)
Vin_low in_low 0 pwl(0 0 20n 0 21n 1.08 60n 1.08 61n 0)
Xdut vddl vdd 0 in out ok ascwd_ls
Xdut_low vddl_low vdd 0 in_low out_low ok ascwd_ls
Cout out 0 50f
Cout_low out_low 0 50f

* VDD up with VDDL absent, then VDDL up, a 1 us input pulse while vddl_ok is low, and vddl_ok rising with in low.
* Each state lasts long enough for the charging of the inner nodes to die away before its current is read.
Vvdd_hold vdd_hold 0 pwl(0 0 10n {vdd})
Vvddl_hold vddl_hold 0 pwl(0 0 0.4u 0 0.41u {vddl})
Vin_hold in_hold 0 pwl(0 0 0.7u 0 0.701u {vddl} 1.7u {vddl} 1.701u 0)
Vok_hold ok_hold 0 pwl(0 0 1.8u 0 1.801u {vdd})
Xhold vddl_hold vdd_hold 0 in_hold out_hold ok_hold ascwd_ls
Cout_hold out_hold 0 50f

.control
set num_threads=1
tran 0.02n 2u 0 0.1n

* time both edges at both vddl values
let vdd_half = v(vdd)[0]/2
let vddl_half = v(vddl)[0]/2
meas tran in_rise when v(in)=vddl_half rise=1
meas tran in_fall when v(in)=vddl_half fall=1
meas tran out_rise when v(out)=vdd_half rise=1
meas tran out_fall when v(out)=vdd_half fall=1
meas tran in_low_rise when v(in_low)=0.54 rise=1
meas tran in_low_fall when v(in_low)=0.54 fall=1
meas tran low_rise when v(out_low)=vdd_half rise=1
meas tran low_fall when v(out_low)=vdd_half fall=1
let ls_rise_ns = (out_rise - in_rise)*1e9
let ls_fall_ns = (out_fall - in_fall)*1e9
let ls_rise_108_ns = (low_rise - in_low_rise)*1e9
let ls_fall_108_ns = (low_fall - in_low_fall)*1e9
let ls_delay_ns = max(max(ls_rise_ns, ls_fall_ns), max(ls_rise_108_ns, ls_fall_108_ns))
let ls_skew_ns = max(abs(ls_rise_ns - ls_fall_ns), abs(ls_rise_108_ns - ls_fall_108_ns))
echo "ls_rise_ns = $&ls_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
echo "ls_rise_108_ns = $&ls_rise_108_ns"
echo "ls_fall_108_ns = $&ls_fall_108_ns"
echo "ls_delay_ns = $&ls_delay_ns"
echo "ls_skew_ns = $&ls_skew_ns"

* hold the output low while vddl_ok is low, then watch for a runt as it rises
meas tran hold_max max v(out_hold) from=0 to=1.8u
meas tran runt_max max v(out_hold) from=1.8u to=2u
let ls_hold_out_v = hold_max
let ls_runt_out_v = runt_max
echo "ls_hold_out_v = $&ls_hold_out_v"
echo "ls_runt_out_v = $&ls_runt_out_v"

* read the static supply currents in every state
meas tran idd_absent avg i(vvdd_hold) from=0.3u to=0.4u
meas tran idd_idle avg i(vvdd_hold) from=0.6u to=0.7u
meas tran iddl_idle avg i(vvddl_hold) from=0.6u to=0.7u
meas tran idd_held avg i(vvdd_hold) from=1.6u to=1.7u
meas tran iddl_held avg i(vvddl_hold) from=1.6u to=1.7u
meas tran idd_ready avg i(vvdd_hold) from=1.9u to=2u
meas tran iddl_ready avg i(vvddl_hold) from=1.9u to=2u
let ls_idd_absent_na = -idd_absent*1e9
let ls_idd_idle_na = -idd_idle*1e9
let ls_iddl_idle_na = -iddl_idle*1e9
let ls_idd_held_na = -idd_held*1e9
let ls_iddl_held_na = -iddl_held*1e9
let ls_idd_ready_na = -idd_ready*1e9
let ls_iddl_ready_na = -iddl_ready*1e9
echo "ls_idd_absent_na = $&ls_idd_absent_na"
echo "ls_idd_idle_na = $&ls_idd_idle_na"
echo "ls_iddl_idle_na = $&ls_iddl_idle_na"
echo "ls_idd_held_na = $&ls_idd_held_na"
echo "ls_iddl_held_na = $&ls_iddl_held_na"
echo "ls_idd_ready_na = $&ls_idd_ready_na"
echo "ls_iddl_ready_na = $&ls_iddl_ready_na"
.endc
.end
