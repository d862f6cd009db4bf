mirror_copy: copy error of the drawn sense mirror over the ramp range
.include $ROOT/ip/mirror.spice

* Supply and stimuli
* The input and the cascode bias are ideal sinks. ibm is the PTAT unit current of the
* corner, which ptat_core sinks through a cascoded NMOS copy.
VDD vdd 0 {vdd}
IIN isense 0 0.8u
IBM ibm 0 {ibm}
VRAMP ramp 0 0
Xmir isense ramp ibm vdd 0 mirror

.control
* Sweep the ramp at the lowest and highest input current
dc VRAMP 0 0.6 0.01
alter IIN dc = 2.5e-6
dc VRAMP 0 0.6 0.01

* Worst copy error over each sweep
let err_low = vecmax(100 * abs(abs(dc1.vramp#branch) / 0.8e-6 - 1))
let err_high = vecmax(100 * abs(abs(dc2.vramp#branch) / 2.5e-6 - 1))
let err_max = err_low
if err_high > err_max
  let err_max = err_high
end
let isense_low = dc1.v(isense)[0]
let isense_high = dc2.v(isense)[0]
echo "err_0u8_pct = $&err_low"
echo "err_2u5_pct = $&err_high"
echo "err_max_pct = $&err_max"
echo "isense_0u8_v = $&isense_low"
echo "isense_2u5_v = $&isense_high"
.endc
.end
