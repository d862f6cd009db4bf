# Temperature error after the one-point trim

The temperature_error row holds the worst reading error from -20 to 100 C after the trim at 27 C, as a magnitude, at 3 sigma about the mean of 12 mismatch samples at tt, ss_cold and ff_hot. The row is not met. These are the recorded attempts.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | Model as first built, fold mirror 1 by 8 um | worst 1.68 to 3.48 K | 2 samples of 7 read 10 K (code 255 at -20 C), 5 runs lost Newton | 1.90 to 4.06 K, 3 runs lost Newton |
| 2 | Fold mirror 4 by 32 um (ptat_core-fold-mismatch-temperature.md) | 1.39 to 3.06 K, mean 2.36, sigma 0.53, 3 sigma 3.95 K | 2 samples of 12 read 8 to 12 K (code 255 at -20 C) | 1.81 to 2.88 K over 9 samples, mean 2.27, 3 sigma 3.2 K |
| 3 | Readout through the channel's own I(T)/I(27 C) from the plain tt run, in place of the kit's law, on the block runs of attempt 2 | 1.52 to 2.46 K, mean 1.99, sigma 0.28, 3 sigma 2.82 K | the same 2 samples overflow, the other 10 read 1.31 to 2.75 K | 1.75 to 2.80 K, mean 2.18, 3 sigma 3.14 K |

Attempt 1 is `signoff sim signoff/pvtmon.toml model --corner tt,ss_cold,ff_hot --samples 12` on 2026-12-25 before the fold change, attempt 2 the same command after it, with the failed ss_cold runs repeated after the Newton fixes of model-newton-guesses.md. The plain runs read 2.75, 2.83 and 2.51 K. Attempt 3 recomputed the readout of attempt 2's samples with a tabulated law and ran no new block runs. It shows that the kit's nominal law costs about 0.4 K of mean and doubles the spread at tt, but the tester is specified to read through the kit's law, so the bench keeps it.

Every sample's worst error contains the 8-bit reading's half count, 1.4 K at 100 C at tt and 1.7 K at ff_hot, because the reading steps across a whole count within a few kelvin. The readout law adds about 0.6 K at 100 C (model-readout-law.md). What is left for mismatch is under 1 K, while the samples spread by 0.45 to 0.7 K sigma without quantization. Of that, the loop op-amp's offset gives 0.25 K sigma, and the rest is the core's own ratio spread (ratio_core sigma 0.0014 in benches/ptat_mismatch.sp).

At ss_cold the kit's HBT area mismatch (10 % sigma for each device) moves the temperature current by about 5 % sigma, and samples at 0.75 uA leave the 0.8 uA window at -20 C, where the code overflows and no temperature can be read. At ff_hot the read-mode current is 0.43 % above the conversion's own at 27 C, against the 0.19 % that the tester divides out, and the remaining 0.24 % reads as about 0.9 K at every temperature. The next steps are a larger HBT array (for example 4 and 32 units) for the window at ss_cold, and less leakage into isense from the deselected steering at ff_hot. Neither has been tried.

## Run D

In run D, the CI run of commit 9870e2f on a clean clone (.ci/run on 2026-12-26), every one of the 36 sample runs gave a figure, after the model's guess probe of doc/notes/ci-run-time.md. No circuit changed since attempt 2, but the core has more devices, so the mismatch draws differ from attempt 2's.

| Corner | Worst error of each sample | Mean | Sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | 1.42 to 2.92 K | 2.30 K | 0.52 K | 3.84 K |
| ss_cold | 1.54 to 3.08 K in 10 samples, 7.76 and 10.65 K in samples 9 and 11 | 3.55 K | 2.75 K | 11.80 K |
| ff_hot | 1.75 to 2.56 K | 2.24 K | 0.27 K | 3.05 K |

Samples 9 and 11 at ss_cold carry 0.754 and 0.750 uA at -20 C, below the 0.8 uA window. The plain runs read 2.72, 2.85 and 2.31 K.
