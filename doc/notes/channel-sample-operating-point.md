# Channel operating point at one mismatch sample

## What was seen

In the CI runs of commits 8ae39ff and 3d539c5 the channel bench at tt, mismatch sample 2 of 8, reached its operating point only through ngspice's transient fallback, and signoff noted it. Newton, both gmin stepping methods and source stepping failed. The fallback state has az, ramp_rst and sel_t low although the bench holds their bridges high, so the frame starts from the wrong state. The sequencer then drives every control, the 400-cycle settles bring the channel to its working point, and the frame reads 122, 129 and 160 (err_max_pct 1.04 %), in line with the other seven samples (0.56 to 1.28 %). The nominal runs at tt, ss_cold and ff_hot and the other samples converge by Newton.

## What was tried

Each check ran the bench's own deck from that CI run, with the transient cut to 2 ns, and read whether Newton converged.

| Change | Newton |
|---|---|
| The bench as it is | fails |
| Guesses settled by scripts/nodeset.py from a power-up of the nominal channel | fails |
| Guesses of the sample's own state, from a 50 us power-up of the same deck | fails |
| itl1 = 500, itl1 = 2000 with itl6 = 200, gminsteps and srcsteps = 100 | fails |
| gmin = 1e-13, gmin = 1e-10 with itl1 = 1000, rshunt = 1e13 | fails |
| reltol = 1e-3, abstol = 1e-10 with vntol = 1e-5, noopiter | fails |
| Without the .ic on the bridges | fails |
| A 1 GOhm load on k2, the node between the two start-up keepers | fails |
| The former PTAT core, before the keeper split and the larger XCA | converges |
| The former PTAT core with two unconnected dummy transistors in place of XMNK2 and XMNKS | fails |

The last two rows show that the failure follows the mismatch draw and not the new start-up devices. Each added device shifts the random sequence, so sample 2 is now a different circuit from the sample 2 of earlier runs. Newton fails even from the sample's own settled state, so better guesses cannot mend it.

## Status

Open, in signoff/pending as channel_sample_operating_point. The next step is to start the channel bench from a supply ramp, as a die powers up, instead of from an operating point. That costs about 20 us of simulated time per run.
