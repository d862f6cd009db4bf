EmergePVTMonitor force mode with 1 uA through the test pin

.include $ROOT/ip/pvtmon.spice
.include $ROOT/ip/replica.spice
.include $ROOT/benches/harness.inc

.param fclk=100e6
.param i_force=1u
.param t_start=100n t_read=6.6u
.csparam t_read={t_read}
.csparam vdd_v={vdd}
.csparam i_force={i_force}

* Operating-point guesses of this corner, since Newton does not converge from zero
* Pick them by the kit's process and resistor parameters and the supply, since .if cannot
* read the temperature
.if (sg13g2_lv_nmos_ctl < 1.0)
.if (vdd > 1.3)
.include $ROOT/benches/nodeset/force_ss_cold_high.nodeset
.elseif (rsh_rppd < 250)
.include $ROOT/benches/nodeset/force_ss_cold_bcs.nodeset
.else
.include $ROOT/benches/nodeset/force_ss_cold.nodeset
.endif
.elseif (sg13g2_lv_nmos_ctl > 1.3)
* ff_cold shares every kit parameter with ff_hot: its guesses hold only where the corner sets cold_guesses
.include $ROOT/benches/nodeset/force_ff_hot.nodeset
.include $ROOT/benches/nodeset/force_ff_cold.nodeset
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
Vref vref_src 0 0.6
Rref vref_src vref 1k
Cref vref 0 10p

* Clock and tester pins, force mode from the start
Vclk clk_src 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n {1/fclk})
* The clock feeds only the sequencer's bridge, so its node has no load capacitor. A 20 fF
* load behind the 50 Ohm made a 1 ps node that slowed each frame by a factor of 2.4.
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
Rrst rst_src rst_n 50
Vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+0.1n} {vdd} {t_start+50n} {vdd} {t_start+50.1n} 0)
Rstart start_src start 50
Vmode0 mode0_src 0 {vdd}
Rmode0 mode0_src mode0 50
Vlow low_src 0 0
Rmode1 low_src mode1 50
* read_sel 3 adds no channel to the forced current
Vhigh high_src 0 {vdd}
Rrsel1 high_src read_sel1 50
Rrsel0 high_src read_sel0 50
Vcsel csel_src 0 {vdd}
Rcsel1 csel_src code_sel1 50
Rcsel0 csel_src code_sel0 50

* Tester current sink on a 50 pF pin, clamped near -0.8 V like a real source's compliance limit
Cpin atest 0 50p
Iforce atest 0 {i_force}
Vclamp clamp 0 -0.2
Dclamp clamp atest tester_clamp
.model tester_clamp d(is=1e-14 n=1)

* Channel under test
Xdut vdd 0 vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp pvtmon

* Sequencer of the harness
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pvtmon_cosim.vvp"] delay=10p

* Start from the settled force-mode state, since the bridges read low during the operating point
.ic v(b_sel_n)=0 v(b_sel_p)=0 v(b_sel_t)=0 v(b_ramp_rst)={vdd} v(b_az)={vdd} v(b_tb_force)={vdd} v(b_tb_read)=0

.control
set noaskquit

save busy c7 c6 c5 c4 c3 c2 c1 c0 tb_force vcap#branch
let t_end = t_read + 100n
tran 5n $&t_end
let failed = 0

* Conversion must be over by the read time
let busy_end = -1
meas tran busy_end FIND v(busy) AT=$&t_read
if busy_end > vdd_v/2
  echo "testmode failed: conversion still running at the read time"
  let failed = 1
end

* Read code_f
let code = 0
foreach bit 7 6 5 4 3 2 1 0
  let level = -1
  meas tran level FIND v(c$bit) AT=$&t_read
  if level < 0
    let failed = 1
  end
  if level > vdd_v/2
    let code = code + 2^$bit
  end
end

* Error against the corner's capacitance
let i_cap = 0
meas tran i_cap AVG vcap#branch FROM=1.1u TO=1.9u
if i_cap >= 0
  let failed = 1
end
let c_ramp = -i_cap/0.6e6
let expected = c_ramp * 0.6 * 100e6 / i_force
let err = 100 * (code - expected) / expected
let c_ramp_pf = c_ramp*1e12
echo "c_ramp_pf = $&c_ramp_pf"
echo "code_f = $&code"
echo "f_expected = $&expected"
if failed = 0
  echo "err_pct = $&err"
end
.endc

.end
