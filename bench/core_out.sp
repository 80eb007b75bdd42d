ascwakedriver output stage alone
.param idac = 8u
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* stage supply, with the DAC current from the bench into vbq
Vvddo vddo 0 {vddo}
Idac vddo vbq {idac}

* class A as in a wake, M6 off, the output held at mid-rail through a sense source
Vrst rst_src 0 {vdd}
Vrst_n rst_n_src 0 0
Ven en_src 0 {vdd}
Ven_n en_n_src 0 0
Rrst rst_src rst 100
Rrst_n rst_n_src rst_n 100
Ren en_src en 100
Ren_n en_n_src en_n 100
Vv1 v1 0 {vddo}
Vout out_src 0 {vdd/2}
Vsense out_src vout 0
Xout vddo 0 v1 vout vbq rst rst_n en en_n ascwd_out

.control
set num_threads=1

* read the output device's current at the DAC currents of codes 0, 8 and 15
let iq_ratio = 0
foreach current 4e-6 8e-6 11.5e-6
  alterparam idac = $current
  reset
  op
  let ratio = i(vsense)/$current
  echo "I_DAC $current A: M7 sinks $&i(vsense) A, ratio $&ratio"
  if $current eq 8e-6
    let iq_ratio = ratio
  end
end
echo "iq_ratio = $&iq_ratio"
.endc
.end
