# Operating point at tt stuck on the comparator's output inverter

## What was seen
After the PTAT start-up and comparator changes, psrr, stability and testmode at tt reached their
operating point only through ngspice's transient fallback once the drawn mirror and replica core were
extracted, while ss_cold and ff_hot converged by Newton. Newton failed at tt even when started from the
exact solution of the schematic, and testmode at tt read -80 % from the wrong state.

## Cause
During auto-zero out2 rests mid-rail, and at tt it sat within a few millivolts of the first output
inverter's trip point. That inverter then ran at its full gain with a crowbar current, so the operating
point had a node whose value moved by volts for microvolts at its input. Small differences between the
schematic and the extracted netlist were enough to stop Newton there.

## Fix
The first output stage is now a NOR with az (XMI1A in series with its PMOS, XMI1Z beside its NMOS). It
holds o1 low during auto-zero, which is the level it has anyway with the ramp below vref, and it no longer
draws crowbar current then. The delay is unchanged: 6.8, 9.6 and 6.6 ns at 0.93 mV/ns at tt, ss_cold and
ff_hot (cmpdelay bench with `signoff sim` on 2026-12-25). The guesses of benches/nodeset/ are now kept only
while Newton converges from them in scripts/nodeset.py, and otherwise come from a power-up transient.
