* inverting rc stand-in for the step bench
vdrive vin_drive 0 pwl(0 1.0 1u 1.0 1.001u 1.5 3u 1.5 3.001u 1.0)
einv mid 0 vin_drive 0 -1
* the resistance doubles while the input is high, so the two edges settle differently
bload mid vout i = (v(mid) - v(vout)) / (v(vin_drive) > 1.25 ? 2k : 1k)
cload vout 0 100p
.control
set num_threads=1
tran 10n 4.5u 0 20n
write step.raw v(vin_drive) v(vout)
.endc
.end
