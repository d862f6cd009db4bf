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

The rows below are judged at tt, ss_cold and ff_hot. The block benches were also run at six crossings of process, supply, temperature and passives (doc/crossings.md, `make crossings`, with the mirror and replica core extracted). They meet every row there except one. The P channel's supply sensitivity at 1.14 V and 100 C is 0.0227 (ss) and 0.0293 (ff), against 0.02.

## Conversion law

    N = C_ramp * VREF * f_clk / I_sense

C_ramp is 3.0 pF at typical and 2.7 to 3.3 pF over the capacitor corners. The ramp net carries 27 to 31 fF beyond the cap_cmim, mostly the mirror's drain and wiring, and 5.5 fF of comparator input charge during the ramp (model bench, doc/model_records.md). The ramp is released on a falling clock edge, so the count rounds. The sequencer subtracts 2 counts for its synchronizer and the comparator's mean delay of 7 to 13 ns.

The temperature current is the PTAT core's VT ln(8) / R1, so the temperature code falls roughly as 1/T. Read the temperature through the channel's own law, a cubic in the ratio x = K / code_t, where K is the trim value found at wafer sort:

    T = a3 x^3 + a2 x^2 + a1 x + a0

The coefficients are in model/readout_law.json, written by model/fit_law.py from the plain model run at tt that the file names. The fit's residue over -20 to 100 C is given there too. The same coefficients serve every die, as the firmware uses them.

![code against temperature](datasheet/code_t_temperature.png)

code_t against die temperature at the three corners, from the model with the parameters of its plain runs (`make model`, doc/model_records.md).

## Timing

| Interval | Value |
|---|---|
| Settle with the channel selected, az and ramp_rst high | 400 cycles (4 us) |
| az low before the ramp is released | 4 to 19 cycles, until a chop period starts |
| Ramp to the crossing | 65 to 250 cycles |
| Frame of N, P and T | about 15 to 20 us |
| Hold-off after any test mode, start ignored and sel_t high | 1000 cycles |
| rst_n low after VDD crosses 1.14 V | at least 20 us |
| PTAT core settled after VDD crosses 1.14 V | 4.5 us at the worst corner |

A frame starts on start in mode 0 and ends with valid high. code_n, code_p, code_t and ovf are written together with valid when the T conversion ends, so the codes always come from one complete frame. A start while busy is ignored. A change of mode while busy aborts the frame: valid stays low, the codes keep the last complete frame, and the 1000-cycle hold-off starts.

![start-up](datasheet/startup.png)

PTAT core current and gp after VDD crosses 1.14 V for 1 us and 1 ms supply ramps (startup bench, `make datasheet`). The curves were drawn after the start-up keeper was split and XCA enlarged (doc/notes/ptat_core-startup-cold-high-supply.md). On the 1 us ramp the core settles 3.55, 4.44 and 1.72 us after the crossing at tt, ss_cold and ff_hot, and gp comes within 3 mV of VDD - VREF after 10.6, 12.3 and 10.3 us.

## Performance

Figures from run D, the CI run (.ci/run) of commit 9870e2f on a clean clone on 2026-12-26. In that run the channel bench starts each frame from power-up (supplies ramped over 1 us, rst_n low for 20 us), as a die does, and reads the same codes as the start from an operating point did in run C. The mirror and the replica core are simulated from their Magic extraction in every transistor run, in a channel of schematic blocks with junction areas and estimated wire loads.

| Row (limit) | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Conversion error (3 %) | 1.02 % | 1.02 % | 1.10 % | transistors |
| Conversion error over 8 mismatch samples (3 %, 3 sigma) | 1.55 % | | | transistors |
| Supply current while converting (140 uA at tt) | 57.0 uA | | | transistors |
| Supply sensitivity (0.02) | 0.0111 | 0.0123 | 0.0075 | transistors |
| Ripple shift, worst channel (0.5 %) | 0.15 % | 0.49 % | 0.06 % | transistors |
| Test-mode code at 1 uA (3 %) | 0.97 % | 0.90 % | 1.04 % | transistors |
| Start-up, worst supply ramp (5 us) | 3.55 us | 4.44 us | 2.98 us | transistors |
| Phase margin (55 deg) | 70.8 deg | 70.7 deg | 59.8 deg | transistors |
| Temperature error after trim, plain run (3 K) | 2.72 K | 2.85 K | 2.31 K | model |
| Temperature error after trim, 12 samples (3 K, mean + 3 sigma) | 3.84 K, not met | 11.8 K, not met | 3.05 K, not met | model |
| Model against transistors, code_t (1 LSB) | 1 (167, 168) | 1 (240, 241) | 1 (109, 110) | model and transistors |

The temperature row is not met. In run D all 36 sample runs of the model gave a figure. The worst error of a sample is 1.4 to 2.9 K at tt and 1.8 to 2.6 K at ff_hot, but the spread over 12 samples puts mean + 3 sigma at 3.84 and 3.05 K. At ss_cold two samples read 10.7 and 7.8 K, because their temperature current leaves the 0.8 uA window at -20 C (0.750 and 0.754 uA), and the other ten read 1.5 to 3.1 K. The worst error of each sample holds half a count of the 8-bit reading (1.4 K at 100 C at tt, 1.7 K at ff_hot) and about 0.6 K from the readout law, and the mismatch spread of the PTAT core adds 0.45 to 0.7 K sigma. doc/notes/model-temperature-error.md has the attempts.

![temperature error](datasheet/temperature_error.png)

Temperature error after the trim at 27 C against die temperature, plain model runs at the three corners (`make model`). The sawtooth is the reading's quantization.

![code against current](datasheet/code_current.png)

Code against C_ramp · VREF · f_clk / I over the 0.8 to 2.5 uA window at each corner's own temperature, from the model (`make model`). The offset of about 1 % is the ramp net's charge beyond the cap_cmim. The model leaves out the reset switch's charge at release, so it counts 0.3 to 0.6 cycles short of the transistors and its code_t sits one count below theirs at every corner.

![mirror copy error](datasheet/mirror_copy.png)

Copy error of the extracted mirror against its output voltage at 0.8 and 2.5 uA (`make datasheet`, the mirror bench with sweeps to 0.9 V). It stays within 0.2 % up to the 0.6 V ramp top.

![ripple phase](datasheet/ripple_phase.png)

Crossing-time shift under a 30 mV pp, 25.3 MHz supply square wave against its phase at the release, each channel at the three corners (`make datasheet`, ripple bench). Run before the fold mirror was resized.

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
