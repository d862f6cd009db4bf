PTAT core with its loop op-amp, chop lines running
.include $ROOT/ip/ptat_core.spice
.include $ROOT/ip/opamp_ptat.spice

.param period=160n edge=100p tsettle=8u periods=25
.param tstop={tsettle + periods * period + 10n}
Vdd vdd 0 {vdd}
.csparam vdd_v={vdd}
.csparam tsettle={tsettle}
.csparam period={period}
.csparam periods={periods}

* Wire the core and its amplifier as in the mismatch bench
Xcore va vb vg isense sel_t ibo1 ibo2 ibc ibm ibr vgc vgc chop0 chop1 vdd 0 ptat_core
Xop1 vb va vg ibo1 chop0 vdd 0 opamp_ptat
Xload2 ibo2 ibo2 n2 0 sg13_lv_nmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u
Xload2b n2 ibo2 0 0 sg13_lv_nmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xloadc ibc ibc 0 0 sg13_lv_nmos w=2u l=8u ad=0.6p as=0.6p pd=4.6u ps=4.6u
Xloadr ibr ibr nr 0 sg13_lv_nmos w=4u l=2u ad=1.2p as=1.2p pd=8.6u ps=8.6u
Xloadrr nr 0 0 rppd w=0.5u l=200u b=0
Xloadm ibm ibm vdd vdd sg13_lv_pmos w=1u l=4u ad=0.3p as=0.3p pd=2.6u ps=2.6u
Vsense sense_in isense 0
Xloadi sense_in sense_in vdd vdd sg13_lv_pmos w=16u l=4u ad=4.8p as=4.8p pd=32.6u ps=32.6u
Rsel vdd sel_t 10k

* Drive the Gray chop lines through kit buffers
* State (chop1, chop0) runs 00, 01, 11, 10, 40 ns each, from t = 0.  The DC values give the
* static states of the operating points.
Vchop0 chop0_in 0 dc 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Vchop1 chop1_in 0 dc 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Rchop0 chop0_in chop0_a 1k
Rchop1 chop1_in chop1_a 1k
Xbuf0 chop0 chop0_a vdd 0 sg13g2_buf_1
Xbuf1 chop1 chop1_a vdd 0 sg13g2_buf_1
Cchop0 chop0 0 5f
Cchop1 chop1 0 5f

.nodeset v(xcore.vcp)={vdd-0.72} v(xcore.pl)={vdd-0.27} v(xcore.vcn)=0.57 v(xcore.nl)=0.27
.nodeset v(xcore.nf)=0.44 v(xcore.x)={vdd}

.options method=gear reltol=1e-5 abstol=1e-13 itl1=1000 rshunt=1e13

.control
save vg i(vsense) chop0 chop1

* Settle each static state
* The operating points are taken through a transient from the node sets, as in the
* mismatch bench.
* Ramp the supply over 10 us inside each transient operating point.  With the supply stepped,
* the transient stopped with a timestep too small in the HBTs after small changes to the loop
* op-amp, even where Newton from the same guesses converges.
optran 0 0 0 50n 40u 10u
let levels0 = vector(4) * 0
let levels1 = vector(4) * 0
let levels0[1] = vdd_v
let levels0[2] = vdd_v
let levels1[2] = vdd_v
let levels1[3] = vdd_v
let isink_static = vector(4)
set ctrl = $curplot
foreach n 1 2 3 4
  let index = $n - 1
  let level0 = levels0[index]
  let level1 = levels1[index]
  alter vchop0 dc = $&level0
  alter vchop1 dc = $&level1
  op
  let isink = abs(i(vsense)) * 1e6
  let {$ctrl}.isink_static[{$&index}] = isink
  setplot $ctrl
end
alter vchop0 dc = 0
alter vchop1 dc = 0
let i_static_mean_ua = mean(isink_static)
echo "i_sink_static_mean_ua = $&i_static_mean_ua"

* Run the chop lines from the settled state 00
let tmax = period / 400
let t1 = tsettle
let t2 = tsettle + periods * period
let tend = t2 + 5n
tran 0.2n $&tend 0 $&tmax
let isink_t = abs(i(vsense)) * 1e6
let mean_ua = 0
let pp_ua = -1
let vg_pp = -1
meas tran mean_ua avg isink_t from=$&t1 to=$&t2
meas tran pp_ua pp isink_t from=$&t1 to=$&t2
meas tran vg_pp pp v(vg) from=$&t1 to=$&t2

* Print the period average against the static mean
if pp_ua < 0 | vg_pp < 0
  echo "measure_fail = 1"
else
  let error_pct = abs(mean_ua / i_static_mean_ua - 1) * 100
  let vg_pp_mv = vg_pp * 1e3
  echo "i_sink_chop_ua = $&mean_ua"
  echo "chop_error_pct = $&error_pct"
  echo "i_sink_ripple_pp_ua = $&pp_ua"
  echo "vg_ripple_pp_mv = $&vg_pp_mv"
end
.endc
.end
