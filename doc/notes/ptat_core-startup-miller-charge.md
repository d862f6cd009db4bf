# PTAT core start-up and the Miller charge

## Cause

With the large pair of opamp_ptat the start-up row failed (5.74 us at tt, 13.4 us at ss_cold on a 1 us ramp). Three effects added up. The pair puts about 6.5 pF on va and vb, and the core charged them at 0.3 uA while the start-up device held the amplifier's inputs near ground. The Miller capacitor holds out1 0.14 to 0.21 V above vg in operation, but it powers up with no charge, and that charge can only arrive through the nulling resistor. The loop therefore crept to its final current with the time constant of XRZ and XCC (1.2 us). Finally, the start-up bias of the amplifier was switched off when x rose, so the output stage's current stepped, out1 moved, and the Miller capacitor had to recharge once more.

## Fix

The start-up now brings every slow node close to its working level before the loop takes over.

- Two NMOS followers (XMFA, XMFB) lift va and vb to about one VBE while x is low. Their gate pr sits a VGS and a VBE above ground. The va follower is wider, so va leads vb by a few tens of mV and the amplifier pulls vg down.
- The amplifier runs on the larger of a 1 to 2 uA start-up current and the core copy (XMPQ, XMPE, XMPF2 with XRB). Its bias therefore does not step when x rises.
- x is held low by XMNK to ground, with its gate on the PMOS cascode line. The line is high while the core is off, so x now swings rail to rail and no longer sits at va.
- A 15 pF MIM capacitor on va (XCA) matches the time constant of va to that of vb, so the core has a single pole. The margin gained allows a 3.6 pF Miller capacitor, and XRZ times XCC falls from 1.2 to 0.8 us.

XMNK is a weak, long device, but with the cascode line near 0.45 V it still carries 0.08, 0.27 and 0.58 uA at ss_cold, tt and ff_hot through the core copy XMPS. That current does not reach the core. A longer XMNK draws less but slows the 10 us ramp at ss_cold to 4.65 us.

## Results

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_start_us, 1 us ramp | 4.01 | 4.49 | 2.19 |
| t_start_us, 10 us ramp | 1.47 | 3.46 | 2.96 |
| t_start_us, 0.1 and 1 ms ramps | 0 | 0 | 0 |
| pm_ptat_deg | 77.3 | 83.2 | 65.1 |
| f_unity_ptat_mhz | 0.32 | 0.36 | 0.31 |

The figures come from `signoff sim signoff/pvtmon.toml startup --corner CORNER --samples 0 --at tramp=1e-6,1e-5,1e-4,1e-3 -j 1` and `signoff sim signoff/pvtmon.toml stability --corner CORNER --samples 0`. The remaining start-up time at ss_cold is still the Miller charge, which the 1 us ramp leaves about half done when x rises. The attempts that led here are listed in the note on the PTAT loop op-amp offset.

The keeper was later split into XMNK and XMNK2 and XCA enlarged, to meet the row at 1.32 V and -20 C (doc/notes/ptat_core-startup-cold-high-supply.md). The keeper currents above are those of the former single keeper.
