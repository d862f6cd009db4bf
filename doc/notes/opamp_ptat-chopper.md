# PTAT loop op-amp with an input chopper

## What was seen

The first way tried to cancel the PTAT loop op-amp's offset was a chopper amplifier: four transmission gates exchanged inp and inn at the pair's gates, four PMOS switches exchanged the pair's drains between the mirror's diode side and its output side, and a local inverter made the complement of chop.

Its two static phases still shared an offset of 0.104 mV sigma over 4 samples at tt. Chopping does not cancel the step between the diode side and the output side of the former load (80 by 2 um PMOS over 200 kOhm), which reaches the input divided by the first stage's gain of about 60. That step followed the core current at 95 mV per unit of ln(I), since the resistor's drop grew with the current, and the HBT area mismatch then spread it by 7.4 mV sigma. Self-cascoded pair devices cut the common offset to 0.028 mV sigma but took the loop's phase margin at ff_hot to 50 to 54 degrees; a source resistor matched to the load's drop took it to 15 to 38 degrees. Without the load resistors, with 16 by 8.5 um load devices in 4 um fingers, the two phases averaged to 0.013 mV sigma over 30 samples at tt.

The chopped loop did not hold with the lines running. At tt the sink current fell from 1.081 uA to 0.14 uA within 20 us after the chop started. The pair's gates settled with a time constant near 70 ns against an 80 ns phase, and each gate carried about 6.5 pF from va to vb and back every period, which acts as a resistor of 1/(2 C f), about 12 kOhm, between va and vb. With gates four times wider the loop settled, but at 2.59 uA against 1.081 uA static. The pair's gate capacitance, not the switches' resistance, was the obstacle.

These runs were made in a separate working copy with benches of its own (a static offset bench over 30 samples, an open-loop gain bench and a chop bench of the op-amp in its loop), which were not kept.

## Fix

Nothing switches at va or vb. The op-amp's load devices trade places on chop0 through switches at the load drains, so that the load's mismatch reverses sign and only the pair's offset remains, and the PTAT core rotates its four sources and its fold on the Gray chop counter (doc/notes/opamp_ptat-load-chop-bias-floor.md, doc/notes/ptat_core-chopped-sources.md). The load is now two 8 by 4 um PMOS with no source resistors (ip/opamp_ptat.spice gives the reasons).
