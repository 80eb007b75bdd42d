ascwakedriver wake from power-down
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* EN and WAKE rise at 0.1 us with the output 0.25 V below VREF, input back to VREF at 5.1 us
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 pwl(0 {vdd/2+0.2625} 5.1u {vdd/2+0.2625} 5.11u {vdd/2})

.control
let wake_worst = 0
let vbq_worst = 0
let qfg_worst = 0
let vc_worst = 0
let entry_qfg = 1
let entry_vc = 1
let entry_vbq = 1
let offset_mv = 0
foreach code 0 8 15
  alterparam code = $code
  reset
  tran 1n 6.6u
  write wake_code{$code}.raw v(en) v(wake) v(vout)

  * find the last exit from 0.1% of the final value
  meas tran final avg v(vout) from=4.9u to=5.1u
  let error = abs(v(vout) - final)
  let band = 0.001*abs(final)
  meas tran exit when error=band cross=last from=100n to=5.1u
  let wake_time = (exit - 100n)*1e6
  echo "code $code wake $&wake_time us"
  if wake_time gt wake_worst
    let wake_worst = wake_time
  end

  * compare the stored Cc voltage at WAKE fall with the settled replicas
  meas tran vbq_fall find v(xdut.vbq) at=499n
  meas tran qfg_fall find v(xdut.xout.qfg) at=499n
  meas tran vc_fall find v(xdut.xout.vc) at=499n
  meas tran vbq_final avg v(xdut.vbq) from=4.9u to=5.1u
  meas tran vbp_final avg v(xdut.xout.vbp) from=4.9u to=5.1u
  let vbq_err = abs(vbq_fall - vbq_final)*1e3
  let qfg_err = abs(qfg_fall - vbq_final)*1e3
  let vc_err = abs(vc_fall - vbp_final)*1e3
  echo "code $code vbq_err $&vbq_err mV qfg_err $&qfg_err mV vc_err $&vc_err mV"
  if vbq_err gt vbq_worst
    let vbq_worst = vbq_err
  end
  if qfg_err gt qfg_worst
    let qfg_worst = qfg_err
  end
  if vc_err gt vc_worst
    let vc_worst = vc_err
  end

  * keep the plates and vbq above VSS while the bias starts
  meas tran qfg_low min v(xdut.xout.qfg) from=100n to=500n
  meas tran vc_low min v(xdut.xout.vc) from=100n to=500n
  meas tran vbq_low min v(xdut.vbq) from=100n to=500n
  echo "code $code lowest qfg $&qfg_low V vc $&vc_low V vbq $&vbq_low V"
  if qfg_low lt entry_qfg
    let entry_qfg = qfg_low
  end
  if vc_low lt entry_vc
    let entry_vc = vc_low
  end
  if vbq_low lt entry_vbq
    let entry_vbq = vbq_low
  end

  * read the output offset with the input back at VREF
  let output_offset = v(vout) - v(vref)
  meas tran offset avg output_offset from=6.4u to=6.6u
  let offset_code = offset*1e3
  echo "code $code offset $&offset_code mV"
  if $code eq 8
    let offset_mv = offset_code
  end
end
echo "wake_us = $&wake_worst"
echo "vbq_err_mv = $&vbq_worst"
echo "qfg_err_mv = $&qfg_worst"
echo "vc_err_mv = $&vc_worst"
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
echo "offset_mv = $&offset_mv"
.endc
.end
