# Ripple bench stalled on the chop lines

## What was seen

With the chop lines added to benches/ripple.sp, every run at tt stopped at signoff's 15-minute limit (`signoff sim signoff/pvtmon.toml ripple --corner tt --samples 0`). The run log ended after the initial transient solution: the 2 ns transient that sizes the slot never finished.

## Cause

The two kit buffers that drive chop0 and chop1 had nothing on their outputs but the channel's ports, which the PTAT core did not use yet. The kit's standard-cell netlist has no junction areas, so the buffer outputs were nodes without capacitance, and ngspice took vanishing steps there.

## Fix

Each chop line carries the same 5 fF wire estimate as the other controls in benches/harness.inc.
