# Model block runs and Newton

The model's block runs of the whole channel at DC first ran several analyses in one ngspice process. Only the first analysis converged by Newton. Every later one started afresh from the guesses, fell back to the transient operating point, and in read mode settled at a wrong state (1.28 uA against 1.086 uA at tt).

Each analysis now runs in its own ngspice process, which costs under a second. Temperature is swept only from the corner's own temperature, where the guesses were made, and the ramp level is fixed in each sweep, since nested sweeps lost Newton on their restarts. Read mode is reached by raising the pin from the isense level to VDD at the corner's temperature, and its state, written with wrnodev, seeds the sweep to 27 C. The ramp net's guesses are left out of the copies used for runs that hold the ramp.

Some mismatch samples still failed by Newton from the idle guesses. itl1=500 mended those at ss_cold. Each run also retries with the state of the first sweep and with guesses rounded to 10 mV before it fails. Three ff_hot samples of 12 still lose Newton inside the first temperature sweep (model bench, run of 2026-12-25), so temperature_error is not measured there and stays open.
