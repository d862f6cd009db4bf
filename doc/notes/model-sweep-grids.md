# Model sweeps on different temperature grids

## What was seen

Run F, the CI run of 42800a4 on a clean clone, stopped its spec check with an error: at ff_hot, mismatch sample 11, the model bench exited with "operands could not be broadcast together with shapes (49,) (50,)", so temperature_error had 35 of its 36 values and was not measured. The run was stopped in its fault check, since it could no longer pass.

The sense sweep of chop state 11 found no operating point by Newton from 100 C, the corner's own temperature, and served from 27 C, the next start that the model tries. Each leg of a sweep is cut evenly from its start to its end of the range, so the legs from 100 C hold 49 temperatures 2.5 K apart and the legs from 27 C hold 50, 2.43 K apart above 27 C and 2.47 K below. The check that the chop states' sweeps agree on their temperatures called numpy's allclose on arrays of unequal length, which raises instead of answering.

## Fix

A sweep that served from another start is taken onto the first sweep's temperatures by linear interpolation (on_grid in model/channel_runs.py), after checking that both span the same range and that its temperatures and values are as many. The sense current and the copy ratio are close to linear over a 2.5 K step, and the model interpolates them linearly between the sweep's points in any case. A sweep on the same grid is taken as it is, so runs in which every sweep serves from one start give the same figures as before. tests/test_model.py covers the two grids of the failing run, a sweep that stops short of the range and one with a value missing.

`signoff sim signoff/pvtmon.toml model --corner ff_hot --samples 11 -j 8` ran the failing sample again with the change: its sense sweeps in chop states 11 and 10 and its copy sweeps served from 27 C, and it read temp_error_c 1.88 K, code_t 157 at -20 C and 107 at 100 C. The run was stopped after that sample, before the plain run at ff_hot.
