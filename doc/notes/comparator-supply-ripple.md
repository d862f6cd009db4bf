# Comparator under supply ripple

The comparator is a differential pair with a PMOS mirror load on VDD, followed by a gain stage and three inverters. Auto-zero closes out1 onto g2, so the offset is stored on g2 against vss, like the ramp and vref. The gain stage is a PMOS common source (XM5) on the same rail as the mirror, loaded by an NMOS (XM6) whose gate n2 is stored during auto-zero on a small cap_cmim of its own (XCAZ2) through a split switch (XMS7 to XMS9).

## Cause

The first gain stage was an NMOS common source referred to vss, with a PMOS load mirrored from a replica on g2. Its trip point was fixed against ground, while out1 hangs from the PMOS mirror and moves with VDD at a fixed input. A 30 mV pp, 25.3 MHz square wave on VDD therefore moved the crossing by 1.6 to 2 mV input-referred at tt and ss_cold, against the 0.5 mV aimed at.

## Fix

XM5 now has its source on VDD, so its trip point in out1 is a fixed VSG below VDD and moves with out1. During auto-zero, out2 is connected to n2, which stores the current that XM5 carries at the auto-zero level of out1. At the crossing the first stage sees the same source-drain voltages as during auto-zero, whatever VDD is at that moment, so the ripple cancels to first order. The offset store on g2 stays on vss, because a store on VDD would put the ripple on the input pair.

The cancellation holds only if n2 and g2 are sampled at the same instant of the ripple. With a 96 fF store, n2 lagged the ripple during auto-zero while g2 followed it, and ss_cold kept 2.5 mV of shift. XCAZ2 is therefore 20 fF, which brings ss_cold down to 1.4 mV. A smaller store helps a little more (1.2 mV at 10 fF), but the droop from XM6's gate current then raises the ff_hot offset.

## Results

The 20 fF figures come from `make comparator` (benches/outside.toml, cmpripple, cmpdelay and cmpaz at the three corners) on 2026-12-25, with the output NOR of the final comparator. The 96 fF row comes from the same benches run from a scratch configuration during the design, whose folders were not kept. The ripple figure is the worst of 16 crossing phases over one ripple period at 0.93 and 0.24 mV/ns, with auto-zero ending at the same ripple phase each time.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ripple shift, input-referred, 96 fF store (mV) | 0.21 | 2.51 | 0.45 |
| Ripple shift, input-referred, 20 fF store (mV) | 0.17 | 1.40 | 0.43 |
| Delay at 0.93 and 0.24 mV/ns (ns) | 6.8, 9.4 | 9.6, 12.4 | 6.5, 11.9 |
| Offset at 0.005 mV/ns (mV) | 0.27 | 0.03 | 1.41 |
| Supply current while converting (uA) | 26.6 | 17.1 | 40.0 |
| g2 and n2 settled to 0.1 mV after a conversion (ns) | 26, 16 | 31, 54 | 31, 32 |

The auto-zero loop settles within 60 ns at every corner, against a hold of 4 us in a normal frame and 300 ns in the ripple bench (benches/cmpaz.sp).

The whole-channel ripple bench runs one channel at a time. It runs a clean conversion, then 16 conversions in one transient, each released one sixteenth of a ripple period later than the one before, and a last conversion that repeats the first phase. Each conversion ends at the comparator edge, as in a normal frame. The shift is the worst of the 17 rippled conversions against the clean one, as a percentage of its crossing time. The repeat of the first phase differs from it by at most 0.07 %, which bounds the drift of the channel over one run. The table is run A of the README (`signoff run signoff/pvtmon.toml` at commit 0791c55, extracted mirror and replica core).

| Channel | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 1 (N) | 0.124 | 0.291 | 0.056 |
| 2 (P) | 0.149 | 0.490 | 0.062 |
| 3 (T) | 0.142 | 0.266 | 0.050 |

In a scratch copy of the channel with the comparator alone on a clean supply, channel 1 at ss_cold moved by only 0.040 %, so the comparator sets nearly all of the figure.

On frozen copies of the same blocks in scratch runs, the channel bench at tt gave codes of 123, 124 and 168 for N, P and T, against 124, 124 and 168 with the first comparator, so the N code moved one count towards its expected 122.7. Run A gives 123, 124 and 168 with the final blocks.

## Open points

The 0.5 % row is met on every channel, but the 0.2 % stretch row is missed at ss_cold, and channel 2 there comes within 0.01 % of the limit. XM5 sees only VDD - 0.6 V at ss_cold, so it runs in weak inversion at 2.5 uA, and any lag of out1 behind VDD changes its current strongly. A comparator-only copy of the ripple bench at ss_cold (ideal ramp current of 1.34 uA) gives 0.45 %. It drops to 0.16 % with M3, M4 and XM5 on a clean supply, and to about 0.35 % with the switch-phase inverters or the switch wells on a clean supply. Scaling XM5, adding capacitance from out1 to VDD, or level-shifting the gate of XM5 did not remove the first term. Longer mirror devices (4/2 um) gave 0.38 %. A cascoded mirror load is the likely next step.

The offset at ff_hot (1.4 mV at the slowest slope) comes from out2 resting near 0.75 V during auto-zero and from the droop of n2. It shows as part of the 11.9 ns delay at 0.24 mV/ns.
