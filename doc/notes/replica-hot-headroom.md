# Replica cascode headroom at low supply and high temperature

## Cause

At ss_hot (ss, 1.14 V, 100 C) and ff_hot_low (ff, 1.14 V, 100 C) the NMOS replica cascode XMNC and the fold cascode XMFC were in triode, and the psrr bench read sens_max 0.085 (ss_hot, P channel) and 0.065 (ff_hot_low, P channel) against 0.02. Both cascodes took their gate from the top of the ground-referenced line, so the sink drains (dn, fs) sat near ibr*R. That level is PTAT, about 0.36 V at -20 C and 0.54 V at 100 C. At 1.14 V and 100 C isense is only 0.65 to 0.71 V, which left the cascodes 0.10 to 0.14 V of VDS against a VDSAT of about 0.18 V.

The sink's own VDSAT also rises with temperature and with the fast corner (XMNS about 0.29 V at ss_cold, 0.37 V at ss_hot, 0.41 V at ff_hot_low). The usable drain window at 100 C is therefore 0.37 to 0.46 V at ss and 0.41 to 0.51 V at ff. A drain level that suits both must be lower at ss than at ff, and must rise with temperature more slowly than I*R.

## Attempts

The attempts were compared in a standalone run of the replica (both channels, ibr and isense held at each corner's values), which reads about 0.01 V more pessimistic than the margins bench. The figure is the worst VDS - VDSAT of XMNS, XMNC, XMF2 and XMFC over the nine corners of the channel and crossing configurations.

| Attempt | Worst margin | Where |
|---|---|---|
| Drawn line, ibr*R | -0.106 V | XMNC, ss_hot |
| Line shortened to 0.79 of its length (XRB1 400 um) | -0.040 V | XMNS, ff_cold |
| Weak-inversion NMOS diode (20/1 um) stacked in a shorter line | -0.109 V | XMNS, ff_hot_wcs |
| PMOS diode (10/1 um) stacked in a shorter line | -0.047 V | XMNC, ss_cold_bcs |
| Wider cascodes XMNC and XMFC (16/2 um), drawn line | -0.149 V | XMNC, ss_hot |
| Cascode gate from a sink replica (adopted) | +0.031 V | XMNC, ff_hot_low |

Scaling the line only moves the failure from the hot corners to the cold ones, because its slope stays PTAT. A stacked diode flattens the slope, but every gate-source voltage is lower at ff than at ss, while the window needs the opposite. Part of the line in rhigh was not simulated, since its sheet resistance moves against rppd by +14 % at wcs and -17 % at bcs, which again pushes ss_hot up and ff_hot_low down. Wider cascodes raise the top of the window by only 0.02 to 0.03 V, because at 100 C their VDSAT is already close to its weak-inversion floor.

## Fix

The cascode gate line vcn is now made from a copy of the NMOS sink. XMRS has the size of XMNS and VGS = vref, so its current follows the replica current over process and temperature. XMRA and XMRB mirror that current into the diode XMRQ, which has the length of XMNS at 1.8 times its current density. Its gate then sits near vref plus a fraction of the sink overdrive, and the sink drain follows the sink's own VDSAT. The drawn core is unchanged, and its cascode gate port now takes vcn instead of ibr. The ibr line keeps only the copy for the PMOS cascode line. The branch adds about two replica currents (3 to 5 uA) to the supply current.

| Corner | dn (V) | XMNS margin (V) | XMNC margin (V) | XMFC margin (V) | psrr sens_max |
|---|---|---|---|---|---|
| tt | 0.394 | +0.055 | +0.138 | +0.171 | 0.0128 |
| ss_cold | 0.331 | +0.045 | +0.112 | +0.161 | 0.0166 |
| ff_hot | 0.483 | +0.071 | +0.215 | +0.220 | 0.0092 |
| ss_hot | 0.418 | +0.052 | +0.047 | +0.073 | 0.0241 |
| ff_hot_low | 0.472 | +0.060 | +0.045 | +0.050 | 0.0318 |
| ss_cold_bcs | 0.331 | +0.045 | +0.116 | +0.161 | not run |
| ff_hot_wcs | 0.483 | +0.071 | +0.213 | +0.218 | not run |
| ss_cold_high | 0.340 | +0.054 | +0.283 | +0.337 | no operating point |
| ff_cold | 0.396 | +0.062 | +0.255 | +0.305 | no operating point |

The margins and sens_max are from `signoff sim benches/outside.toml psrr margins --corner ... --samples 0 --schematic` with XMNS still 14 um long, and dn from the standalone run, a scratch deck that was not kept. Every replica sink and cascode is now in saturation, and the P channel's sensitivity at ss_hot and ff_hot_low fell from 0.085 and 0.065 to 0.024 and 0.032. That is still above the 0.02 row. The standalone replica alone gives the same figures, so the remaining sensitivity comes from the replica and its new line. Longer mirror devices XMRA and XMRB (6/12 um) lowered it only to 0.023, so the line's copy is not the main path. The N channel's sensitivity rose to 0.011 to 0.017 at every corner, because the sinks now run about 0.05 V above VDSAT, where their output conductance is higher. At ss_cold_high and ff_cold the psrr bench found no operating point from its guesses, which were made for the former circuit.

With the drawn core extracted, the locked corners read sens_max 0.0122 (tt), 0.0157 (ss_cold) and 0.0090 (ff_hot), all within 0.02 but with less room than before at ss_cold.

## After the NMOS replica was lengthened

XMNS and its copy XMRS were then lengthened to 19 um to keep the NMOS current inside its window at ff, -20 C, 1.32 V (doc/notes/replica-current-window.md). With the extracted core, sens_max is now 0.0111 (tt), 0.0123 (ss_cold) and 0.0075 (ff_hot) in run A of the README, and 0.0227 (ss_hot) and 0.0293 (ff_hot_low) in `make crossings` (doc/crossings.md). The last two stay on the pending list as crossing_psrr_hot_low.
