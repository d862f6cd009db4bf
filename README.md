# EmergePVTMonitor

EmergePVTMonitor is an on-die process and temperature monitor for IHP SG13G2 at 1.2 V, built at transistor level for the adaptive bias loop of an optical-link transceiver. It converts three sense currents into 8-bit codes: an NMOS replica current for NMOS drive, a PMOS replica current for PMOS drive, and a PTAT current for die temperature. Each conversion is single slope. A 1:1 wide-swing cascode mirror copies the selected current onto a 3.0 pF cap_cmim ramp, and the sequencer counts 100 MHz clock cycles until an auto-zeroed comparator sees the ramp reach the 0.6 V reference.

    N = C_ramp * VREF * f_clk / I_sense

A production tester calibrates the scale at wafer sort through the test pin. It either forces a current into the ramp (force mode) or reads the selected sense current out through the pin (read mode).

## Block diagram

    vref ──────┬──────────────────────────┬───────────────┐
               │                          │               │
    ┌──────────┴─┐         isense  ┌──────┴───┐  ramp  ┌──┴────────┐  cmp  ┌────────────┐
    │ replica    ├───────────┬────▶│ mirror   ├──┬────▶│comparator ├──────▶│ pvtmon_seq │──▶ codes
    │ + gatebias │           │     └──────────┘  │     └───────────┘       │ (logic)    │
    └────────────┘           │                   │ ramp (cap, reset)       └─────┬──────┘
    ┌────────────┐  PTAT     │     ┌──────────┐  │                               │ sel_*, ramp_rst, az,
    │ ptat_core  ├───────────┴────▶│ testbus  ├──┘                               │ tb_force, tb_read
    │ + opamp    │  bias currents  └────┬─────┘                                  ▼
    └────────────┘  to every block      └── atest pin                    analog control inputs

| Block | File | Contents |
|---|---|---|
| PTAT core | ip/ptat_core.spice | npn13G2 arrays of 8 and 64 units over an rppd resistor, four PMOS sources driven by the loop op-amp and rotated through their roles by the chop state, start-up branch that pre-charges the loop inputs, cascoded PTAT fold that trades places on the chop state, regulated sink and steering, bias currents for every block |
| PTAT loop op-amp | ip/opamp_ptat.spice | Two-stage Miller amplifier with a 64 by 32 um NMOS pair in weak inversion and a PMOS load exchanged on the chop state, so that only the pair's offset remains |
| Op-amp | ip/opamp.spice | Two-stage Miller amplifier with an NMOS input pair, used in gatebias |
| Replicas | ip/replica.spice | Cascode gate lines from a copy of the NMOS sink, select inverters and steering around replica_core |
| Replica core | ip/replica_core.spice | NMOS replica at VGS = VREF and PMOS replica at VSG = VREF with their cascodes and the PMOS fold, drawn in layout/replica_core.py |
| Gate bias | ip/gatebias.spice | PMOS replica gate line gp = VDD - VREF |
| Mirror | ip/mirror.spice | PMOS wide-swing cascode mirror with a reference-side cascode, bias device sized by sweep, drawn in common centroid in layout/mirror.py |
| Ramp | ip/ramp.spice | 3.0 pF cap_cmim and the reset switch |
| Comparator | ip/comparator.spice | Differential pair, PMOS gain stage on the first-stage load rail with its own trip-point store, output NOR and inverters, auto-zeroed during each reset hold |
| Test bus | ip/testbus.spice | Transmission gates from the test pin to isense (force) and to the ramp (read) |
| Channel | ip/pvtmon.spice | Top level, the only parent |
| Sequencer | rtl/pvtmon_seq.sv | Conversion sequence, counter, test modes |

## Ports

| Port of pvtmon | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.14 to 1.32 V |
| vref | input | 0.6 V reference, drives gates only |
| atest | analog | Test pin |
| sel_n, sel_p, sel_t | input | One-hot channel steering, all low in force mode |
| ramp_rst | input | High holds the ramp at 0 V |
| az | input | High auto-zeroes the comparator, falls before ramp_rst |
| tb_force, tb_read | input | Test-bus switches |
| chop0, chop1 | input | Chop state of the PTAT core and its loop op-amp |
| cmp | output | Comparator output at logic levels |

| Port of pvtmon_seq | Direction | Function |
|---|---|---|
| clk, rst_n | input | 100 MHz clock, asynchronous active-low reset |
| start | input | Starts a frame of N, P and T conversions (mode 0) or one force-mode conversion (mode 1) |
| mode[1:0] | input | 0 normal, 1 force, 2 read the sense current, 3 read the mirror's copy |
| read_sel[1:0] | input | Channel routed to the test pin in modes 2 and 3 (0 N, 1 P, 2 T), and added to the forced current in mode 1 (3 none) |
| cmp | input | Comparator output, synchronized by two flops |
| sel_n, sel_p, sel_t, ramp_rst, az, tb_force, tb_read, chop0, chop1 | output | Analog controls |
| code_n, code_p, code_t, code_f | output | Codes, code_f from force mode, 255 on overflow |
| valid, busy, ovf[2:0] | output | Frame done, conversion running, overflow of N, P, T |

## Operation

Each conversion selects its channel and holds ramp_rst and az high for 400 cycles, so that isense settles and the comparator stores its offset. The sequencer then drops az, waits at least 4 cycles until a chop period starts, and releases the ramp on that falling clock edge, so the count rounds rather than truncates and the ramp integrates whole chop periods. The chop state steps through 00, 01, 11 and 10 every 4 cycles and never stops outside reset. It rotates the PTAT core's sources, exchanges its fold and the loop op-amp's load, so their threshold mismatch cancels in the temperature current. The count stops at the synchronized comparator edge or at 255, and a fixed count of 2 cycles (synchronizer latency and the comparator's mean delay) is subtracted. While idle, sel_t stays high so that the mirror's gate line stays charged.

In force mode (mode 1) tb_force closes at once. With read_sel 3 no channel is selected, and with read_sel 0 to 2 that channel's sense current adds to the forced current, which is how the trim runs. Sink 1 uA from atest and wait at least 1 us for each pF on the pin (100 us for 100 pF) before asserting start; the result appears in code_f. From a pin resting at 0 V the force-mode current comes within 0.05 % of its final value, one step of the calibration search, 8.4 to 10.1 us after force mode is set with 15 pF, 35 to 40 us with 50 pF and 72 to 81 us with 100 pF, counting the 4 us settle of the conversion (`make pinwait`, benches/pin_wait.sp at ss_cold and ff_hot on 2026-12-25). In read mode (mode 2) the channel given by read_sel is selected and tb_force is closed. Hold atest at VDD, so that the mirror is off and the pin supplies the sense current, and measure that current. The first reading after entering read mode must wait at least 5 us while the mirror's gate line turns off (0.1 % at 4 us at tt); a change of read_sel then needs about 1.5 us. Mode 3 connects the ramp to atest with the ramp released, for reading the mirror's copy at 0.3 V. After any test mode the sequencer keeps sel_t high and ignores start for 1000 cycles, so that the first frame starts with a charged gate line. After power-up, hold rst_n low for at least 20 us after VDD crosses 1.14 V, then wait 1000 cycles with sel_t high before the first start. On the supply ramps of the locked start-up row (1 us, 10 us, 100 us and 1 ms) the PTAT core current comes within 1 % of its final value 4.6 us after VDD crosses 1.14 V at the worst corner, and gp within 3 mV of VDD - VREF within 14.2 us (startup bench, see Results). Between those ramps the core can take up to 10.4 us (ss_cold on a 5.5 us ramp), which the 20 us reset covers; that row is not met yet (signoff/pending, startup_ramps). The sequencer has no count of its own after reset because reset may end before the supply is up.

A start while busy is ignored. A change of mode while a frame runs, or of read_sel during a force-mode conversion, aborts it: valid stays low, the codes keep the last complete frame, and the 1000-cycle hold-off starts. code_n, code_p, code_t and ovf are written together with valid at the end of the T conversion.

## Model

model/ holds the model of conversion and temperature error. The command bench `model` (model/bench.py) powers the channel up from 0 V in its own run folder, at the corner and mismatch sample that signoff gives it, and takes every operating point by Newton from that state. Its block runs give the temperature channel's sense current from -20 to 100 C as the mean of the four chop states, the same current at the tester's 1.2 V and 27 C, the mirror's copy against the ramp level, the ramp net's capacitance, the charge that the ramp loses when az falls and the reset switch opens, and the comparator's delay against slope, input charge and noise (model/comparator_runs.py). model/pvtmon_model.py turns them into codes as the sequencer counts them. It runs the tester's trim at 27 C, with the comparator's noise in every conversion, and reads the temperature back through the channel's own law (model/readout_law.json, fitted by model/fit_law.py). It prints temp_error_c, code_t at -20 and 100 C, the trim's residue, and in plain runs code_t_diff_lsb and the unrounded code_t_diff_cycles against a transistor frame of the same netlist. The comparator noise that it prints is an estimate from .noise, because ngspice has no periodic noise analysis.

## Results

The datasheet for integrators is doc/datasheet.md.

Run G is the CI run (.ci/run) of commit add46d0 on a clean clone with an empty HOME on 2026-12-26, which took 70 min 19 s on 8 cores, over the 30-minute aim (signoff/pending, ci_run_time). Its spec check of signoff/pvtmon.toml took 2926 s. The mirror and the replica core are simulated from their Magic extraction in every transistor run, and the other blocks are schematic netlists with junction areas and estimated wire loads. Rows not met stand in signoff/pending, and the runs before it are in doc/notes/run-history.md.

| Row (limit) | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt (3 %) | channel.err_max_pct | 0.94 % | | |
| conversion_error (3 %) | channel.err_max_pct | 0.94 % | 1.06 % | 0.90 % |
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
| model_agreement (1 LSB) | model.code_t_diff_lsb, with code_t_diff_cycles | 0 (165, 165, -0.07 cycles) | 0 (236, 236, +0.02 cycles) | 0 (108, 108, -0.14 cycles) |
| logic_reset, logic_bench (0) | logic.reset_unknowns, logic.failures (28 cases) | 0, 0 | | |
| flow_setup_slack, flow_hold_slack (0 ns) | flow, slow and fast libraries, 5 % derate | 1.460 ns, 0.131 ns | | |
| flow_route (0) | flow.route_violations | 0 | | |

signoff/mirror.toml and signoff/replica_core.toml ended SIGNOFF PASS. In signoff/pvtmon.toml all 18 row items passed, and the fault check ended FAIL after 1258 s: code_f_no_reset and opamp_ptat_zero_resistor were caught, but core_fourth_role_on_startup_sense was not counted as caught. Under that fault the transistor frame at tt read code_t 20 cycles from the model's, while at ss_cold its temperature conversion overflowed (code_t 255, with 0.75 uA instead of 0.85 uA) and had no comparator edge to time, so the model bench stopped there and signoff counted model_agreement as not measured rather than failed. ramp_reset_switch_long is planted only at a release (signoff/pending, ramp_fault_release_only). So run G ended with `make test` failing, and no commit of this README has a green CI run yet. After run G the model reads an overflowed transistor frame as code_t 255 and prints no code_t_diff_cycles for it (model/bench.py, doc/notes/model-frame-overflow.md); that change was checked by running the model on a copy with the fault planted, not by a further CI run. `signoff run --release` was not tried on this commit.

The project's own row startup_ramps (5 us, 25 supply ramps from 1.5 us to 0.5 ms) was added after run G. On 2026-12-27 `signoff sim signoff/pvtmon.toml startup --corner tt,ss_cold,ff_hot --samples 0` at commit 5198beb, whose circuit is run G's, gave 9 of its 75 runs over 5 us, the worst 7.66 us at tt (13 us ramp), 10.40 us at ss_cold (5.5 us ramp) and 5.09 us at ff_hot (37 us ramp). The row stands in signoff/pending, and doc/notes/ptat_core-startup-between-decades.md holds the cause and the attempts.

The temperature error of each of the 12 samples lies between 1.45 and 1.97 K at tt, 1.19 and 1.92 K at ss_cold and 1.74 and 2.37 K at ff_hot. Half a count of the reading is 1.4 K at 100 C at tt and 1.7 K at ff_hot, so quantization takes most of it. The highest code at -20 C over the samples at ss_cold is 242, against overflow at 255. The model's trim finds the unquantized code at 27 C within 0.005 count in the plain runs, and the release block run gives 1.5 to 2.5 fC of charge lost at release. The model at the kit's process corners at 27 C and at six crossings of the ranges is in doc/model_records.md: 1.19 to 1.94 K in plain runs, and code_t within 1 LSB of the transistor frame everywhere, with code_t_diff_cycles at most 0.21 cycles.

Codes of one frame in run G, against the count expected from the sense current at the end of each settle (the temperature current averaged over two chop periods) and the corner's ramp capacitance:

| Corner | C_ramp | N: current, code, expected | P: current, code, expected | T: current, code, expected |
|---|---|---|---|---|
| tt | 3.004 pF | 1.469 uA, 123, 122.7 | 1.465 uA, 124, 123.0 | 1.103 uA, 165, 163.5 |
| ss_cold | 3.303 pF | 1.339 uA, 149, 148.0 | 0.927 uA, 216, 213.7 | 0.846 uA, 236, 234.3 |
| ff_hot | 2.705 pF | 1.468 uA, 111, 110.6 | 2.199 uA, 74, 73.8 | 1.516 uA, 108, 107.0 |

The temperature current carries the chop's switching spikes, 83 to 99 % of its mean peak to peak over the settle (channel.chop_ripple_t_pct), which the ramp integrates. On the 1 us supply ramp gp comes within 3 mV of VDD - VREF 11.1 us (tt), 11.9 us (ss_cold) and 11.0 us (ff_hot) after VDD crosses 1.14 V, and 14.2 us at ss_cold on the 10 us ramp, which sets the 20 us reset wait above. The flow reports 885 uW for the sequencer at 100 MHz with the typical library and 10 % input activity, beside 60.6 uA for the analog channel at tt. In the ripple bench the PMOS channel's first ripple slot differs from its repeat slot by 0.14 to 0.26 % (signoff/pending, ripple_first_slot).

Outside CI, `make ptatmm` at c9b49ad's circuit, which is run G's, gives the PTAT loop's offset, as the mean of the four chop states, -0.018 mV mean and 0.096 mV sigma over 30 samples at tt, and the temperature sink's I(100 C)/I(27 C) a sigma of 0.000514. With the chop lines running, the sink current averaged over whole chop periods sits 0.0024 % above the mean of the static chop states at tt, with 0.64 uA peak to peak of switching spikes on the sink and 0.82 mV on vg. Force mode with the temperature channel selected gives code_f 162 and 113 with 0.02 and 0.5 uA forced at tt, 0.90 and 0.47 % above C_ramp VREF f_clk / (I_T + I_forced), the same offset as the normal conversion (`make forcechannel` and `make ptatchop` on c9b49ad's circuit).

The drawn blocks have configurations of their own, each of kind analog: `signoff run signoff/mirror.toml` and `signoff run signoff/replica_core.toml` check DRC with the kit's KLayout deck, LVS with netgen, and one row on the extracted block at tt, ss_cold and ff_hot. The mirror copies within 0.123 to 0.198 % over 0 to 0.6 V at 0.8 and 2.5 uA (limit 0.3 %), and the replica currents stay within 0.93 to 2.21 uA (window 0.8 to 2.5 uA), in the same CI run. `make rules` measures the LU.b tie distance and the wide-line spacing on both layouts with layout/rules.py.

| Layout | Picture |
|---|---|
| Mirror, 7143 um2 | doc/mirror_layout.png |
| Replica core, 1965 um2 | doc/replica_core_layout.png |

Runs outside CI:

| Command | What it records |
|---|---|
| `make crossings` | Block benches at six crossings of process, supply, temperature and passives, table in doc/crossings.md |
| `make settle` | Codes at 100, 200 and 400 settle cycles at ss_cold and ff_hot, table in doc/settle_cycles.md |
| `make pinwait` | Force-mode settling from a test pin at 0 V with 15, 50 and 100 pF |
| `make comparator` | Comparator shift under ripple, auto-zero settling and delay at the three corners |
| `make margins` | Saturation margin of every sink and cascode on the schematic |
| `make model` | The model at the three corners and at the kit's process corners at 27 C and the crossings, doc/model_records.md and the model's pictures in doc/datasheet/ |
| `make lawfit` | A plain model run at tt and the readout law fitted on it, into model/readout_law.json |
| `make ptatmm` | PTAT loop offset and the temperature sink's I(100 C)/I(27 C) over 30 samples at tt, mean of the four chop states |
| `make ptatchop` | The PTAT core with the chop lines running, against the mean of its static chop states |
| `make forcechannel` | Force mode with the temperature channel selected, as the trim runs it, at tt |
| `make datasheet` | The bench curves of the datasheet in doc/datasheet/ |
| `make forcenormal` | Force mode, the hold-off and one normal frame on transistors, recorded in doc/force_then_normal.md |
| `make flow` | The OpenROAD flow of the sequencer at the slow and fast libraries |

## Building and testing

You need the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), ngspice 45 with the kit's OSDI models, Icarus Verilog 13 with libvvp (for d_cosim), Python 3 and signoff. signoff is the project's sign-off tool and is needed to run the test. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

Install the Python packages that the project imports with `python3 -m pip install -r requirements.txt`, then run the test with `make test`. CI runs `.ci/run`, which installs the same packages, runs `make test` from a clean build and prints its wall time.

| Command | What it does |
|---|---|
| `make sim` | Builds the sequencer and runs the whole channel at typical, printing the three codes against their expected counts |
| `make test` | What CI runs: builds everything and runs `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `make layout` | Draws the mirror and the replica core into build/layout/ (GDS is never committed). `python3 layout/mirror.py --picture` and the same for replica_core redraw the pictures in doc/ |
| `make rules` | Measures the project's own LU.b and wide-line spacing rules on the drawn blocks |
| `make nodeset` | Rewrites the operating-point guesses in benches/nodeset/ after a circuit change, keeping each set while Newton still converges from it |
| `make sweep` | Mirror cascode bias sweep, rewrites doc/mirror_sweep.md and doc/mirror_sweep.png |
| `make cmpdelay`, `make rampload` | Comparator delay and ramp loading benches at the three corners |


Design notes on failures met on the way are in doc/notes/, and the design review table is in doc/design_review.rst.
