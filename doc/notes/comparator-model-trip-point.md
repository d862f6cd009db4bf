# Comparator trip point in the model's block run

The model's comparator block run estimates the comparison noise with a .noise analysis at the trip point. During that analysis az is low, and the offset store (g2) and the trip-point store (n2) are held at the values they have during a conversion. The first two versions of this hold put the comparator well away from its real trip point.

## What was seen

Held through a plain 1 TOhm to sources at 0.6 V, g2 and n2 at ff_hot and 100 C settled 107 mV above and 148 mV below their sources. A hold loop with a gain of 100 still left g2 25 mV and n2 18 mV away from their targets at tt and 100 C. With tighter holds at the values that the stores had just after az fell, the DC trip point at tt and -20 C came out at 0.5963 V. A trip point 3.7 mV below vref would make the comparator fire about 18 ns early at 0.2 mV/ns, yet the transient of the same run fired 9.4 ns late.

## Cause

With az low, each store leaks through the channel and junctions of its open switch and through the gate of its device. On n2 this is 16 to 50 pA at ff_hot, and a few pA or less elsewhere. A plain 1 TOhm hold lets the node run to a voltage where the leakage nearly vanishes, far from the held value.

The stores also move during a conversion. At tt and 27 C, charge injection moves g2 by -3.2 mV and n2 by +6.0 mV when az falls. As the ramp rises, the tail, out1 and out2 couple back onto both stores, so at the crossing g2 is back at its auto-zero value and n2 has fallen by 7.4 mV. The values just after az falls are therefore not the values at the crossing.

## Fix

Each store is now held through 1 TOhm by a slow loop with a gain of 10^6, which cancels the drop of its leakage to within 0.05 mV. The loops are far below 1 kHz and are built from noiseless behavioural sources, so the stores float in the noise analysis and the holds add no noise. The stores are taken from the 0.45 mV/ns conversion at the instant when out2 passes its auto-zero level, and a third slow loop moves the ramp until out2 sits at that level. The held trip point is now within 0.2 mV of vref at every corner and temperature (0.60007 V at tt and 27 C).

## Noise summary in ngspice

Do not read the per-device noise summary of the kit's PSP devices. At tt the summary gives the out2 output noise of single devices as up to 0.74 V rms, against a circuit total of 0.055 V rms. The circuit total agrees with the integral of the output spectrum to 0.6 %, so the block run uses only the total.
