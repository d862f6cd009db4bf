# Force mode followed by a normal frame

This run takes the whole channel on transistors, with the sequencer in Icarus through d_cosim, through the sequence used at wafer sort: a force-mode conversion with 1 uA sunk from the test pin, a return to mode 0, the 1000-cycle hold-off, and one normal frame. It shows that a frame after a test mode converts as a frame from idle does.

The deck (benches/force_then_normal.sp) starts from the settled force-mode operating point with a 50 pF pin, as the testmode bench does. The force conversion ends before the mode returns to 0 at 6.6 us, and the tester's current is switched off at the same time. The start pulse spans the end of the hold-off, so the normal frame begins on the first edge at which the sequencer accepts it. Expected counts are C_ramp * VREF * f_clk / I, with the ramp capacitance of the corner (3.004 pF at tt), the forced 1 uA for code_f, and for the other codes the sense current at the end of each settle.

You can repeat the run with `make forcenormal`, which calls
`signoff sim benches/outside.toml force_then_normal --corner tt --samples 0`. It takes about 5 minutes on one core.

## Results at tt

Run on 2026-12-25 with the mirror and the replica core simulated from their extraction. A run on 2026-12-26, after the clock lost its load capacitor and the sequencer wrapper its 1 ps precision (doc/notes/ci-run-time.md, doc/notes/cosim-time-reversal.md), read the same codes, currents and hold-off.

| Code | Value | Sense current (uA) | Expected count | Error |
|---|---|---|---|---|
| code_f | 182 | 1.000 (forced) | 180.26 | 0.97 % |
| code_n | 123 | 1.469 | 122.69 | 0.25 % |
| code_p | 124 | 1.465 | 123.04 | 0.78 % |
| code_t | 168 | 1.084 | 166.30 | 1.02 % |

Valid was high at the read, and the frame started 10.003 us after the mode change, which is the hold-off counted from the first clock edge in mode 0. code_f read 182 both before the mode change and after the frame. The normal codes and sense currents equal those of the channel bench at tt, and code_f equals that of the testmode bench, so the test mode leaves no trace in the frame that follows the hold-off.
