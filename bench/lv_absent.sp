ascwd_lv supply current with VDDL absent and ramping
.include ip/ascwakedriver.spice
.include ip/ascwd_lv.spice
.include bench/lv.cir
.param code = 0
.options method=gear reltol=1e-5 abstol=1e-15 itl1=2000 rshunt=1e12 noopiter

* hold every 1.2 V input low
Ven en_l_src 0 0
Vwake wake_l_src 0 0
Vin vin_drive 0 {vdd/2}

.control
set num_threads=1

* ramp VDD and VDDO over 10 us with VDDL at 0 V
* The DC values go to 0 V as well, because the initial operating point uses them instead of the ramp's start.
let supply = @vvdd[dc]
let supply_o = @vvddo[dc]
let supply_l = @vvddl[dc]
alter @vvdd[dc] = 0
alter @vvddo[dc] = 0
alter @vbench[dc] = 0
alter @vvddl[dc] = 0
alter @vvdd[pwl] = [ 0 0 10u $&supply ]
alter @vvddo[pwl] = [ 0 0 10u $&supply_o ]
alter @vbench[pwl] = [ 0 0 10u $&supply ]

* ramp VDDL up from 30 us to 40 us and down from 60 us to 70 us
alter @vvddl[pwl] = [ 0 0 30u 0 40u $&supply_l 60u $&supply_l 70u 0 ]
tran 10n 80u 0 20n

* average the currents over held windows, in uA
let macro = (i(vsense_vdd) + i(vsense_vddo))*1e6
let core = i(vsense_vddl)*1e6
meas tran absent_ua avg macro from=20u to=30u
meas tran pd_ua avg macro from=50u to=60u
meas tran pd_vddl_ua avg core from=50u to=60u
meas tran removed_ua avg macro from=75u to=80u

* find where the detector switches, so that a detector that never turns on voids the run
let half = supply/2
meas tran ok_on_vddl find v(vddl) when v(xdut.vddl_ok)=$&half rise=1 from=30u
meas tran ok_off_vddl find v(vddl) when v(xdut.vddl_ok)=$&half fall=1 from=40u
let ok_hysteresis_v = ok_on_vddl - ok_off_vddl
echo "ok_hysteresis_v = $&ok_hysteresis_v"

* watch the macro's own enables through both VDDL ramps
meas tran ramp_en_max_v max v(xdut.xmacro.en_i) from=30u to=80u
meas tran ramp_rst_n_max_v max v(xdut.xmacro.rst_n) from=30u to=80u
.endc
.end
