ascwakedriver supply current
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* wake at 0.1 us, power down at 5 us, output at mid-rail with no load current
Ven en_src 0 pwl(0 0 100n 0 101n {vdd} 5u {vdd} 5.001u 0)
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 {vdd/2}

.control
* run at the top of the code range
alterparam code = 15
reset
tran 2n 10u

* sum both macro supply pins
let supply = (i(vsense_vdd) + i(vsense_vddo))*1e6
meas tran active_ua avg supply from=3.5u to=4.5u
meas tran powerdown_ua avg supply from=9u to=10u

* time rst ahead of the clamps at EN fall
let half = v(vdd)[0]/2
meas tran rst_lead trig v(xdut.rst) val=$&half rise=1 targ v(xdut.en_i) val=$&half fall=1
let rst_lead_ns = rst_lead*1e9
echo "rst_lead_ns = $&rst_lead_ns"

* look for a kick on the held output as the stage shuts down
meas tran vout_held find v(vout) at=4.99u
let kick = abs(v(vout) - vout_held)*1e3
meas tran vout_kick_mv max kick from=5u to=6u

* keep the QFG node from forward-biasing its junctions as the plate is clamped
meas tran qfg_min_v min v(xdut.xout.qfg) from=5u to=6u
.endc
.end
