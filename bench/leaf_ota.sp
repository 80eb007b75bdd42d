ascwakedriver first stage alone
* the macro's quiescent current at code 8
.param iq = 60u
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* supply
Vvdd vdd 0 {vdd}

* nbias from a diode of the tail unit's geometry at 5 uA, as the bias block sets it
Inbias vdd nbias 5u
Xnbias nbias nbias 0 0 sg13_hv_nmos w=2u l=2u ng=1

* hold v1 at the gate voltage of a copy of M6 at the quiescent current, read through a sense source
Iquiescent gate6 0 {iq}
Xm6 gate6 gate6 vdd vdd sg13_hv_pmos w=60u l=1u ng=6
Ehold v1_hold 0 gate6 0 1
Vsense v1_hold v1 0

* inputs at mid-rail, inp stepped against inn
Vinn inn 0 {vdd/2}
Vdiff inp inn 0
Xota vdd 0 inp inn v1 nbias ascwd_ota

.control
set num_threads=1

* find the input difference at which the stage delivers no current into v1
op
echo "operating point: v1 $&v(v1) V, tail $&v(xota.tail) V, mir $&v(xota.mir) V"
dc vdiff -20m 20m 0.05m
meas dc balance when i(vsense)=0
let offset_mv = balance*1000
echo "offset_mv = $&offset_mv"
.endc
.end
