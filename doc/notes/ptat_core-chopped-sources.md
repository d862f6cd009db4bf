# PTAT core sources and fold exchanged by the chop lines

## What was seen

The ratio I(100 C)/I(27 C) of the temperature sink spread by 0.00226 sigma over 30 samples at tt (`signoff sim benches/outside.toml ptat_mismatch --corner tt --samples 30 -j 3`, commit 4c9a8cd). Fitted against the op-amp offset that the bench prints (offset_27_mv, 0.191 mV sigma), the residual was 0.00228, so almost all of the spread came from the core itself. With one and eight HBT units the sink current also spread by 7 % sigma, and the code at -20 C at ss_cold overflowed at 3 sigma.

## Cause

The two PMOS core sources, the core copy and the NMOS fold run in weak or moderate inversion. Their threshold mismatch adds a constant to dVBE, which the one-point trim at 27 C cannot remove. The HBT area mismatch is drawn once per instance, so only more instances reduce the current spread.

## Fix

- Q1 and Q2 are 8 and 64 unit npn13G2 instances, and R1 is 98 um long (1.105 uA at tt, 27 C, 2 % above the former core). The start-up reference XQP is eight units as well, so that the followers precharge va to its working level.
- Four equal PMOS sources (XMPA, XMPB, XMPF, XMPO2) rotate through the Q1 branch, the R1 branch, the temperature copy and the ibo2 bias copy. Two layers of PMOS switches at the source drains swap the pairs on chop0 and the pair of pairs on chop1, so source k serves role k xor (2 chop1 + chop0) and every source spends one state of each chop period in every role.
- XMNF and XMNS take turns as the fold diode and the sink on chop1.

## A failure on the way

The first version gave the fourth role to the start-up sense, which carries only the keeper current. Its source then sat near VDD, and at each swap its drain charge went into the R1 branch. vb jumped by 1.6 mV at every chop1 edge, and with the chop lines running the sink current averaged 10.3 % below the mean of the static states (benches/ptat_chop.sp at tt). The fourth role now feeds ibo2 through a cascode equal to the core cascodes, so every source drain keeps its level as it changes role.

You must drive chop0 and chop1 as Gray lines and release each ramp at the start of a state 00, so that every conversion sees the mean of the four states.

## Results

| Figure | Before | After |
|---|---|---|
| ratio_sink sigma, mean of the four states | 0.00226 | 0.000713 |
| ratio_sink residual after the op-amp offset fit | 0.00228 | 0.000263 |
| Sink current with the chop lines running, against the static mean (tt) | | 0.002 % |
| Ripple on the sink current and on vg, peak to peak (tt) | | 0.64 uA, 0.73 mV |
| Sink current at -20 C, ss_cold, mean - 3 sigma of 12 samples | | 0.807 uA |

The chop figures come from `signoff sim benches/outside.toml ptat_chop --corner tt --samples 0` (25 periods averaged after 8 us). The mismatch figures come from `signoff sim benches/outside.toml ptat_mismatch --corner tt --samples 30 -j 3`, with the residual fitted over the samples. The cold current comes from a scratch copy of benches/ptat_mismatch.sp at -20 C, run as `signoff sim CONFIG cold --corner ss_cold --samples 12 -j 3`. It gives a code of 245 at 3.3 pF, below 250.
