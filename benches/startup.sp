Bias chain start-up against the supply ramp

.include $ROOT/ip/pvtmon.spice
.include $ROOT/ip/replica.spice

.param tramp=1e-4
.csparam vdd_v={vdd}

* Ramp the supply from 0 V
Vdd vdd 0 PWL(0 0 {tramp} {vdd})

* Reference that follows the supply until it reaches 0.6 V
Bref vref_src 0 V=min(0.6, v(vdd)/2)
Rref vref_src vref 1k
Cref vref 0 10p

* Whole channel idle, static controls on the supply
Xdut vdd 0 vref atest 0 0 vdd vdd vdd 0 0 0 0 cmp pvtmon
Cat atest 0 10p
Ccmp cmp 0 5f

* Copy R1 for the expected current
* Its w and l must stay equal to those of XR1 in the core.
Xr1copy r1a 0 0 rppd w=0.5u l=98u b=0
Ir1copy 0 r1a 1u

* Read the die temperature in kelvin
Btemp tk 0 V=temper+273.15

* Track gp against VDD - VREF
Bgp gp_err 0 V=v(xdut.gp) - (v(vdd) - v(vref))

.options method=gear reltol=1e-4
.save v(vdd) v(vref) v(gp_err) v(r1a) v(tk) @n.xdut.xcore.xmpac.nsg13_lv_pmos[ids]
.tran 2n {tramp+20u} 0 {min(tramp/100,50n)}

.control
run

* Take the Q1 branch current from its PMOS cascode
let icore = abs(@n.xdut.xcore.xmpac.nsg13_lv_pmos[ids])

* Write the waveforms for the datasheet
wrdata startup_wave.txt icore v(gp_err) v(vdd) v(vref)

* Reference points
* The settled current sits 2.6 to 3.9 % above VT ln8 / R1, mostly from the HBT ideality
* factor, so the 1 % band is centred on the final current.  The final current must lie
* within 5 % of VT ln8 / R1, which a core stuck near zero current never does.
let last = length(time) - 1
let ifinal = icore[last]
let r1 = v(r1a)[last] / 1u
let vt = 1.380649e-23 * v(tk)[last] / 1.602176634e-19
let iexp = vt * ln(8) / r1
let ratio = ifinal / iexp
let ifinal_ua = ifinal * 1e6
let iexp_ua = iexp * 1e6
echo "i_final_ua = $&ifinal_ua"
echo "i_expected_ua = $&iexp_ua"

* Find the supply crossing and the last exit from each band
let tcross = -1
let tleave = -1
let tgp = -1
* At a 1.14 V corner the supply only reaches 1.14 V, so the crossing is taken 1 mV below it
let vcross = 1.14
if vdd_v < 1.141
  let vcross = vdd_v - 1m
end
meas tran tcross when v(vdd)=$&vcross rise=1
let band = abs(icore - ifinal) - 0.01 * ifinal
meas tran tleave when band=0 cross=last
let gp_band = abs(v(gp_err)) - 3m
let gp_final = v(gp_err)[last]
let gp_final_mv = gp_final * 1e3
echo "gp_error_final_mv = $&gp_final_mv"
meas tran tgp when gp_band=0 cross=last

* Print the core figure, and gp's settling as the power-up wait before reset ends
if abs(ratio - 1) > 0.05 | tcross < 0 | tleave < 0
  echo "startup_fail = 1"
else
  let tstart = tleave - tcross
  if tstart < 0
    let tstart = 0
  end
  let tstart_us = tstart * 1e6
  echo "t_start_us = $&tstart_us"
end
if abs(gp_final) > 3m | tcross < 0 | tgp < 0
  echo "gp_fail = 1"
else
  let t_gp = tgp - tcross
  if t_gp < 0
    let t_gp = 0
  end
  let t_gp_us = t_gp * 1e6
  echo "t_gp_us = $&t_gp_us"
end
.endc
.end
