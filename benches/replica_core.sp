replica_core: N and P replica currents of the drawn replica core
.include $ROOT/ip/replica.spice

* Supply and bias
* gp sits one reference below VDD, as gatebias holds it. ibr is the PTAT unit current
* of the corner, and isense is held at the mirror input level of the corner.
VDD vdd 0 {vdd}
VREF vref 0 0.6
VGP gp 0 {vdd - 0.6}
IBR vdd ibr {ibr}
VSN sel_n 0 {vdd}
VSP sel_p 0 0
VSENSE vsense 0 {visense}
VMEAS vsense isense 0
Xrep isense vref gp sel_n sel_p ibr vdd 0 replica

.control
* Read the NMOS replica
op
let i_n_ua = vmeas#branch * 1e6
let ibr_v = v(ibr)
echo "i_n_ua = $&i_n_ua"
echo "ibr_v = $&ibr_v"

* Read the PMOS replica
alter VSN dc = 0
alter VSP dc = {vdd}
op
let i_p_ua = vmeas#branch * 1e6
echo "i_p_ua = $&i_p_ua"

* Report both under one name, so that one row holds each of them
echo "i_replica_ua = $&op1.i_n_ua"
echo "i_replica_ua = $&i_p_ua"
.endc
.end
