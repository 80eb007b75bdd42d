ascwakedriver step settling
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* wake at 0.1 us, output steps down at 3.1 us and up at 5.1 us
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 pwl(0 {vdd/2-0.2625} 3.1u {vdd/2-0.2625} 3.101u {vdd/2+0.2625} 5.1u {vdd/2+0.2625} 5.101u {vdd/2-0.2625})

.control
* run one duty cycle at each end of the code range
alterparam code = 0
reset
tran 1n 7.1u 2u
write step_code0.raw v(vin_drive) v(vout)

alterparam code = 15
reset
tran 1n 7.1u 2u
write step_code15.raw v(vin_drive) v(vout)
.endc
.end
