ascwakedriver gain over the output range
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* eleven input levels, 2 us each, for outputs from 0.2 V to VDD - 0.2 V
.param in_first = {vdd/2 + (vdd/2 - 0.2)*1.05}
.param in_step = {(vdd - 0.4)/10*1.05}
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 pwl(0 {in_first} 3u {in_first}
+ 3.01u {in_first-in_step} 5u {in_first-in_step}
+ 5.01u {in_first-2*in_step} 7u {in_first-2*in_step}
+ 7.01u {in_first-3*in_step} 9u {in_first-3*in_step}
+ 9.01u {in_first-4*in_step} 11u {in_first-4*in_step}
+ 11.01u {in_first-5*in_step} 13u {in_first-5*in_step}
+ 13.01u {in_first-6*in_step} 15u {in_first-6*in_step}
+ 15.01u {in_first-7*in_step} 17u {in_first-7*in_step}
+ 17.01u {in_first-8*in_step} 19u {in_first-8*in_step}
+ 19.01u {in_first-9*in_step} 21u {in_first-9*in_step}
+ 21.01u {in_first-10*in_step} 23u {in_first-10*in_step})

.control
tran 5n 23u

let level = 0
let err_pct = 0
while level lt 11
  * average each node over the last 200 ns of the level
  let t_end = 3e-6 + 2e-6*level
  let t_start = t_end - 0.2e-6
  meas tran v_drive avg v(vin_drive) from=$&t_start to=$&t_end
  meas tran v_in avg v(vin) from=$&t_start to=$&t_end
  meas tran v_sum avg v(xdut.vn) from=$&t_start to=$&t_end
  meas tran v_out avg v(vout) from=$&t_start to=$&t_end

  * take Rin and Rf from this segment's own currents, since the 1 kohm source is exact
  if level gt 0
    let current = ((v_drive - v_in) - (v_drive_last - v_in_last))/1e3
    let rin = ((v_in - v_sum) - (v_in_last - v_sum_last))/current
    let rf = ((v_sum - v_out) - (v_sum_last - v_out_last))/current
    let ideal = -rf/(rin + 1e3)
    let actual = (v_out - v_out_last)/(v_drive - v_drive_last)
    let error = abs(actual/ideal - 1)*100
    echo "segment $&level to $&v_out V: Rin $&rin Rf $&rf gain $&actual error $&error %"
    if error gt err_pct
      let err_pct = error
    end
  end
  let v_drive_last = v_drive
  let v_in_last = v_in
  let v_sum_last = v_sum
  let v_out_last = v_out
  let level = level + 1
end
echo "err_pct = $&err_pct"
.endc
.end
