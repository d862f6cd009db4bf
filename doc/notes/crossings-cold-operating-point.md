# Operating points at the cold crossings

## What was seen

At three crossings of benches/outside.toml the channel benches reached no operating point by Newton: ss_cold_high (ss, 1.32 V, -20 C, passives wcs), ff_cold (ff, 1.32 V, -20 C, passives bcs) and ss_cold_bcs (ss, 1.14 V, -20 C, passives bcs). psrr fell back on the transient operating point at ss_cold_high and ff_cold, stability at ff_cold, and testmode found no point at all at ss_cold_bcs and ss_cold_high. At ff_cold the testmode fallback started with the test pin at 0.08 V instead of the mirror input level, and the mirror took microseconds to pull it back, so the frame read -80 %. The comparator-only cmpdelay bench found no point at ff_cold either, and reached its own at ss_cold_bcs only through the fallback.

## Cause

The benches took the guesses of benches/nodeset/ by the kit's process parameter alone, so every ss crossing used the guesses of ss_cold and every ff crossing those of ff_hot. At -20 C and 1.32 V, or with the passives at the other extreme, the bias lines sit tens to hundreds of millivolts away from them. The cascode nodes x and y of the drawn mirror are the worst case: 1.146 V at ff_cold against 1.032 V at ff_hot.

cmpdelay had a second cause of its own. It started with auto-zero off, where both stores of the comparator float, so its operating point had no unique solution.

## Fix

scripts/nodeset.py now also settles the idle, N, P and force states at the three crossings, and every one converges by Newton from its own power-up state. psrr, stability and testmode pick their file by three kit values that .if can read. Within ss, a supply above 1.3 V selects ss_cold_high, and an rppd sheet resistance below 250 ohm (the kit's bcs value is 234) selects ss_cold_bcs.

ff_cold shares every kit parameter and the supply with ff_hot, so .if cannot tell them apart. Its file is read after ff_hot's, and each of its guesses is an expression that takes the cold value only where the corner sets cold_guesses = 1, which only ff_cold in benches/outside.toml does. ngspice stops on an expression for a node that the extraction has renamed, so the drawn nets are left to ff_hot's file, except the mirror's x and y, which keep their names in the extracted netlist. Newton at ff_cold needs their cold level: without it, or with ff_hot's, testmode falls back on the transient operating point. Every other corner starts from the same guesses as before. A first version gave every drawn net its cold level as a plain value, for all ff corners, and the ff_hot_wcs testmode run then died with "Timestep too small" at the ramp reset (6.19 us).

cmpdelay now starts in auto-zero, as the idle sequencer does, and releases it after 4 us.

## A failure that followed

The first CI run with these files failed at every model run with "unreadable guess". The model copies every idle guess file it finds into its own folders and rounds each value, and the ff_cold file now holds expressions. The model's channel deck reads only the three main corners, so model/channel_runs.py now copies those three files alone.

## Results

From `make crossings` (scripts/crossings.py, runs of `signoff sim benches/outside.toml` with the mirror and replica core extracted and the other blocks as schematics), written to doc/crossings.md on 2026-12-25 with the start-up fix of doc/notes/ptat_core-startup-cold-high-supply.md in place:

| Corner | psrr sens_max | stability pm_min_deg | testmode err_pct | cmpdelay delay_fast_ns | cmpdelay offset_mv |
|---|---|---|---|---|---|
| ss_cold_high | 0.01099 | 71.26 | 0.904 | 6.406 | 0.171 |
| ff_cold | 0.01327 | 66.5 | 1.08 | 5.292 | 0.383 |
| ss_cold_bcs | 0.01088 | 63.92 | 1.08 | 9.603 | 0.011 |

No run of that table goes through the transient fallback. Before the start-up fix, which changes no DC level of the core, testmode read 1.08, 0.860 and 1.036 % at ff_cold, ff_hot_wcs and ff_hot with the final guesses, psrr 0.0133 and 0.0075 at ff_cold and ff_hot, and the PTAT loop margin 72.2 and 65.1 degrees there (`signoff sim benches/outside.toml testmode --corner ff_cold,ff_hot_wcs,ff_hot --samples 0 -j 3`, and the same for psrr and stability at ff_cold and ff_hot). The guesses of the main corners are unchanged.
