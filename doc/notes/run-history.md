# Runs before the chopped PTAT core

These are the results of the channel before its PTAT core was chopped, kept as they were written in the README of that time. Runs A to D are the working-tree and CI runs that they name. The present results are in the README.

Run A is `signoff run signoff/pvtmon.toml` in the working tree at commit 0791c55 on 2026-12-25. The mirror and the replica core are simulated from their Magic extraction in every bench; the other blocks are schematic netlists with junction areas and estimated wire loads. The CI run of commit 5592a15 on a clean clone (.ci/run, 15 min wall time on 8 cores) repeated every row and agrees with these figures to the digits shown. Rows not met yet stand in signoff/pending.

| Row (limit) | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt (3 %) | channel.err_max_pct | 1.02 % | | |
| conversion_error (3 %) | channel.err_max_pct | 1.02 % | 1.02 % | 0.36 % |
| conversion_error_mismatch (3 %, 3 sigma of 8) | channel.err_max_pct | 2.13 % | | |
| supply_current (140 uA) | channel.idd_ua | 57.2 uA | 38.9 uA (not judged) | 86.6 uA (not judged) |
| supply_sensitivity (0.02) | psrr.sens_max, ramp net held at 0.1 to 0.6 V | 0.0111 | 0.0123 | 0.0075 |
| supply_ripple (0.5 %) | ripple.shift_max_pct, worst of 16 phases, channels 1 / 2 / 3 | 0.12 / 0.15 / 0.14 % | 0.29 / 0.49 / 0.27 % | 0.06 / 0.06 / 0.05 % |
| supply_ripple_stretch (0.2 %) | same | met | missed, 0.49 % | met |
| test_mode (3 %) | testmode.err_pct | 0.97 % | 0.90 % | 1.04 % |
| startup (5 us, ramps 1 us to 1 ms) | startup.t_start_us, worst ramp (1 us) | 4.01 us | 4.49 us | 2.96 us (10 us ramp) |
| phase_margin (55 deg) | stability.pm_min_deg, three loops | 74.5 deg | 70.7 deg | 65.1 deg |
| logic_reset (0) | logic.reset_unknowns | 0 | | |
| logic_bench (0) | logic.failures, 23 cases against the channel model | 0 | | |
| temperature_error (3 K, 3 sigma of 12 samples) | model.temp_error_c | 3.95 K, not met | 2 samples of 12 overflow at -20 C, not met | 3.2 K over 9 samples, not met |
| model_agreement (1 LSB) | model.code_t_diff_lsb | 1 (167 against 168) | 1 | 1 |
| flow_setup_slack, flow_hold_slack (0 ns) | flow, slow and fast libraries, 5 % derate | 1.466 ns, 0.137 ns | | |
| flow_route (0) | flow.route_violations | 0 | | |

The fold mirror of the PTAT core was resized after run A (ptat_core-fold-mismatch-temperature.md). Run B is the CI run of commit 20fcffb on a clean clone (.ci/run, 27 min 37 s on 8 cores). It repeated every transistor row, with the conversion error at 1.02, 1.02 and 1.10 % at tt, ss_cold and ff_hot, 1.70 % over the 8 mismatch samples, and the other rows as in run A to the digits shown. The logic, flow and model_agreement rows above come from run B. Run B measured no temperature_error figure, since 3 of its 36 sample runs lost Newton at ff_hot, so that row's figures come from the runs recorded in doc/notes/model-temperature-error.md. doc/datasheet.md lists run B in full.

Run C is the CI run of commit 3d539c5 on a clean clone (.ci/run, green, 40 min 10 s on 8 cores), after the start-up change of the PTAT core (ptat_core-startup-cold-high-supply.md). It gives start-up times of 3.55, 4.44 and 1.72 us at tt, ss_cold and ff_hot on the 1 us ramp (1.59, 3.77 and 2.98 us on the 10 us ramp), and PTAT loop phase margins of 70.8, 70.7 and 59.8 degrees. The conversion error is 1.02, 1.02 and 1.10 %, and 1.55 % over the 8 mismatch samples, which are new draws because the core has more devices. The supply current is 57.0 uA, and the other transistor, model, logic and flow rows read as in run B to within one unit of the last digit shown. signoff/pvtmon.toml ends SIGNOFF OPEN with temperature_error its only open row, and all four planted faults are caught. The run took longer than the 30-minute aim, for two reasons. The model run of ss_cold sample 7 spent signoff's whole 20-minute limit in its mirror-copy sweeps, and the fault runs took 12 minutes. The channel bench at tt sample 2 reached its operating point only through the transient fallback (channel-sample-operating-point.md), and that stays in signoff/pending.

Run D is the CI run of commit 9870e2f on a clean clone (.ci/run, green, 23 min 15 s on 8 cores). The channel bench now starts each frame from power-up, with the supplies ramped over 1 us and rst_n held low for 20 us, so no bench needs the transient fallback (channel-sample-operating-point.md). The clock reaches the sequencer's bridge with no load capacitor, which makes each transistor frame 2.4 times faster, and the sequencer wrapper runs on a 10 ps grid so that ngspice may step back by a few ps (ci-run-time.md, doc/notes/cosim-time-reversal.md). The model tries first the guesses that served its last run, so the ss_cold sample 7 run that stopped run C ends in 35 s. Every transistor row reads as in run C to the digits shown, and so do the model_agreement, logic and flow rows. The spec check took 987 s and the fault check 381 s. All 36 model sample runs gave a figure, and temperature_error reads 3.84, 11.80 and 3.05 K (mean + 3 sigma of 12) at tt, ss_cold and ff_hot against 3 K, so signoff/pvtmon.toml ends SIGNOFF OPEN with that row its only open one. All four planted faults are caught.

`signoff run --release` was tried on 2026-12-26 on the clean clone of run D (commit 9870e2f). signoff/mirror.toml and signoff/replica_core.toml end SIGNOFF PASS under it. signoff/pvtmon.toml ends SIGNOFF FAIL: its three planted faults are caught (the layout fault is in signoff/mirror.toml, whose release run catches it too) and 15 of its 16 row items pass, but temperature_error reads 11.80 K at ss_cold (mean + 3 sigma of 12 samples, with 3.84 and 3.05 K at tt and ff_hot) against 3 K. That row stands in signoff/pending with three recorded attempts, so no release is signed off.

The flow reports 772 uW for the sequencer at 100 MHz with the typical library and 10 % input activity (run B), about 640 uA from a 1.2 V supply, beside the 57.2 uA that the analog channel draws at tt.

Codes of one frame in run A, against the count expected from the sense current at the end of each settle and the corner's ramp capacitance:

| Corner | C_ramp | N: current, code, expected | P: current, code, expected | T: current, code, expected |
|---|---|---|---|---|
| tt | 3.004 pF | 1.469 uA, 123, 122.7 | 1.465 uA, 124, 123.0 | 1.084 uA, 168, 166.3 |
| ss_cold | 3.303 pF | 1.339 uA, 149, 148.0 | 0.927 uA, 216, 213.8 | 0.831 uA, 241, 238.6 |
| ff_hot | 2.705 pF | 1.468 uA, 111, 110.6 | 2.198 uA, 74, 73.8 | 1.494 uA, 109, 108.7 |

On the 1 us supply ramp gp comes within 3 mV of VDD - VREF 11.3 us (tt), 13.3 us (ss_cold) and 10.7 us (ff_hot) after VDD crosses 1.14 V, and 14.1 us at ss_cold on the 10 us ramp (startup bench in run A), which sets the 20 us reset wait above.

The PTAT loop op-amp offset, which the one-point trim cannot remove, is 0.185 mV sigma with a mean of -0.15 mV over 30 mismatch samples at tt (`make ptatmm`), 0.56 mV 3 sigma against the project's own 0.45 mV, and stands in signoff/pending. The same run gives the core's I(100 C)/I(27 C) ratio as 1.2407 with a sigma of 0.0019.

# Runs with the chopped PTAT core

Run E is the CI run (.ci/run) of commit c9b49ad on a clean clone with an empty HOME on 2026-12-26, on 8 cores that other runs outside CI shared for its first 40 minutes. Its spec check of signoff/pvtmon.toml took 2951 s, and the run as a whole took more than 80 minutes, well over the 30-minute aim. The mirror and the replica core are simulated from their Magic extraction in every transistor run, and the other blocks are schematic netlists with junction areas and estimated wire loads. Rows not met stand in signoff/pending, and the runs before the chopped PTAT core are in doc/notes/run-history.md.

| Row (limit) | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt (3 %) | channel.err_max_pct | 0.93 % | | |
| conversion_error (3 %) | channel.err_max_pct | 0.93 % | 1.06 % | 0.89 % |
| conversion_error_mismatch (3 %, 3 sigma of 8) | channel.err_max_pct | 1.66 % | | |
| supply_current (140 uA at tt) | channel.idd_ua | 60.6 uA | 41.7 uA (not judged) | 90.9 uA (not judged) |
| supply_sensitivity (0.02) | psrr.sens_max | 0.0109 | 0.0120 | 0.0077 |
| supply_ripple (0.5 %) | ripple.shift_max_pct, channels 1 / 2 / 3 | 0.12 / 0.25 / 0.12 % | 0.32 / 0.48 / 0.31 % | 0.09 / 0.19 / 0.07 % |
| supply_ripple_stretch (0.2 %) | same | missed, 0.25 % | missed, 0.48 % | met |
| test_mode (3 %) | testmode.err_pct | 0.97 % | 0.90 % | 1.04 % |
| startup (5 us, ramps 1 us to 1 ms) | startup.t_start_us, worst ramp | 4.58 us (10 us ramp) | 3.10 us (1 us ramp) | 4.12 us (1 us ramp) |
| phase_margin (55 deg) | stability.pm_min_deg, three loops | 73.6 deg | 70.1 deg | 77.8 deg |
| gain_margin (10 dB, the project's own) | stability.gm_min_db, three loops | 12.51 dB | 12.47 dB | 12.43 dB |
| gain_margin_mismatch (10 dB, every one of 8 samples) | stability.gm_min_db | 11.84 to 12.89 dB | | |
| temperature_error (3 K, mean + 3 sigma of 12) | model.temp_error_c | 2.05 K | 2.27 K | 2.56 K |
| temperature_error_stretch (2 K) | same | missed, 2.05 K | missed, 2.27 K | missed, 2.56 K |
| model_agreement (1 LSB) | model.code_t_diff_lsb, with code_t_diff_cycles | 0 (165, 165, -0.07 cycles) | 0 (236, 236, +0.02 cycles) | 0 (108, 108, -0.15 cycles) |
| logic_reset, logic_bench (0) | logic.reset_unknowns, logic.failures (28 cases) | 0, 0 | | |
| flow_setup_slack, flow_hold_slack (0 ns) | flow, slow and fast libraries, 5 % derate | 1.460 ns, 0.131 ns | | |
| flow_route (0) | flow.route_violations | 0 | | |

signoff/mirror.toml ended SIGNOFF PASS. In signoff/pvtmon.toml all 18 row items passed. Its fault check was still running when this README was written, so the verdicts of signoff/pvtmon.toml and signoff/replica_core.toml are not recorded here. By then code_f_no_reset and opamp_ptat_zero_resistor had ended caught, core_fourth_role_on_startup_sense had moved model_agreement to 20 LSB at tt (code_t_diff_cycles -20.2), and 28 of the 39 model runs of ramp_reset_switch_long had started, every finished sample reading temp_error_c between 6.5 and 7.8 K. `signoff run --release` was not tried on this commit.

The temperature error of each of the 12 samples lies between 1.45 and 1.97 K at tt, 1.19 and 1.92 K at ss_cold and 1.74 and 2.37 K at ff_hot. Half a count of the reading is 1.4 K at 100 C at tt and 1.7 K at ff_hot, so quantization takes most of it. The highest code at -20 C over the samples at ss_cold is 242, against overflow at 255. The model's trim finds the unquantized code at 27 C within 0.005 count in the plain runs, and the release block run gives 1.5 to 2.5 fC of charge lost at release.

Codes of one frame in run E, against the count expected from the sense current at the end of each settle (the temperature current averaged over two chop periods) and the corner's ramp capacitance:

| Corner | C_ramp | N: current, code, expected | P: current, code, expected | T: current, code, expected |
|---|---|---|---|---|
| tt | 3.004 pF | 1.469 uA, 123, 122.7 | 1.465 uA, 124, 123.0 | 1.103 uA, 165, 163.5 |
| ss_cold | 3.303 pF | 1.339 uA, 149, 148.0 | 0.927 uA, 216, 213.7 | 0.846 uA, 236, 234.3 |
| ff_hot | 2.705 pF | 1.468 uA, 111, 110.6 | 2.199 uA, 74, 73.8 | 1.516 uA, 108, 107.0 |

The temperature current carries the chop's switching spikes, 84 to 103 % of its mean peak to peak over the settle (channel.chop_ripple_t_pct), which the ramp integrates. On the 1 us supply ramp gp comes within 3 mV of VDD - VREF 11.1 us (tt), 11.9 us (ss_cold) and 11.0 us (ff_hot) after VDD crosses 1.14 V, and 14.2 us at ss_cold on the 10 us ramp, which sets the 20 us reset wait above. The flow reports 885 uW for the sequencer at 100 MHz with the typical library and 10 % input activity, beside 60.6 uA for the analog channel at tt.

Outside CI, `make ptatmm` at c9b49ad's circuit gives the PTAT loop's offset, as the mean of the four chop states, -0.018 mV mean and 0.096 mV sigma over 30 samples at tt, and the temperature sink's I(100 C)/I(27 C) a sigma of 0.000514. With the chop lines running, the sink current averaged over whole chop periods sits 0.0024 % above the mean of the static chop states at tt, with 0.64 uA peak to peak of switching spikes on the sink and 0.82 mV on vg. Force mode with the temperature channel selected gives code_f 162 and 113 with 0.02 and 0.5 uA forced at tt, 0.90 and 0.47 % above C_ramp VREF f_clk / (I_T + I_forced), the same offset as the normal conversion (`make forcechannel` and `make ptatchop` on the circuit of run E).

Run F is the CI run of commit 42800a4 on a clean clone on 2026-12-26, with the frame benches at a reltol of 1e-3. Its spec check took 3164 s and ended with an error: the model run of ff_hot sample 11 stopped on sweeps with different temperature grids (doc/notes/model-sweep-grids.md), so temperature_error had 35 of its 36 values. Its table of rows gave the same worst, least and greatest figures as run E to the digits shown there, except the conversion error at tt, 0.94 % against 0.93 % (err_t_pct 0.940 against 0.934 % after the change of reltol). The run was stopped in its fault check.

Run H is the CI run of commit 5198beb on a clean clone on 2026-12-27, made in /tmp/ciH/main with an empty HOME. Its spec check took 3465 s. Every row but two passed. startup_ramps failed as listed in signoff/pending (10.40 us at ss_cold on the 5.5 us ramp, 9 of 75 runs outside). model_agreement gave no value at any corner, because the model wrote the clone's path into the transistor frame's d_cosim line, ngspice lowercased it to /tmp/cih, and the frame ran without its sequencer. The model now copies the sequencer into its run folder and names it there, as signoff does; from a folder with capital letters (/tmp/su/CapT/Main) `signoff sim signoff/pvtmon.toml model --corner tt --samples 0` then gave model_agreement 0 LSB (code_t_diff_cycles -0.065) and temp_error_c 1.42 K. The fault check caught code_f_no_reset and opamp_ptat_zero_resistor. The run of core_fourth_role_on_startup_sense was ended from outside by a process kill during this session (signoff reported exit 143), so it gave no verdict. mirror and replica_core ended SIGNOFF PASS, pvtmon SIGNOFF FAIL, and the run took 70 min 55 s and exited with 2, so run H gives no figure for the README.
