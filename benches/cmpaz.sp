Comparator auto-zero settling after a conversion
.include $ROOT/ip/comparator.spice
.include $ROOT/ip/ramp.spice

.options method=gear reltol=1e-4
.param i_ramp=2.5u c_max=3.3p t_hold=4u t_gap=40n
.param t_az1=1u
.param t_release={t_az1 + t_gap}
.param t_az2={t_release + 1.15*c_max*0.6/i_ramp + 30n}
.param t_az2_end={t_az2 + t_hold}
.csparam t_release={t_release}
.csparam t_az2={t_az2}
.csparam t_az2_end={t_az2_end}
.csparam t_hold={t_hold}

* Supply and reference as the channel sees them
Vdd vdd 0 {vdd}
Vrefs vrefs 0 0.6
Rref vrefs vref 1k
Cref vref 0 10p

* Controls as the sequencer drives them
* The second hold starts just after the crossing, so both stores start from their conversion values.
Vaz azs 0 pwl(0 {vdd} {t_az1} {vdd} {t_az1 + 100p} 0 {t_az2} 0 {t_az2 + 100p} {vdd} {t_az2_end} {vdd} {t_az2_end + 100p} 0)
Raz azs az 2k
Vrst rsts 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 100p} 0 {t_az2} 0 {t_az2 + 100p} {vdd})
Rrst rsts rst 2k

* Ramp at the highest sense current
Iramp vdd ramp {i_ramp}
Xramp ramp rst 0 ramp

* Comparator with its PTAT bias
Ibias vdd ibias 1u
Xcmp ramp vref az out ibias vdd 0 comparator

* Load of one kit inverter input
XLN lo out 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XLP lo out vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

.control
set noaskquit
save v(ramp) v(out) v(az) v(xcmp.g2) v(xcmp.n2) v(xcmp.out1)
echo "cmpaz: one conversion, then a 4 us hold, stores judged against 0.1 mV"
tran 0.2n $&t_az2_end 0 1n

* Check that the conversion crossed before the second hold
let failed = 0
let t_cross = -1
meas tran vdd_v find v(az) at=1n
let half = vdd_v/2
meas tran t_cross when v(out)=$&half rise=1 from=$&t_release
if t_cross < 0 | t_cross > t_az2
  echo "cmpaz: no crossing before the second hold"
  let failed = 1
end

* Find when each store last leaves its 0.1 mV band
let t_end = t_az2_end - 1n
foreach node g2 n2
  let v_final = 0
  meas tran v_final find v(xcmp.$node) at=$&t_end
  let v_start = 0
  meas tran v_start find v(xcmp.$node) at=$&t_az2
  let outside = (abs(v(xcmp.$node) - v_final) gt 0.1m) * (time ge t_az2) * (time le t_end)
  let t_last = maximum(outside*time)
  if t_last < t_az2
    let t_last = t_az2
  end
  let step_mv = (v_start - v_final)*1e3
  let settle_ns = (t_last - t_az2)*1e9
  echo "{$node}_step_mv = $&step_mv"
  echo "{$node}_settle_ns = $&settle_ns"
  if t_last > t_az2_end - 0.5*t_hold
    echo "cmpaz: $node still moving in the second half of the hold"
    let failed = 1
  end
end

* Compare with the hold
if failed = 0
  let hold_ns = t_hold*1e9
  echo "az_hold_ns = $&hold_ns"
end
.endc

.end
