* stand-in corner header for the trim yield test
.param vdd=3.3
.param vddo=3.3
