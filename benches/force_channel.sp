EmergePVTMonitor force mode with the temperature channel selected

.include $ROOT/ip/pvtmon.spice
.include $ROOT/ip/replica.spice
.include $ROOT/benches/harness.inc

.param fclk=100e6
.param vref_v=0.6
.param i_force=0.1u
.param t_up=1u t_on=21u
.param t_start={t_on + 2u} t_read={t_on + 9u}
.param t_stop={t_read + 100n}
.csparam t_start={t_start}
.csparam t_read={t_read}
.csparam t_stop={t_stop}
.csparam vdd_v={vdd}
.csparam vref_v={vref_v}
.csparam fclk={fclk}
.csparam i_force={i_force}

* A reltol of 1e-3 took 70 % of the time of 1e-4 on the frame at tt and moved the N crossing
* by 0.03 ns of 1.25 us (doc/notes/ci-run-time.md).
.options method=gear reltol=1e-3

* Supplies and reference from power-up, as in the channel bench
Vdd vdd_src 0 pwl(0 0 {t_up} {vdd})
Rdd vdd_src vdd 0.5
Vddd vddd 0 pwl(0 0 {t_up} {vdd})
Vref vref_src 0 pwl(0 0 {t_up} {vref_v})
Rref vref_src vref 1k
Cref vref 0 10p

* Clock and tester pins, mode 1 with read_sel 2 from the start, code_f shown
Vclk clk_src 0 pulse(0 {vdd} {t_on + 2.5n} 100p 100p 4.9n {1/fclk})
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_on + 30n} 0 {t_on + 30.1n} {vdd})
Rrst rst_src rst_n 50
Vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+0.1n} {vdd} {t_start+50n} {vdd} {t_start+50.1n} 0)
Rstart start_src start 50
Vhigh high_src 0 pwl(0 0 {t_up} {vdd})
Vlow low_src 0 0
Rmode1 low_src mode1 50
Rmode0 high_src mode0 50
Rrsel1 high_src read_sel1 50
Rrsel0 low_src read_sel0 50
Rcsel1 high_src code_sel1 50
Rcsel0 high_src code_sel0 50

* Tester current sink on a 10 pF pin, clamped like a real source's compliance limit
* The pin charges to isense during the power-up, since mode 1 closes tb_force in reset too.
Cpin atest 0 10p
Iforce atest 0 {i_force}
Vclamp clamp 0 -0.2
Dclamp clamp atest tester_clamp
.model tester_clamp d(is=1e-14 n=1)

* Channel under test
Xdut vdd 0 vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp pvtmon
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pvtmon_cosim.vvp"] delay=10p

.control
set noaskquit
save az busy c7 c6 c5 c4 c3 c2 c1 c0 vcap#branch
save @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids]
tran 5n $&t_stop uic
let failed = 0
let half = vdd_v/2

* Temperature current over the last two chop periods before az falls
let t_az = -1
meas tran t_az WHEN v(az)=$&half FALL=1 TD=$&t_start
if t_az < 0
  echo "force_channel failed: no auto-zero end"
  let failed = 1
  let t_az = t_start + 4u
end
let t_to = t_az - 5n
let t_from = t_to - 320n
let i_t = 0
meas tran i_t AVG @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids] FROM=$&t_from TO=$&t_to
if i_t <= 0
  let failed = 1
end
let i_t_ua = i_t*1e6
echo "i_t_ua = $&i_t_ua"

* Conversion over by the read time
let busy_end = -1
meas tran busy_end FIND v(busy) AT=$&t_read
if busy_end > vdd_v/2 | busy_end < 0
  echo "force_channel failed: conversion still running at the read time"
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
  if level > half
    let code = code + 2^$bit
  end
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

* code_f against the sum of the sense and forced currents
if failed = 0
  let expected = c_ramp * vref_v * fclk / (i_t + i_force)
  let err = 100 * (code - expected) / expected
  echo "code_f = $&code"
  echo "f_expected = $&expected"
  echo "err_pct = $&err"
end
.endc

.end
