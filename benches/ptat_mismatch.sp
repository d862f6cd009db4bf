PTAT core and its loop op-amp over mismatch
.include $ROOT/ip/ptat_core.spice
.include $ROOT/ip/opamp_ptat.spice

Vdd vdd 0 {vdd}

* Wire the core and its amplifier as in the channel
Xcore va vb vg isense sel_t ibo1 ibo2 ibc ibm ibr vgc vgc chop0 chop1 vdd 0 ptat_core
Xop1 vb va vg ibo1 chop0 vdd 0 opamp_ptat

* Load the bias outputs as in the start-up bench
Xload2 ibo2 ibo2 n2 0 sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
Xload2b n2 ibo2 0 0 sg13_lv_nmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xloadc ibc ibc 0 0 sg13_lv_nmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xloadr ibr ibr nr 0 sg13_lv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xloadrr nr 0 0 rppd w=0.5u l=200u b=0
Xloadm ibm ibm vdd vdd sg13_lv_pmos w=1u l=4u ad=0.3p as=0.3p pd=2.6u ps=2.6u

* Hold isense with a PMOS diode and select the temperature channel
Vsense sense_in isense 0
Xloadi sense_in sense_in vdd vdd sg13_lv_pmos w=16u l=4u ad=4.8p as=4.8p pd=32.6u ps=32.6u
Rsel vdd sel_t 10k

* Steer the operating point to the running state
.nodeset v(xcore.vcp)={vdd-0.72} v(xcore.pl)={vdd-0.27} v(xcore.vcn)=0.57 v(xcore.nl)=0.27
.nodeset v(xcore.nf)=0.44 v(xcore.x)={vdd}

.options method=gear reltol=1e-4 itl1=1000 rshunt=1e13

.control
save all @n.xcore.xmpac.nsg13_lv_pmos[ids]

* Settle at 27 C
* Each operating point is taken through a transient from the node sets, because Newton
* iteration alone does not always find the running state.
optran 0 0 0 50n 40u 0
option temp=27
op
let icore = abs(@n.xcore.xmpac.nsg13_lv_pmos[ids]) * 1e6
let isink = abs(i(vsense)) * 1e6
let offset = (v(va) - v(vb)) * 1e3
set icore_27 = "$&icore"
set isink_27 = "$&isink"
set offset_27 = "$&offset"

* Settle at 100 C
option temp=100
op
let icore = abs(@n.xcore.xmpac.nsg13_lv_pmos[ids]) * 1e6
let isink = abs(i(vsense)) * 1e6
let offset = (v(va) - v(vb)) * 1e3
set icore_100 = "$&icore"
set isink_100 = "$&isink"
set offset_100 = "$&offset"

* Print the currents, their ratios and the input offset
let icore_27_ua = $icore_27
let icore_100_ua = $icore_100
let isink_27_ua = $isink_27
let isink_100_ua = $isink_100
let ratio_core = icore_100_ua / icore_27_ua
let ratio_sink = isink_100_ua / isink_27_ua
let offset_27_mv = $offset_27
let offset_100_mv = $offset_100
echo "i_core_27_ua = $&icore_27_ua"
echo "i_core_100_ua = $&icore_100_ua"
echo "ratio_core = $&ratio_core"
echo "i_sink_27_ua = $&isink_27_ua"
echo "i_sink_100_ua = $&isink_100_ua"
echo "ratio_sink = $&ratio_sink"
echo "offset_27_mv = $&offset_27_mv"
echo "offset_100_mv = $&offset_100_mv"
.endc
.end
