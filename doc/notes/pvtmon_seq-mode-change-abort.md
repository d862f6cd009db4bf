# Mode change during a frame left a corrupted frame valid

The sequencer read mode only to pick the analog controls, so a frame ran on after the tester changed mode. A change to force mode in the middle of a P conversion counted the forced current into code_p, and a change to mode 2 or 3 held or tied the ramp, so the conversion ran to 255 with its ovf bit set. In each case valid rose at the end of the frame. A return to mode 0 in the middle of a force conversion wrote 255 into code_f. The logic bench showed 40 failed checks on the former sequencer, in the five mode-change cases and in every frame that wrote code_n and code_p before the frame had completed.

The sequencer now records the mode when a frame starts. Any rising edge that sees a different mode while busy aborts the frame: the state returns to IDLE, release_req drops, and nothing of that frame is written. A change in the last cycle of a frame aborts it too. The N and P results are held inside until the T conversion ends, and then code_n, code_p, code_t and ovf are written together with valid. The codes and ovf therefore always describe one complete frame, and valid stays low from the start of a frame that was aborted. Because a test mode reloads the hold-off, start is refused for 1000 cycles after the mode returns to 0, as after any test mode. A force conversion that is aborted leaves code_f, the other codes and valid as they were.
