ascwakedriver bias block alone
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* supply and enable
Vvdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ven_n en_n_src 0 0
Ren en_src en 100
Ren_n en_n_src en_n 100

* reference current as the macro's fixture feeds it
Iibias vdd ibias 10u
Ribias vdd ibias 10meg

Xbias vdd 0 ibias en en_n nbias pbias pcas ascwd_bias

* one DAC unit into a copy of the replica diode, which carries the code 8 current
Xunit_mirror unit pbias vdd vdd sg13_hv_pmos w=1u l=4u ng=1
Xunit_cascode unit_drain pcas unit vdd sg13_hv_pmos w=1u l=1u ng=1
Vsense unit_drain diode 0
Idiode vdd diode 7.5u
Xdiode diode diode 0 0 sg13_hv_nmos w=6u l=1u ng=1

.control
set num_threads=1
save v(nbias) v(pbias) v(pcas) v(diode) i(vsense)

* read the unit current at the operating point
op
let unit_ua = i(vsense)*1e6
echo "nbias $&v(nbias) V, pbias $&v(pbias) V, pcas $&v(pcas) V, diode $&v(diode) V"
echo "unit_ua = $&unit_ua"
.endc
.end
