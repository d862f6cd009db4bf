# CI run time

## What was seen

Run C (the CI run of 3d539c5) and the CI run of 8962b57 took 40 to 41 minutes against the 30-minute aim. Two things held them there.

The model run of ss_cold, mismatch sample 7, spent signoff's whole 20-minute limit and gave no value. Its mirror-copy sweeps each took about 3.5 minutes. The model tries its sets of guesses in turn, and the first two sets send the sweep's first point to the transient fallback. ngspice then goes on through the fallback at every one of the 49 temperature points, and the model throws the result away. Run by hand, the copy sweep at 0 mV took 128 s from the idle guesses, 91 s from the settled state and 1.3 s from the rounded guesses, which were the only ones that served.

Every transistor frame took about 6 minutes (the channel bench, the model's plain runs and the fault that moves model_agreement). `rusage`, added to the transistor_frame deck of a model run at ss_cold and run by hand with `ngspice -b`, gave 134,528 accepted time points in 18.4 us, about 73 a clock cycle, and 88 % of the time in matrix load. The clock reached its bridge through 50 Ohm into 20 fF. That 1 ps node took small steps after every one of the 4 breakpoints of each clock period.

## Fix

The model keeps the set of guesses that served its last run and tries it first. A set tried for the first time in a run is first tried on one operating point at the sweep's first temperature, which fails in a second where the sweep took minutes. The ss_cold sample 7 run now ends in 35 s (`signoff sim signoff/pvtmon.toml model --corner ss_cold --samples 7 -j 8`).

The channel, testmode and force-then-normal benches drive the clock through 50 Ohm with no load capacitor, since the clock feeds only the sequencer's bridge. The same deck without the load capacitor took 150 s instead of 361 s, with 57,556 accepted points and the same codes, currents and capacitance. A tighter reltol of 1e-3 instead gave 242 s, and was not kept.

With both changes and the power-up start of doc/notes/channel-sample-operating-point.md, run D (the CI run of 9870e2f on a clean clone) took 23 min 15 s, with 987 s in the spec check and 381 s in the fault check, against 1640 s and 778 s in the CI run of 8962b57.
