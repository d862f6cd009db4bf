# Hold repair stopped at the buffer limit

The first run of the sequencer through the flow stopped after clock tree synthesis with RSZ-0060 (maximum buffer count reached). Hold repair had found 110 endpoints short by up to 219 ps and had inserted 101 delay buffers, which added 18 % to the cell area, before the resizer gave up.

Cause: the constraints set one clock uncertainty of 0.2 ns, which the timer applies to hold checks as well as setup. With the hold margin of 0.1 ns, every register-to-register path needed 0.3 ns beyond the clock skew, which is more than a flip-flop and one gate give at the fast library.

Fix: the uncertainty is now given per check, 0.2 ns for setup and 0.05 ns for hold. The flow then finishes, and the worst hold slack after routing is 0.14 ns at the fast library with the 5 % derate.
