Loop gain of the op-amp loops and the PTAT sink regulator, broken in place

.include $ROOT/ip/pvtmon.spice
.include $ROOT/ip/replica.spice
.include $ROOT/ip/opamp_ptat.spice

* Channel wired as pvtmon with three loop breaks
* Each break is a 0 V source with a current source on its driving side.  The instance is
* named xdut, so the channel's own operating-point guesses apply.
.subckt pvtmon_loops vdd vss vref atest sel_n sel_p sel_t ramp_rst az tb_force tb_read chop0 chop1 cmp
Xcore va vb vg isense sel_t ibo1 ibo2 ibc ibm ibr vgc vgcs chop0 chop1 vdd vss ptat_core
Xop1 vb va out1 ibo1 chop0 vdd vss opamp_ptat
Vbreak1 out1 vg dc 0 ac 0
Ibreak1 vss out1 dc 0 ac 0
Xgb gp fb drv vdd vss gatebias
Xop2 vref fb out2 ibo2 vdd vss opamp
Vbreak2 out2 drv dc 0 ac 0
Ibreak2 vss out2 dc 0 ac 0
Vbreak3 vgc vgcs dc 0 ac 0
Ibreak3 vss vgc dc 0 ac 0
Xrep isense vref gp sel_n sel_p ibr vdd vss replica
Xmir isense ramp ibm vdd vss mirror
Xramp ramp ramp_rst vss ramp
Xcmp ramp vref az cmp ibc vdd vss comparator
Xtb atest isense ramp tb_force tb_read vdd vss testbus
.ends pvtmon_loops

* Hold the channel idle with the temperature channel selected
Vdd vdd 0 {vdd}
Vref vref 0 0.6
Xdut vdd 0 vref atest 0 0 vdd vdd vdd 0 0 0 0 cmp pvtmon_loops
Cat atest 0 10p
Ccmp cmp 0 5f

* Guess the idle operating point of this corner
* Pick them by the kit's process and resistor parameters and the supply, since .if cannot
* read the temperature
.if (sg13g2_lv_nmos_ctl < 1.0)
.if (vdd > 1.3)
.include $ROOT/benches/nodeset/idle_ss_cold_high.nodeset
.elseif (rsh_rppd < 250)
.include $ROOT/benches/nodeset/idle_ss_cold_bcs.nodeset
.else
.include $ROOT/benches/nodeset/idle_ss_cold.nodeset
.endif
.elseif (sg13g2_lv_nmos_ctl > 1.3)
* ff_cold shares every kit parameter with ff_hot: its guesses hold only where the corner sets cold_guesses
.include $ROOT/benches/nodeset/idle_ff_hot.nodeset
.include $ROOT/benches/nodeset/idle_ff_cold.nodeset
.else
.include $ROOT/benches/nodeset/idle_tt.nodeset
.endif

* Guess the nets that the loop breaks add
.nodeset v(xdut.vgc)=0.57 v(xdut.vgcs)=0.57 

.options method=gear reltol=1e-4 itl1=1000 rshunt=1e13

.control
op
let icore_ua = abs(@n.xdut.xcore.xmpac.nsg13_lv_pmos[ids]) * 1e6
let vgc_v = v(xdut.vgc)
echo "i_core_ua = $&icore_ua"
echo "vgc_v = $&vgc_v"

* Skip the loops when the core did not start, because a dead loop has no margin
if icore_ua < 0.5
  echo "op_fail = 1"
else

* Measure each loop by Tian's method, T = (Tv*Ti - 1) / (Tv + Ti + 2)
set names = ( ptat gatebias sink )
set drivers = ( out1 out2 vgc )
set loads = ( vg drv vgcs )
set pm_min = 999
set gm_min = 999
set found = 0
foreach n 1 2 3
  set name = $names[$n]
  set driver = $drivers[$n]
  set load = $loads[$n]

* Inject voltage, then current, at the break
  alter @v.xdut.vbreak{$n}[acmag] = 1
  ac dec 40 10 1g
  let tv = -v(xdut.{$driver}) / v(xdut.{$load})
  set vplot = $curplot
  alter @v.xdut.vbreak{$n}[acmag] = 0
  alter @i.xdut.ibreak{$n}[acmag] = 1
  ac dec 40 10 1g
  let ti = (1 - i(v.xdut.vbreak{$n})) / i(v.xdut.vbreak{$n})
  alter @i.xdut.ibreak{$n}[acmag] = 0
  let tl = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let gain_db = db(tl)
  let phase_deg = 180 / pi * cph(tl)

* Find the crossover and its margin
  let fu = -1
  meas ac fu when gain_db=0 fall=1
  let dc = gain_db[0]
  echo "loop_gain_{$name}_db = $&dc"
  if fu > 0
    let ph = 999
    meas ac ph find phase_deg at=fu
    let pm = 180 + ph
    let fu_mhz = fu / 1e6
    echo "f_unity_{$name}_mhz = $&fu_mhz"
    if ph < 999
      echo "pm_{$name}_deg = $&pm"
      let count = $found + 1
      set found = "$&count"
      if pm < $pm_min
        set pm_min = "$&pm"
      end
    end

* Take the gain margin at the first -180 degree crossing above the unity frequency
    let f180 = -1
    meas ac f180 when phase_deg=-180 from=fu
    if f180 > 0
      let g180 = 999
      meas ac g180 find gain_db at=f180
      let gm = -g180
      let f180_mhz = f180 / 1e6
      echo "f_180_{$name}_mhz = $&f180_mhz"
      echo "gm_{$name}_db = $&gm"
      if gm < $gm_min
        set gm_min = "$&gm"
      end
    else
      let gtop = gain_db[length(gain_db) - 1]
      echo "phase_180_{$name} = none below 1 GHz, gain there $&gtop dB"
    end
  end
end

* Print the smallest margin only when every loop crossed
if $found = 3
  echo "pm_min_deg = $pm_min"
  echo "gm_min_db = $gm_min"
end
end
.endc
.end
