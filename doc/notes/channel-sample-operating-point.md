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

## Fix

The channel bench now starts from power-up, as a die does, and computes no operating point. VDD, the digital supply and VREF ramp from 0 over 1 us, rst_n is held low for 20 us after the ramp as the datasheet's timing asks, and the clock starts with the reset's release. The frame then runs as before. The clock stays off during power-up, so the added 21 us costs about 12 s of a 2.5 minute run. The bench's idle guesses and the .ic on the control bridges are gone, since a start without an operating point reads neither.

Checks, `signoff sim signoff/pvtmon.toml channel` on the drawn core, on 2026-12-26:

| Corner | Codes N, P, T | err_max_pct | Before (run C) |
|---|---|---|---|
| tt | 123, 124, 168 | 1.017 | 1.017 |
| ss_cold | 149, 216, 241 | 1.025 | 1.02 |
| ff_hot | 111, 74, 110 | 1.100 | 1.10 |
| tt, sample 1 | 124, 110, 159 | 0.977 | |
| tt, sample 2 | 122, 129, 160 | 1.039 | 1.04, through the fallback |

The nominal codes and sense currents are the same as from the operating point. Sample 2 converts without any transient fallback, since none is run.
