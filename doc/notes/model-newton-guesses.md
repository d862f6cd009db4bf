# Model block runs and Newton

The model's block runs of the whole channel at DC first ran several analyses in one ngspice process. Only the first analysis converged by Newton. Every later one started afresh from the guesses, fell back to the transient operating point, and in read mode settled at a wrong state (1.28 uA against 1.086 uA at tt).

Each analysis now runs in its own ngspice process, which costs under a second. Temperature is swept only from the corner's own temperature, where the guesses were made, and the ramp level is fixed in each sweep, since nested sweeps lost Newton on their restarts. Read mode is reached by raising the pin from the isense level to VDD at the corner's temperature, and its state, written with wrnodev, seeds the sweep to 27 C. The ramp net's guesses are left out of the copies used for runs that hold the ramp.

Some mismatch samples still failed by Newton from the idle guesses. itl1=500 mended those at ss_cold. Each run also retries with the state of the first sweep and with guesses rounded to 10 mV, and then from 27 C with the typical guesses, before it fails. Three ff_hot samples of 12 still lose Newton on the way down to -20 C, near -14 C with Q1 of the PTAT core named, whatever the step (2.5, 1, 0.5 or 0.25 C) and whether the sweep starts at 100 or 27 C. That is the ff, 1.32 V, cold crossing where the channel benches also find no operating point (crossing_cold_high_supply in signoff/pending), so temperature_error is not measured for those samples and stays open.
