psrr: supply sensitivity of the mirror output, ramp net held from 0.1 to 0.6 V

.include $ROOT/ip/pvtmon.spice
.include $ROOT/ip/replica.spice

.param dv=0.02 level=0.3
.csparam vdd_v={vdd}
.csparam dv={dv}

* Channel wired as pvtmon, with the ramp net brought out
.include $ROOT/benches/pvtmon_ramp.inc

* Operating-point guesses of this corner for the three channels
* Pick them by the kit's process and resistor parameters and the supply, since .if cannot
* read the temperature
.if (sg13g2_lv_nmos_ctl < 1.0)
.if (vdd > 1.3)
.include $ROOT/benches/nodeset/psrr_ss_cold_high.nodeset
.elseif (rsh_rppd < 250)
.include $ROOT/benches/nodeset/psrr_ss_cold_bcs.nodeset
.else
.include $ROOT/benches/nodeset/psrr_ss_cold.nodeset
.endif
.elseif (sg13g2_lv_nmos_ctl > 1.3)
* ff_cold shares every kit parameter with ff_hot: its guesses hold only where the corner sets cold_guesses
.include $ROOT/benches/nodeset/psrr_ff_hot.nodeset
.include $ROOT/benches/nodeset/psrr_ff_cold.nodeset
.else
.include $ROOT/benches/nodeset/psrr_tt.nodeset
.endif

.options method=gear reltol=1e-4

* Supply and reference
Vdd vdd 0 {vdd}
Vref vref 0 0.6
Rrefn vref vrefn 1k
Rrefp vref vrefp 1k
Rreft vref vreft 1k

* One channel per instance, ramp released
* The comparator stays in auto-zero. Its ramp-side gate draws no current at DC either way,
* and out of auto-zero its stored node floats, where Newton fails near the trip point.
Xn vdd 0 vrefn atestn vdd 0 0 0 vdd 0 0 0 0 cmpn rampn pvtmon_ramp
Xp vdd 0 vrefp atestp 0 vdd 0 0 vdd 0 0 0 0 cmpp rampp pvtmon_ramp
Xt vdd 0 vreft atestt 0 0 vdd 0 vdd 0 0 0 0 cmpt rampt pvtmon_ramp
Catn atestn 0 10p
Catp atestp 0 10p
Catt atestt 0 10p
Ccmpn cmpn 0 5f
Ccmpp cmpp 0 5f
Ccmpt cmpt 0 5f

* Hold each ramp net
Vrampn rampn 0 {level}
Vrampp rampp 0 {level}
Vrampt rampt 0 {level}

.control
set noaskquit
let failed = 0
let sens_max = 0
let level_low = 1
let level_high = 0
let vlo = vdd_v - dv
let vhi = vdd_v + dv

* Sweep the supply at each ramp level, in mV
foreach level 100 200 300 400 500 600
  let held = $level/1000
  alter vrampn dc = $&held
  alter vrampp dc = $&held
  alter vrampt dc = $&held
  dc vdd $&vlo $&vhi $&dv
  let v_supply = v(vdd)
  foreach name n p t
    let reached = v(ramp{$name})
    if reached[1] < level_low
      let level_low = reached[1]
    end
    if reached[1] > level_high
      let level_high = reached[1]
    end
    let current = abs(i(vramp{$name}))
    if current[1] <= 0
      let failed = 1
    else
      let sens = abs(v_supply[1] / current[1] * (current[2] - current[0]) / (v_supply[2] - v_supply[0]))
      let i_ua = current[1]*1e6
      echo "i_mirror_{$name}_ua_{$level}mv = $&i_ua"
      echo "sens_{$name}_{$level}mv = $&sens"
      if sens > sens_max
        let sens_max = sens
      end
    end
  end
end

* Print the levels reached on the ramp nets and the worst channel
echo "ramp_level_low_v = $&level_low"
echo "ramp_level_high_v = $&level_high"
if failed = 0
  echo "sens_max = $&sens_max"
end
.endc

.end
