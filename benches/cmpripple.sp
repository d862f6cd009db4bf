Comparator crossing shift under supply ripple
.include $ROOT/ip/comparator.spice
.include $ROOT/ip/ramp.spice

.options method=gear reltol=1e-4
.param slope=0.93e6 ripple=0 phase=0
.param f_ripple=25.3e6 v_ripple=30m t_edge=200p
.param t_az=1u t_gap=40n c_nom=3p
.param t_release={t_az + t_gap + phase/(16*f_ripple)}
.csparam vdd_v={vdd}
.csparam f_ripple={f_ripple}
.csparam t_az={t_az}
.csparam t_gap={t_gap}

* Supply with the square wave, az falls in the middle of its high half
.param t_ripple={t_az - 0.25/f_ripple - 20/f_ripple}
Vdd vdd_dc 0 {vdd}
Vripple vdd vdd_dc pulse({-ripple*v_ripple/2} {ripple*v_ripple/2} {t_ripple} {t_edge} {t_edge} {0.5/f_ripple - t_edge} {1/f_ripple})

* Reference as the channel sees it
Vrefs vrefs 0 0.6
Rref vrefs vref 1k
Cref vref 0 10p

* Controls, az then the ramp reset with real edges
Vaz azs 0 pwl(0 {vdd} {t_az} {vdd} {t_az + 100p} 0)
Raz azs az 2k
Vrst rsts 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 100p} 0)
Rrst rsts rst 2k

* Ramp of the channel charged at an ideal slope
Iramp 0 ramp {slope*c_nom}
Xramp ramp rst 0 ramp

* Comparator with its PTAT bias
Ibias vdd ibias 1u
Xcmp ramp vref az out ibias vdd 0 comparator

* Load of one kit inverter input
XLN lo out 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XLP lo out vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

.control
set noaskquit
save v(ramp) v(out)
echo "cmpripple: 30 mV pp at 25.3 MHz on the comparator supply, 16 crossing phases"

* Keep results in variables, since every run makes a new plot
let value = vdd_v/2
set half = "$&value"
let value = 1/f_ripple
set period = "$&value"
let value = t_az + t_gap
set t_first = "$&value"
set failed = 0
set worst_ns = 0
set worst_mv = 0

foreach rate 0.93e6 0.24e6
  alterparam slope = $rate

  * Run the clean crossing and measure the slope at the ramp node
  alterparam ripple = 0
  alterparam phase = 0
  let value = $t_first + 0.7/$rate + 150n
  set t_stop = "$&value"
  reset
  tran 0.1n $t_stop 0 0.5n
  let t_out = -1
  let t_low = -1
  let t_high = -1
  meas tran t_out when v(out)=$half rise=1 from=$t_first
  meas tran t_low when v(ramp)=0.5 rise=1
  meas tran t_high when v(ramp)=0.6 rise=1
  if t_out < 0 | t_low < 0 | t_high < 0
    echo "cmpripple: no clean crossing at $rate V/s"
    set failed = 1
  end
  let slope_mv_ns = 0.1/(t_high - t_low)*1e-6
  let delay_ns = (t_out - t_high)*1e9
  let clean = t_out - $t_first
  set clean = "$&clean"
  set slope_mv_ns = "$&slope_mv_ns"
  echo "slope_mv_ns = $&slope_mv_ns"
  echo "delay_ns = $&delay_ns"

  * Move the ramp release over one ripple period, az sampled at the same phase
  set rate_worst_ns = 0
  foreach ph 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    alterparam ripple = 1
    alterparam phase = $ph
    let value = $t_first + $ph*$period/16
    set t_release = "$&value"
    let value = $t_release + 0.7/$rate + 150n
    set t_stop = "$&value"
    reset
    tran 0.1n $t_stop 0 0.5n
    let t_out = -1
    meas tran t_out when v(out)=$half rise=1 from=$t_release
    if t_out < 0
      echo "cmpripple: no crossing at $rate V/s, phase $ph"
      set failed = 1
    end
    let shift_ns = (t_out - $t_release - $clean)*1e9
    echo "shift_ns_p{$ph} = $&shift_ns"
    let worst = $rate_worst_ns
    if abs(shift_ns) > worst
      let worst = abs(shift_ns)
    end
    set rate_worst_ns = "$&worst"
  end

  * Refer the worst shift to the input
  let rate_worst_mv = $rate_worst_ns*$slope_mv_ns
  echo "shift_max_ns = $rate_worst_ns"
  echo "shift_max_mv = $&rate_worst_mv"
  let worst = $worst_ns
  if $rate_worst_ns > worst
    let worst = $rate_worst_ns
  end
  set worst_ns = "$&worst"
  let worst = $worst_mv
  if rate_worst_mv > worst
    let worst = rate_worst_mv
  end
  set worst_mv = "$&worst"
end

if $failed = 0
  echo "cmp_shift_max_ns = $worst_ns"
  echo "cmp_shift_max_mv = $worst_mv"
end
.endc

.end
