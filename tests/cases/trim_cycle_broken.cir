* stand-in trim cycle with an undefined parameter
vsupply vddo 0 {vddo}
vsense vddo sense 0
iload sense 0 {29u + 4u*trim_step}
.control
op
let iq = i(vsense) * 1e6
echo "iq_ua = $&iq"
.endc
