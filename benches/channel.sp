EmergePVTMonitor channel, one frame of N, P and T conversions

.include $ROOT/ip/pvtmon.spice
.include $ROOT/ip/replica.spice
.include $ROOT/benches/harness.inc

.param fclk=100e6
.param vref_v=0.6
.param t_up=1u t_on=21u
.param t_start={t_on + 100n} t_read={t_on + 20.2u}
.param t_stop={t_read + 450n}
.csparam t_start={t_start}
.csparam t_read={t_read}
.csparam t_stop={t_stop}
.csparam vdd_v={vdd}
.csparam vref_v={vref_v}
.csparam fclk={fclk}

* A reltol of 1e-3 took 70 % of the time of 1e-4 on the frame at tt and moved the N crossing
* by 0.03 ns of 1.25 us (doc/notes/ci-run-time.md).
.options method=gear reltol=1e-3

* Supplies and reference, ramped up together over t_up
* The frame starts from power-up, not from an operating point, since Newton finds no operating
* point at some mismatch samples. rst_n is held low for 20 us after the ramp, as the datasheet asks.
Vdd vdd_src 0 pwl(0 0 {t_up} {vdd})
Rdd vdd_src vdd 0.5
Vddd vddd 0 pwl(0 0 {t_up} {vdd})
Vref vref_src 0 pwl(0 0 {t_up} {vref_v})
Rref vref_src vref 1k
Cref vref 0 10p

* Clock and tester pins, normal mode, the clock from the end of power-up
Vclk clk_src 0 pulse(0 {vdd} {t_on + 2.5n} 100p 100p 4.9n {1/fclk})
* The clock feeds only the sequencer's bridge, so its node has no load capacitor. A 20 fF
* load behind the 50 Ohm made a 1 ps node that slowed each frame by a factor of 2.4.
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_on + 30n} 0 {t_on + 30.1n} {vdd})
Rrst rst_src rst_n 50
Vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+0.1n} {vdd} {t_start+50n} {vdd} {t_start+50.1n} 0)
Rstart start_src start 50
Vmode mode_src 0 0
Rmode1 mode_src mode1 50
Rmode0 mode_src mode0 50
Rrsel1 mode_src read_sel1 50
Rrsel0 mode_src read_sel0 50
Vcsel1 csel1_src 0 pwl(0 0 {t_read+200n} 0 {t_read+200.1n} {vdd})
Rcsel1 csel1_src code_sel1 50
Vcsel0 csel0_src 0 pwl(0 0 {t_read+100n} 0 {t_read+100.1n} {vdd} {t_read+200n} {vdd} {t_read+200.1n} 0 {t_read+300n} 0 {t_read+300.1n} {vdd})
Rcsel0 csel0_src code_sel0 50

* Test pin idle
Cat atest 0 10p

* Channel under test
Xdut vdd 0 vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp pvtmon
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pvtmon_cosim.vvp"] delay=10p

.control
set noaskquit
save sel_n ramp_rst az cmp valid c7 c6 c5 c4 c3 c2 c1 c0 vdd#branch vcap#branch
save @n.xdut.xrep.xmsn1.nsg13_lv_nmos[ids] @n.xdut.xrep.xmsp1.nsg13_lv_nmos[ids] @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids]
tran 5n $&t_stop uic
let failed = 0
let half = vdd_v/2

* Sense current of each conversion at the end of its settle
* The three steering devices stay schematic after extraction. Their sum is the mirror's
* input current, deselected leakage included. The PTAT core chops with a 160 ns period,
* so the current is averaged over the last two periods before az falls, and its peak-to-peak
* ripple over the same window is printed.
let i_steer = @n.xdut.xrep.xmsn1.nsg13_lv_nmos[ids] + @n.xdut.xrep.xmsp1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids]
let i_sense = vector(3)
let slot = 0
foreach name n p t
  let edge = slot + 1
  let t_az = -1
  meas tran t_az WHEN v(az)=$&half FALL=$&edge TD=$&t_start
  if t_az < 0
    echo "channel failed: no auto-zero end in conversion $name"
    let failed = 1
  else
    let t_to = t_az - 5n
    let t_from = t_to - 320n
    let i_at = 0
    let i_low = 0
    let i_high = 0
    meas tran i_at AVG i_steer FROM=$&t_from TO=$&t_to
    meas tran i_low MIN i_steer FROM=$&t_from TO=$&t_to
    meas tran i_high MAX i_steer FROM=$&t_from TO=$&t_to
    if i_at <= 0 | i_low <= 0
      let failed = 1
    end
    let i_sense[slot] = i_at
    let i_ua = i_at*1e6
    let ripple_pct = 100*(i_high - i_low)/i_at
    echo "i_{$name}_ua = $&i_ua"
    echo "chop_ripple_{$name}_pct = $&ripple_pct"
  end
  let slot = slot + 1
end

* Time from each release to the comparator edge, in clock cycles, not rounded
let slot = 0
foreach name n p t
  let edge = slot + 1
  let t_release = -1
  let t_edge = -1
  meas tran t_release WHEN v(ramp_rst)=$&half FALL=$&edge TD=$&t_start
  if t_release > 0
    meas tran t_edge WHEN v(cmp)=$&half RISE=1 FROM=$&t_release
  end
  if t_release < 0 | t_edge < 0
    echo "channel failed: no release or comparator edge in conversion $name"
    let failed = 1
  else
    let cycles = (t_edge - t_release)*fclk
    echo "cycles_{$name} = $&cycles"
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

* Frame timing and supply current
let t_valid = -1
meas tran t_valid WHEN v(valid)=$&half RISE=1
if t_valid < 0
  echo "channel failed: the frame did not finish"
  let failed = 1
end
let idd_avg = 0
meas tran idd_avg AVG vdd#branch FROM=$&t_start TO=$&t_valid
let idd_ua = -idd_avg*1e6
let t_frame_us = (t_valid - t_start)*1e6
echo "t_frame_us = $&t_frame_us"

* Analog controls over the first conversion
let t_probe = t_start + 2u
meas tran r8_sel_n_v FIND v(sel_n) AT=$&t_probe
meas tran r8_ramp_rst_v FIND v(ramp_rst) AT=$&t_probe
echo "r8_sel_n_v = $&r8_sel_n_v"
echo "r8_ramp_rst_v = $&r8_ramp_rst_v"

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
    if level > vdd_v/2
      let code = code + 2^$bit
    end
  end
  let codes[slot] = code
  echo "code_$name = $&code"
  let slot = slot + 1
end

* Error of each code against its sense current
if failed = 0
  let unit = c_ramp * vref_v * fclk
  let expected = unit / i_sense
  let err = 100 * (codes[0,2] - expected) / expected
  let slot = 0
  foreach name n p t
    let one = expected[slot]
    echo "{$name}_expected = $&one"
    let one = err[slot]
    echo "err_{$name}_pct = $&one"
    let slot = slot + 1
  end
  let err_max = maximum(abs(err))
  echo "err_max_pct = $&err_max"
  echo "idd_ua = $&idd_ua"
end
.endc

.end
