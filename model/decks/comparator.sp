Model block runs, comparator delay, ramp charge and noise
.include "{header}"
.include "{netlist}"

* Sparse rather than KLU, which breaks .noise
.options method=gear reltol=1e-4 sparse noinit

* Conversion timing
* Each conversion auto-zeroes for t_az, releases the ramp t_gap after az falls and runs t_post
* past the nominal crossing. The auto-zero settles within 60 ns, so 1 us is ample.
.param t_az=1u t_gap=50n t_post=60n t_reset=10n
.param s1={slope_1}e6 s2={slope_2}e6 s3={slope_3}e6
.param f1={{t_az}} r1={{f1+t_gap}} e1={{r1+0.6/s1+t_post}}
.param f2={{e1+t_reset+t_az}} r2={{f2+t_gap}} e2={{r2+0.6/s2+t_post}}
.param f3={{e2+t_reset+t_az}} r3={{f3+t_gap}} e3={{r3+0.6/s3+t_post}}
.param t_stop={{e3+t_reset}}
.csparam r1={{r1}} r2={{r2}} r3={{r3}}
.csparam e1={{e1}} e2={{e2}} e3={{e3}}
.csparam t_stop={{t_stop}} t_gap={{t_gap}}

* Supply and reference as the channel sees them
Vdd vdd 0 {{vdd}}
Vrefs vrefs 0 0.6
Rref vrefs vref 1k
Cref vref 0 10p

* Auto-zero through the sequencer's buffer
Vaz azs 0 dc {{vdd}} pwl(0 {{vdd}} {{f1}} {{vdd}} {{f1+100p}} 0 {{e1}} 0 {{e1+100p}} {{vdd}}
+ {{f2}} {{vdd}} {{f2+100p}} 0 {{e2}} 0 {{e2+100p}} {{vdd}}
+ {{f3}} {{vdd}} {{f3+100p}} 0 {{e3}} 0 {{e3+100p}} {{vdd}})
Raz azs az 2k

* Ramp through 1 kOhm, back at 0 V for each auto-zero
* The 1 kOhm carries exactly the pin current, so its integral is the pin charge.
Vramp ramp_src trip dc 0 ac 1 pwl(0 0 {{r1}} 0 {{e1}} {{s1*(e1-r1)}} {{e1+t_reset}} 0
+ {{r2}} 0 {{e2}} {{s2*(e2-r2)}} {{e2+t_reset}} 0
+ {{r3}} 0 {{e3}} {{s3*(e3-r3)}} {{e3+t_reset}} 0)
Rsrc ramp_src inp 1k

* Comparator with its PTAT bias
Ibias vdd ibias 1u
Xcmp inp vref az out ibias vdd 0 comparator

* Load of one kit inverter input
XLN lo out 0 0 sg13_lv_nmos w=0.74u l=0.13u ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
XLP lo out vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=0.3808p as=0.3808p pd=2.92u ps=2.92u

* Store holds for the trip point, off while hold is 0
* Each store sees 1 TOhm to a loop that cancels the drop of its leakage, up to 50 pA on n2 at
* ff_hot. The loops are far below 1 kHz and noiseless, so the stores float for .noise.
Vhold hold 0 0
Vg2_target g2_target 0 0.6
Vn2_target n2_target 0 0.6
Vout2_target out2_target 0 0.6
Bg2_loop g2_loop 0 v = v(hold)*(v(g2_target) + 1e6*(v(g2_target) - v(xcmp.g2)))
Rg2_slow g2_loop g2_slow 1e9 noisy=0
Cg2_slow g2_slow 0 1
Bg2_hold xcmp.g2 0 i = v(hold)*(v(xcmp.g2) - v(g2_slow))*1e-12
Bn2_loop n2_loop 0 v = v(hold)*(v(n2_target) + 1e6*(v(n2_target) - v(xcmp.n2)))
Rn2_slow n2_loop n2_slow 1e9 noisy=0
Cn2_slow n2_slow 0 1
Bn2_hold xcmp.n2 0 i = v(hold)*(v(xcmp.n2) - v(n2_slow))*1e-12

* Ramp level that holds out2 at its auto-zero level, the trip point
Btrip_loop trip_loop 0 v = v(hold)*(0.6 + v(xcmp.out2) - v(out2_target))
Rtrip_slow trip_loop trip_slow 1e9 noisy=0
Ctrip_slow trip_slow 0 1
Btrip trip 0 v = v(hold)*v(trip_slow)

* Store error as the trip point sees it, weights set from the trip-point shifts
Vg2_weight g2_weight 0 1
Vn2_weight n2_weight 0 0
Bstore_sum store_sum 0 v = v(g2_weight)*v(xcmp.g2) + v(n2_weight)*v(xcmp.n2)

.control
set noaskquit
let vdd_v = {vdd}
let half = vdd_v/2
set slopes = ( {slope_1} {slope_2} {slope_3} )

foreach temp_c {temps}
  * Set the die temperature and the PTAT bias, 1 uA at 27 C
  option temp = $temp_c
  let ibias_a = 1e-6*($temp_c + 273.15)/300.15
  alter ibias dc = $&ibias_a
  alter vhold dc = 0
  alter vaz dc = $&vdd_v

  * Run three conversions
  echo "cmp: $temp_c C, three conversions"
  save v(inp) v(out) i(vramp) v(xcmp.g2) v(xcmp.n2) v(xcmp.out2)
  tran 0.2n $&t_stop 0 2n

  * Measure delay and pin charge of each conversion
  let out2_az = -1
  let t_trip = -1
  let g2_trip = -1
  let n2_trip = -1
  foreach k 1 2 3
    let t_ramp = r$k
    let t_end = e$k
    let t_in = -1
    let t_out = -1
    let q_in = 1
    meas tran t_in when v(inp)=0.6 rise=1 from=$&t_ramp to=$&t_end
    meas tran t_out when v(out)=$&half rise=1 from=$&t_ramp to=$&t_end
    if t_in > 0
      meas tran q_in integ i(vramp) from=$&t_ramp to=$&t_in
    end
    if t_in > 0 & t_out > 0
      let delay_ns = (t_out - t_in)*1e9
      echo "cmp delay_ns $temp_c $slopes[$k] $&delay_ns"
    else
      echo "cmp delay_ns $temp_c $slopes[$k] failed"
    end
    if q_in < 0
      let charge_ff = -q_in/0.6*1e15
      echo "cmp charge_ff $temp_c $slopes[$k] $&charge_ff"
    else
      echo "cmp charge_ff $temp_c $slopes[$k] failed"
    end

    * Take the stores where out2 passes its auto-zero level
    * The ramp couples several mV onto both stores through the pair and the gain stage, so
    * their values just after az falls would not hold the comparator at its trip point.
    if $k = 2
      let t_az_end = t_ramp - t_gap - 1n
      meas tran out2_az find v(xcmp.out2) at=$&t_az_end
      meas tran t_trip when v(xcmp.out2)=$&out2_az fall=1 from=$&t_ramp to=$&t_end
      if t_trip > 0
        meas tran g2_trip find v(xcmp.g2) at=$&t_trip
        meas tran n2_trip find v(xcmp.n2) at=$&t_trip
      end
    end
  end
  delete all
  if t_trip < 0 | g2_trip < 0 | n2_trip < 0
    echo "cmp store_noise_mv $temp_c - failed"
    destroy all
    continue
  end

  * Hold the stores at the trip point
  set g2_hold = "$&g2_trip"
  set n2_hold = "$&n2_trip"
  set out2_hold = "$&out2_az"
  alter vaz dc = 0
  alter vhold dc = 1
  alter vg2_target dc = $g2_hold
  alter vn2_target dc = $n2_hold
  alter vout2_target dc = $out2_hold

  * Find the trip-point shift for 1 mV on each store
  * Each sweep starts at the held trip point, and its second point starts from the first.
  let step = $g2_hold + 1m
  dc vg2_target $g2_hold $&step 1m
  set g2_gain = failed
  if length(v(inp)) = 2
    let inp_trip = v(inp)[0]
    echo "cmp: trip point at $&inp_trip V with held stores"
    let g2_gain = (v(inp)[1] - v(inp)[0])/(v(xcmp.g2)[1] - v(xcmp.g2)[0])
    set g2_gain = "$&g2_gain"
  end
  let step = $n2_hold + 1m
  dc vn2_target $n2_hold $&step 1m
  set n2_gain = failed
  if length(v(inp)) = 2
    let n2_gain = (v(inp)[1] - v(inp)[0])/(v(xcmp.n2)[1] - v(xcmp.n2)[0])
    set n2_gain = "$&n2_gain"
  end
  echo "cmp g2_gain $temp_c - $g2_gain"
  echo "cmp n2_gain $temp_c - $n2_gain"

  * Measure gain and bandwidth from the ramp to out2
  ac dec 10 1k 10G
  let gain_1k = -1
  let bw = -1
  meas ac gain_1k find vm(xcmp.out2) at=1k
  if gain_1k > 0
    let gain_3db = gain_1k/sqrt(2)
    meas ac bw when vm(xcmp.out2)=$&gain_3db fall=1
  end
  set gain_1k = "$&gain_1k"
  if bw > 0
    let bw_mhz = bw/1e6
    echo "cmp compare_bw_mhz $temp_c - $&bw_mhz"
  else
    echo "cmp compare_bw_mhz $temp_c - failed"
  end

  * Refer the noise at out2 to the ramp by the gain at 1 kHz
  let onoise_total = -1
  noise v(xcmp.out2) vramp dec 10 1k 100G
  if onoise_total > 0 & $gain_1k > 0
    let compare_mv = onoise_total/$gain_1k*1e3
    echo "cmp compare_noise_mv $temp_c - $&compare_mv"
  else
    echo "cmp compare_noise_mv $temp_c - failed"
  end

  * Return to auto-zero with the stores free
  alter vhold dc = 0
  alter vaz dc = $&vdd_v
  alter vg2_weight dc = $g2_gain
  alter vn2_weight dc = $n2_gain

  * Measure the ramp pin's capacitance at 1 MHz
  let az_cap_ff = -1
  ac lin 1 1meg 1meg
  if length(frequency) = 1
    let az_cap_ff = -imag(i(vramp))/(2*pi*1e6)*1e15
  end
  if az_cap_ff > 0
    echo "cmp az_cap_ff $temp_c - $&az_cap_ff"
  else
    echo "cmp az_cap_ff $temp_c - failed"
  end

  * Integrate the noise on each store, and on their sum as the trip point sees it
  set probes = ( xcmp.g2 xcmp.n2 store_sum )
  set names = ( g2_noise_mv n2_noise_mv store_noise_mv )
  foreach k 1 2 3
    let onoise_total = -1
    noise v($probes[$k]) vramp dec 10 1 100G
    if onoise_total > 0
      let noise_mv = onoise_total*1e3
      echo "cmp $names[$k] $temp_c - $&noise_mv"
    else
      echo "cmp $names[$k] $temp_c - failed"
    end
  end
  destroy all
end
.endc

.end
