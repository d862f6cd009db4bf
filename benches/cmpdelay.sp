Comparator delay and offset after auto-zero
.include $ROOT/ip/comparator.spice

.options method=gear reltol=1e-4
.param tazf=4u tstart=4.05u
.param sfast=0.93e6 sslow=0.24e6 sfine=0.005e6

* Supplies and reference
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
Vrefs vrefs 0 0.6
Rref vrefs vref 10k
Cref vref 0 1p

* Start in auto-zero, as the idle sequencer does, and release after 4 us
* Out of auto-zero both stores float, so the operating point has no unique solution there.
Vaz azs 0 pwl(0 {vdd} {tazf} {vdd} {tazf+100p} 0)
Raz azs az 2k

* Input slopes from 0 V after release
Vf inf 0 pwl(0 0 {tstart} 0 {tstart+1.3u} {1.3u*sfast})
Vs ins 0 pwl(0 0 {tstart} 0 {tstart+3.0u} {3.0u*sslow})
Vr inr 0 pwl(0 0 {tstart} 0 {tstart+600n} 0.59 {tstart+600n+4u} {0.59+4u*sfine})
Rf inf rampf 1k
Rs ins ramps 1k
Rr inr rampr 1k

* Comparators, the slow one on its own supply
Ibf vdd ibf 1u
Ibs vdds ibs 1u
Ibr vdd ibr 1u
Xf rampf vref az outf ibf vdd 0 comparator
Xs ramps vref az outs ibs vdds 0 comparator
Xr rampr vref az outr ibr vdd 0 comparator

* Load of one kit inverter input each
XLFN lf outf 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XLFP lf outf vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XLSN ls outs 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XLSP ls outs vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
XLRN lr outr 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XLRP lr outr vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

.control
save v(vdd) v(rampf) v(ramps) v(rampr) v(vref) v(outf) v(outs) v(outr) i(vdds)
echo "cmpdelay: auto-zero 4 us, then slopes of 0.93, 0.24 and 0.005 mV/ns"
tran 0.2n 7.2u 0 1n

* Set sentinels, because a failed measure keeps its old value
let tinf = -1
let toutf = -1
let tins = -1
let touts = -1
let ttrip = -1
let vtripin = -1
let vrefat = -1
let iaz = 1
let iconv = 1

* Measure crossings against half the supply
meas tran vddv find v(vdd) at=1n
let half = vddv/2
meas tran tinf when v(rampf)=0.6 rise=1
meas tran toutf when v(outf)=$&half rise=1 from=4.1u
meas tran tins when v(ramps)=0.6 rise=1
meas tran touts when v(outs)=$&half rise=1 from=4.1u
meas tran ttrip when v(outr)=$&half rise=1 from=4.1u
if ttrip > 0
  meas tran vtripin find v(rampr) at=$&ttrip
  meas tran vrefat find v(vref) at=$&ttrip
end

* Average the supply current of one comparator
meas tran iaz avg i(vdds) from=0.5u to=4u
meas tran iconv avg i(vdds) from=0 to=6.6u

* Print figures
if toutf > 0 & tinf > 0
  let delay_fast_ns = (toutf - tinf)*1e9
  echo "delay_fast_ns = $&delay_fast_ns"
else
  echo "cmpdelay: no output edge at 0.93 mV/ns"
end
if touts > 0 & tins > 0
  let delay_slow_ns = (touts - tins)*1e9
  echo "delay_slow_ns = $&delay_slow_ns"
else
  echo "cmpdelay: no output edge at 0.24 mV/ns"
end
if vtripin > 0
  let offset_mv = (vtripin - vrefat)*1e3
  echo "offset_mv = $&offset_mv"
else
  echo "cmpdelay: no output edge at 0.005 mV/ns"
end
if iconv < 0
  let idd_az_ua = -iaz*1e6
  let idd_ua = -iconv*1e6
  echo "idd_az_ua = $&idd_az_ua"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
