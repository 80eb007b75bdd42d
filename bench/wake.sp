ascwakedriver wake from power-down
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
.param level = 0
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* EN and WAKE rise at 0.1 us with the output 0.25 V below VREF (level 0), at 0.2 V (level 1) or at
* VDD - 0.2 V (level -1). The input is scaled by 21/20 for the drop across the source resistance.
.param out_below = {level == 0 ? 0.25 : level*(vdd/2 - 0.2)}
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 {vdd/2 + 1.05*out_below}

.control
* codes 0, 8 and 15 at the first level, 0 and 15 at full scale
let wake_worst = 0
let entry_qfg = 1
let entry_vc = 1
let entry_vbq = 1
foreach level 0 1 -1
  if $level eq 0
    set codes = ( 0 8 15 )
  else
    set codes = ( 0 15 )
  end
  foreach code $codes
    alterparam code = $code
    alterparam level = $level
    reset
    tran 1n 4u
    if $level eq 0
      write wake_code{$code}.raw v(en) v(wake) v(vout)
    end

    * find the last exit from 0.1% of the final value
    meas tran final avg v(vout) from=3.6u to=4u
    let error = abs(v(vout) - final)
    let band = 0.001*abs(final)
    meas tran exit when error=band cross=last from=100n to=4u
    let wake_time = (exit - 100n)*1e6
    echo "code $code level $level output $&final V wake $&wake_time us"
    if wake_time gt wake_worst
      let wake_worst = wake_time
    end

    * keep the plates and vbq above VSS while the bias starts
    meas tran qfg_low min v(xdut.xout.qfg) from=100n to=500n
    meas tran vc_low min v(xdut.xout.vc) from=100n to=500n
    meas tran vbq_low min v(xdut.vbq) from=100n to=500n
    echo "code $code level $level lowest qfg $&qfg_low V vc $&vc_low V vbq $&vbq_low V"
    if qfg_low lt entry_qfg
      let entry_qfg = qfg_low
    end
    if vc_low lt entry_vc
      let entry_vc = vc_low
    end
    if vbq_low lt entry_vbq
      let entry_vbq = vbq_low
    end
  end
end
echo "wake_us = $&wake_worst"
echo "entry_qfg_v = $&entry_qfg"
echo "entry_vc_v = $&entry_vc"
echo "entry_vbq_v = $&entry_vbq"
let entry_v = entry_qfg
if entry_vc lt entry_v
  let entry_v = entry_vc
end
if entry_vbq lt entry_v
  let entry_v = entry_vbq
end
echo "entry_v = $&entry_v"
.endc
.end
