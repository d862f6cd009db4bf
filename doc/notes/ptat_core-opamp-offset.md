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
