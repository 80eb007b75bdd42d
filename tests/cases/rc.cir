* rc low-pass for the raw file reader
vin in 0 dc 0 ac 1 pwl(0 0 100n 0 101n 1)
rseries in out 1k
cshunt out 0 1n
rload out 0 1k
.control
set num_threads=1
tran 50n 2u 0 50n
write rc_tran.raw v(in) v(out)
ac dec 5 1k 10meg
write rc_ac.raw v(out) i(vin)
dc vin 0 1 0.25
write rc_dc.raw v(in) v(out)
set filetype=ascii
setplot tran1
write rc_tran_ascii.raw v(in) v(out)
setplot ac1
write rc_ac_ascii.raw v(out) i(vin)
.endc
.end
