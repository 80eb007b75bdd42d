ascwakedriver stored wake voltages
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* EN and WAKE rise at 0.1 us with the input at VREF
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 {vdd/2}

.control
let vbq_worst = 0
let qfg_worst = 0
let vc_worst = 0
let offset_mv = 0
foreach code 0 8 15
  alterparam code = $code
  reset
  tran 1n 3u

  * compare the stored Cc voltage at WAKE fall with the settled replicas
  meas tran vbq_fall find v(xdut.vbq) at=499n
  meas tran qfg_fall find v(xdut.xout.qfg) at=499n
  meas tran vc_fall find v(xdut.xout.vc) at=499n
  meas tran vbq_final avg v(xdut.vbq) from=2.6u to=3u
  meas tran vbp_final avg v(xdut.xout.vbp) from=2.6u to=3u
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

  * read the output offset
  let output_offset = v(vout) - v(vref)
  meas tran offset avg output_offset from=2.6u to=3u
  let offset_code = offset*1e3
  echo "code $code offset $&offset_code mV"
  if $code eq 8
    let offset_mv = offset_code
  end
end
echo "vbq_err_mv = $&vbq_worst"
echo "qfg_err_mv = $&qfg_worst"
echo "vc_err_mv = $&vc_worst"
echo "offset_mv = $&offset_mv"
.endc
.end
