ascwakedriver distortion
.include ip/ascwakedriver.spice
.include bench/macro.cir
.param code = 8
.options method=gear reltol=1e-4 itl1=2000 rshunt=1e12 noopiter

* wake, then 2 Vpp at the output at 10 kHz from 1 us for three periods
Ven en_src 0 pwl(0 0 100n 0 101n {vdd})
Vwake wake_src 0 pwl(0 0 100n 0 101n {vdd} 500n {vdd} 501n 0)
Vin vin_drive 0 sin({vdd/2} 1.05 10k 1u)

.control
* keep only the last two periods, on an even time grid
* The record spans exactly two periods less one grid step, so the means below see no leakage of the
* output's DC level. The 2 ns step also carries the wake through ss_cold, where a 20 ns step stalls.
tran 2n 300.998u 101u 20n
linearize v(vout)

* correlate with each harmonic of 10 kHz over the whole record
let phase = 2*pi*10e3*time
let harmonics = 0
let order = 1
while order le 9
  let in_phase = mean(v(vout)*cos(order*phase))
  let quadrature = mean(v(vout)*sin(order*phase))
  let amplitude = 2*sqrt(in_phase^2 + quadrature^2)
  if order eq 1
    let fundamental = amplitude
  else
    let harmonics = harmonics + amplitude^2
  end
  let order = order + 1
end
let thd_db = 20*log10(sqrt(harmonics)/fundamental)
echo "fundamental_v = $&fundamental"
echo "thd_db = $&thd_db"
.endc
.end
