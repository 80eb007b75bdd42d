ascwakedriver output noise
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
* Keep KLU off. The noise figures were checked with Sparse 1.3 alone.
.options itl1=2000 rshunt=1e12 noopiter sparse

* enabled and woken, input at VREF
Ven en_src 0 {vdd}
Vwake wake_src 0 0
Vin vin_drive 0 dc {vdd/2} ac 1

* hold the wake latch and the QFG node at DC only
* The latch is bistable and the QFG node has no DC path but leakage, so the operating point would
* otherwise land anywhere. Inductors of 1e12 H are shorts at DC and open at every analysed frequency.
Vlatch latch_state 0 {vdd}
Lhold_latch xdut.xenable.latch latch_state 1e12
Lhold_qfg xdut.xout.qfg xdut.vbq 1e12

.control
set num_threads=1

noise v(vout) vin dec 20 1k 10meg 1

* integrate the output noise over the band
setplot noise2
let onoise_uv = onoise_total*1e6
echo "onoise_uv = $&onoise_uv"

* read the output density at 100 kHz, point 40 at 20 points a decade from 1 kHz
setplot noise1
let density_hz = frequency[40]
let density_nv = onoise_spectrum[40]*1e9
echo "density_hz = $&density_hz"
echo "density_nv = $&density_nv"

* keep every contribution for ascwd.noiseshare, which weighs the feedback network against the whole
write noise.raw
.endc
.end
