* ascwakedriver feedback network
.subckt ascwd_fb vin vn vout vss

* input and feedback resistors
* rppd, 1 um wide for about 0.1% matching, 77 squares for 20 kohm
XRin vin vn vss rppd w=1u l=76.5u b=0
XRf vn vout vss rppd w=1u l=76.5u b=0
.ends ascwd_fb
