ascwakedriver enable network alone
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* supplies and controls, a wake pulse with EN and a power down at 1.5 us
Vvdd vdd 0 {vdd}
Ven en_in 0 pwl(0 0 100n 0 101n {vdd} 1.5u {vdd} 1.501u 0)
Vwake wake 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vb0 b0 0 {vdd}
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vb3 b3 0 0

* cell with the macro's loads on its outputs
Xdut vdd 0 en_in wake b0 b1 b2 b3 en en_n rst rst_n bit_n0 bit_n1 bit_n2 bit_n3 ascwd_enable
Cen en 0 50f
Cen_n en_n 0 50f
Crst rst 0 50f
Crst_n rst_n 0 50f
Cbit0 bit_n0 0 30f
Cbit1 bit_n1 0 30f
Cbit2 bit_n2 0 30f
Cbit3 bit_n3 0 30f

.control
set num_threads=1
tran 0.1n 1.6u

* time rst ahead of en at the fall of en_in
let half = v(vdd)[0]/2
meas tran rst_rise when v(rst)=half rise=1 td=1.4u
meas tran en_fall when v(en)=half fall=1 td=1.4u
let rst_lead_ns = (en_fall - rst_rise)*1e9
let en_delay_ns = (en_fall - 1.5005e-6)*1e9
echo "en falls $&en_delay_ns ns after en_in"
echo "rst_lead_ns = $&rst_lead_ns"
.endc
.end
