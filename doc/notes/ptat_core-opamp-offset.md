# PTAT loop op-amp offset

The op-amp of the PTAT loop holds va equal to vb, so its input offset adds a constant to the core's dVBE. Unlike the HBT area and PMOS-source ratio errors, that constant is not PTAT, and the one-point trim at 27 C leaves about 1.36 K per mV at 100 C. The budget allows 0.45 mV 3 sigma.

## Cause

The first PTAT op-amp was a copy of the gatebias op-amp. Its 8 by 8 um NMOS pair gives 0.69 mV sigma by the kit's 3.9 mV um, and its 4 by 2 um PMOS mirror load, which runs in weak inversion with nearly the gm of the pair, adds about 0.9 mV more. Over 20 mismatch samples at tt the offset had a sigma of 1.11 mV (3.3 mV 3 sigma), and the ratio I(100 C)/I(27 C) of the core current had a sigma of 0.0042.

## Fix

The op-amp now has a separate cell, opamp_ptat, with these changes:

- The pair is 64 by 32 um (2048 um2, 0.12 mV sigma), in weak inversion.
- The mirror load has 200 kOhm source resistors. Each PMOS is 80 by 2 um in 4 um fingers, with its body on its own source. Wide lv PMOS fingers have a threshold about 0.15 V higher, and with them the pair left saturation at ss_cold.
- The pair loads va and vb with about 6.5 pF each, which puts a pole of the core near 250 kHz. The Miller capacitor is 5.4 pF, and its series resistor is 225 kOhm, so that the Miller zero falls on that pole.

| Figure (tt unless noted) | First op-amp | opamp_ptat |
|---|---|---|
| Offset sigma | 1.11 mV | 0.189 mV |
| Offset 3 sigma | 3.3 mV | 0.57 mV |
| Mean offset | -0.12 mV | -0.12 mV |
| Sigma of I(100 C)/I(27 C), core | 0.0042 | 0.0017 |
| PTAT loop phase margin, tt / ss_cold / ff_hot | 68 / - / - deg | 77 / 85 / 66 deg |
| PTAT loop crossover, tt | 0.51 MHz | 0.23 MHz |
| t_start_us at tt, 1 us ramp | 2.35 | 5.74 |

The first-op-amp figures come from 20 samples and the opamp_ptat figures from 30 samples (benches/ptat_mismatch.sp through `signoff sim` with `--samples`).

## Open items

The offset is still 0.57 mV 3 sigma against 0.45 mV. The remainder is set by the pair and by the load with its resistors, in about equal parts.

The slower loop also broke the start-up row (5.74 us at tt against 5 us). After the start-up device releases, the op-amp's tail runs from a core current of 0.3 uA and slews the 5.4 pF Miller capacitor at about 0.07 V/us. The core then overshoots to 1.85 uA before it settles.

Two further attempts failed:

- A 64 by 48 um pair lowered the sigma to 0.14 mV, but the phase margin fell to 36 degrees at ff_hot and t_start_us rose to 16.
- A 16 by 128 um pair in strong inversion, which slews faster for the same crossover, left the pair without headroom at ss_cold.

In a weak-inversion pair the slew rate and the crossover are tied to each other. Chopping the pair, or a slew boost held while the core is below its final current, is the likely way to meet both rows.

The gain margin of the PTAT loop is only about 4.5 dB, at 1 MHz, because the lead zero keeps the gain near -4 dB up to the output pole. No row checks gain margin.

## Start-up attempts

With the committed cells and a 1 us supply ramp, t_start_us is 5.74 at tt, 13.4 at ss_cold and 4.51 at ff_hot. The start-up waveform at tt shows two slow phases. While x is low the op-amp's inputs sit near ground, so its pair is off and vg stays near 0.72 V with the core at 0.3 uA. After x rises the core creeps to its final current with a time constant near 1.2 us, which is XRZ times XCC. The lead zero and the core pole form a doublet, and the loop settles through it slowly.

The attempts below changed the start-up devices in ptat_core and the compensation in opamp_ptat. None of them met every row, so the committed cells are unchanged.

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
