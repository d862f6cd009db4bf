EmergePVTMonitor force mode with 1 uA, then the hold-off and one normal frame

.include $ROOT/ip/pvtmon.spice
.include $ROOT/ip/replica.spice
.include $ROOT/benches/harness.inc

.param fclk=100e6
.param vref_v=0.6
.param i_force=1u
.param t_start=100n t_mode=6.6u
.param t_start2={t_mode + 9.98u}
.param t_read={t_start2 + 20.2u}
.param t_stop={t_read + 450n}
.csparam t_start={t_start}
.csparam t_mode={t_mode}
.csparam t_start2={t_start2}
.csparam t_read={t_read}
.csparam t_stop={t_stop}
.csparam vdd_v={vdd}
.csparam vref_v={vref_v}
.csparam fclk={fclk}
.csparam i_force={i_force}

* Operating-point guesses of this corner, since Newton does not converge from zero
* Pick them by the kit's process parameter, since .if cannot read the temperature
.if (sg13g2_lv_nmos_ctl < 1.0)
.include $ROOT/benches/nodeset/force_ss_cold.nodeset
.elseif (sg13g2_lv_nmos_ctl > 1.3)
.include $ROOT/benches/nodeset/force_ff_hot.nodeset
.else
.include $ROOT/benches/nodeset/force_tt.nodeset
.endif

* A reltol of 1e-3 took 70 % of the time of 1e-4 on the frame at tt and moved the N crossing
* by 0.03 ns of 1.25 us (doc/notes/ci-run-time.md).
.options method=gear reltol=1e-3

* Supplies and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 0.5
Vddd vddd 0 {vdd}
Vref vref_src 0 {vref_v}
Rref vref_src vref 1k
Cref vref 0 10p

* Clock and reset
Vclk clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n {1/fclk})
* The clock feeds only the sequencer's bridge, so its node has no load capacitor. A 20 fF
* load behind the 50 Ohm made a 1 ps node that slowed each frame by a factor of 2.4.
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
Rrst rst_src rst_n 50

* Start the force conversion, then a normal frame whose start pulse spans the end of the hold-off
Vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+0.1n} {vdd} {t_start+50n} {vdd} {t_start+50.1n} 0
+ {t_start2} 0 {t_start2+0.1n} {vdd} {t_start2+50n} {vdd} {t_start2+50.1n} 0)
Rstart start_src start 50

* Force mode from the start, normal mode from t_mode
Vmode0 mode0_src 0 pwl(0 {vdd} {t_mode} {vdd} {t_mode+0.1n} 0)
Rmode0 mode0_src mode0 50
Vlow low_src 0 0
Rmode1 low_src mode1 50
* read_sel 3 adds no channel to the forced current
Vhigh high_src 0 {vdd}
Rrsel1 high_src read_sel1 50
Rrsel0 high_src read_sel0 50

* Show code_f until the read, then step through code_n, code_p, code_t and code_f
Vcsel1 csel1_src 0 pwl(0 {vdd} {t_read} {vdd} {t_read+0.1n} 0 {t_read+200n} 0 {t_read+200.1n} {vdd})
Rcsel1 csel1_src code_sel1 50
Vcsel0 csel0_src 0 pwl(0 {vdd} {t_read} {vdd} {t_read+0.1n} 0 {t_read+100n} 0 {t_read+100.1n} {vdd}
+ {t_read+200n} {vdd} {t_read+200.1n} 0 {t_read+300n} 0 {t_read+300.1n} {vdd})
Rcsel0 csel0_src code_sel0 50

* Tester current sink on a 50 pF pin, turned off as the mode returns to normal
* Clamped near -0.8 V like a real source's compliance limit
Cpin atest 0 50p
Iforce atest 0 pwl(0 {i_force} {t_mode} {i_force} {t_mode+10n} 0)
Vclamp clamp 0 -0.2
Dclamp clamp atest tester_clamp
.model tester_clamp d(is=1e-14 n=1)

* Channel under test
Xdut vdd 0 vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp pvtmon
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pvtmon_cosim.vvp"] delay=10p

* Start from the settled force-mode state, since the bridges read low during the operating point
.ic v(b_sel_n)=0 v(b_sel_p)=0 v(b_sel_t)=0 v(b_ramp_rst)={vdd} v(b_az)={vdd} v(b_tb_force)={vdd} v(b_tb_read)=0

.control
set noaskquit
save busy valid az sel_t c7 c6 c5 c4 c3 c2 c1 c0 vcap#branch
save @n.xdut.xrep.xmsn1.nsg13_lv_nmos[ids] @n.xdut.xrep.xmsp1.nsg13_lv_nmos[ids] @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids]
tran 5n $&t_stop
let failed = 0
let half = vdd_v/2

* Force conversion must be over before the mode changes
let t_at = t_mode - 50n
let busy_force = -1
meas tran busy_force FIND v(busy) AT=$&t_at
if busy_force > half
  echo "force_then_normal failed: force conversion still running at the mode change"
  let failed = 1
end

* Read code_f before the mode change
let code = 0
foreach bit 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level FIND v(c$bit) AT=$&t_at
  if level < 0
    let failed = 1
  end
  if level > half
    let code = code + 2^$bit
  end
end
echo "code_f_before = $&code"

* Hold-off from the mode change to the start of the normal frame
let t_busy = -1
meas tran t_busy WHEN v(busy)=$&half RISE=1 TD=$&t_mode
if t_busy < 0
  echo "force_then_normal failed: the normal frame did not start"
  let failed = 1
else
  let hold_us = (t_busy - t_mode)*1e6
  echo "hold_us = $&hold_us"
end

* Sense current of each normal conversion at the end of its settle
* The three steering devices stay schematic after extraction.
let i_steer = @n.xdut.xrep.xmsn1.nsg13_lv_nmos[ids] + @n.xdut.xrep.xmsp1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids]
let i_sense = vector(3)
let slot = 0
foreach name n p t
  let edge = slot + 1
  let t_az = -1
  meas tran t_az WHEN v(az)=$&half FALL=$&edge TD=$&t_start2
  if t_az < 0
    echo "force_then_normal failed: no auto-zero end in conversion $name"
    let failed = 1
  else
    let t_at = t_az - 5n
    let i_at = 0
    meas tran i_at FIND i_steer AT=$&t_at
    if i_at <= 0
      let failed = 1
    end
    let i_sense[slot] = i_at
    let i_ua = i_at*1e6
    echo "i_{$name}_ua = $&i_ua"
  end
  let slot = slot + 1
end

* Ramp capacitance of this corner
let i_cap = 0
meas tran i_cap AVG vcap#branch FROM=1.1u TO=1.9u
if i_cap >= 0
  let failed = 1
end
let c_ramp = -i_cap/0.6e6
let c_ramp_pf = c_ramp*1e12
echo "c_ramp_pf = $&c_ramp_pf"

* Normal frame done by the read time
let valid_end = -1
meas tran valid_end FIND v(valid) AT=$&t_read
if valid_end < 0
  let failed = 1
end
let valid_bit = 0
if valid_end > half
  let valid_bit = 1
end
echo "valid = $&valid_bit"

* Read the codes back one at a time
let codes = vector(4)
let slot = 0
foreach name n p t f
  let t_at = t_read + 50n + slot*100n
  let code = 0
  foreach bit 7 6 5 4 3 2 1 0
    let level = -1
    meas tran level FIND v(c$bit) AT=$&t_at
    if level < 0
      let failed = 1
    end
    if level > half
      let code = code + 2^$bit
    end
  end
  let codes[slot] = code
  echo "code_$name = $&code"
  let slot = slot + 1
end

* Each code against its expected count
if failed = 0
  let unit = c_ramp * vref_v * fclk
  let expected = vector(4)
  let expected[0] = unit / i_sense[0]
  let expected[1] = unit / i_sense[1]
  let expected[2] = unit / i_sense[2]
  let expected[3] = unit / i_force
  let err = 100 * (codes - expected) / expected
  let slot = 0
  foreach name n p t f
    let one = expected[slot]
    echo "{$name}_expected = $&one"
    let one = err[slot]
    echo "err_{$name}_pct = $&one"
    let slot = slot + 1
  end
  let err_max = maximum(abs(err))
  echo "err_max_pct = $&err_max"
end
.endc

.end
