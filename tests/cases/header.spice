* stand-in corner header
.option seed=1
.temp 27
.param vdd=3.3
.param vddo=3.3
