# CI run time

## What was seen

Run C (the CI run of 3d539c5) and the CI run of 8962b57 took 40 to 41 minutes against the 30-minute aim. Two things held them there.

The model run of ss_cold, mismatch sample 7, spent signoff's whole 20-minute limit and gave no value. Its mirror-copy sweeps each took about 3.5 minutes. The model tries its sets of guesses in turn, and the first two sets send the sweep's first point to the transient fallback. ngspice then goes on through the fallback at every one of the 49 temperature points, and the model throws the result away. Run by hand, the copy sweep at 0 mV took 128 s from the idle guesses, 91 s from the settled state and 1.3 s from the rounded guesses, which were the only ones that served.

Every transistor frame took about 6 minutes (the channel bench, the model's plain runs and the fault that moves model_agreement). `rusage`, added to the transistor_frame deck of a model run at ss_cold and run by hand with `ngspice -b`, gave 134,528 accepted time points in 18.4 us, about 73 a clock cycle, and 88 % of the time in matrix load. The clock reached its bridge through 50 Ohm into 20 fF. That 1 ps node took small steps after every one of the 4 breakpoints of each clock period.

## Fix

The model keeps the set of guesses that served its last run and tries it first. A set tried for the first time in a run is first tried on one operating point at the sweep's first temperature, which fails in a second where the sweep took minutes. The ss_cold sample 7 run now ends in 35 s (`signoff sim signoff/pvtmon.toml model --corner ss_cold --samples 7 -j 8`).

The channel, testmode and force-then-normal benches drive the clock through 50 Ohm with no load capacitor, since the clock feeds only the sequencer's bridge. The same deck without the load capacitor took 150 s instead of 361 s, with 57,556 accepted points and the same codes, currents and capacitance. A tighter reltol of 1e-3 instead gave 242 s, and was not kept.

With both changes and the power-up start of doc/notes/channel-sample-operating-point.md, run D (the CI run of 9870e2f on a clean clone) took 23 min 15 s, with 987 s in the spec check and 381 s in the fault check, against 1640 s and 778 s in the CI run of 8962b57.

# CI run time with the chopped core

## What was seen

The chopped PTAT core with 8 and 64 HBT instances brought run E (the CI run of c9b49ad) to more than 80 minutes, with 2951 s in the spec check alone. On 2026-12-26 every bench of signoff/pvtmon.toml was run once at tt on 8 cores at commit 2290876 (`signoff sim signoff/pvtmon.toml channel psrr ripple testmode startup stability model --corner tt --samples 0 -j 8`, 13 min 23 s wall). Each run's time, from its folder's files:

| Bench at tt | Time |
|---|---|
| channel (power-up, then one frame of three conversions) | 612 s |
| model (block runs 115 s, then the transistor frame 548 s) | 662 s |
| ripple, channels 1, 2 and 3 | 768, 757 and 801 s |
| testmode | 244 s |
| startup, four ramps | 8 to 80 s |
| psrr, stability | 30 s, 3 s |

CI runs the channel 11 times (3 corners and 8 samples), the model 39 times in the spec check and 39 more under the two faults that move its figures (36 samples of ramp_reset_switch_long and 3 plain runs of core_fourth_role_on_startup_sense, each with a frame), and the ripple 9 times.

The frame was profiled by hand with `rusage` on the channel deck of that run, cut 6 us after the clock starts (the N conversion). The 21 us power-up before it, with the clock stopped, took 23 s and 4,366 time points. Load time was 86 % of the analysis, 1.8 ms an iteration for 235 MOSFETs, 80 HBTs and 28 resistors of the channel and 36 MOSFETs of the control buffers.

| Frame variant, 6 us after the clock starts | Accepted points | Iterations | Time | N crossing |
|---|---|---|---|---|
| the bench, reltol 1e-4 | 28,726 | 91,083 | 184 s | 26.43230 us |
| reltol 1e-3 | 23,684 | 69,747 | 127 s | 26.43227 us |
| clock edges of 400 ps instead of 100 ps | 27,284 | 88,463 | 169 s | 26.43251 us |
| clock from an XSPICE d_osc, no analog clock | 16,617 | n/a | 106 s | 26.42972 us, with 13 time reversals |

About 48 time points a clock cycle: each clock edge is a pair of breakpoints, and after each ngspice cuts its step to a tenth of the gap and grows it again. A digital clock removes them, but then the sequencer's events run ahead of the analog time point, a rejected point steps back by up to 1 ns, and the Icarus shim reports "time reversal" (doc/notes/cosim-time-reversal.md); that is a failed run, and the comparator edge would reach the sequencer late. The analog clock stays. With the 8 and 64 HBT instances replaced by one instance each in a copy of the power-up deck, the load time fell from 19.2 to 15.4 s, so the HBT arrays cost about a fifth of each iteration; they stay, since the kit draws mismatch once per instance.

The ripple bench keeps its pulse sources (doc/notes/ripple-bench-smooth-sources.md).

## Fix

The frame benches (channel, testmode, force_channel, force_then_normal, and the model's transistor frame, which is the channel deck) and the model's power-up run at a reltol of 1e-3. The channel at tt then took 370 s with three runs side by side and read the same codes (123, 124, 165) with cycles within 0.008 of a cycle (cycles_t 165.757 against 165.765) and err_t_pct 0.940 against 0.934 %. The frame alone took 414 s with 72,753 points and 219,199 iterations. The testmode bench took 16 s instead of 244 s and read the same code_f, 182 (0.967 %). The model's trim runs at 1.2 V share the corner's power-ups and guesses where the corner itself is at 1.2 V, and the ripple bench runs 16 phases on 17-period slots.

Run F, the CI run of 42800a4 on a clean clone, took 3164 s in its spec check, against 2951 s in run E, whose first 40 minutes shared the machine. signoff queued the nine ripple runs after the channel and model runs, so the last of them, 11 to 14 minutes each, ended near the end of the check. A model sample run took about 90 s (tt sample 1: sense sweeps of the four chop states 35 s, copy sweeps 32 s, capacitance, comparator, trim and release 21 s). The fault check plants its four faults side by side and gives each fault's run 2 of the 8 cores (`-j 2` on each command line), so ramp_reset_switch_long, whose row is temperature_error, runs its 36 model sample runs two at a time, about 27 minutes, and core_fourth_role_on_startup_sense runs its three plain model runs, each with a frame of 6 to 7 minutes, in two rounds. Run F was stopped in its fault check for the model failure in doc/notes/model-sweep-grids.md.

The model runs at ff_hot took 321 to 542 s each in run F, against 78 to 104 s at tt and ss_cold. At ff_hot every operating point that starts a sweep or stands alone fails Newton and goes through gmin stepping and then source stepping, about 10 to 13 s each, some 24 of them in a run. Run by hand on the copy sweep at 0 mV of ff_hot sample 1, Newton failed from the run's power-up guesses, from no guesses, and from the exact solution written back as guesses, at 27, 60, 80 and 100 C, at 1.2 V as well, and with rshunt of 1e12 or 1e13, abstol of 1e-11 or 1e-10, reltol of 1e-3 or a DC iteration limit of 1000. Skipping gmin stepping saved 2 s of 12. Each sweep goes on by continuation in a few seconds once its first point is found. The cause is not found yet.

So that CI stays well inside its time limit, ramp_reset_switch_long, whose row runs those 36 model sample runs two at a time and would take about an hour on its own, is planted only by `signoff run --release` (signoff/pending, ramp_fault_release_only).

Run G, the CI run of add46d0 on a clean clone with the ramp fault planted at a release only, took 70 min 19 s: 2926 s in the spec check and 1258 s in the fault check, where core_fourth_role_on_startup_sense ran its three plain model runs, each with a frame, two cores at a time (doc/notes/model-frame-overflow.md has why that fault was not counted as caught). CI still takes longer than the 30-minute aim, and that stands in signoff/pending as ci_run_time. The CPU time is spread over every transistor run rather than one slow bench, so the next steps are structural: fewer ngspice processes in each model run (about 45 now, each loading the kit's models), and a planted ramp fault that a cheaper row catches.
