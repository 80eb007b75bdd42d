* stand-in trim cycle that prints no current
vsupply vddo 0 {vddo}
vsense vddo sense 0
iload sense 0 {29u + 4u*code}
.control
op
.endc
