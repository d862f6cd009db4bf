# PTAT loop op-amp offset

The op-amp of the PTAT loop holds va equal to vb, so its input offset adds a constant to the core's dVBE. Unlike the HBT area and PMOS-source ratio errors, that constant is not PTAT, and the one-point trim at 27 C leaves about 1.36 K per mV at 100 C. The budget allows 0.45 mV 3 sigma.

## Cause

The first PTAT op-amp was a copy of the gatebias op-amp. Its 8 by 8 um NMOS pair gives 0.69 mV sigma by the kit's 3.9 mV um, and its 4 by 2 um PMOS mirror load, which runs in weak inversion with nearly the gm of the pair, adds about 0.9 mV more. Over 20 mismatch samples at tt the offset had a sigma of 1.11 mV (3.3 mV 3 sigma), and the ratio I(100 C)/I(27 C) of the core current had a sigma of 0.0042.

## Fix

The op-amp now has a separate cell, opamp_ptat, with these changes:

- The pair is 64 by 32 um (2048 um2, 0.12 mV sigma), in weak inversion.
- The mirror load has 200 kOhm source resistors. Each PMOS is 80 by 2 um in 4 um fingers, with its body on its own source. Wide lv PMOS fingers have a threshold about 0.15 V higher, and with them the pair left saturation at ss_cold.
- The pair loads va and vb with about 6.5 pF each. A 15 pF MIM capacitor on va in ptat_core (XCA) matches the time constant of va to that of vb, which leaves a single core pole near 300 kHz. The Miller capacitor is 3.6 pF, and its series resistor is 225 kOhm, so that the Miller zero falls just below that pole.

| Figure (tt unless noted) | First op-amp | opamp_ptat, 5.4 pF | opamp_ptat with XCA, 3.6 pF |
|---|---|---|---|
| Offset sigma | 1.11 mV | 0.189 mV | 0.185 mV |
| Offset 3 sigma | 3.3 mV | 0.57 mV | 0.56 mV |
| Mean offset | -0.12 mV | -0.12 mV | -0.15 mV |
| Sigma of I(100 C)/I(27 C), core | 0.0042 | 0.0017 | 0.0019 |
| PTAT loop phase margin, tt / ss_cold / ff_hot | 68 / - / - deg | 77 / 85 / 66 deg | 77 / 83 / 65 deg |
| PTAT loop crossover, tt | 0.51 MHz | 0.23 MHz | 0.32 MHz |
| t_start_us at tt, 1 us ramp | 2.35 | 5.74 | 4.01 |

The first-op-amp figures come from 20 samples and the opamp_ptat figures from 30 samples (benches/ptat_mismatch.sp through `signoff sim` with `--samples`). A row with the 3sigma statistic adds the mean, so the present cells read -0.71 mV against 0.45 mV.

## Open items

The offset is still 0.56 mV 3 sigma against 0.45 mV, with a mean of -0.15 mV. Attempts 16 and 17 below show that the remainder comes from the pair and the load PMOS, not from the load resistors.

The slower loop also broke the start-up row (5.74 us at tt against 5 us). The start-up was reworked in attempts 8 to 15 below and now meets the row at every corner and ramp, with 4.49 us at ss_cold on a 1 us ramp as the worst case. The note on the PTAT core start-up and the Miller charge gives the cause and the fix.

Two further attempts failed:

- A 64 by 48 um pair lowered the sigma to 0.14 mV, but the phase margin fell to 36 degrees at ff_hot and t_start_us rose to 16.
- A 16 by 128 um pair in strong inversion, which slews faster for the same crossover, left the pair without headroom at ss_cold.

In a weak-inversion pair the slew rate and the crossover are tied to each other. Chopping the pair, or a slew boost held while the core is below its final current, is the likely way to meet both rows.

With the 5.4 pF capacitor the gain margin of the PTAT loop was only about 4.5 dB, at 1 MHz, because the lead zero keeps the gain near -4 dB up to the output pole. It has not been measured with the present compensation, and no row checks gain margin.

## Start-up attempts

With the committed cells and a 1 us supply ramp, t_start_us is 5.74 at tt, 13.4 at ss_cold and 4.51 at ff_hot. The start-up waveform at tt shows two slow phases. While x is low the op-amp's inputs sit near ground, so its pair is off and vg stays near 0.72 V with the core at 0.3 uA. After x rises the core creeps to its final current with a time constant near 1.2 us, which is XRZ times XCC. The lead zero and the core pole form a doublet, and the loop settles through it slowly.

Attempts 1 to 7 changed the start-up devices in ptat_core and the compensation in opamp_ptat. None of them met every row.

| Attempt | Change | t_start_us at 1 us ramp (tt / ss_cold / ff_hot) | pm_ptat_deg (tt / ss_cold / ff_hot) | Offset, mean and sigma |
|---|---|---|---|---|
| 1 | Ideal 1 uA added to ibo1 | 4.50 / - / - | - | - |
| 2 | Keeper XMNK 1 by 1 um | 5.44 / - / - | - | - |
| 3 | Keeper 2 by 0.5 um, XMPU 1 by 1 um, 0.3 by 8 um NMOS pulling vg down while x is low | 5.00 / - / - | - | - |
| 4 | Attempt 3 with XCC 54 by 54 um, XRZ 380 um, three sink copies and XMP3 24 um | 4.45 / 5.63 / 6.90 | 66.6 / 75.2 / 55.4 | -0.10 mV, 0.154 mV |
| 5 | Attempt 4 with XMP3 32 um | - / 5.65 / - | 67.9 / 76.3 / 56.9 | +0.13 mV, 0.158 mV |
| 6 | 8 pF MIM from va to ground | core settled at 13.8 uA | 86.1 / 95.6 / 73.5 | - |
| 7 | 2.4 or 5.4 pF MIM between va and vb, with XCC and XRZ varied | - | 15 to 62 at tt, 9 to 54 at ff_hot | - |

In attempts 4 and 5 the 1 ms ramp gave a t_start_us of 0 at tt and ss_cold. Attempt 5 gave a worst offset of +0.60 mV about the mean over 30 samples (0.45 mV allowed). An XMP3 width near 28 um would centre the mean, but 3 sigma would still be about 0.47 mV.

Attempt 1 is not usable as it stands, because a bias that does not track the core would move the op-amp's systematic offset with VDD through the load resistors. Attempt 6 shows that a capacitor on va alone cancels one core pole, because the ratio of the two core node resistances does not depend on process or temperature. The start-up would have to charge that capacitor as well.

The figures came from `signoff sim` with a scratch configuration that holds the modified cells as its library:

    signoff sim CONFIG startup --corner CORNER --samples 0 --at tramp=1e-6
    signoff sim CONFIG stability --corner CORNER --samples 0
    signoff sim CONFIG ptat_mismatch --corner tt --samples 30 -j 1

Attempts 1 to 3, 6 and 7 used a copy of the start-up and stability benches that also saves the internal nodes. Their judging is unchanged.

Attempts 8 to 17 followed from a closer look at the waveforms. Out1 sits 0.14 to 0.21 V above vg in operation, but the Miller capacitor powers up with no charge, and the missing charge arrives only through XRZ. Every attempt that left this charge or the amplifier's bias to settle after x rose showed the same creep. Attempts 8 to 17 used scratch cells, and only attempt 13 was taken into ip/. The start-up times are for a 1 us ramp unless a 10 us ramp is named.

| Attempt | Change | t_start_us (tt / ss_cold / ff_hot) | pm_ptat_deg (tt / ss_cold / ff_hot) | Result |
|---|---|---|---|---|
| 8 | NMOS followers precharge va and vb while x is low, 1 by 1 um bias boost switched by a clean copy of x, committed compensation | 3.73 / 4.12 / 4.56 | 76 / 84 / 65 | At ss_cold on a 0.1 ms ramp the core had not settled at the end of the run (0.73 against 0.82 uA). A wider keeper let the boost reach 9 uA at ff_hot, where the load resistors collapse and the loop locks with vg at VDD |
| 9 | Attempt 8 with the boost taken as the excess of a 510 kOhm current over the core copy | 3.64 / 5.49 / 5.49 | 76 / 84 / 65 | The boost no longer steps, but x still sat at va and the Miller charge crept in over 1.3 us |
| 10 | Keeper from x to ground with its gate on vcp, 21 pF on va, Miller capacitor 3.6 pF | 3.50 / 5.00 / 3.49 | 77 / 75 / 68 | Clean x at every corner, ss_cold on the limit |
| 11 | Attempt 10 with an NMOS pulling vg down while x is low | 3.5 to 5.7 / 6.0 to 10.3 / 3.5 to 5.4 | - | Worse. The pull-down charges the Miller capacitor the wrong way |
| 12 | PMOS replica holding vg near its working level, va and vb joined while x is low | no start, or 7 to 20 us at ss_cold | - | With its inputs joined the amplifier's output stage overrides the replica |
| 13 | Attempt 10 with 15 pF on va (XCA) | 4.01 / 4.49 / 2.19, 10 us ramp 1.47 / 3.46 / 2.96, 0 at 0.1 and 1 ms | 77.3 / 83.2 / 65.1 | Meets every start-up and margin row. Offset unchanged |
| 14 | Attempt 13 with XMP3 12 um, or 20 to 28 um | 12 um 3.46 / 4.48 / 2.14, 20 um 4.04 / 5.17 / 2.24 | 76 / 84 / 63, 78 / 82 / 66 | 12 um moves the mean offset to -0.39 mV, and 20 um centres it (+0.045 mV) but fails ss_cold |
| 15 | Attempt 13 with 300 kOhm load resistors and XMP3 8 um | 3.60 / 4.02 / 1.93, 10 us ramp ss_cold 5.16 | 72 / 81 / 58 | Mean offset +0.06 mV, but ss_cold fails on the 10 us ramp and ff_hot keeps only 3 degrees |
| 16 | Attempt 13 with the load resistors 2 um wide (same 200 kOhm) | not run | not run | Offset sigma 0.186 mV, unchanged, so the resistors are not the remainder |
| 17 | Attempt 13 with the load PMOS 160 by 4 um | not run | 64 / 63 / 57 | Offset sigma 0.168 mV and mean -0.17 mV, but the dm pole takes 8 degrees at ff_hot |

Attempt 13 is the present design. Its keeper draws 0.08 to 0.58 uA in operation through the core copy XMPS. A 20 um keeper draws half as much and a 40 um keeper a quarter, but the 10 us ramp then takes 4.65 us at ss_cold (20 um) or 4.61 us at tt (40 um). The start-up time changes by several tenths of a us with small changes to the followers, the boost or the Miller capacitor, so you should rerun every ramp at every corner after any change to these devices. Attempts 14 to 17 show that centring the mean offset and shrinking the load's share of the mismatch both add Miller charge or take margin, which is why the offset stays open.

Attempts 8 to 17 were run with a scratch configuration like the one above, and attempt 13 again with signoff/pvtmon.toml:

    signoff sim CONFIG startup --corner CORNER --samples 0 --at tramp=1e-6,1e-5,1e-4,1e-3 -j 1
    signoff sim CONFIG stability --corner CORNER --samples 0
    signoff sim CONFIG ptat_mismatch --corner tt --samples 30 -j 1

## Load exchanged on the chop state

The offset row is now met. The load devices trade places on chop0, so their mismatch cancels in the mean of the chop states, and the pair's own mismatch is what remains (doc/notes/opamp_ptat-load-chop-bias-floor.md). Over 30 samples at tt the mean of the four chop states has an offset of -0.018 mV mean and 0.096 mV sigma, -0.31 mV at 3 sigma about the mean against 0.45 mV, and ratio_sink has a sigma of 0.000514 (`make ptatmm`, working tree at 5c63dc1 with the mismatch bench's 10 ns transient step, all 30 samples converged).
