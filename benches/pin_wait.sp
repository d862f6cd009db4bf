EmergePVTMonitor force-mode settling from a test pin resting at 0 V

.include $ROOT/ip/pvtmon.spice
.include $ROOT/ip/replica.spice

.param i_force=1u t_release=1n t_stop=200u
.param t_settle=4.05u
.csparam t_stop={t_stop}
.csparam t_settle={t_settle}
.csparam t_release={t_release}

* Operating-point guesses of the corners where the wait is set
* Pick them by the kit's process parameter, since .if cannot read the temperature
.if (sg13g2_lv_nmos_ctl < 1.0)
.include $ROOT/benches/nodeset/pin_wait_ss_cold.nodeset
.elseif (sg13g2_lv_nmos_ctl > 1.3)
.include $ROOT/benches/nodeset/pin_wait_ff_hot.nodeset
.endif

.options method=gear reltol=1e-4

* Supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 0.6
Rref vref_src vref 1k
Cref vref 0 10p

* Force mode set at t_release, no channel selected, ramp held in reset
Vforce force_src 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
Rforce force_src tb_force 1k
Vlow low 0 0
Vhigh high 0 {vdd}

* Tester pins of 15, 50 and 100 pF, each held at 0 V until force mode is set
.model pin_hold sw(vt={vdd/2} vh=0.01 ron=1 roff=1e12)
.model tester_clamp d(is=1e-14 n=1)
.subckt tester pin control vdd cpin=50p
Cpin pin 0 {cpin}
Iforce pin 0 pwl(0 0 {t_release} 0 {t_release + 1n} {i_force})
Shold pin 0 control 0 pin_hold
Vclamp clamp 0 -0.2
Dclamp clamp pin tester_clamp
.ends tester
Vhold hold 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
Xpin15 pin15 hold vdd tester cpin=15p
Xpin50 pin50 hold vdd tester cpin=50p
Xpin100 pin100 hold vdd tester cpin=100p

* One channel for each pin
X15 vdd 0 vref pin15 low low low high high tb_force low low low cmp15 pvtmon
X50 vdd 0 vref pin50 low low low high high tb_force low low low cmp50 pvtmon
X100 vdd 0 vref pin100 low low low high high tb_force low low low cmp100 pvtmon

.control
set noaskquit
op

* Keep the force-gate device currents, which a transient does not save by itself
foreach cap 15 50 100
  save v(pin{$cap}) @n.x{$cap}.xtb.xmfn2.nsg13_lv_nmos[ids] @n.x{$cap}.xtb.xmfp2.nsg13_lv_pmos[ids]
end
tran 20n $&t_stop 0 50n
echo "pin_wait: pins released at 0 V, 1 uA forced, wait counted from force mode to start"

* Take the force-gate current into isense of each channel and its final value
set failed = 0
foreach cap 15 50 100
  let i_gate = @n.x{$cap}.xtb.xmfn2.nsg13_lv_nmos[ids] + @n.x{$cap}.xtb.xmfp2.nsg13_lv_pmos[ids]
  let i_gate = abs(i_gate)
  let i_final = i_gate[length(i_gate) - 1]
  let i_final_ua = i_final * 1e6
  echo "i_final_{$cap}pf_ua = $&i_final_ua"

* Find the last time that the current is off its final value by 0.05 %, one calibration step
  let err_pct = abs(i_gate / i_final - 1) * 100
  let t_in = -1
  meas tran t_in WHEN err_pct=0.05 FALL=LAST
  if t_in < 0
    echo "pin_wait failed: $cap pF never settles within 0.05 %"
    set failed = 1
  else
    let wait_us = (t_in - $&t_release - $&t_settle) * 1e6
    echo "wait_{$cap}pf_us = $&wait_us"
  end

* Code error of a conversion started 10, 30, 50 and 100 us after force mode
  foreach wait 10 30 50 100
    let t_ramp = $&t_release + $wait * 1e-6 + $&t_settle
    let i_at = 0
    meas tran i_at FIND i_gate AT=$&t_ramp
    let code_err = (i_final / i_at - 1) * 100
    echo "code_err_{$cap}pf_{$wait}us_pct = $&code_err"
  end
end
echo "pin_wait_failed = $failed"
.endc
.end
