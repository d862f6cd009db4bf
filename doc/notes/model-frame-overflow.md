# Model bench on a transistor frame that overflows

## What was seen

In run G, the CI run of add46d0 on a clean clone, the planted fault core_fourth_role_on_startup_sense was not counted as caught. Under the fault the model's plain run at tt read code_t_diff_cycles -20.15, which fails model_agreement. At ss_cold the fault cut the transistor frame's temperature current to 0.75 uA (0.85 uA without it), the conversion ran out of counts, and the sequencer read code_t 255. The channel deck then had no comparator edge to time, ngspice printed "Error: measure t_edge when(WHEN) : out of interval", and the model bench stopped on that error. signoff counted model_agreement as not measured at ss_cold, and a row that is not measured is no catch.

## Cause

The model took any error of the transistor frame as a failed run, although an overflowed conversion is a valid reading of the channel: the code is 255 and there is no crossing time.

## Fix

model/bench.py reads a frame whose only ngspice errors are the missing comparator edge of the temperature conversion, which printed "channel failed: no release or comparator edge in conversion t" and read code_t 255, as a transistor code of 255. code_t_diff_lsb is then the model's code against 255, and code_t_diff_cycles is left out with a line that says why. Any other error, a missing edge with a code below 255, or an operating point from the transient fallback still fails the run. tests/test_model.py covers each of these logs.

A copy of the project with the fault planted was run with `signoff sim signoff/pvtmon.toml model --corner tt,ss_cold --samples 0 -j 2` after the change: model_agreement was missed with 20 LSB at tt and 19 LSB at ss_cold, where the frame read code_t 255 against the model's 236, and no run stopped.
