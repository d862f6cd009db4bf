# PTAT fold cascode in triode at ff_hot

## What was seen
The margins bench (`make margins`, benches/margins.sp on the schematic) shows the fold cascode XMNFC of
ptat_core with a VDS of 0.089 V against a VDSAT near 0.18 V at ff_hot, a margin of -0.09 V. Every other
sink and cascode of the three channels keeps a positive margin at all three corners (least 0.048 V,
XMNS of the PTAT sink at ff_hot). The replica sinks, near 0 V in the first circuit, now keep 0.07 V at
ss_cold.

## Cause
XMNFC and XMNF form a cascoded diode. Both must fit under the gate voltage of XMNF, which is only
0.44 V at ff_hot, so XMNF takes 0.35 V and the cascode what is left. With both devices saturated, VGS
of XMNF would need to exceed the sum of their saturation voltages (about 0.48 V there), which no bias
of vcn gives at that corner.

## Why the temperature current is unaffected
XMNFC sits on the input side of the fold, where it only carries the core current into a low-impedance
diode node. The copy XMNS takes its gate from nf and its drain is held at nfs, the drain of XMNF, by
the regulating amplifier of the sink. So XMNF and XMNS see the same VGS and VDS whatever the state of
XMNFC, and the copy ratio does not move. The runs below show it.

| Corner | Core current (stability bench, i_core_ua) | T current at the mirror (psrr bench, 100 mV) | Ratio | sens_t |
|---|---|---|---|---|
| tt | 1.0839 uA | 1.0834 uA | 0.99954 | 0.0023 |
| ff_hot | 1.4945 uA | 1.4936 uA | 0.99940 | 0.0017 |

Runs: `signoff sim signoff/pvtmon.toml psrr stability --corner ff_hot --samples 0` and the same at tt,
on the schematic, on 2026-12-25 with the circuits of commit d04c78a. The ratio moves by 0.014 %
between the corners, against the row's 3 %.

## Fix
None in the circuit. A level-shifted diode would bring XMNFC into saturation but adds a device and a
bias to the fold for no change in the current.
