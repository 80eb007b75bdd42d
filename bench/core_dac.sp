ascwakedriver DAC alone
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* supply and enable
Vvdd vdd 0 {vdd}
Ven_n en_n_src 0 0
Ren_n en_n_src en_n 100

* copy the bias block's reference branch and cascode bias
* The core configuration judges drawn cells alone, so the undrawn bias block can't be instanced here.
Ipbias pbias 0 10u
Xref_mirror ref_mirror pbias vdd vdd sg13_hv_pmos w=20u l=4u ng=20
Xref_cascode pbias pcas ref_mirror vdd sg13_hv_pmos w=20u l=1u ng=20
Ipcas pcas 0 10u
Xpcas_top vdd pcas_top 0 rppd w=0.5u l=24u b=0
Xpcas pcas pcas pcas_top vdd sg13_hv_pmos w=1u l=1u

* bit enables, low for a set bit
Vb0 bit0_src 0 {vdd*(1 - (code - 2*floor(code/2)))}
Vb1 bit1_src 0 {vdd*(1 - (floor(code/2) - 2*floor(code/4)))}
Vb2 bit2_src 0 {vdd*(1 - (floor(code/4) - 2*floor(code/8)))}
Vb3 bit3_src 0 {vdd*(1 - floor(code/8))}
Rb0 bit0_src bit_n0 100
Rb1 bit1_src bit_n1 100
Rb2 bit2_src bit_n2 100
Rb3 bit3_src bit_n3 100

* DAC into a copy of the stage's replica diode, read through a sense source
Xdac vdd 0 vbq pbias pcas en_n bit_n0 bit_n1 bit_n2 bit_n3 ascwd_dac
Vsense vbq diode 0
Xdiode diode diode 0 0 sg13_hv_nmos w=6u l=1u ng=1

.control
set num_threads=1

* step through every code at DC, keeping the smallest step
let min_step_ua = 1e3
let previous = 0
let zero_scale_ua = 0
let current = 0
let index = 0
while index lt 16
  alterparam code = $&index
  reset
  op
  let current = i(vsense)*1e6
  echo "code $&index $&current uA at vbq $&v(vbq) V"
  if index eq 0
    let zero_scale_ua = current
  else
    if current - previous lt min_step_ua
      let min_step_ua = current - previous
    end
  end
  let previous = current
  let index = index + 1
end
echo "min_step_ua = $&min_step_ua"
echo "zero_scale_ua = $&zero_scale_ua"
echo "full_scale_ua = $&current"
.endc
.end
