* ascwakedriver trim cycle
.include bench/macro.cir
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* one wake with the input at VREF, so the output settles at mid-rail
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 {vdd/2}

.control
tran 2n 3.1u
let iq = i(vsense_vddo)*1e6
meas tran iq_ua avg iq from=2.6u to=3.1u
.endc
.end
