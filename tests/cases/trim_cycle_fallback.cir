* stand-in trim cycle whose log shows the transient operating-point fallback
vsupply vddo 0 {vddo}
vsense vddo sense 0
iload sense 0 {29u + 4u*code}
.control
op
echo "Note: Transient op started"
let iq = i(vsense) * 1e6
echo "iq_ua = $&iq"
.endc
