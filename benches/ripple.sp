EmergePVTMonitor crossing-time shift under supply ripple

.include $ROOT/ip/pvtmon.spice
.include $ROOT/ip/replica.spice

.param channel=1 slot=3.52u
.param f_ripple=25.3e6 v_ripple=30m t_edge=200p
.param t_pre=500n t_az=300n t_gap=40n
.param t_chop=160n
.param t_on={t_pre + slot}
.csparam channel={channel}
.csparam vdd_v={vdd}
.csparam f_ripple={f_ripple}
.csparam t_pre={t_pre}
.csparam t_az={t_az}
.csparam t_gap={t_gap}
.csparam t_chop={t_chop}

* Operating-point guesses of this channel and corner
* Pick them by the kit's process parameter, since .if cannot read the temperature
.if (channel == 1)
.if (sg13g2_lv_nmos_ctl < 1.0)
.include $ROOT/benches/nodeset/sel_n_ss_cold.nodeset
.elseif (sg13g2_lv_nmos_ctl > 1.3)
.include $ROOT/benches/nodeset/sel_n_ff_hot.nodeset
.else
.include $ROOT/benches/nodeset/sel_n_tt.nodeset
.endif
.elseif (channel == 2)
.if (sg13g2_lv_nmos_ctl < 1.0)
.include $ROOT/benches/nodeset/sel_p_ss_cold.nodeset
.elseif (sg13g2_lv_nmos_ctl > 1.3)
.include $ROOT/benches/nodeset/sel_p_ff_hot.nodeset
.else
.include $ROOT/benches/nodeset/sel_p_tt.nodeset
.endif
.else
.if (sg13g2_lv_nmos_ctl < 1.0)
.include $ROOT/benches/nodeset/idle_ss_cold.nodeset
.elseif (sg13g2_lv_nmos_ctl > 1.3)
.include $ROOT/benches/nodeset/idle_ff_hot.nodeset
.else
.include $ROOT/benches/nodeset/idle_tt.nodeset
.endif
.endif

* Every chop edge costs small time steps. A reltol of 1e-3 took 60 % of the time at tt and moved
* the crossing by 0.07 ns of 1655 ns and the shifts by under 0.006 %.
.options method=gear reltol=1e-3

* Supply with the serializer's square wave from the start of the second slot
* The step in Vcentre keeps the mean at the nominal supply.
Vdd vdd_dc 0 {vdd}
Vripple vdd_r1 vdd_dc pulse(0 {v_ripple} {t_on} {t_edge} {t_edge} {0.5/f_ripple - t_edge} {1/f_ripple})
Vcentre vdd_src vdd_r1 pwl(0 0 {t_on} 0 {t_on + t_edge} {-v_ripple/2})
Rdd vdd_src vdd 0.5

* Reference
Vref vref_src 0 0.6
Rref vref_src vref 1k
Cref vref 0 10p

* Channel select, static for the whole run
Vsel_n q_sel_n 0 {vdd*(channel == 1)}
Vsel_p q_sel_p 0 {vdd*(channel == 2)}
Vsel_t q_sel_t 0 {vdd*(channel == 3)}

* Slot timing, high while each slot holds auto-zero and reset
Vhold q_hold 0 pulse({vdd} 0 {t_pre + t_az + t_gap} 100p 100p {slot - t_az - t_gap - 200p} {slot})
Vazw q_azw 0 pulse({vdd} 0 {t_pre + t_az} 100p 100p {slot - t_az - 200p} {slot})

* End each conversion at the comparator edge, as the sequencer does
* The latch is cleared by the hold, so it is low before every release.
aslot [q_hold q_azw cmp] [d_hold d_azw d_cmp] adc_vdd2
.model adc_vdd2 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ahigh d_high high
.model high d_pullup(load=1p)
adone d_high d_cmp null d_hold d_done null done_flop
.model done_flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p)
aor_rst [d_hold d_done] d_rst or_gate
aor_az [d_azw d_done] d_az or_gate
.model or_gate d_or(rise_delay=100p fall_delay=100p)
actl [d_rst d_az] [o_ramp_rst o_az] dac_vdd
.model dac_vdd dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)

* Chop lines, Gray states 00, 01, 11, 10 of 40 ns each
* The period is timed so that every release starts a state 00, as the sequencer releases.
Vchop0 q_chop0 0 pulse(0 {vdd} {t_pre + t_az + t_gap - 5*t_chop + t_chop/4} 100p 100p {t_chop/2 - 100p} {t_chop})
Vchop1 q_chop1 0 pulse(0 {vdd} {t_pre + t_az + t_gap - 5*t_chop + t_chop/2} 100p 100p {t_chop/2 - 100p} {t_chop})

* Control pins through kit buffers on the same supply
Rq_sel_n q_sel_n b_sel_n 1k
Rq_sel_p q_sel_p b_sel_p 1k
Rq_sel_t q_sel_t b_sel_t 1k
Xb_sel_n sel_n b_sel_n vdd 0 sg13g2_buf_1
Xb_sel_p sel_p b_sel_p vdd 0 sg13g2_buf_1
Xb_sel_t sel_t b_sel_t vdd 0 sg13g2_buf_1
Rq_az o_az b_az 1k
Rq_ramp_rst o_ramp_rst b_ramp_rst 1k
Xb_az az b_az vdd 0 sg13g2_buf_1
Xb_ramp_rst ramp_rst b_ramp_rst vdd 0 sg13g2_buf_1
Xb_tb_force tb_force 0 vdd 0 sg13g2_buf_1
Xb_tb_read tb_read 0 vdd 0 sg13g2_buf_1
Rq_chop0 q_chop0 b_chop0 1k
Rq_chop1 q_chop1 b_chop1 1k
Xb_chop0 chop0 b_chop0 vdd 0 sg13g2_buf_1
Xb_chop1 chop1 b_chop1 vdd 0 sg13g2_buf_1
Cw_chop0 chop0 0 5f
Cw_chop1 chop1 0 5f

* Test pin idle
Cat atest 0 10p

* Channel under test, comparator loaded by a logic input
Xdut vdd 0 vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp pvtmon
Xload cmp_load cmp vdd 0 sg13g2_buf_1

* Start in the hold, since the bridges read low during the operating point
.ic v(b_az)={vdd} v(b_ramp_rst)={vdd}

.control
set noaskquit

* Size the slot from the sense current at the operating point
* A 2 ns transient gives the operating point with the bridges held as in the hold. Take the
* largest ramp capacitance of the corners and 10 % for the ramp node. The slot is a whole
* number of chop periods, so that each release starts a chop period. 17 periods are 68.816
* ripple periods and step the phase by 0.816, so 16 slots visit the period with no gap over
* 0.08 of it, and two more would leave that gap as it is. 22 periods, for the longer ramps,
* step it by 0.056, so 18 phases span 0.95 of it.
save @n.xdut.xrep.xmsn1.nsg13_lv_nmos[ids] @n.xdut.xrep.xmsp1.nsg13_lv_nmos[ids] @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids]
tran 0.1n 2n
let i_all = @n.xdut.xrep.xmsn1.nsg13_lv_nmos[ids] + @n.xdut.xrep.xmsp1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xmnt1.nsg13_lv_nmos[ids]
let i_steer = i_all[0]
if i_steer < 0.3u
  echo "ripple failed: sense current $&i_steer A at the operating point"
  quit 1
end
let t_ramp = 1.1*3.3p*0.6/i_steer
let t_need = t_az + t_gap + t_ramp + 100n
let slot_len = 17*t_chop
let n_phases = 16
if t_need > slot_len
  let slot_len = 22*t_chop
  let n_phases = 18
end
let t_stop = t_pre + (n_phases + 2)*slot_len
let i_ua = i_steer*1e6
let slot_ns = slot_len*1e9
let step = slot_len*f_ripple - floor(slot_len*f_ripple)
echo "i_sense_ua = $&i_ua"
echo "slot_ns = $&slot_ns"
echo "phase_step = $&step"
echo "ripple: channel $&channel, one clean conversion, then $&n_phases phases and a repeat of the first"
if t_need > slot_len
  echo "ripple failed: a ramp of $&t_ramp s does not fit the slot"
  quit 1
end

* Keep the slot and the phase count in variables, since the transient makes a new plot
set slot_len = "$&slot_len"
set phase_count = "$&n_phases"
set t_stop = "$&t_stop"
alterparam slot = $slot_len

* Run every conversion in one transient
reset
save none
save cmp
tran 1n $t_stop 0 1n

* Time each conversion from its release to the comparator edge
let half = vdd_v/2
let slots = $phase_count + 2
let ramp = vector(slots)
let failed = 0
let k = 0
while k < slots
  let t_release = t_pre + k*$slot_len + t_az + t_gap
  let t_cross = -1
  meas tran t_cross WHEN v(cmp)=$&half RISE=1 FROM=$&t_release
  if t_cross < 0 | t_cross > t_release + $slot_len - t_az - t_gap
    echo "ripple failed: no crossing in slot $&k"
    let failed = 1
  else
    let ramp[k] = t_cross - t_release
  end
  let k = k + 1
end

* Shift of each phase against the clean conversion
if failed = 0
  let ramp_ns = ramp[0]*1e9
  echo "ramp_ns = $&ramp_ns"
  let shift = 100*(ramp - ramp[0])/ramp[0]
  let p = 0
  while p <= $phase_count
    let one = shift[p + 1]
    echo "shift_pct_p$&p = $&one"
    let p = p + 1
  end
  let repeat = shift[$phase_count + 1] - shift[1]
  echo "repeat_pct = $&repeat"
  let shift_max = maximum(abs(shift))
  echo "phase_count = $phase_count"
  echo "shift_max_pct = $&shift_max"
end
.endc

.end
