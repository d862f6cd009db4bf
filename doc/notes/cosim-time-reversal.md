# d_cosim time reversal at a rejected time point

## What was seen

With the faster clock node and the power-up start of doc/notes/ci-run-time.md and doc/notes/channel-sample-operating-point.md, the channel frame of the ramp_reset_switch_long fault stopped with "Error: time reversal (3.7472566e-05->3.74725628e-05) in Icarus Shim VPI!" at the end of the T conversion. signoff counts the line as a failed run, so the fault gave no model_agreement figure. Each change alone brought the message at the same point of the frame (at 16.47 us from an operating-point start without the clock's load capacitor, and at 37.47 us from a power-up start with it). The frames had run to the end and read the same codes (122, 122, 166) in every case.

## Cause

ngspice evaluates the sequencer at a time point, Icarus advances to it, and ngspice then rejects the point and steps back by 3.2 ps. Icarus cannot go back. The shim reports every such step of more than one Icarus tick, and the wrapper's `timescale 1ns / 1ps` made a tick 1 ps.

## Fix

The wrapper rtl/pvtmon_cosim.sv now sets a precision of 10 ps, so Icarus runs on a 10 ps grid behind ngspice and a step back of a few ps stays inside one tick. The sequencer's timing is set by the 10 ns clock and the 10 ps bridge delay, so the grid moves no code. The fault's frame with the new wrapper ran with no message and read 122, 122 and 166 again. A step back of more than 10 ps would still be reported and still fail the run.
