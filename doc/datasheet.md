# EmergePVTMonitor datasheet

EmergePVTMonitor is an on-die process and temperature monitor for IHP SG13G2 at 1.2 V. It reports NMOS drive, PMOS drive and die temperature as three 8-bit codes, for an adaptive bias loop that needs the three quantities apart. Each code comes from a single-slope conversion of one sense current: a 1:1 cascode mirror copies the current onto a 3.0 pF cap_cmim ramp, and the sequencer counts 100 MHz cycles until an auto-zeroed comparator sees the ramp reach the 0.6 V reference. A production tester calibrates the temperature scale at wafer sort with one trim point.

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

The analog channel is ip/pvtmon.spice. The sequencer pvtmon_seq (rtl/pvtmon_seq.sv) is synthesisable SystemVerilog. The mirror and the replica core are drawn in common centroid (doc/mirror_layout.png, doc/replica_core_layout.png).

## Ports

| Port of pvtmon | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| vref | input | 0.6 V reference, gates only |
| atest | analog | Test pin |
| sel_n, sel_p, sel_t | input | One-hot channel steering |
| ramp_rst | input | High holds the ramp at 0 V |
| az | input | High auto-zeroes the comparator |
| tb_force, tb_read | input | Test-bus switches |
| chop0, chop1 | input | Chop state of the PTAT core and its loop op-amp |
| cmp | output | Comparator output |

| Port of pvtmon_seq | Direction | Function |
|---|---|---|
| clk, rst_n | input | 100 MHz clock, asynchronous active-low reset |
| start | input | Starts a frame (mode 0) or a force-mode conversion (mode 1) |
| mode[1:0] | input | 0 normal, 1 force, 2 read the sense current, 3 read the mirror's copy |
| read_sel[1:0] | input | Channel on the test pin in modes 2 and 3 (0 N, 1 P, 2 T), channel added to the forced current in mode 1 (3 none) |
| cmp | input | From pvtmon, synchronized by two flops |
| sel_n, sel_p, sel_t, ramp_rst, az, tb_force, tb_read, chop0, chop1 | output | To pvtmon |
| code_n, code_p, code_t, code_f | output | Codes, 255 on overflow |
| valid, busy, ovf[2:0] | output | Frame complete, conversion running, overflow of N, P, T |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.14 to 1.32 V |
| Die temperature | -20 to 100 C |
| Reference | 0.6 V |
| Clock | 100 MHz |
| Sense currents | 0.8 to 2.5 uA |

The rows below are judged at tt, ss_cold and ff_hot. The block benches were also run at six crossings of process, supply, temperature and passives before the PTAT core was chopped (doc/crossings.md). There the P channel's supply sensitivity at 1.14 V and 100 C was 0.0227 (ss) and 0.0293 (ff), against 0.02. With the chopped core, the PTAT start-up on a 1 us ramp takes 6.07 us at ss, 1.14 V, 100 C, 5.40 us at ff, 1.32 V, 100 C with wcs passives and 5.03 us at ff, 1.32 V, -20 C, against 5 us. The crossings have not been run again on the final circuit.

## Conversion law

    N = C_ramp * VREF * f_clk / I_sense

C_ramp is 3.0 pF at typical and 2.7 to 3.3 pF over the capacitor corners. The ramp net carries 27 to 31 fF beyond the cap_cmim, mostly the mirror's drain and wiring, and 5.5 fF of comparator input charge during the ramp (model bench, doc/model_records.md). The ramp is released on a falling clock edge, so the count rounds. The sequencer subtracts 2 counts for its synchronizer and the comparator's mean delay of 7 to 13 ns.

The temperature current is the PTAT core's VT ln(8) / R1, so the temperature code falls roughly as 1/T. Read the temperature through the channel's own law, a cubic in the ratio x = K / code_t, where K is the trim value found at wafer sort:

    T = a3 x^3 + a2 x^2 + a1 x + a0

| Coefficient | Value (C) |
|---|---|
| a3 | 3.0327 |
| a2 | 0.3202 |
| a1 | 289.594 |
| a0 | -265.939 |

The coefficients come from model/readout_law.json, written by model/fit_law.py from the plain model run at tt of commit 02b68fb, whose circuit is the one of runs E and G. The fit leaves 21 mK at worst over -20 to 100 C. The same coefficients serve every die, as the firmware uses them.

![code against temperature](datasheet/code_t_temperature.png)

code_t against die temperature at the three corners, from the model with the parameters of the plain model runs of run G, the CI run of add46d0 (model/records.py, doc/model_records.md). The codes at -20 and 100 C are 196 and 133 at tt, 236 and 160 at ss_cold, and 159 and 108 at ff_hot.

## Timing

| Interval | Value |
|---|---|
| Settle with the channel selected, az and ramp_rst high | 400 cycles (4 us) |
| az low before the ramp is released | 4 to 19 cycles, until a chop period starts |
| Ramp to the crossing | 65 to 250 cycles |
| Frame of N, P and T | about 15 to 20 us |
| Hold-off after any test mode, start ignored and sel_t high | 1000 cycles |
| rst_n low after VDD crosses 1.14 V | at least 20 us |
| PTAT core current within 1 % of its final value after VDD crosses 1.14 V | 4.6 us at the worst corner on ramps of 1 us, 10 us, 100 us and 1 ms; up to 10.4 us between them (not met) |

A frame starts on start in mode 0 and ends with valid high. code_n, code_p, code_t and ovf are written together with valid when the T conversion ends, so the codes always come from one complete frame. A start while busy is ignored. A change of mode while busy aborts the frame: valid stays low, the codes keep the last complete frame, and the 1000-cycle hold-off starts.

![start-up](datasheet/startup.png)

PTAT core current and gp after VDD crosses 1.14 V for 1 us and 1 ms supply ramps (startup bench, read from run G's own run folders by `python3 scripts/datasheet_curves.py --from`). In run G the core settles 3.36, 3.10 and 4.12 us after the crossing on the 1 us ramp at tt, ss_cold and ff_hot, and 4.58 us at tt on the 10 us ramp, and gp comes within 3 mV of VDD - VREF after 11.1, 11.9 and 11.0 us, and 14.2 us at ss_cold on the 10 us ramp. On ramps between those decades the core takes longer: 7.66 us at tt on a 13 us ramp, 10.40 us at ss_cold on a 5.5 us ramp and 5.09 us at ff_hot on a 37 us ramp (`signoff sim signoff/pvtmon.toml startup` on 2026-12-27, not part of run G), against 5 us.

## Performance

Figures from run G, the CI run (.ci/run) of commit add46d0 on a clean clone with an empty HOME on 2026-12-26. Every frame starts from power-up, as a die does. The mirror and the replica core are simulated from their Magic extraction in every transistor run, in a channel of schematic blocks with junction areas and estimated wire loads.

| Row (limit) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Conversion error (3 %) | 0.94 % | 1.06 % | 0.90 % | transistors |
| Conversion error over 8 mismatch samples (3 %, 3 sigma) | 1.66 % | | | transistors |
| Supply current while converting (140 uA at tt) | 60.6 uA | | | transistors |
| Supply sensitivity (0.02) | 0.0109 | 0.0120 | 0.0077 | transistors |
| Ripple shift, worst channel (0.5 %) | 0.25 % | 0.48 % | 0.19 % | transistors |
| Test-mode code at 1 uA (3 %) | 0.97 % | 0.90 % | 1.04 % | transistors |
| Start-up, worst of the 1 us, 10 us, 100 us and 1 ms ramps (5 us) | 4.58 us | 3.10 us | 4.12 us | transistors |
| Phase margin, every loop (55 deg) | 73.6 deg | 70.1 deg | 77.8 deg | transistors |
| Gain margin, every loop (10 dB) | 12.5 dB | 12.5 dB | 12.4 dB | transistors |
| Temperature error after trim, 12 samples (3 K, mean + 3 sigma) | 2.05 K | 2.27 K | 2.56 K | model |
| Temperature error after trim, plain run | 1.42 K | 1.28 K | 1.79 K | model |
| Model against transistors, code_t (1 LSB) | 0 (165, -0.07 cycles) | 0 (236, +0.02 cycles) | 0 (108, -0.15 cycles) | model and transistors |

The worst error of a sample is the reading's half count (1.4 K at 100 C at tt and 1.7 K at ff_hot) plus what the PTAT path's mismatch and the trim leave. The 2 K stretch row is out of reach for the 8-bit code at ff_hot.

![temperature error](datasheet/temperature_error.png)

Temperature error after the tester's trim at 27 C against die temperature, read through the fitted law, from the plain model runs of run G at the three corners (model/records.py). The sawtooth is the reading's quantization. The figures over the mismatch samples are in the table above.

![code against current](datasheet/code_current.png)

Code against C_ramp · VREF · f_clk / I over the 0.8 to 2.5 uA window at each corner's own temperature, from the plain model runs of run G. The code sits up to about 1 % above that count at the low end, mostly from the ramp net's charge beyond the cap_cmim, with the rounding of the count on top.

![mirror copy error](datasheet/mirror_copy.png)

Copy error of the extracted mirror against its output voltage at 0.8 and 2.5 uA (`make datasheet`, the mirror bench with sweeps to 0.9 V). It stays within 0.2 % up to the 0.6 V ramp top.

![ripple phase](datasheet/ripple_phase.png)

Crossing-time shift under a 30 mV pp, 25.3 MHz supply square wave against its phase at the release, each channel at the three corners (ripple bench, read from run G's run folders by `python3 scripts/datasheet_curves.py --from`). Each point is one conversion at its own phase in the ripple period. At ss_cold the PMOS channel reads -0.48 % in the first ripple slot, which starts with the ripple itself, and -0.34 % in the repeat slot 3 degrees later (repeat_pct 0.135 %), so its worst figure may carry the ripple's onset as well as its steady state.

## Comparator noise

ngspice has no periodic noise analysis, so the comparator's noise is an estimate from .noise. The model bench takes the noise sampled on the offset store at the end of auto-zero and the noise of the comparison at the trip point, integrated over the comparator's bandwidth. The estimate is 0.42 to 0.70 mV rms input-referred, which is 0.08 to 0.28 LSB rms of crossing-time jitter on the temperature channel (doc/model_records.md).

## Chopping

The PTAT core's four sources, its fold and its loop op-amp's load change places on the chop state, which the sequencer steps through 00, 01, 11 and 10 every 4 cycles, so one chop period lasts 160 ns. The temperature current then carries the mean of the four states, and the threshold mismatch of those devices cancels in it. The sequencer releases every ramp at the start of a chop period, so each conversion integrates whole periods and one final part period. The counter never stops outside reset, and in reset it holds state 00. The temperature current carries a ripple at the chop edges, which the channel bench prints as chop_ripple_t_pct. The ramp integrates it, and the conversion error of the temperature channel is judged against the current averaged over two chop periods.

## Test modes

| Mode | Controls | Tester |
|---|---|---|
| 1, force | tb_force closed, result in code_f. read_sel 3 selects no channel, read_sel 0 to 2 adds that channel's sense current to the forced one | Sinks a current from atest |
| 2, read | Channel read_sel selected, tb_force closed, ramp held | Holds atest at VDD and measures the current |
| 3, read copy | Ramp released, tb_read closed, channel read_sel selected | Holds atest at 0.3 V and measures the mirror's copy |

In read mode the pin reads the sense current itself, 0.08 to 0.43 % above the current that the conversion uses at ss_cold and ff_hot (model runs of run D, before the core was chopped), because isense sits near VDD. The trim below does not use read mode.

## Calibration at wafer sort

The trim value K is the temperature channel's own unquantized code at 27 C. No quantized code enters it, and neither the ramp capacitance nor the temperature current needs to be known. At a chuck temperature of 27 C and a 1.2 V supply:

1. Hold rst_n low for at least 20 us after VDD crosses 1.14 V, release it, and wait 1000 cycles.
2. Set mode 1 with read_sel = 2, so that force mode adds the forced current to the temperature current. Wait at least 1 us for each pF on the pin.
3. Raise the forced current from zero in steps of 0.25 nA. At each step run 256 conversions and count those whose code_f is below the code that most conversions give at zero forced current, n. The first transition I1 is where that fraction passes 50 %, interpolated between the two steps around it. Go on to the second transition I2, where the fraction below n - 1 passes 50 %. The comparator's noise is 0.1 to 0.3 LSB rms, which is why each step needs its conversions.
4. Take K from 1/K = 1/(n - 0.5) - (1/(n - 1.5) - 1/(n - 0.5)) · I1 / (I2 - I1). Only the ratio of the tester's currents enters.
5. Return to mode 0 and wait 1000 cycles before the first frame.

In use, a reading code_t gives the temperature through the law above with x = K / code_t. The model runs this sequence at every corner and sample at 1.2 V, with its comparator noise estimate in every conversion, and reads at the corner's own supply. It prints the residue of K against the exact unquantized code (trim_residue_counts).

## Logic

pvtmon_seq has 96 flip-flops. It goes through the kit's stock OpenROAD flow (flow/run.sh) with no violation after routing and positive setup and hold slack at the slow and fast libraries with a 5 % derate. The flow's power report at 100 MHz with the typical library and 10 % input activity is 772 uW (run D), about 640 uA from a 1.2 V digital supply, beside 57 uA for the analog channel at tt. The 96 flip-flops on the free-running clock take most of it.
