PTAT core and its loop op-amp over mismatch
.include $ROOT/ip/ptat_core.spice
.include $ROOT/ip/opamp_ptat.spice

Vdd vdd 0 {vdd}
.csparam vdd_v={vdd}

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

* Hold the chop lines in one static state at a time
Vchop0 chop0_src 0 0
Rchop0 chop0_src chop0 1k
Vchop1 chop1_src 0 0
Rchop1 chop1_src chop1 1k

* Steer the operating point to the running state
.nodeset v(xcore.vcp)={vdd-0.72} v(xcore.pl)={vdd-0.27} v(xcore.vcn)=0.57 v(xcore.nl)=0.27
.nodeset v(xcore.nf)=0.44 v(xcore.x)={vdd}

.options method=gear reltol=1e-4 itl1=1000 rshunt=1e13

.control
save all @n.xcore.xmpac.nsg13_lv_pmos[ids]

* Settle each static chop state at 27 C and 100 C
* Each operating point is taken through a transient from the node sets, because Newton
* iteration alone does not always find the running state.  The states run in Gray order.
optran 0 0 0 10n 40u 0
set states = ( state00 state01 state11 state10 )
let levels0 = vector(4) * 0
let levels1 = vector(4) * 0
let levels0[1] = vdd_v
let levels0[2] = vdd_v
let levels1[2] = vdd_v
let levels1[3] = vdd_v
let icore_27 = vector(4)
let icore_100 = vector(4)
let isink_27 = vector(4)
let isink_100 = vector(4)
let offset_27 = vector(4)
let offset_100 = vector(4)
set ctrl = $curplot
foreach n 1 2 3 4
  let index = $n - 1
  let level0 = levels0[index]
  let level1 = levels1[index]
  alter vchop0 dc = $&level0
  alter vchop1 dc = $&level1
  foreach temperature 27 100
    option temp=$temperature
    op
    let icore = abs(@n.xcore.xmpac.nsg13_lv_pmos[ids]) * 1e6
    let isink = abs(i(vsense)) * 1e6
    let offset = (v(va) - v(vb)) * 1e3
    let {$ctrl}.icore_{$temperature}[{$&index}] = icore
    let {$ctrl}.isink_{$temperature}[{$&index}] = isink
    let {$ctrl}.offset_{$temperature}[{$&index}] = offset
    setplot $ctrl
  end
end

* Print each state
foreach n 1 2 3 4
  let index = $n - 1
  set state = $states[$n]
  let a = icore_27[index]
  let b = icore_100[index]
  let c = isink_27[index]
  let d = isink_100[index]
  let e = offset_27[index]
  let ratio_s = d / c
  echo "i_core_27_ua_$state = $&a"
  echo "i_core_100_ua_$state = $&b"
  echo "i_sink_27_ua_$state = $&c"
  echo "i_sink_100_ua_$state = $&d"
  echo "ratio_sink_$state = $&ratio_s"
  echo "offset_27_mv_$state = $&e"
end

* Print the means over the four states, and the ratios of the mean currents
let icore_27_ua = mean(icore_27)
let icore_100_ua = mean(icore_100)
let isink_27_ua = mean(isink_27)
let isink_100_ua = mean(isink_100)
let ratio_core = icore_100_ua / icore_27_ua
let ratio_sink = isink_100_ua / isink_27_ua
let offset_27_mv = mean(offset_27)
let offset_100_mv = mean(offset_100)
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
