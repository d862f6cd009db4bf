Saturation margins of the sinks and cascodes, schematic

.include $ROOT/ip/ptat_core.spice
.include $ROOT/ip/opamp.spice
.include $ROOT/ip/opamp_ptat.spice
.include $ROOT/ip/gatebias.spice
.include $ROOT/ip/replica.spice
.include $ROOT/ip/mirror.spice
.include $ROOT/ip/ramp.spice
.include $ROOT/ip/comparator.spice
.include $ROOT/ip/testbus.spice
.include $ROOT/ip/pvtmon.spice
.include $ROOT/benches/pvtmon_ramp.inc

* Operating-point guesses of this corner for the three channels
* Pick them by the kit's process parameter, since .if cannot read the temperature
.if (sg13g2_lv_nmos_ctl < 1.0)
.include $ROOT/benches/nodeset/psrr_ss_cold.nodeset
.elseif (sg13g2_lv_nmos_ctl > 1.3)
.include $ROOT/benches/nodeset/psrr_ff_hot.nodeset
.else
.include $ROOT/benches/nodeset/psrr_tt.nodeset
.endif

.options method=gear reltol=1e-4

* Supply, reference and one channel per instance at the ramp top
Vdd vdd 0 {vdd}
Vref vref 0 0.6
Xn vdd 0 vref atestn vdd 0 0 0 vdd 0 0 0 0 cmpn rampn pvtmon_ramp
Xp vdd 0 vref atestp 0 vdd 0 0 vdd 0 0 0 0 cmpp rampp pvtmon_ramp
Xt vdd 0 vref atestt 0 0 vdd 0 vdd 0 0 0 0 cmpt rampt pvtmon_ramp
Catn atestn 0 10p
Catp atestp 0 10p
Catt atestt 0 10p
Vrampn rampn 0 0.6
Vrampp rampp 0 0.6
Vrampt rampt 0 0.6

.control
set noaskquit
op
echo "margins: VDS less VDSAT of each sink and cascode in its own channel"
let margin_min = 1
foreach device n.xn.xrep.xcore.xmns.nsg13_lv_nmos n.xn.xrep.xcore.xmnc.nsg13_lv_nmos n.xp.xrep.xcore.xmf2.nsg13_lv_nmos n.xp.xrep.xcore.xmfc.nsg13_lv_nmos n.xp.xrep.xcore.xmps.nsg13_lv_pmos n.xp.xrep.xcore.xmpc.nsg13_lv_pmos n.xt.xcore.xmns.nsg13_lv_nmos n.xt.xcore.xmnsc.nsg13_lv_nmos n.xt.xcore.xmnf.nsg13_lv_nmos n.xt.xcore.xmnfc.nsg13_lv_nmos n.xt.xcore.xmnm.nsg13_lv_nmos n.xt.xcore.xmnmc.nsg13_lv_nmos
  let vds = abs(@{$device}[vds])
  let margin = vds - abs(@{$device}[vdss])
  echo "$device vds = $&vds margin = $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
echo "isense_n_v = $&v(xn.isense)"
echo "isense_p_v = $&v(xp.isense)"
echo "isense_t_v = $&v(xt.isense)"
echo "vds_margin_min_v = $&margin_min"
.endc

.end
