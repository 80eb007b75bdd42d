* stand-in trim cycle whose supply current rises 4 uA a code
vsupply vddo 0 {vddo}
vsense vddo sense 0
iload sense 0 {29u + 4u*code}
.control
op
let iq = i(vsense) * 1e6
echo "iq_ua = $&iq"
.endc
