# Operating-point guesses named removed nodes

## What was seen

After the op-amp's bias floor change, stability, psrr and testmode at ff_hot, and the crossings at ff_hot_low, stopped with ".nodeset syntax error" before any analysis (`make crossings`, working tree at 46297de). A clean-clone CI run of that commit was stopped for the same reason.

## Cause

scripts/nodeset.py kept the present guesses whenever Newton converged from them, with every entry they held. The core no longer has the node rb, and at ff_hot its guess is an expression over vdd. ngspice ignores a plain guess on a missing node with a warning, but stops on an expression for one.

## Fix

The script now drops guesses of nodes that the power-up state no longer has and takes the power-up value for nodes that are new, and every file in benches/nodeset/ was made again. The benches still read guesses made at the locked corners, which stands in signoff/pending as bench_powerup_guesses.
