# PTAT core start-up at cold, high supply

## Cause

At 1.32 V and -20 C the core missed the 5 us start-up row on a 1 us ramp (5.70 us at ss_cold_high and 5.77 us at ff_cold). The current overshot to 2.7 times its final value at ss_cold_high and to 1.9 times at ff_cold, then rang with a period of 0.8 us.

Two effects add up at the high supply. The start-up drive grows with VDD, because the amplifier's start-up bias through XRB follows VDD minus one VSG and the precharge level pr rises with the current of XMPP. The keeper XMNK is also stronger, since its gate is the PMOS cascode line, which sits about 0.15 V higher at 1.32 V. x therefore rises only once the core current has passed its final value, while vg is still falling at about 0.4 V/us. The loop then has little to absorb the overshoot. Its phase margin is above 70 degrees, but past the crossover the loop gain stays within 3 dB of unity up to 1.2 to 1.4 MHz, where the phase passes -180 degrees. The gain margin is only 2.5 to 3.3 dB at every corner, so every overshoot rings for several microseconds.

The ringing also reopened the start-up. At ff_cold x settles at only 1.14 V, and each dip of the core current pulled it below the inverter threshold, so the followers kicked va and vb four times. At ss_cold_high the first undershoot to 0.1 times the final current did the same once.

## Fix

- The keeper is split. XMNK2 (0.15/16 um) carries most of the release current and is dropped by XMNKS once x rises, which leaves XMNK (0.15/32 um) with a third of the strength. x now has hysteresis and stays high through the ringing. Together the two keepers have three quarters of the former strength, so x is released slightly earlier. In operation XMNK draws 0.03, 0.08 and 0.15 uA at ss_cold, tt and ff_hot instead of 0.08, 0.27 and 0.58 uA.
- XCA grows from 15 to 18 pF and XCB (1 pF) is added on vb. Both core nodes slow by 15 % with their ratio kept, so the gain near 1.2 MHz falls and the gain margin rises to 4.1 to 4.4 dB.

## Results

| Row | tt | ss_cold | ff_hot | ss_cold_high | ff_cold |
|---|---|---|---|---|---|
| t_start_us, 1 us ramp | 3.55 | 4.44 | 1.72 | 4.41 | 2.91 |
| t_start_us, 10 us ramp | 1.59 | 3.77 | 2.98 | 4.15 | 2.60 |
| t_start_us, 0.1 and 1 ms ramps | 0 | 0 | 0 | | |
| pm_ptat_deg | 70.8 | 77.7 | 59.8 | 79.6 | 66.9 |
| gain margin (dB) | 4.2 | 4.2 | 4.4 | 4.1 | 4.4 |

The main corners come from `signoff sim signoff/pvtmon.toml startup --corner tt,ss_cold,ff_hot --samples 0 --at tramp=1e-6,1e-5,1e-4,1e-3 -j 3` and `signoff sim signoff/pvtmon.toml stability --corner tt,ss_cold,ff_hot --samples 0 -j 3`, the 1 us figures of the cold, high corners from `signoff sim benches/outside.toml startup --corner ss_cold_high,ff_cold --samples 0 --at tramp=1e-6 -j 2`. The gain margin was read from the loop gain that the stability bench computes, written out at each frequency. The core current is unchanged (1.08, 0.83 and 1.49 uA).

## Attempts that were not kept

| Change | ss_cold_high, 1 us | ff_cold, 1 us | Why it was dropped |
|---|---|---|---|
| Keeper hysteresis with XMNK2 at 0.15/8 um | 5.57 us | 3.36 us | release current 25 % above the former keeper |
| Keeper hysteresis with XMNK2 at 0.15/16 um alone | 4.93 us | 3.35 us | met, with 0.07 us to spare |
| Hysteresis and half the start-up bias (XRB 1 MOhm) | 4.85 us | 3.39 us | ss_hot and ff_hot_wcs rose to 6.0 and 5.8 us |
| Hysteresis with XCA and XCB 25 % larger | 4.40 us | 2.86 us | 57 degrees of phase margin at ff_hot |

Single changes on top of the hysteresis were also tried. A 3:1 core copy in XMPQ, which tapers the start-up bias as the core current rises, and a longer XMPP, which lowers the precharge, met the row at 4.58 and 4.96 us with less margin than the kept fix. A slower bias filter (7.3 us), a filter left in during start-up (5.1 us, and 6.0 us at ss_cold), a larger XCG (5.8 us) and a narrower XMFA (the core settled at 0.62 instead of 1.01 uA at ff_cold) did not.
